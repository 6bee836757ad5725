# Guard-ring closure check
import io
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
    assert out.splitlines() == ["ring mbalay_case_gap_met1/outer VSSA: OPEN on met1 (no closed loop around the guarded region)",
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
