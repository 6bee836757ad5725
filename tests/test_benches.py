# Bench measurements on behavioural stand-ins with known errors
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "tests" / "cases" / "standins.sp"


def run(bench, tmp_path, overrides=None, vdd=1.8):
    """Run a bench on the stand-ins; overrides set a stand-in's parameters by instance name."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = text.split("\n", 1)
    for instance, values in (overrides or {}).items():
        pattern = re.compile(rf"^({instance} .*)$", re.MULTILINE)
        assert pattern.search(rest), instance
        rest = pattern.sub(lambda found: found[1] + " " + " ".join(f"{k}={v}" for k, v in values.items()), rest)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd={vdd}\n.include {STANDINS}\n{rest}")
    print(f"running {bench} with {overrides}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found[1]] = float(found[2])
    return result, figures


@pytest.mark.parametrize("err", [0.02, -0.03])
def test_mirror_error_keeps_its_sign(tmp_path, err):
    _, figures = run("mirror", tmp_path, {"Xdut": {"err": err}})
    assert figures["error_1u_pct"] == pytest.approx(100 * err, abs=1e-3)
    assert figures["error_10u_pct"] == pytest.approx(100 * err, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(100 * abs(err), abs=1e-3)


@pytest.mark.parametrize("err", [0.01, -0.004])
def test_p14_ratio_error(tmp_path, err):
    _, figures = run("mirror_p14", tmp_path, {"Xdut": {"err": err}})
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
