# Pocket pair and cascode mirror benches on behavioural stand-ins
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "tests" / "cases" / "standins_pockets.sp"


def run(bench, tmp_path, overrides=None, vdd=1.8, rename=None):
    """Run a bench on the stand-ins; overrides set a stand-in's parameters by instance name."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = text.split("\n", 1)
    for instance, values in (overrides or {}).items():
        pattern = re.compile(rf"^({instance} .*)$", re.MULTILINE)
        assert pattern.search(rest), instance
        rest = pattern.sub(lambda found: found[1] + " " + " ".join(f"{k}={v}" for k, v in values.items()), rest)
    for old, new in (rename or {}).items():
        assert old in rest, old
        rest = rest.replace(old, new)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd={vdd}\n.include {STANDINS}\n{rest}")
    print(f"running {bench} with {overrides or {}} {rename or ''}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found[1]] = float(found[2])
    print(f"  {figures}")
    return result, figures


# pocket pairs
@pytest.mark.parametrize("n_err, p_err", [(0.01, -0.02), (-0.01, 0.02)])
def test_pocket_offsets_are_a_minus_b(tmp_path, n_err, p_err):
    _, figures = run("pockets", tmp_path, {"Xn": {"err": n_err}, "Xp": {"err": p_err}})

    # 1 uA through 400 kOhm and 500 kOhm, so B is 4 mV and 5 mV high for err = 0.01
    assert figures["offset_n_mv"] == pytest.approx(-400 * n_err, abs=1e-3)
    assert figures["offset_p_mv"] == pytest.approx(-500 * p_err, abs=1e-3)
    assert figures["vgs_n_mv"] == pytest.approx(400 * (1 + n_err / 2), abs=1e-3)
    assert figures["vsg_p_mv"] == pytest.approx(500 * (1 + p_err / 2), abs=1e-3)


@pytest.mark.parametrize("cell", ["mbalay_pair_n_pockets", "mbalay_pair_p_wells"])
def test_missing_pocket_pair_gives_no_figure(tmp_path, cell):
    result, figures = run("pockets", tmp_path, rename={cell: "nokit_pair"})
    print(result.stdout[-300:])
    assert "offset_n_mv" not in figures and "offset_p_mv" not in figures


def test_open_pocket_device_gives_no_passing_offset(tmp_path):
    _, figures = run("pockets", tmp_path, {"Xn": {"err": 1e9}})
    assert not abs(figures.get("offset_n_mv", math.nan)) < 1000


# cascode mirror
@pytest.mark.parametrize("err", [0.0099, 0.0101, -0.0099, -0.0101])
def test_cascode_ratio_error_either_side_of_one_percent(tmp_path, err):
    _, figures = run("cascode", tmp_path, {"Xratio": {"err": err}})
    assert figures["ratio_error_pct"] == pytest.approx(100 * abs(err), abs=1e-4)
    assert (figures["ratio_error_pct"] > 1.0) == (abs(err) > 0.01)


@pytest.mark.parametrize("cascode", ["299meg", "301meg"])
def test_cascode_rout_ratio_either_side_of_thirty(tmp_path, cascode):
    _, figures = run("cascode", tmp_path, {"Xcas": {"rlow": cascode, "rhigh": cascode}})
    resistance = float(cascode[:-3])
    assert figures["rout_cascode_megohm"] == pytest.approx(resistance, rel=1e-4)
    assert figures["rout_plain_megohm"] == pytest.approx(10, rel=1e-4)
    assert figures["rout_ratio"] == pytest.approx(resistance / 10, rel=1e-4)
    assert (figures["rout_ratio"] >= 30) == (resistance > 300)


@pytest.mark.parametrize("cascode, plain, where", [(("1g", "3g"), ("10meg", "20meg"), 0.3),
                                                    (("3g", "1g"), ("20meg", "10meg"), 1.2)])
def test_cascode_rout_takes_the_least_in_both_orders(tmp_path, cascode, plain, where):
    # the least resistance lies at 0.3 V in one case and at VDD - 0.6 V in the other
    overrides = {"Xcas": dict(zip(("rlow", "rhigh"), cascode)), "Xplain": dict(zip(("rlow", "rhigh"), plain))}
    _, figures = run("cascode", tmp_path, overrides)
    assert figures["rout_cascode_megohm"] == pytest.approx(1000, rel=1e-4)
    assert figures["rout_cascode_at_v"] == pytest.approx(where, abs=1e-4)
    assert figures["rout_plain_megohm"] == pytest.approx(10, rel=1e-4)
    assert figures["rout_ratio"] == pytest.approx(100, rel=1e-4)


def test_cascode_range_follows_the_supply(tmp_path):
    # at 1.62 V the range ends at 1.02 V, where rhigh applies
    _, figures = run("cascode", tmp_path, {"Xcas": {"rlow": "3g", "rhigh": "1g"}}, vdd=1.62)
    assert figures["rout_cascode_megohm"] == pytest.approx(1000, rel=1e-4)
    assert figures["rout_cascode_at_v"] == pytest.approx(1.02, abs=1e-4)


def test_dead_cascode_output_gives_no_passing_figure(tmp_path):
    # an output that carries no current has no resistance to speak of, so none is printed
    result, figures = run("cascode", tmp_path, {"Xratio": {"err": -1}, "Xcas": {"err": -1}})
    print(result.stdout[-300:])
    assert figures["ratio_error_pct"] == pytest.approx(100, abs=1e-3)
    assert "rout_ratio" not in figures and "rout_cascode_megohm" not in figures
    assert "no output resistance" in result.stdout


def test_missing_plain_mirror_gives_no_figure(tmp_path):
    result, figures = run("cascode", tmp_path, rename={"mbalay_mirror_p12_plain": "nokit_mirror"})
    print(result.stdout[-300:])
    assert not figures
