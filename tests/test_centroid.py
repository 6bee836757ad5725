# Common-centroid check on built and generated layouts
import io
import subprocess
import sys
from pathlib import Path

import pytest

from mbalay import build
from mbalay.checks import centroid
from mbalay.primitives import Mirror

ROOT = Path(__file__).resolve().parent.parent


def dac_devices(outs):
    devices = {"G=IN SD=S,VC:IN": 4}
    for out in outs:
        devices[f"G=IN SD=S,VC:{out}"] = 2
        for bit in range(4):
            devices[f"G=D{bit}:IN+D{bit}B:S SD=S,VC:{out}"] = 2 ** (bit + 1)
    return devices


# built cells, their kind and the gates or units of each device
BUILT = {
    "mbalay_mirror_n11": ("mirror", {"G=IN SD=IN,S": 8, "G=IN SD=OUT1,S": 8}),
    "mbalay_mirror_p14": ("mirror", {"G=IN SD=IN,S": 1, "G=IN SD=OUT1,S": 4}),
    "mbalay_pair_n": ("pair", {"G=GA SD=DA,SA": 8, "G=GB SD=DB,SB": 8}),
    "mbalay_dac_n4": ("dac", dac_devices(["OUT"])),
    "mbalay_dac_n4x3": ("dac", dac_devices(["OUT1", "OUT2", "OUT3"])),
    "mbalay_mim_2x20p": ("mim", {"C1": 44, "C2": 44}),
    "mbalay_mim_4p": ("mim", {"C1": 8, "C2": 8}),
}


class Swapped(Mirror):
    """A 2:2 mirror with its first two fingers swapped, BABA in place of ABBA."""

    def order(self):
        order = super().order()
        order[1], order[2] = order[2], order[1]
        return order


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    print("writing the centroid cases with their generator")
    folder = tmp_path_factory.mktemp("centroid")
    script = ROOT / "tests" / "cases" / "make_centroid_cases.py"
    made = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stdout + made.stderr
    return folder


def run_check(*args):
    out = io.StringIO()
    status = centroid.main([str(arg) for arg in args], out)
    return status, out.getvalue()


def offsets(results):
    return {device.name: (float(device.dx), float(device.dy)) for device in results}


@pytest.mark.parametrize("cell", BUILT)
def test_built_cell_is_centred(cell):
    kind, expected = BUILT[cell]
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    print(f"checking {gds.relative_to(ROOT)} as a {kind}")
    assert gds.is_file(), f"{gds} is not built; run make first"
    results = centroid.check_file(gds, kind)
    for device in results:
        print(device.line())
    assert {device.name: device.count for device in results} == expected
    assert all(device.passed for device in results)


def test_swapped_fingers_fail(tmp_path):
    cell = Swapped("mbalay_mirror_swapped", flavour="nfet_01v8", w=1.0, l=1.0, ratios=(2, 2))
    print(f"building {cell.name} with finger order {cell.order()} into {tmp_path}")
    build.build(cell, root=tmp_path)
    status, out = run_check(tmp_path / "gds" / f"{cell.name}.gds", "mirror")
    print(out)
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 3 and all("OFF-CENTRE" in line for line in lines[:2])
    assert lines[0].startswith(f"{cell.name} G=IN SD=IN,S: 2 gates")
    assert lines[1].startswith(f"{cell.name} G=IN SD=OUT1,S: 2 gates")
    assert lines[2].startswith("centroids: 0 within 5 nm, 2 off-centre, worst ")

    # BABA moves each device half a finger pitch, in opposite directions
    results = centroid.check_file(tmp_path / "gds" / f"{cell.name}.gds", "mirror")
    (ax, ay), (bx, by) = offsets(results).values()
    assert ax > 100 and bx == -ax and ay == by == 0


def test_generated_row_is_centred(cases):
    print("row D A B B A D placed in a child cell")
    status, out = run_check(cases / "centred.gds", "mirror")
    assert status == 0
    assert out.splitlines() == [
        "mbalay_case_centred G=IN SD=OUT1,S: 2 gates, 0.0 nm off centre (x +0.0, y +0.0)",
        "mbalay_case_centred G=IN SD=OUT2,S: 2 gates, 0.0 nm off centre (x +0.0, y +0.0)",
        "centroids: 2 within 5 nm, 0 off-centre, worst 0.0 nm (mbalay_case_centred G=IN SD=OUT1,S)",
    ]


@pytest.mark.parametrize("shift, offset, passed", [(9, 4.5, True), (10, 5.0, True), (11, 5.5, False)])
def test_limit_edge(cases, shift, offset, passed):
    print(f"one gate of OUT1 moved {shift} nm, so OUT1 is {offset} nm off")
    status, out = run_check(cases / f"shift_{shift}.gds", "mirror")
    first = out.splitlines()[0]
    assert first.startswith(f"mbalay_case_shift_{shift} G=IN SD=OUT1,S: 2 gates, {offset:.1f} nm off centre "
                            f"(x +{offset:.1f}, y +0.0)")
    assert first.endswith("OFF-CENTRE, above 5 nm") is not passed
    assert status == (0 if passed else 1)


