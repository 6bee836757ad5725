# K study
import math
import re
from pathlib import Path

import pytest

from mbalay.cells import CELLS
from mbalay.study import k, rx

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study_k"
TT = rx.Corner("tt", "tt", 1.8, 27)
NFET = "sky130_fd_pr__nfet_01v8"


def case_fingers():
    """The fingers behind the files in tests/cases/study_k."""
    groups = {"s": tuple((f"xta1.xm{index}", NFET) for index in (2, 4, 6, 8))}
    groups.update({f"t{output}": tuple((f"xta2.xm{index}", NFET) for index in range(4)) for output in k.OUTPUTS})
    groups["d"] = (("xdiodes.xm1", NFET), ("xdiodes.xm4", NFET))
    groups.update({f"p{output}": ((f"xpair{output}.xm1", NFET), (f"xpair{output}.xm4", NFET))
                   for output in k.OUTPUTS})
    return k.Fingers(groups)


def point(ratio, q=3, output=1):
    """A point whose formula is exactly 1, so that its ratio is its K by AC."""
    return k.Point(TT, 8, q, output, 2e-6, 2e-6, 2e-6, 2e-6, ratio, 2)


def schematic(tmp_path):
    cell = k.mocca("mbalay_mocca")
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(cell.netlist())
    return cell, netlist


# verdict at the 5 % limit

@pytest.mark.parametrize("ratio, passing", [(0.9499, False), (0.95, True), (1.05, True), (1.0501, False),
                                            (math.nan, False)])
def test_agreement_at_the_edges(ratio, passing):
    print(f"ratio {ratio}: {'pass' if k.agrees(ratio) else 'fail'}")
    assert k.agrees(ratio) is passing


@pytest.mark.parametrize("ratio, passing", [(0.9499, False), (0.95, True), (1.05, True), (1.0501, False)])
def test_worst_point_decides(ratio, passing):
    points = [point(1.0, q=0), point(ratio, q=5), point(0.99, q=7)]
    print(f"ratios {[p.ratio for p in points]}: {'pass' if k.verdict(points, {}, 3) else 'fail'}")
    assert points[1].ratio == ratio
    assert k.verdict(points, {}, 3) is passing


@pytest.mark.parametrize("failures, planned", [({("tt", 15): "ngspice failed"}, 2), ({}, 2)])
def test_failed_or_missing_run_fails(failures, planned):
    print(f"{len(failures)} failed, {planned} planned")
    assert k.verdict([point(1.0)], failures, planned) is False


# the worst point

@pytest.mark.parametrize("ratios, worst_q", [([(0, 0.93), (5, 1.04)], 0), ([(5, 1.04), (0, 0.93)], 0),
                                             ([(2, 1.06), (6, 0.97)], 2), ([(6, 0.97), (2, 1.06)], 2)])
def test_worst_q_code_in_either_order(ratios, worst_q):
    found = k.worst_point([point(ratio, q=q) for q, ratio in ratios])
    print(f"worst of {ratios}: Q code {found.q}, ratio {found.ratio}")
    assert found.q == worst_q


def test_worst_of_nothing_fails():
    with pytest.raises(rx.StudyError, match="no point"):
        k.worst_point([])


def test_worst_of_a_nan_fails():
    with pytest.raises(rx.StudyError, match="ratio nan"):
        k.worst_point([point(1.0), point(math.nan, q=4)])


# operating-point files

def test_case_against_the_hand_figures():
    op = rx.read_values(CASES / "op_q3_tt.txt", k.op_names(case_fingers()))
    k_ac = rx.read_values(CASES / "ac_q3_tt.txt", ["k1", "k2", "k3", "k4"], "AC")
    points = k.evaluate(TT, 8, 3, op, {output: k_ac[f"k{output}"] for output in k.OUTPUTS}, case_fingers(), 2)
    for found in points:
        print(f"OUT{found.output}: I(S) {found.tail_s:.3e} I(T) {found.tail_t:.3e} formula {found.formula:.4f} "
              f"K AC {found.k_ac:.4f} ratio {found.ratio:.4f} gm/ID {found.gm_id_diode:.1f} {found.gm_id_pair:.1f}")

    # 2 x 2.00 uA / (2 x 2.00 uA) = 1.00, and 1.96 and 2.04 uA under T2 and T4 give 0.98 and 1.02
    assert [found.formula for found in points] == pytest.approx([1.0, 0.98, 1.0, 1.02], rel=1e-9)
    assert [found.ratio for found in points] == pytest.approx([0.97, 0.95 / 0.98, 0.97, 1 / 1.02], rel=1e-9)
    assert points[0].k_gm == pytest.approx(24 / 25, rel=1e-9)
    assert k.worst_point(points).output == 2


