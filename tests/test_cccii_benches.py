# CCCII bench measurements on behavioural stand-ins
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STANDINS = CASES / "standins_cccii.sp"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cccii.toml").read_text())["spec"]}
PINS = {"mbalay_cccii1": ["zp1", "zp2", "zp3", "zn1"], "mbalay_cccii2": ["zp1", "zn1", "zn2"]}
F0 = {0: 22e3, 8: 200e3, 15: 356e3}
# the lines that signoff puts in the .spiceinit of every run
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run(bench, tmp_path, cells=None, params=None, temp=None, library=STANDINS, rename=None):
    """Run a bench on the stand-ins as signoff does. cells sets stand-in parameters on every instance
    of a cell, params follow the deck's body, and rename swaps text in the deck."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for cell in PINS:
        text = text.replace(f"$ROOT/build/spice/{cell}.headroom.inc", str(CASES / f"standins_{cell.removeprefix('mbalay_')}.headroom.inc"))
    for cell, values in (cells or {}).items():
        pattern = re.compile(rf"^(X\S*\s.*\s{cell})[ \t]*$", re.MULTILINE | re.IGNORECASE)
        assert pattern.search(text), f"{bench} has no instance of {cell}"
        text = pattern.sub(lambda found: found[1] + " " + " ".join(f"{key}={value}" for key, value in values.items()), text)
    for old, new in (rename or {}).items():
        text = text.replace(old, new)
    # drop the nodesets, which name nodes inside the real cells
    text = re.sub(r"^\.nodeset .*\n", "", text, flags=re.MULTILINE)
    title, body = text.split("\n", 1)
    body = body.rstrip().removesuffix(".end")
    header = f".temp {temp}\n" * (temp is not None) + f".include {library}\n"
    tail = "".join(f".param {key}={value}\n" for key, value in ({"vdd": 1.8} | (params or {})).items())
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n{header}{body}\n{tail}.end\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"running {bench} with {cells or {}} {params or {}}" + f" at {temp} C" * (temp is not None))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, errors="replace", timeout=120, cwd=tmp_path,
                            env={"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    # read every 'name = value' line as signoff does, an empty or garbled value as nan
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)", line)
        if found:
            try:
                value = float(found[2])
            except ValueError:
                value = math.nan
            figures.setdefault(found[1].lower(), []).append(value)
    return result, figures


def one(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name}: {figures.get(name)}"
    return figures[name][0]


def meets(row, value):
    """Whether the row takes this value. Signoff refuses a figure that meets a lone maximum only by its sign."""
    limits = ROWS[row]
    if "min" not in limits and abs(value) > limits["max"] > 0:
        return False
    return limits.get("min", -math.inf) <= value <= limits.get("max", math.inf)


def bias(code, temp=27):
    return (code + 1) * 70e-9 * (0.6 + 0.4 * (temp + 273.15) / 300.15)


def lag(frequency, pole):
    return math.degrees(math.atan(frequency / pole))


def pole_for(degrees, code):
    return F0[code] / math.tan(math.radians(degrees))


def passes(result, figures, name, row):
    """Whether the row would take what was printed. Signoff voids a run that has any ngspice error."""
    values = figures.get(name, [])
    if re.search(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b", result.stdout + result.stderr):
        return False
    return bool(values) and all(math.isfinite(value) and meets(row, value) for value in values)


# headroom

@pytest.mark.parametrize("code", [0, 8, 15])
def test_headroom_by_hand(tmp_path, code):
    _, figures = run("cccii_headroom", tmp_path, {"mbalay_cccii1": {"room": 0.3, "squeeze": 0.1, "swing": 0.05}}, {"code": code})
    expected = 0.3 - 0.1 * bias(code) / 1.12e-6 - 2 * 0.05
    assert one(figures, "headroom_cccii1_mv") == pytest.approx(1000 * expected, rel=1e-5)
    assert one(figures, "headroom_cccii2_mv") == pytest.approx(200, rel=1e-5)
    assert one(figures, "headroom_mv") == pytest.approx(1000 * expected, rel=1e-5)


def test_headroom_follows_the_ptat_bias(tmp_path):
    _, figures = run("cccii_headroom", tmp_path, {"mbalay_cccii2": {"squeeze": 0.2}}, {"code": 15}, temp=85)
    assert one(figures, "headroom_cccii2_mv") == pytest.approx(1000 * (0.2 - 0.2 * bias(15, 85) / 1.12e-6), rel=1e-5)


@pytest.mark.parametrize("room, passing", [(0.0999, False), (0.1001, True)])
def test_headroom_either_side_of_zero(tmp_path, room, passing):
    _, figures = run("cccii_headroom", tmp_path, {"mbalay_cccii2": {"room": room}})
    assert one(figures, "headroom_mv") == pytest.approx(1000 * (room - 0.1), abs=1e-4)
    assert meets("headroom", one(figures, "headroom_mv")) == passing


@pytest.mark.parametrize("first, second", [(0.25, 0.28), (0.28, 0.25)])
def test_headroom_takes_the_worse_cell(tmp_path, first, second):
    _, figures = run("cccii_headroom", tmp_path, {"mbalay_cccii1": {"room": first}, "mbalay_cccii2": {"room": second}})
    assert one(figures, "headroom_mv") == pytest.approx(1000 * (min(first, second) - 0.1), rel=1e-5)


def test_missing_headroom_include_gives_no_figure(tmp_path):
    result, figures = run("cccii_headroom", tmp_path, rename={str(CASES / "standins_cccii2.headroom.inc"): str(tmp_path / "absent.inc")})
    print(result.stdout[-300:])
    assert not passes(result, figures, "headroom_mv", "headroom")


# Rx

def test_rx_by_hand(tmp_path):
    _, figures = run("cccii_rx", tmp_path, {"mbalay_cccii1": {"rs": "10k"}, "mbalay_cccii2": {"rxib": "25m"}})
    for code in (0, 8, 15):
        assert one(figures, f"rx_cccii1_code{code}_kohm") == pytest.approx(10 + 26.46e-3 / bias(code) / 1e3, rel=1e-5)
        assert one(figures, f"rx_cccii2_code{code}_kohm") == pytest.approx(25e-3 / bias(code) / 1e3, rel=1e-5)
    assert figures["rx_mid_kohm"] == pytest.approx([52, 25e-3 / bias(8) / 1e3], rel=1e-5)
    assert one(figures, "rx_match_pct") == pytest.approx((52 / (25e-3 / bias(8) / 1e3) - 1) * 100, rel=1e-4)


@pytest.mark.parametrize("temp", [85, -40])
def test_rx_follows_the_ptat_bias(tmp_path, temp):
    _, figures = run("cccii_rx", tmp_path, temp=temp)
    assert figures["rx_mid_kohm"] == pytest.approx([26.46e-3 / bias(8, temp) / 1e3] * 2, rel=1e-5)


@pytest.mark.parametrize("scale", [0.999, 1.001])
def test_rx_span_either_side_of_five(tmp_path, scale):
    # a series part of rs = rxib (1/70n - 5/1.12u) / 4 makes the span exactly 5
    rs = 26.46e-3 * (1 / 70e-9 - 5 / 1.12e-6) / 4 * scale
    _, figures = run("cccii_rx", tmp_path, {"mbalay_cccii2": {"rs": rs}})
    span = (rs + 26.46e-3 / bias(0)) / (rs + 26.46e-3 / bias(15))
    assert one(figures, "rx_span") == pytest.approx(span, rel=1e-5)
    assert meets("rx_span", one(figures, "rx_span")) == (scale < 1)


@pytest.mark.parametrize("first, second", [("20k", "40k"), ("40k", "20k")])
def test_rx_span_takes_the_smaller_cell(tmp_path, first, second):
    _, figures = run("cccii_rx", tmp_path, {"mbalay_cccii1": {"rs": first}, "mbalay_cccii2": {"rs": second}})
    assert one(figures, "rx_span") == pytest.approx((40e3 + 378e3) / (40e3 + 23.625e3), rel=1e-5)
    assert figures["rx_span_cccii1"] != pytest.approx(figures["rx_span_cccii2"])


@pytest.mark.parametrize("row, temp, kohm, passing", [
    ("rx_mid_tt", 27, 31.79, False), ("rx_mid_tt", 27, 31.81, True),
    ("rx_mid_tt", 27, 53.09, True), ("rx_mid_tt", 27, 53.11, False),
    ("rx_mid_ss", 85, 47.59, True), ("rx_mid_ss", 85, 47.61, False),
    ("rx_mid_ff", -40, 35.79, False), ("rx_mid_ff", -40, 35.81, True),
])
def test_rx_mid_either_side_of_its_window(tmp_path, row, temp, kohm, passing):
    # CCCII2 sits at the limit and CCCII1 in the middle, so the row must read both
    rxib = kohm * 1e3 * bias(8, temp)
    _, figures = run("cccii_rx", tmp_path, {"mbalay_cccii1": {"rxib": 42e3 * bias(8, temp)}, "mbalay_cccii2": {"rxib": rxib}}, temp=temp)
    assert figures["rx_mid_kohm"] == pytest.approx([42, kohm], rel=1e-5)
    assert all(meets(row, value) for value in figures["rx_mid_kohm"]) == passing


# copies

@pytest.mark.parametrize("cells, worst", [
    ({"mbalay_cccii1": {"gain_zp2": 1.015}, "mbalay_cccii2": {"gain_zn2": -0.975}}, 0.975),
    ({"mbalay_cccii1": {"gain_zp2": 0.985}, "mbalay_cccii2": {"gain_zn2": -1.025}}, 1.025),
    ({"mbalay_cccii1": {"gain_zp1": 1.025, "gain_zp3": 0.985}}, 1.025),
    ({"mbalay_cccii1": {"gain_zp1": 0.985, "gain_zp3": 1.025}}, 1.025),
])
def test_transfer_takes_the_copy_farthest_from_one(tmp_path, cells, worst):
    _, figures = run("cccii_copies", tmp_path, cells)
    for cell, pins in PINS.items():
        for pin in pins:
            gain = cells.get(cell, {}).get(f"gain_{pin}", -1 if pin.startswith("zn") else 1)
            assert one(figures, f"transfer_{cell.removeprefix('mbalay_')}_{pin}") == pytest.approx(abs(gain), rel=1e-5)
    assert one(figures, "transfer") == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("pin, gain, passing", [
    ("zp3", 1.0199, True), ("zp3", 1.0201, False), ("zp3", 0.9801, True), ("zp3", 0.9799, False),
    ("zn1", -1.0199, True), ("zn1", -1.0201, False), ("zn1", -0.9801, True), ("zn1", -0.9799, False),
])
def test_transfer_either_side_of_its_window(tmp_path, pin, gain, passing):
    _, figures = run("cccii_copies", tmp_path, {"mbalay_cccii1": {f"gain_{pin}": gain}})
    assert one(figures, "transfer") == pytest.approx(abs(gain), rel=1e-6)
    assert meets("transfer", one(figures, "transfer")) == passing


@pytest.mark.parametrize("cell, pin, gain", [("mbalay_cccii1", "zn1", 1), ("mbalay_cccii2", "zp1", -1), ("mbalay_cccii2", "zn2", 1)])
def test_swapped_sign_fails_transfer(tmp_path, cell, pin, gain):
    _, figures = run("cccii_copies", tmp_path, {cell: {f"gain_{pin}": gain}})
    assert one(figures, f"transfer_{cell.removeprefix('mbalay_')}_{pin}") == pytest.approx(-1, rel=1e-6)
    assert one(figures, "transfer") == pytest.approx(-1, rel=1e-6)
    assert not meets("transfer", one(figures, "transfer"))


def test_transfer_reads_the_real_part_at_10_khz(tmp_path):
    # a pole at 100 kHz leaves 1 / (1 + 0.1^2) in phase with X
    _, figures = run("cccii_copies", tmp_path, {"mbalay_cccii2": {"pole_zn1": "100k"}})
    assert one(figures, "transfer_cccii2_zn1") == pytest.approx(1 / 1.01, rel=1e-5)


@pytest.mark.parametrize("code", [0, 8, 15])
def test_phase_lag_at_the_f0_of_each_code(tmp_path, code):
    cells = {"mbalay_cccii1": {"pole_zp2": "3meg"}, "mbalay_cccii2": {"pole_zn2": "2meg"}}
    _, figures = run("cccii_copies", tmp_path, cells, {"code": code})
    assert one(figures, "f0_khz") == pytest.approx(F0[code] / 1e3)
    assert one(figures, "lag_cccii1_zp2_deg") == pytest.approx(lag(F0[code], 3e6), rel=1e-5)
    assert one(figures, "lag_cccii2_zn2_deg") == pytest.approx(lag(F0[code], 2e6), rel=1e-5)
    assert one(figures, "zcopy_phase_deg") == pytest.approx(lag(F0[code], 3e6), rel=1e-5)
    assert one(figures, "zcopy_phase_inv_deg") == pytest.approx(lag(F0[code], 2e6), rel=1e-5)


@pytest.mark.parametrize("row, cell, pin, degrees, passing", [
    ("zcopy_phase", "mbalay_cccii1", "zp3", 2.99, True), ("zcopy_phase", "mbalay_cccii1", "zp3", 3.01, False),
    ("zcopy_phase", "mbalay_cccii2", "zp1", 2.99, True), ("zcopy_phase", "mbalay_cccii2", "zp1", 3.01, False),
    ("zcopy_phase_inv", "mbalay_cccii1", "zn1", 4.99, True), ("zcopy_phase_inv", "mbalay_cccii1", "zn1", 5.01, False),
    ("zcopy_phase_inv", "mbalay_cccii2", "zn2", 4.99, True), ("zcopy_phase_inv", "mbalay_cccii2", "zn2", 5.01, False),
])
def test_phase_either_side_of_its_limit(tmp_path, row, cell, pin, degrees, passing):
    _, figures = run("cccii_copies", tmp_path, {cell: {f"pole_{pin}": pole_for(degrees, 15)}}, {"code": 15})
    figure = f"{row}_deg"
    assert one(figures, figure) == pytest.approx(degrees, rel=1e-5)
    assert meets(row, one(figures, figure)) == passing


@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_phase_takes_the_worse_copy(tmp_path, first, second):
    # the worse Z+ within CCCII1, then across cells for the Z-
    cells = {"mbalay_cccii1": {"pole_zp1": pole_for(first, 8), "pole_zp2": pole_for(second, 8), "pole_zn1": pole_for(first + 2, 8)},
             "mbalay_cccii2": {"pole_zn1": pole_for(second + 2, 8)}}
    _, figures = run("cccii_copies", tmp_path, cells)
    assert one(figures, "zcopy_phase_deg") == pytest.approx(2.5, rel=1e-5)
    assert one(figures, "zcopy_phase_inv_deg") == pytest.approx(4.5, rel=1e-5)


def test_dead_copy_fails_phase_and_transfer(tmp_path):
    result, figures = run("cccii_copies", tmp_path, {"mbalay_cccii1": {"gain_zp3": 0}, "mbalay_cccii2": {"gain_zn1": 0}})
    assert one(figures, "transfer") == pytest.approx(0, abs=1e-9)
    assert one(figures, "zcopy_phase_deg") == pytest.approx(180, rel=1e-6)
    assert one(figures, "zcopy_phase_inv_deg") == pytest.approx(180, rel=1e-6)
    assert not passes(result, figures, "zcopy_phase_deg", "zcopy_phase")
    assert not passes(result, figures, "zcopy_phase_inv_deg", "zcopy_phase_inv")


@pytest.mark.parametrize("cell, pin, row", [("mbalay_cccii1", "zp2", "zcopy_phase"), ("mbalay_cccii2", "zn2", "zcopy_phase_inv")])
def test_swapped_sign_reads_180_degrees(tmp_path, cell, pin, row):
    gain = 1 if pin.startswith("zn") else -1
    _, figures = run("cccii_copies", tmp_path, {cell: {f"gain_{pin}": gain}})
    assert one(figures, f"lag_{cell.removeprefix('mbalay_')}_{pin}_deg") == pytest.approx(180, rel=1e-6)
    assert one(figures, f"{row}_deg") == pytest.approx(180, rel=1e-6)


@pytest.mark.parametrize("lead, passing", [(2.9, True), (3.1, False)])
def test_lead_is_kept_negative(tmp_path, lead, passing):
    # a pole at a negative frequency leads; it must beat a smaller lag and keep its sign
    cells = {"mbalay_cccii1": {"pole_zp1": -pole_for(lead, 8), "pole_zp3": pole_for(1.5, 8)}}
    _, figures = run("cccii_copies", tmp_path, cells)
    assert one(figures, "zcopy_phase_deg") == pytest.approx(-lead, rel=1e-5)
    assert meets("zcopy_phase", one(figures, "zcopy_phase_deg")) == passing


def test_copy_errors_for_the_mismatch_row(tmp_path):
    cells = {"mbalay_cccii1": {"gain_zp1": 1.013, "gain_zn1": -0.99}, "mbalay_cccii2": {"gain_zn2": -1.02}}
    _, figures = run("cccii_copies", tmp_path, cells)
    assert one(figures, "zcopy_mc_pct") == pytest.approx(1.3, rel=1e-4)
    assert one(figures, "zcopy_cccii1_zn1_pct") == pytest.approx(-1, rel=1e-4)
    assert one(figures, "zcopy_cccii2_zn2_pct") == pytest.approx(2, rel=1e-4)
    assert one(figures, "zcopy_cccii2_zp1_pct") == pytest.approx(0, abs=1e-6)


# output resistance

@pytest.mark.parametrize("ratio, passing", [(99.9, False), (100.1, True)])
def test_zout_ratio_either_side_of_100(tmp_path, ratio, passing):
    rx0 = 26.46e-3 / bias(0)
    _, figures = run("cccii_zout", tmp_path, {"mbalay_cccii2": {"rout_zn2": ratio * rx0}})
    assert one(figures, "rx_cccii2_kohm") == pytest.approx(rx0 / 1e3, rel=1e-5)
    assert one(figures, "zout_ratio_cccii2_zn2") == pytest.approx(ratio, rel=1e-5)
    assert one(figures, "zout_ratio") == pytest.approx(ratio, rel=1e-5)
    assert meets("zout_ratio", one(figures, "zout_ratio")) == passing


def test_negative_output_resistance_is_the_least(tmp_path):
    _, figures = run("cccii_zout", tmp_path, {"mbalay_cccii1": {"rout_zp3": "-50meg"}})
    assert one(figures, "zout_ratio") == pytest.approx(-50e6 / (26.46e-3 / bias(0)), rel=1e-5)
    assert not meets("zout_ratio", one(figures, "zout_ratio"))


@pytest.mark.parametrize("first, second", [(50e6, 80e6), (80e6, 50e6)])
def test_zout_takes_the_least_copy(tmp_path, first, second):
    cells = {"mbalay_cccii1": {"rout_zp2": first}, "mbalay_cccii2": {"rout_zp1": second, "rs": "100k"}}
    _, figures = run("cccii_zout", tmp_path, cells)
    rx1, rx2 = 26.46e-3 / bias(0), 100e3 + 26.46e-3 / bias(0)
    assert one(figures, "rout_cccii1_zp2_mohm") == pytest.approx(first / 1e6, rel=1e-5)
    assert one(figures, "rout_cccii2_zp1_mohm") == pytest.approx(second / 1e6, rel=1e-5)
    assert one(figures, "zout_ratio") == pytest.approx(min(first / rx1, second / rx2), rel=1e-5)


# supply

def gm_at(conductance, capacitance, frequency):
    return math.hypot(conductance, 2 * math.pi * frequency * capacitance) * 1e9


@pytest.mark.parametrize("cells, low, high", [
    ({"mbalay_cccii1": {"cvdda_zp1": "2f"}, "mbalay_cccii2": {"gm_zn1": "5n"}}, 5, gm_at(0, 2e-15, 1e6)),
    ({"mbalay_cccii1": {"gm_zn1": "5n"}, "mbalay_cccii2": {"cvdda_zp1": "2f"}}, 5, gm_at(0, 2e-15, 1e6)),
    ({"mbalay_cccii1": {"gm_zp3": "2n", "cvdda_zp3": "1f"}}, gm_at(2e-9, 1e-15, 360e3), gm_at(2e-9, 1e-15, 1e6)),
])
def test_vdda_gm_takes_the_top_of_each_band(tmp_path, cells, low, high):
    # a flat conductance sets the lower band and a capacitance the upper one, in either cell
    _, figures = run("cccii_supply", tmp_path, cells)
    assert one(figures, "vdda_gm_ns") == pytest.approx(low, rel=1e-5)
    assert one(figures, "vdda_gm_hf_ns") == pytest.approx(high, rel=1e-5)


@pytest.mark.parametrize("row, figure, frequency, limit", [("vdda_gm", "vdda_gm_ns", 360e3, 6), ("vdda_gm_hf", "vdda_gm_hf_ns", 1e6, 30)])
@pytest.mark.parametrize("scale", [0.999, 1.001])
def test_vdda_gm_either_side_of_its_limit(tmp_path, row, figure, frequency, limit, scale):
    capacitance = limit * 1e-9 * scale / (2 * math.pi * frequency)
    _, figures = run("cccii_supply", tmp_path, {"mbalay_cccii2": {"cvdda_zn2": capacitance}})
    assert one(figures, figure.replace("_ns", "_cccii2_zn2_ns")) == pytest.approx(limit * scale, rel=1e-5)
    assert meets(row, one(figures, figure)) == (scale < 1)


@pytest.mark.parametrize("cells, low, high", [
    ({"mbalay_cccii1": {"cvdda_y": "2f"}, "mbalay_cccii2": {"gm_y": "5n"}}, 5, gm_at(0, 2e-15, 1e6)),
    ({"mbalay_cccii1": {"gm_y": "5n"}, "mbalay_cccii2": {"cvdda_y": "2f"}}, 5, gm_at(0, 2e-15, 1e6)),
])
def test_vdda_y_takes_the_larger_cell_in_each_band(tmp_path, cells, low, high):
    # the Y current must not reach the Z figures
    _, figures = run("cccii_supply", tmp_path, cells)
    assert one(figures, "vdda_y_ns") == pytest.approx(low, rel=1e-5)
    assert one(figures, "vdda_y_hf_ns") == pytest.approx(high, rel=1e-5)
    assert one(figures, "vdda_gm_ns") == pytest.approx(0, abs=1e-6)
    assert one(figures, "vdda_gm_hf_ns") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("row, figure, frequency, limit", [("vdda_y", "vdda_y_ns", 360e3, 6), ("vdda_y_hf", "vdda_y_hf_ns", 1e6, 30)])
@pytest.mark.parametrize("scale", [0.999, 1.001])
def test_vdda_y_either_side_of_its_limit(tmp_path, row, figure, frequency, limit, scale):
    capacitance = limit * 1e-9 * scale / (2 * math.pi * frequency)
    _, figures = run("cccii_supply", tmp_path, {"mbalay_cccii1": {"cvdda_y": capacitance}})
    assert one(figures, figure.replace("_ns", "_cccii1_ns")) == pytest.approx(limit * scale, rel=1e-5)
    assert meets(row, one(figures, figure)) == (scale < 1)


@pytest.mark.parametrize("first, second", [(25e-6, 28.8e-6), (28.8e-6, 25e-6)])
def test_idd_takes_the_larger_cell(tmp_path, first, second):
    _, figures = run("cccii_supply", tmp_path, {"mbalay_cccii1": {"iq": first}, "mbalay_cccii2": {"iq": second}})
    assert one(figures, "idd_cccii1_ua") == pytest.approx((first + bias(15)) * 1e6, rel=1e-5)
    assert one(figures, "idd_cccii2_ua") == pytest.approx((second + bias(15)) * 1e6, rel=1e-5)
    assert one(figures, "idd_ua") == pytest.approx((28.8e-6 + bias(15)) * 1e6, rel=1e-5)


@pytest.mark.parametrize("iq, passing", [(28.87e-6, True), (28.89e-6, False)])
def test_idd_either_side_of_30_ua(tmp_path, iq, passing):
    _, figures = run("cccii_supply", tmp_path, {"mbalay_cccii2": {"iq": iq}})
    assert one(figures, "idd_ua") == pytest.approx((iq + bias(15)) * 1e6, rel=1e-5)
    assert meets("idd", one(figures, "idd_ua")) == passing


@pytest.mark.parametrize("code", [0, 8])
def test_code_sets_the_bias_of_zout_and_supply(tmp_path, code):
    _, figures = run("cccii_zout", tmp_path, params={"code": code})
    assert one(figures, "rx_cccii1_kohm") == pytest.approx(26.46e-3 / bias(code) / 1e3, rel=1e-5)
    _, figures = run("cccii_supply", tmp_path, params={"code": code})
    assert one(figures, "idd_ua") == pytest.approx((10e-6 + bias(code)) * 1e6, rel=1e-5)


# transconductance from Y, and the fold rooms

@pytest.mark.parametrize("code", [0, 15])
def test_gy_by_hand(tmp_path, code):
    _, figures = run("cccii_gy", tmp_path, params={"code": code})
    conductance = bias(code) / 26.46e-3
    assert one(figures, "gy_cccii1_us") == pytest.approx(conductance * 1e6, rel=1e-5)
    assert one(figures, "rx_cccii1_kohm") == pytest.approx(1e-3 / conductance, rel=1e-5)
    assert one(figures, "gy_rx_cccii2") == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("ky, passing", [(-0.001, False), (0.001, True)])
def test_gy_either_side_of_zero(tmp_path, ky, passing):
    _, figures = run("cccii_gy", tmp_path, {"mbalay_cccii2": {"ky": ky}})
    assert one(figures, "gy_rx_cccii2") == pytest.approx(ky, rel=1e-4)
    assert meets("gy", one(figures, "gy_us")) == passing


@pytest.mark.parametrize("first, second", [(0.9, -0.5), (-0.5, 0.9)])
def test_gy_takes_the_smaller_cell(tmp_path, first, second):
    _, figures = run("cccii_gy", tmp_path, {"mbalay_cccii1": {"ky": first}, "mbalay_cccii2": {"ky": second}})
    assert one(figures, "gy_us") == pytest.approx(-0.5 * bias(0) / 26.46e-3 * 1e6, rel=1e-5)


def test_gy_reads_the_dc_current_into_x(tmp_path):
    # an X that sits 1 IB Rx above Y sinks 1 IB
    _, figures = run("cccii_gy", tmp_path, rename={"Vy yd 0 dc 0.75": "Vy yd 0 dc {0.75 - 26.46m}"})
    assert one(figures, "x_dc_cccii1_ib") == pytest.approx(1, rel=1e-4)


def test_fold_rooms_by_hand(tmp_path):
    _, figures = run("cccii_fold", tmp_path, {"mbalay_cccii1": {"froom": 0.23}, "mbalay_cccii2": {"groom": 0.21}}, {"code": 8})
    assert one(figures, "fold_f_cccii1_mv") == pytest.approx(230, abs=1e-3)
    assert one(figures, "fold_f_cccii2_mv") == pytest.approx(250, abs=1e-3)
    assert one(figures, "fold_g_cccii2_mv") == pytest.approx(210, abs=1e-3)
    # 4 UT + 50 mV at 27 C
    assert one(figures, "fold_margin_mv") == pytest.approx(200 - (4 * 8.617e-5 * 300.15 + 0.05) * 1000, abs=1e-3)


@pytest.mark.parametrize("froom, groom, least", [(0.15, 0.19, 150), (0.19, 0.15, 150)])
def test_fold_margin_takes_the_lesser_node(tmp_path, froom, groom, least):
    _, figures = run("cccii_fold", tmp_path, {"mbalay_cccii2": {"froom": froom, "groom": groom}})
    assert one(figures, "fold_margin_mv") == pytest.approx(least - (4 * 8.617e-5 * 300.15 + 0.05) * 1000, abs=1e-3)


def test_fold_reads_the_nodes_where_the_x_current_is_two_ib(tmp_path):
    # a stand-in whose X takes 1 / 2 of the Y swing needs twice the excursion of Y to reach 2 IB
    _, figures = run("cccii_fold", tmp_path, {"mbalay_cccii1": {"ky": 0.5}})
    assert one(figures, "f1m") == pytest.approx(1.0, abs=1e-4)
    assert one(figures, "f10") == pytest.approx(1.0, abs=1e-4)


def test_fold_out_of_reach_of_two_ib_gives_no_figure(tmp_path):
    # a Y swing of 0.3 V cannot drive 2 IB through a stand-in whose X takes 1 / 20 of it
    result, figures = run("cccii_fold", tmp_path, {"mbalay_cccii2": {"ky": 0.05}})
    assert not passes(result, figures, "fold_margin_mv", "headroom")


def test_fold_without_a_cell_gives_no_figure(tmp_path):
    result, figures = run("cccii_fold", tmp_path, rename={" mbalay_cccii2\n": " nokit_cccii\n"})
    assert not passes(result, figures, "fold_margin_mv", "headroom")


# broken circuits

FIGURES = {"cccii_headroom": [("headroom_mv", "headroom")], "cccii_rx": [("rx_span", "rx_span"), ("rx_mid_kohm", "rx_mid_tt"), ("rx_match_pct", "rx_match")],
           "cccii_copies": [("transfer", "transfer"), ("zcopy_phase_deg", "zcopy_phase"), ("zcopy_phase_inv_deg", "zcopy_phase_inv"), ("zcopy_mc_pct", "zcopy_mc")],
           "cccii_zout": [("zout_ratio", "zout_ratio")], "cccii_gy": [("gy_us", "gy")], "cccii_supply": [("vdda_gm_ns", "vdda_gm"), ("vdda_gm_hf_ns", "vdda_gm_hf"), ("vdda_y_ns", "vdda_y"),
                            ("vdda_y_hf_ns", "vdda_y_hf"), ("idd_ua", "idd")]}


@pytest.mark.parametrize("bench", FIGURES)
@pytest.mark.parametrize("cell", PINS)
def test_missing_cell_gives_no_figure(tmp_path, bench, cell):
    result, figures = run(bench, tmp_path, rename={f" {cell}\n": " nokit_cccii\n"})
    print(result.stdout[-200:])
    assert not any(passes(result, figures, name, row) for name, row in FIGURES[bench])


@pytest.mark.parametrize("bench", FIGURES)
def test_garbled_standin_gives_no_figure(tmp_path, bench):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(STANDINS.read_text().replace("I = 1u * {gain} * v(lag)", "I = 1u * {gain} * v(lag"))
    result, figures = run(bench, tmp_path, library=garbled)
    print(result.stdout[-200:])
    assert not any(passes(result, figures, name, row) for name, row in FIGURES[bench])


@pytest.mark.parametrize("bench", ["cccii_rx", "cccii_copies", "cccii_zout"])
def test_open_x_gives_no_figure(tmp_path, bench):
    result, figures = run(bench, tmp_path, {"mbalay_cccii1": {"alive": 0}})
    print(result.stdout[-200:])
    assert not any(passes(result, figures, name, row) for name, row in FIGURES[bench])
