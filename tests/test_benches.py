# Bench measurements on behavioural stand-ins with known errors
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "tests" / "cases" / "standins.sp"


def run(bench, tmp_path, overrides=None, vdd=1.8, edits=None):
    """Run a bench on the stand-ins; overrides set a stand-in's parameters by instance name,
    edits swap whole lines of the copied deck."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()
    for line, replacement in (edits or {}).items():
        assert lines.count(line) == 1, f"{bench}: no single line '{line}'"
        lines[lines.index(line)] = replacement
    text = "\n".join(lines) + "\n"
    title, rest = text.split("\n", 1)
    for instance, values in (overrides or {}).items():
        pattern = re.compile(rf"^({instance} .*)$", re.MULTILINE)
        assert pattern.search(rest), instance
        rest = pattern.sub(lambda found: found[1] + " " + " ".join(f"{k}={v}" for k, v in values.items()), rest)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd={vdd}\n.include {STANDINS}\n{rest}")
    print(f"running {bench} with {overrides}" + (f", edits {edits}" if edits else ""))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found[1]] = float(found[2])
    return result, figures


@pytest.mark.parametrize("bench", ["mirror", "mirror_ring"])
@pytest.mark.parametrize("err", [0.02, -0.03])
def test_mirror_error_keeps_its_sign(tmp_path, err, bench):
    _, figures = run(bench, tmp_path, {"Xdut": {"err": err, "err10": err}})
    assert figures["error_1u_pct"] == pytest.approx(100 * err, abs=1e-3)
    assert figures["error_10u_pct"] == pytest.approx(100 * err, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(100 * abs(err), abs=1e-3)


@pytest.mark.parametrize("err", [0.01, -0.004])
def test_p14_ratio_error(tmp_path, err):
    _, figures = run("mirror_p14", tmp_path, {"Xdut": {"err": err, "err10": err}})
    assert figures["ratio_error_pct"] == pytest.approx(100 * abs(err), abs=1e-3)


@pytest.mark.parametrize("err", [0.01, -0.01])
def test_translinear_offset_is_a_minus_b(tmp_path, err):
    _, figures = run("translinear", tmp_path, {"Xdut": {"err": err}})
    # 1 uA through 400 kOhm is 400 mV, so B is 4 mV high for err = 0.01
    assert figures["offset_mv"] == pytest.approx(-400 * err, abs=1e-3)
    assert figures["vgs_mv"] == pytest.approx(400, abs=1e-3)


@pytest.mark.parametrize("err, dnl", [(0.0, 0.0), (0.6, 1.6 / (15.6 / 15) - 1), (-0.6, 1 - 0.4 / (14.4 / 15))])
def test_dac_dnl_by_hand(tmp_path, err, dnl):
    _, figures = run("dac", tmp_path, {"Xdut": {"err": err}})
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert figures["zero_na"] == pytest.approx(70, abs=1e-3)


@pytest.mark.parametrize("err, dnl", [(0.55, 1.55 / (15.55 / 15) - 1), (0.56, 1.56 / (15.56 / 15) - 1)])
def test_dac_dnl_either_side_of_half_an_lsb(tmp_path, err, dnl):
    # an MSB 0.55 or 0.56 LSB high gives 0.495 or 0.504 LSB against the end-point LSB
    _, figures = run("dac", tmp_path, {"Xdut": {"err": err}})
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert (figures["dnl_lsb"] > 0.5) == (err > 0.5556)


@pytest.mark.parametrize("err", [0.6, -0.6])
def test_pmos_dac_dnl_by_hand(tmp_path, err):
    _, figures = run("dac_p4", tmp_path, {"Xdut": {"err": err}})
    total = 15 + err
    step = 1 + err
    assert figures["dnl_lsb"] == pytest.approx(abs(step / (total / 15) - 1), abs=1e-6)
    assert figures["zero_na"] == pytest.approx(70, abs=1e-3)


@pytest.mark.parametrize("err, ref, span", [
    (0.0, "70n", 1.0), (0.6, "70n", 15.6 / 15), (-0.6, "70n", 14.4 / 15),
    (-0.44, "70n", 14.56 / 15), (-0.46, "70n", 14.54 / 15), (0.44, "70n", 15.44 / 15), (0.46, "70n", 15.46 / 15),
    (0.0, "75n", 70 / 75),
])
def test_pmos_dac_span_against_its_reference(tmp_path, err, ref, span):
    # the NMOS stand-in gives exactly two of its LSBs with gout = 0
    _, figures = run("dac_p4", tmp_path, {"Xdut": {"err": err}, "Xf0": {"lsb": ref, "gout": 0}})
    assert figures["ref_na"] == pytest.approx(2e9 * float(ref[:-1]) * 1e-9, abs=1e-3)
    # ngspice prints six significant digits
    assert figures["span"] == pytest.approx(span, abs=1e-5)
    assert (0.97 <= figures["span"] <= 1.03) == (abs(span - 1) <= 0.03)


def test_pmos_dac_with_dead_bits_gives_a_small_span(tmp_path):
    # units of 1 nA against a 70 nA reference LSB, as when the pass devices stay off
    _, figures = run("dac_p4", tmp_path, {"Xdut": {"lsb": "1n"}, "Xf0": {"gout": 0}})
    assert figures["span"] == pytest.approx(1 / 70, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_pmos_dac_without_its_reference_gives_no_span(tmp_path):
    result, figures = run("dac_p4", tmp_path, edits={"Vref qin qsink 0": "Vref qin open 0"})
    print(result.stdout[-300:])
    assert not math.isfinite(figures.get("span", math.nan))


def test_dead_dac_gives_no_finite_figure(tmp_path):
    result, figures = run("dac", tmp_path, {"Xdut": {"lsb": 0}})
    print(result.stdout[-300:])
    assert not math.isfinite(figures.get("dnl_lsb", math.nan))


def test_missing_cell_gives_no_figure(tmp_path):
    result, figures = run("translinear", tmp_path, {"Xdut": {"err": 0}})
    assert "offset_mv" in figures
    deck = (tmp_path / "translinear.sp").read_text().replace("mbalay_pair_n", "nokit_pair")
    (tmp_path / "broken.sp").write_text(deck)
    broken = subprocess.run(["ngspice", "-b", str(tmp_path / "broken.sp")], capture_output=True, text=True, timeout=60)
    assert not re.search(r"^offset_mv = [-\d.]", broken.stdout, re.MULTILINE)


@pytest.mark.parametrize("err", [0.02, -0.01])
def test_dac_outputs_match_at_code_eight(tmp_path, err):
    _, figures = run("dac_outputs", tmp_path, {"Xdut": {"err": err}})
    assert figures["match_12_pct"] == pytest.approx(100 * err, abs=1e-6)
    assert figures["match_32_pct"] == pytest.approx(-100 * err, abs=1e-6)
    assert figures["code8_na"] == pytest.approx(9 * 70, abs=1e-3)


@pytest.mark.parametrize("err, err10", [(0.01, -0.03), (-0.03, 0.01)])
def test_mirror_error_takes_the_worse_current(tmp_path, err, err10):
    _, figures = run("mirror", tmp_path, {"Xdut": {"err": err, "err10": err10}})
    assert figures["error_1u_pct"] == pytest.approx(100 * err, abs=1e-3)
    assert figures["error_10u_pct"] == pytest.approx(100 * err10, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("err, err10", [(0.002, 0.008), (0.008, 0.002)])
def test_p14_ratio_error_takes_the_worse_current(tmp_path, err, err10):
    _, figures = run("mirror_p14", tmp_path, {"Xdut": {"err": err, "err10": err10}})
    assert figures["ratio_error_pct"] == pytest.approx(0.8, abs=1e-3)


def worst_dnl(err0, err3):
    """End-point DNL of a 4-bit DAC with the LSB and MSB weights off, worked out directly."""
    weights = [1 + err0, 2, 4, 8 + err3]
    levels = [1 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]
    lsb = (levels[15] - levels[0]) / 15
    return max(abs((levels[k] - levels[k - 1]) / lsb - 1) for k in range(1, 16))


@pytest.mark.parametrize("err0, err3", [(0.3, -0.5), (-0.5, 0.3)])
def test_dac_dnl_takes_the_worse_step(tmp_path, err0, err3):
    _, figures = run("dac", tmp_path, {"Xdut": {"err0": err0, "err": err3}})
    assert figures["dnl_lsb"] == pytest.approx(worst_dnl(err0, err3), abs=1e-6)
    assert worst_dnl(0.3, -0.5) != pytest.approx(worst_dnl(-0.5, 0.3))


@pytest.mark.parametrize("c1, c2", [("20p", "20.1p"), ("20.1p", "20p")])
def test_cap_ratio_in_both_orders(tmp_path, c1, c2):
    _, figures = run("mimcap", tmp_path, {"Xbig": {"c1": c1, "c2": c2}, "Xsmall": {"c1": "4p", "c2": "3.96p"}})
    first, second = float(c1[:-1]), float(c2[:-1])
    # echo prints five significant digits
    assert figures["c1_pf"] == pytest.approx(first, rel=1e-4)
    assert figures["c2_pf"] == pytest.approx(second, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(abs(first / second - 1) * 100, rel=1e-4)
    assert figures["ratio_error_4p_pct"] == pytest.approx(abs(4 / 3.96 - 1) * 100, rel=1e-4)


# The stand-ins gain 5 % per volt of drain voltage away from the held voltage,
# so a bench that holds the output elsewhere reads that fraction as error.
@pytest.mark.parametrize("bench, hold, error_1u, error_10u", [
    ("mirror", "Vhold hold 0 0.9", 0.05 * 0.8, 0.05 * -0.1),
    ("mirror", "Vhold hold 0 {vdd}", 0.05 * 1.7, 0.05 * 0.8),
    ("mirror_p14", "Vhold hold 0 0.9", 0.05 * 0.8, 0.05 * -0.1),
    ("mirror_p14", "Vhold hold 0 0", 0.05 * 1.7, 0.05 * 0.8),
])
def test_mirror_without_its_hold(tmp_path, bench, hold, error_1u, error_10u):
    # diode at 0.1 V for 1 uA and 1.0 V for 10 uA, from ground or from the supply
    _, figures = run(bench, tmp_path, edits={"Eout hold 0 in 0 1": hold})
    prefix = "error" if bench == "mirror" else "ratio_error"
    assert figures[f"{prefix}_1u_pct"] == pytest.approx(100 * error_1u, abs=1e-3)
    assert figures[f"{prefix}_10u_pct"] == pytest.approx(100 * error_10u, abs=1e-3)
    assert figures[f"{prefix}_pct"] == pytest.approx(100 * error_1u, abs=1e-3)


@pytest.mark.parametrize("bench, line, replacement, figure, value", [
    ("dac", "Vterm hold 0 0.9", "Vterm hold 0 0", "zero_na", 70 * (1 - 0.05 * 0.9)),
    ("dac", "Vterm hold 0 0.9", "Vterm hold 0 {vdd}", "zero_na", 70 * (1 + 0.05 * 0.9)),
    ("dac_p4", "Vterm hold 0 0.9", "Vterm hold 0 0", "zero_na", 70 * (1 + 0.05 * 0.9)),
    ("dac_p4", "Vterm hold 0 0.9", "Vterm hold 0 {vdd}", "zero_na", 70 * (1 - 0.05 * 0.9)),
    ("dac_outputs", "Vterm hold 0 0.9", "Vterm hold 0 0", "code8_na", 630 * (1 - 0.05 * 0.9)),
    ("dac_outputs", "Vterm hold 0 0.9", "Vterm hold 0 {vdd}", "code8_na", 630 * (1 + 0.05 * 0.9)),
    ("dac_outputs", "V1 hold out1 0", "V1 vdd out1 0", "match_12_pct", 100 * 0.05 * 0.9),
])
def test_dac_without_its_hold(tmp_path, bench, line, replacement, figure, value):
    _, figures = run(bench, tmp_path, edits={line: replacement})
    assert figures[figure] == pytest.approx(value, abs=1e-3)


def test_translinear_with_unequal_currents(tmp_path):
    # 0.1 uA more through B's 400 kOhm is 40 mV
    _, figures = run("translinear", tmp_path, {"Xdut": {"err": 0}}, edits={"Ib vdd gb dc 1u": "Ib vdd gb dc 1.1u"})
    assert figures["offset_mv"] == pytest.approx(-40, abs=1e-3)
    assert figures["vgs_mv"] == pytest.approx(400, abs=1e-3)