def test_operating_point_of_a_q_code_reads_back(tmp_path):
    for name in ("op", "ac"):
        (tmp_path / f"{name}_q3.txt").write_text((CASES / f"{name}_q3_tt.txt").read_text())
    op, k_ac = k.read_q(tmp_path, 3, k.op_names(case_fingers()))
    print(f"{len(op)} values, K by AC {k_ac}")
    assert len(op) == 47 and op["t4_f3_id"] == 0.51e-6 and k_ac == {1: 0.97, 2: 0.95, 3: 0.97, 4: 1.0}


@pytest.mark.parametrize("case, message", [("op_missing.txt", "no operating-point file"),
                                           ("op_garbled.txt", "is not a number")])
def test_unusable_operating_point_fails(tmp_path, case, message):
    (tmp_path / "ac_q3.txt").write_text((CASES / "ac_q3_tt.txt").read_text())
    if (CASES / case).is_file():
        (tmp_path / "op_q3.txt").write_text((CASES / case).read_text())
    with pytest.raises(rx.StudyError, match=message) as raised:
        k.read_q(tmp_path, 3, k.op_names(case_fingers()))
    print(raised.value)


def test_missing_ac_file_fails(tmp_path):
    (tmp_path / "op_q3.txt").write_text((CASES / "op_q3_tt.txt").read_text())
    with pytest.raises(rx.StudyError, match="no AC file") as raised:
        k.read_q(tmp_path, 3, k.op_names(case_fingers()))
    print(raised.value)


@pytest.mark.parametrize("pin, value, message", [("ia2_pin", 2.01e-6, "bench pushes"),
                                                 ("ia1_pin", -2.0e-6, "bench pushes"),
                                                 ("s_f0_id", -2.0e-6, r"I\(S\)")])
def test_operating_point_off_the_bench_fails(pin, value, message):
    op = rx.read_values(CASES / "op_q3_tt.txt", k.op_names(case_fingers()))
    op[pin] = value
    with pytest.raises(rx.StudyError, match=message) as raised:
        k.evaluate(TT, 8, 3, op, {1: 0.97, 2: 0.95, 3: 0.97, 4: 1.0}, case_fingers(), 2)
    print(raised.value)


# finding the fingers

def test_fingers_found_in_the_schematic(tmp_path):
    cell, netlist = schematic(tmp_path)
    ports, devices = rx.flatten(netlist, cell.name)
    fingers = k.find_fingers(cell, devices, netlist)
    nets = {device.path: device for device in devices}
    counts = {group: len(found) for group, found in fingers.groups.items()}
    print(counts)
    assert all(path.startswith("xta1.") and rx.base(nets[path].drain) == "s" for path, _ in fingers.groups["s"])
    for output in k.OUTPUTS:
        assert all(path.startswith("xta2.") and nets[path].drain == f"t{output}"
                   for path, _ in fingers.groups[f"t{output}"])
        assert all(path.startswith(f"xpair{output}.") and nets[path].gate == "inp"
                   for path, _ in fingers.groups[f"p{output}"])
    assert all(count > 0 for count in counts.values())
    assert k.pin_nets(cell.name, ports) == ["inp", "inn", "o1", "o2", "o3", "o4", "ia1", "ia2", "vdda", "0"]


def test_netlist_older_than_the_cell_fails(tmp_path):
    cell, netlist = schematic(tmp_path)
    text = netlist.read_text()
    ta2 = re.search(rf"^\.subckt {cell.name}_ta2 .*?^\.ends", text, re.S | re.M)[0]
    port = ta2.split("\n")[0].split()[3]
    moved = re.sub(rf"^(X\S+) {port} ", r"\1 OUT2 ", ta2, count=1, flags=re.M)
    netlist.write_text(text.replace(ta2, moved))
    ports, devices = rx.flatten(netlist, cell.name)
    with pytest.raises(rx.StudyError, match="group t1 differs") as raised:
        k.find_fingers(cell, devices, netlist)
    print(raised.value)