@pytest.mark.parametrize("case, worst", [("worst_a", "OUT1"), ("worst_b", "OUT2")])
def test_worst_device_is_named(cases, case, worst):
    print(f"{case}: one device 10 nm off, the other 7 nm")
    status, out = run_check(cases / f"{case}.gds", "mirror")
    assert status == 1
    assert out.splitlines()[-1] == (f"centroids: 0 within 5 nm, 2 off-centre, "
                                    f"worst 10.0 nm (mbalay_case_{case} G=IN SD={worst},S)")


@pytest.mark.parametrize("first, second", [("shift_11", "worst_a"), ("worst_a", "shift_11")])
def test_worst_of_two_files_in_both_orders(cases, first, second):
    print(f"{first} then {second}")
    status, out = run_check(cases / f"{first}.gds", "mirror", cases / f"{second}.gds", "mirror")
    assert status == 1
    assert out.splitlines()[-1] == ("centroids: 1 within 5 nm, 3 off-centre, "
                                    "worst 10.0 nm (mbalay_case_worst_a G=IN SD=OUT1,S)")


def test_gates_are_weighted_by_area(cases):
    print("one OUT1 gate twice as wide as the other")
    results = centroid.check_file(cases / "weighted.gds", "mirror")
    assert offsets(results) == {"G=IN SD=OUT1,S": (-1000.0, 0.0), "G=IN SD=OUT2,S": (0.0, 0.0)}


@pytest.mark.parametrize("case, expected", [
    ("mim_centred", {"C1": (0.0, 0.0), "C2": (0.0, 0.0)}),
    ("mim_swapped", {"C1": (-12000.0, 0.0), "C2": (12000.0, 0.0)}),
    ("mim_dummy_moved", {"C1": (-10.0, 0.0), "C2": (-10.0, 0.0)}),
])
def test_generated_mim_array(cases, case, expected):
    print(f"capacitor array {case}")
    results = centroid.check_file(cases / f"{case}.gds", "mim")
    assert offsets(results) == expected
    assert [device.count for device in results] == [4, 4]
    assert all(device.passed for device in results) is (case == "mim_centred")


@pytest.mark.parametrize("case, kind, words", [
    ("absent", "mirror", "absent.gds: no such layout"),
    ("truncated", "mirror", "cannot read the layout (Unexpected end-of-file"),
    ("garbled", "mirror", "cannot read the layout (Stream has unknown format"),
    ("two_tops", "mirror", "expected one top cell, found "),
    ("empty", "mirror", "no gates (poly over diff)"),
    ("centred", "ring", "kind 'ring' is not one of mirror, pair, dac, mim"),
    ("unlabelled", "mirror", "diffusion net of the gate at (7.500, 8.000) um reaches no port label"),
    ("shorted", "mirror", "one net carries the port labels OUT1 and OUT2"),
    ("one_sided", "pair", "gate at (9.700, 8.000) um has 1 diffusion side(s)"),
    ("mim_unlabelled", "mim", "top plate of the unit at (20.000, 12.000) um reaches no port label"),
    ("mim_centred", "mirror", "no gates (poly over diff)"),
])
def test_unreadable_input_fails(cases, case, kind, words):
    print(f"bad input {case}.gds as a {kind}")
    status, out = run_check(cases / f"{case}.gds", kind)
    assert status == 1
    assert "Traceback" not in out
    first, summary = out.splitlines()
    assert first.startswith("error: ") and words in first
    assert summary == "centroids: 0 within 5 nm, 0 off-centre, 1 file not checked"


def test_one_bad_file_fails_the_run(cases):
    print("centred row followed by a truncated layout")
    status, out = run_check(cases / "centred.gds", "mirror", cases / "truncated.gds", "mirror")
    assert status == 1
    assert out.splitlines()[-1] == ("centroids: 2 within 5 nm, 0 off-centre, worst 0.0 nm "
                                    "(mbalay_case_centred G=IN SD=OUT1,S), 1 file not checked")


@pytest.mark.parametrize("args", [[], ["centred.gds"]])
def test_usage_fails(cases, args):
    print(f"command line with {len(args)} arguments")
    status, out = run_check(*[cases / arg for arg in args])
    assert status == 2 and out.startswith("usage: ")


def test_command_line_exit_status(cases):
    print("running python3 -m mbalay.checks.centroid")
    command = [sys.executable, "-m", "mbalay.checks.centroid"]
    passed = subprocess.run(command + [str(cases / "centred.gds"), "mirror"], capture_output=True, text=True,
                            timeout=120, cwd=ROOT)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    failed = subprocess.run(command + [str(cases / "shift_11.gds"), "mirror"], capture_output=True, text=True,
                            timeout=120, cwd=ROOT)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1].startswith("centroids: 1 within 5 nm, 1 off-centre, worst 5.5 nm")
    assert "Traceback" not in failed.stdout + failed.stderr


def test_generator_writes_every_case(cases):
    made = {path.name for path in cases.iterdir()}
    assert {"centred.gds", "shift_11.gds", "weighted.gds", "mim_swapped.gds", "truncated.gds"} <= made
