# Device sizing from the gm/ID tables
import math

from .. import gmid, kit

K_OVER_Q = 8.617333e-5


def ptat_current(ib27, temp, share=0.4):
    """A bias current that follows a mix of PTAT and constant references with temperature."""
    return ib27 * (1 - share + share * (temp + 273.15) / 300.15)


def thermal_voltage(temp):
    return K_OVER_Q * (temp + 273.15)


def bisect(function, low, high, steps=60):
    """The root of a monotonic function between low and high."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise kit.ParameterError(f"no solution between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == (f_low > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def length_range(flavour):
    lengths = gmid.LENGTHS[flavour]
    return lengths[0], lengths[-1]


def on_grid(value):
    """Round a size up to the device-size grid."""
    return round(math.ceil(value / kit.SIZE_GRID - 1e-6) * kit.SIZE_GRID, 2)


def gm_id_of(flavour, w, l, current, corner="tt", temp=27, vds=0.9):
    """The gm/ID at which a device of this size carries this current, from the tables."""
    low, high = gmid.gm_id_range(flavour, l, corner=corner, temp=temp, vds=vds)
    return bisect(lambda g: gmid.lookup(flavour, l, current, g, corner=corner, temp=temp, vds=vds).w - w,
                  low, high)


def operating(flavour, w, l, current, corner="tt", temp=27, vds=0.9):
    """Table point of a sized device at a current and corner."""
    return gmid.lookup(flavour, l, current, gm_id_of(flavour, w, l, current, corner, temp, vds),
                       corner=corner, temp=temp, vds=vds)


def least_length(excess, low, high, message):
    """The shortest length on the size grid between low and high at which excess(length) reaches 0."""
    if excess(low) >= 0:
        return on_grid(low)
    if excess(high) < 0:
        raise kit.ParameterError(message)
    return on_grid(bisect(excess, low, high))


def for_area(flavour, current, gm_id, area, vds=0.9):
    """Length and width at a gm/ID whose gate area is at least area (um2), at tt and 27 C."""
    low, high = length_range(flavour)

    def excess(length):
        return gmid.lookup(flavour, length, current, gm_id, vds=vds).w * length - area

    length = least_length(excess, low, high,
                          f"{flavour}: {area:.1f} um2 at gm/ID {gm_id:g} needs a length above {high} um")
    return on_grid(gmid.lookup(flavour, length, current, gm_id, vds=vds).w), length


def matched_vgs(flavour, current, vgs, area, vds=0.9):
    """Width and length at which a device carries current at a given Vgs, with at least the given area."""
    low, high = length_range(flavour)

    def gm_id_at(length):
        lowest, highest = gmid.gm_id_range(flavour, length, vds=vds)
        return bisect(lambda g: gmid.lookup(flavour, length, current, g, vds=vds).vgs - vgs, lowest, highest)

    def excess(length):
        # a length too short to reach the gate voltage counts as too small
        try:
            gm_id = gm_id_at(length)
        except kit.ParameterError:
            return -area
        return gmid.lookup(flavour, length, current, gm_id, vds=vds).w * length - area

    # start from the shortest tabulated length at which the gate voltage can be met
    feasible = []
    for length in gmid.LENGTHS[flavour]:
        try:
            gm_id_at(length)
        except kit.ParameterError:
            continue
        feasible.append(length)
    if not feasible:
        raise kit.ParameterError(f"{flavour}: no length carries {current * 1e6:.3g} uA at Vgs {vgs:.3f} V")
    length = least_length(excess, feasible[0], high,
                          f"{flavour}: {area:.1f} um2 at Vgs {vgs:.3f} V needs a length above {high} um")
    return on_grid(gmid.lookup(flavour, length, current, gm_id_at(length), vds=vds).w), length


def diode_for_headroom(flavour, current, worst_current, limit, sigma, vds=0.9):
    """A mirror device sized for matching against its gate voltage at ss and 85 C.

    The width over length is the least whose gate voltage at the worst current stays at or below limit,
    and the area is the least that gives the pair sigma of a diode and its copy at the typical current."""
    avt = kit.avt(flavour)
    low, high = length_range(flavour)

    # least W/L whose Vgs at ss, 85 C and the worst current meets the limit, found at a long length
    probe = high

    def over(gm_id):
        return gmid.lookup(flavour, probe, worst_current, gm_id, corner="ss", temp=85, vds=vds).vgs - limit

    lowest, highest = gmid.gm_id_range(flavour, probe, corner="ss", temp=85, vds=vds)
    if over(lowest) <= 0:
        ratio = gmid.lookup(flavour, probe, worst_current, lowest, corner="ss", temp=85, vds=vds).w / probe
    elif over(highest) > 0:
        raise kit.ParameterError(f"{flavour}: no size keeps Vgs below {limit:.3f} V at {worst_current * 1e6:.2f} uA")
    else:
        ratio = gmid.lookup(flavour, probe, worst_current, bisect(over, lowest, highest),
                            corner="ss", temp=85, vds=vds).w / probe

    # area for the pair sigma, at the typical gm/ID of that shape
    length = high
    for _ in range(4):
        width = max(kit.FLAVOURS[flavour]["wmin"], ratio * length)
        gm_id = gm_id_of(flavour, width, length, current, vds=vds)
        area = 2 * (gm_id * avt / sigma) ** 2
        length = min(high, max(low, math.sqrt(area / ratio)))
    # the same W/L has a higher Vgs at a shorter length, so widen until the chosen length meets the limit
    length = on_grid(length)
    for _ in range(200):
        width = on_grid(max(kit.FLAVOURS[flavour]["wmin"], ratio * length))
        if operating(flavour, width, length, worst_current, corner="ss", temp=85, vds=vds).vgs <= limit:
            return width, length
        ratio *= 1.03
    raise kit.ParameterError(f"{flavour}: no width at l = {length} um keeps Vgs below {limit:.3f} V")


def for_gm_id(flavour, current, gm_id, length, vds=0.9):
    """Width and length for a current at a gm/ID and length, at tt and 27 C."""
    return on_grid(gmid.lookup(flavour, length, current, gm_id, vds=vds).w), on_grid(length)


def widened(flavour, w, l):
    """Hold a width at the flavour's minimum by lengthening the device in proportion."""
    least = kit.FLAVOURS[flavour]["wmin"]
    if w >= least:
        return w, l
    return least, on_grid(l * least / w)


def split(flavour, w, l, count):
    """Finger size for a device of width w drawn as count parallel fingers, at the same W/L."""
    least = kit.FLAVOURS[flavour]["wmin"]
    finger = w / count
    if finger >= least:
        return on_grid(finger), l
    return least, on_grid(l * count * least / w)


def saturation(flavour, w, l, current, corner="tt", temp=27):
    """Vdsat of a sized device from the tables; a device below the tables' lowest current density is
    in weak inversion, where Vdsat no longer depends on current, so it takes the deepest tabulated point."""
    try:
        return operating(flavour, w, l, current, corner=corner, temp=temp).vdsat
    except kit.ParameterError:
        deepest = gmid.gm_id_range(flavour, l, corner=corner, temp=temp)[1]
        return gmid.lookup(flavour, l, current, deepest, corner=corner, temp=temp).vdsat
