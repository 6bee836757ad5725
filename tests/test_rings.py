# Guard-ring closure check
import io
import json
import subprocess
import sys
from pathlib import Path

import pytest

from mbalay.checks import rings


@pytest.fixture(scope="module")
def ring_cases(tmp_path_factory):
    print("writing the ring cases with their generator")
    folder = tmp_path_factory.mktemp("rings")
    script = Path(__file__).resolve().parent / "cases" / "make_ring_cases.py"
    subprocess.run([sys.executable, str(script), str(folder)], check=True, capture_output=True, timeout=120)
    return folder


@pytest.fixture(scope="module")
def pocket_cut(tmp_path_factory):
    print("cutting pocket1's ring in a copy of the built mbalay_pockets_n2")
    folder = tmp_path_factory.mktemp("pocket")
    script = Path(__file__).resolve().parent / "cases" / "make_ring_cases.py"
    build = Path(__file__).resolve().parent.parent / "build"
    made = subprocess.run([sys.executable, str(script), str(folder), "--pocket-from", str(build)],
                          capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stdout + made.stderr
    return folder


def edited(folder, name, **changes):
    """A copy of the closed case's sidecar with some keys of its ring changed."""
    data = json.loads((folder / "closed.rings.json").read_text())
    data["rings"][0].update(changes)
    path = folder / f"{name}.rings.json"
    path.write_text(json.dumps(data))
    return path


def run_check(*paths):
    out = io.StringIO()
    status = rings.main([str(path) for path in paths], out)
    return status, out.getvalue()


def test_closed_ring_passes(ring_cases):
    print("closed ring on tap, li1 and met1")
    results = rings.check_file(ring_cases / "closed.gds", ring_cases / "closed.rings.json")
    assert [result.passed for result in results] == [True]
    assert results[0].line() == "ring mbalay_case_closed/outer VSSA: closed on tap, li1, met1"


@pytest.mark.parametrize("name, expected", [
    ("gap_met1", {"tap": "closed", "li1": "closed", "met1": "open"}),
    ("wrong_layer", {"tap": "closed", "li1": "closed", "met1": "missing"}),
    ("misplaced", {"tap": "misplaced", "li1": "misplaced", "met1": "misplaced"}),
    ("overlapping", {"tap": "misplaced", "li1": "misplaced", "met1": "misplaced"}),
])
def test_bad_ring_fails(ring_cases, name, expected):
    print(f"ring case {name}")
    results = rings.check_file(ring_cases / f"{name}.gds", ring_cases / f"{name}.rings.json")
    assert len(results) == 1 and not results[0].passed
    assert results[0].states == expected


def test_gap_is_reported_open(ring_cases):
    print("one database unit gap in met1")
    status, out = run_check(ring_cases / "gap_met1.gds", ring_cases / "gap_met1.rings.json")
    assert status == 1
    assert out.splitlines() == ["ring mbalay_case_gap_met1/outer VSSA: OPEN on met1 (no closed loop on the ring's band)",
                     "rings: 0 closed, 1 failed"]


@pytest.mark.parametrize("name, failing", [("open_then_closed", "left"), ("closed_then_open", "right")])
def test_failing_ring_is_named(ring_cases, name, failing):
    print(f"two rings in {name}")
    status, out = run_check(ring_cases / f"{name}.gds", ring_cases / f"{name}.rings.json")
    assert status == 1
    assert f"ring mbalay_case_{name}/{failing} VSSA: OPEN on met1" in out
    passing = "right" if failing == "left" else "left"
    assert f"ring mbalay_case_{name}/{passing} VSSA: closed on tap, li1, met1" in out
    assert out.splitlines()[-1] == "rings: 1 closed, 1 failed"


def test_open_ring_inside_a_closed_one(ring_cases):
    print("open inner ring inside a closed outer ring")
    results = rings.check_file(ring_cases / "nested_open_inner.gds", ring_cases / "nested_open_inner.rings.json")
    states = {result.name: result.states for result in results}
    assert states["inner"] == {"tap": "open", "li1": "open", "met1": "open"}
    assert states["outer"] == {"tap": "closed", "li1": "closed", "met1": "closed"}


def test_nested_closed_rings_pass(ring_cases):
    print("closed inner ring inside a closed outer ring")
    status, out = run_check(ring_cases / "nested_closed.gds", ring_cases / "nested_closed.rings.json")
    assert status == 0 and out.splitlines()[-1] == "rings: 2 closed, 0 failed"


def test_cut_pocket_ring_is_open(pocket_cut):
    print("pocket1 cut open beside the deep n-well ring")
    status, out = run_check(pocket_cut / "pocket_cut.gds", pocket_cut / "pocket_cut.rings.json")
    assert status == 1
    assert "ring mbalay_pockets_n2/pocket1 S1: OPEN on tap, li1, met1" in out
    assert "ring mbalay_pockets_n2/dnw VDDA: closed on tap, li1, met1" in out
    assert out.splitlines()[-1] == "rings: 3 closed, 1 failed"


def test_wrong_implant_fails(ring_cases):
    print("p-tap ring drawn under nsdm")
    status, out = run_check(ring_cases / "wrong_implant.gds", ring_cases / "wrong_implant.rings.json")
    assert status == 1
    assert "WRONG IMPLANT on tap (ptap ring needs psdm over its band)" in out


def test_kind_must_match_the_layout(ring_cases):
    print("p-tap ring declared as an n-tap ring")
    sidecar = edited(ring_cases, "declared_ntap", kind="ntap")
    status, out = run_check(ring_cases / "closed.gds", sidecar)
    assert status == 1
    assert "WRONG IMPLANT on tap (ntap ring needs nsdm over its band)" in out


@pytest.mark.parametrize("width, passed", [(0.51, True), (0.5, False), (1.5, True)])
def test_band_width_edge(ring_cases, width, passed):
    print(f"ring drawn 0.5 to 1.5 um out, band {width} um wide")
    sidecar = edited(ring_cases, f"width_{width}", width=width)
    results = rings.check_file(ring_cases / "closed.gds", sidecar)
    assert results[0].passed is passed


@pytest.mark.parametrize("changes, words", [
    ({"width": 0}, "width 0 is not a positive number"),
    ({"width": "wide"}, "width 'wide' is not a positive number"),
    ({"kind": "nwell"}, "kind 'nwell' is not one of ptap, ntap"),
    ({"layers": {"li1": [67, 20]}}, "no tap layer"),
])
def test_bad_ring_entry_fails(ring_cases, changes, words):
    print(f"sidecar with {changes}")
    sidecar = edited(ring_cases, "bad_entry", **changes)
    status, out = run_check(ring_cases / "closed.gds", sidecar)
    assert status == 1 and words in out.splitlines()[0]


@pytest.mark.parametrize("gds, sidecar, words", [
    ("absent.gds", "closed", "no such layout"),
    ("truncated.gds", "closed", "cannot read the layout"),
    ("closed.gds", "garbled", "not JSON"),
    ("closed.gds", "no_guard", "ring 1 has no guard"),
    ("closed.gds", "other_cell", "sidecar is for mbalay_case_other"),
    ("closed.gds", "no_rings", "no rings listed"),
    ("closed.gds", "absent", "no such sidecar"),
])
def test_unreadable_input_fails(ring_cases, gds, sidecar, words):
    print(f"bad input {gds} with {sidecar}.rings.json")
    status, out = run_check(ring_cases / gds, ring_cases / f"{sidecar}.rings.json")
    assert status == 1
    assert "Traceback" not in out
    first, summary = out.splitlines()
    assert first.startswith("error: ") and words in first
    assert summary == "rings: 0 closed, 0 failed, 1 file not checked"


def test_one_bad_pair_fails_the_run(ring_cases):
    print("closed ring followed by a truncated layout")
    status, out = run_check(ring_cases / "closed.gds", ring_cases / "closed.rings.json",
                            ring_cases / "truncated.gds", ring_cases / "closed.rings.json")
    assert status == 1
    assert out.splitlines()[-1] == "rings: 1 closed, 0 failed, 1 file not checked"


@pytest.mark.parametrize("args", [[], ["closed.gds"]])
def test_usage_fails(ring_cases, args):
    print(f"command line with {len(args)} arguments")
    status, out = run_check(*[ring_cases / arg for arg in args])
    assert status == 2 and out.startswith("usage: ")


def test_command_line_exit_status(ring_cases):
    print("running python3 -m mbalay.checks.rings")
    good = [str(ring_cases / "closed.gds"), str(ring_cases / "closed.rings.json")]
    bad = [str(ring_cases / "truncated.gds"), str(ring_cases / "closed.rings.json")]
    command = [sys.executable, "-m", "mbalay.checks.rings"]
    passed = subprocess.run(command + good, capture_output=True, text=True, timeout=120)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "rings: 1 closed, 0 failed"
    failed = subprocess.run(command + good + bad, capture_output=True, text=True, timeout=120)
    assert failed.returncode == 1
    assert "Traceback" not in failed.stdout + failed.stderr


def test_generator_writes_every_case(ring_cases):
    made = sorted(path.name for path in ring_cases.iterdir())
    assert "closed.gds" in made and "truncated.gds" in made and "garbled.rings.json" in made
