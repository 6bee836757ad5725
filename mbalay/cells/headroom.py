# Headroom margin expressions for the cell benches
from . import sizing

CORNER_TEMPS = {"tt": 27, "ss": 85, "ff": -40}


def include(title, writer, ports, terms, instance="xdut"):
    """B-sources whose least voltage is the least Vds margin of the terms.

    Each term is (label, drain, source, polarity, vdsat), with vdsat keyed by (corner, code) for the
    CI corners and codes 0, 8 and 15. The margin is Vds less the larger of 4 UT + 50 mV and
    Vdsat + 50 mV, with UT at the simulation temperature."""
    ports = set(ports)

    def probe(net):
        return f"v({net.lower()})" if net in ports else f"v({instance}.{net.lower()})"

    # pick Vdsat by temperature and by the nearest tabulated code
    def pick(values):
        by_corner = {}
        for corner in CORNER_TEMPS:
            low, middle, high = (values[(corner, code)] + 0.05 for code in (0, 8, 15))
            by_corner[corner] = f"({{code}} < 4 ? {low:.4f} : ({{code}} < 12 ? {middle:.4f} : {high:.4f}))"
        return f"(temper < 0 ? {by_corner['ff']} : (temper < 56 ? {by_corner['tt']} : {by_corner['ss']}))"

    floor = f"(4*{sizing.K_OVER_Q}*(temper+273.15)+0.05)"
    lines = [f"* {title}", f"* written by {writer}; needs .param code"]
    names = []
    for number, (_, drain, source, polarity, vdsat) in enumerate(terms):
        first, second = (drain, source) if polarity == "n" else (source, drain)
        lines.append(f"Bheadroom{number} headroom{number} 0 V = {probe(first)}-{probe(second)}"
                     f"-max({floor},{pick(vdsat)})")
        names.append(f"v(headroom{number})")
    expression = names[0]
    for name in names[1:]:
        expression = f"min({expression},{name})"
    lines.append(f"Bheadroom headroom 0 V = {expression}")
    return "\n".join(lines) + "\n"