def test_pair_on_the_wrong_tail_fails(tmp_path):
    cell, netlist = schematic(tmp_path)
    netlist.write_text(netlist.read_text().replace("Xpair2 A2 INP T2 B2 INN T2", "Xpair2 A2 INP T2 B2 INN T1"))
    ports, devices = rx.flatten(netlist, cell.name)
    with pytest.raises(rx.StudyError, match="not on T2") as raised:
        k.find_fingers(cell, devices, netlist)
    print(raised.value)


def test_unknown_port_fails():
    with pytest.raises(rx.StudyError, match="vbias"):
        k.pin_nets("mbalay_mocca", ["inp", "inn", "out1", "vbias"])


# decks and the command

def test_deck_steps_through_every_q_code():
    text, names = k.deck("mbalay_mocca", ["inp", "inn", "out1", "out2", "out3", "out4", "ia1", "ia2", "vdda", "vssa"],
                         Path("/tmp/mbalay_mocca.spice"), TT, 8, case_fingers())
    print(text[-1200:])
    assert [f"alter vqq dc = {q + 1}" in text for q in k.Q_CODES] == [True] * 8
    assert text.count("\nop\n") == 8 and text.count("\nac lin 1 1000 1000\n") == 8
    assert "let s_f0_id = @m.xdut.xta1.xm2.msky130_fd_pr__nfet_01v8[id]" in text
    assert "let k4 = real(-i(Vo4))" in text and "wrdata ac_q7.txt k1 k2 k3 k4" in text
    assert "Xdut inp inn o1 o2 o3 o4 ia1 ia2 vdda 0 mbalay_mocca" in text


def test_table_shows_the_worst_output():
    points = [point(0.99, q=0, output=1), point(0.93, q=0, output=3), point(1.01, q=1, output=2),
              point(1.0, q=1, output=4)]
    text = k.table(points)
    print(text)
    rows = text.splitlines()[4:-1]
    assert len(rows) == 2
    assert rows[0].split()[-2:] == ["0.9300", "OUT3"] and rows[1].split()[-2:] == ["1.0100", "OUT2"]


def test_study_without_its_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        k.main([str(tmp_path / "mbalay_mocca.spice"), "--out", str(tmp_path / "run")])
    print(raised.value.code)
    assert "no such netlist" in str(raised.value.code)


def test_study_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "mbalay_cccii1.spice"
    netlist.write_text(CELLS[0].netlist())
    with pytest.raises(SystemExit) as raised:
        k.main([str(netlist), "--out", str(tmp_path / "run")])
    print(raised.value.code)
    assert "not an MO-CCCA" in str(raised.value.code)


# one ngspice run on the schematic

@pytest.mark.simulation
def test_schematic_against_the_hand_figures(tmp_path):
    netlist = ROOT / "build" / "spice" / "mbalay_mocca.spice"
    assert netlist.is_file(), f"{netlist}: not built, run python3 -m mbalay mbalay_mocca first"
    cell = k.mocca("mbalay_mocca")
    points = k.run_group(cell, netlist, rx.read_corners(names=["tt"])[0], 8, tmp_path / "run")
    for found in points:
        print(f"Q {found.q} OUT{found.output}: IA1 {found.ia1 * 1e9:.1f} nA IA2 {found.ia2 * 1e9:.1f} nA "
              f"I(S) {found.tail_s * 1e9:.1f} nA I(T) {found.tail_t * 1e9:.1f} nA formula {found.formula:.4f} "
              f"K AC {found.k_ac:.4f}")

    # At 27 C the PTAT factor is 0.6 + 0.4 x 300.15 / 300.15 = 1, so IA2 = (8 + 1) x 2/9 uA = 2.0 uA and at
    # Q code 3 IA1 = (3 + 1) x 2.0 uA / 4 = 2.0 uA, which gives IA2 / IA1 = 4 / (3 + 1) = 1.0.
    at_3 = [found for found in points if found.q == 3]
    assert len(at_3) == 4
    for found in at_3:
        assert found.ia2 == pytest.approx(2.0e-6, rel=1e-3) and found.ia1 == pytest.approx(2.0e-6, rel=1e-3)
        assert found.formula == pytest.approx(1.0, rel=0.03)

    # IA2 / IA1 is 1 at Q code 3 either way up, so Q codes 0 (4 / 1 = 4.0) and 7 (4 / 8 = 0.5) catch a swap
    for q, hand in ((0, 4.0), (7, 0.5)):
        for found in (found for found in points if found.q == q):
            assert found.formula == pytest.approx(hand, rel=0.03)
