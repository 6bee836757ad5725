# Rx study
import math
from pathlib import Path

import pytest

from mbalay.cells import CELLS
from mbalay.study import rx

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study_rx"
SIZES = {"n": (9.25, 3.16), "p": (11.85, 4.92)}
TT = rx.Corner("tt", "tt", 1.8, 27)


def names():
    return [rx.vector(polarity, role, index, quantity) for polarity in rx.LOOP for role in rx.ROLES
            for index in range(2) for quantity in rx.QUANTITIES]


def point(overdrive_n=-0.044, overdrive_p=0.041, rx_ac=43.06e3):
    return rx.Point("mbalay_cccii1", TT, 8, 630e-9, rx_ac, 14.2e-6, 9.0e-6, 174e-6, 70e-6, overdrive_n, overdrive_p,
                    0.12e-6, 0.04e-6, 580e-9, 580e-9, 0.2, 0.4)


# verdict at the 10 % limit

@pytest.mark.parametrize("ratio, passing", [(1.1001, False), (0.8999, False), (1.0999, True), (0.9001, True),
                                            (math.nan, False)])
def test_within_the_limit(ratio, passing):
    print(f"ratio {ratio}: {'pass' if rx.within(ratio) else 'fail'}")
    assert rx.within(ratio) is passing


@pytest.mark.parametrize("ratios", [[1.06, 0.93], [0.93, 1.06]])
def test_worst_ratio_in_either_order(ratios):
    print(f"worst of {ratios}: {rx.worst(ratios)}")
    assert rx.worst(ratios) == 0.93


def test_worst_of_nothing_fails():
    with pytest.raises(rx.StudyError):
        rx.worst([])


@pytest.mark.parametrize("rx_ac, failures, planned, passing", [
    (43.06e3, {}, 1, True),
    (43.06e3 / 1.1001, {}, 1, False),
    (43.06e3, {("mbalay_cccii2", None, TT, 8): "ngspice failed"}, 2, False),
    (43.06e3, {}, 2, False),
])
def test_study_verdict(rx_ac, failures, planned, passing):
    points = [point(rx_ac=rx_ac)]
    print(f"loop ratio {points[0].loop_ratio:.4f}, {len(failures)} failed, {planned} planned")
    assert rx.verdict(points, failures, planned) is passing


# operating-point files

def test_operating_point_reads_back():
    op = rx.read_values(CASES / "op_code8_tt.txt", names())
    print(f"{len(op)} values, n_output0_gm = {op['n_output0_gm']}")
    assert len(op) == 48 and op["n_output0_gm"] == 7.1e-6 and op["p_output1_vth"] == 0.454


@pytest.mark.parametrize("case, message", [("op_missing.txt", "no operating-point file"),
                                           ("op_garbled.txt", "is not a number"),
                                           ("op_empty.txt", "is empty")])
def test_unusable_operating_point_fails(case, message):
    with pytest.raises(rx.StudyError, match=message) as raised:
        rx.read_values(CASES / case, names())
    print(raised.value)


def test_operating_point_without_a_name_fails(tmp_path):
    text = (CASES / "op_code8_tt.txt").read_text().replace("p_output1_vth", "p_output1_xxx")
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(rx.StudyError, match="no value of p_output1_vth"):
        rx.read_values(tmp_path / "op.txt", names())


def test_operating_point_cut_short_fails(tmp_path):
    header, row = (CASES / "op_code8_tt.txt").read_text().splitlines()
    (tmp_path / "op.txt").write_text(header + "\n" + row[:len(row) // 2] + "\n")
    with pytest.raises(rx.StudyError, match="values"):
        rx.read_values(tmp_path / "op.txt", names())


# formulas against hand calculations

def test_coefficient_from_gm_and_current():
    # 20 uS at 1 uA: (20e-6)^2 / 2e-6 = 200 uA/V^2
    assert rx.transconductance_coefficient(20e-6, 1e-6) == pytest.approx(200e-6)


def test_coefficient_without_current_fails():
    with pytest.raises(rx.StudyError):
        rx.transconductance_coefficient(20e-6, 0.0)


@pytest.mark.parametrize("kn, kp, keff, ib, rx_ohm", [
    # 400 and 400 uA/V^2: Keff 400 * 400 / 40^2 = 100 uA/V^2, 2 Keff IB = 4e-10 at 2 uA, Rx 1 / (2 * 2e-5)
    (400e-6, 400e-6, 100e-6, 2e-6, 25e3),
    # 100 and 25 uA/V^2: Keff 2500 / 15^2 = 100/9 uA/V^2, 2 Keff IB = 1e-10 at 4.5 uA, Rx 1 / (2 * 1e-5)
    (100e-6, 25e-6, 100e-6 / 9, 4.5e-6, 50e3),
])
def test_paper_expression_by_hand(kn, kp, keff, ib, rx_ohm):
    print(f"Keff {rx.effective_coefficient(kn, kp) * 1e6:.3f} uA/V^2, Rx {rx.paper_rx(kn, kp, ib) / 1e3:.3f} kOhm")
    assert rx.effective_coefficient(kn, kp) == pytest.approx(keff)
    assert rx.paper_rx(kn, kp, ib) == pytest.approx(rx_ohm)


def test_bias_current_follows_the_bench():
    # (code + 1) x 70 nA x (0.6 + 0.4 T / 300.15 K)
    assert rx.bias_current(8, 27) == pytest.approx(630e-9)
    assert rx.bias_current(0, 85) == pytest.approx(70e-9 * (0.6 + 0.4 * 358.15 / 300.15))
    assert rx.bias_current(15, -40) == pytest.approx(1120e-9 * (0.6 + 0.4 * 233.15 / 300.15))


@pytest.mark.parametrize("vgs, vth, expected", [(0.396, 0.440, -0.044), (0.495, 0.454, 0.041),
                                                (-0.495, -0.454, 0.041)])
def test_overdrive_of_either_pmos_sign(vgs, vth, expected):
    assert rx.overdrive("p", vgs, vth) == pytest.approx(expected)


@pytest.mark.parametrize("overdrive_n, overdrive_p, in_range", [
    (-0.044, 0.041, False), (0.041, -0.044, False), (0.0, 0.041, False), (0.041, 0.0, False),
    (-0.001, -0.001, False), (0.001, 0.001, True),
])
def test_paper_out_of_range_unless_both_overdrives_are_positive(overdrive_n, overdrive_p, in_range):
    verdict = rx.paper_verdict(point(overdrive_n, overdrive_p))
    print(f"overdrives {overdrive_n * 1e3:.0f} and {overdrive_p * 1e3:.0f} mV: {verdict}")
    assert (verdict != rx.OUT_OF_RANGE) is in_range


def test_code_8_is_out_of_range():
    op = rx.read_values(CASES / "op_code8_tt.txt", names())
    result = rx.evaluate("mbalay_cccii1", TT, 8, op, 43.06e3)
    print(rx.row_text(result))
    assert result.loop_law == pytest.approx(1 / 23.2e-6)
    assert result.overdrive_n == pytest.approx(-0.044) and result.overdrive_p == pytest.approx(0.041)
    assert result.id_n == pytest.approx(580e-9) and result.vds_n == pytest.approx(0.2)
    assert rx.paper_verdict(result) == rx.OUT_OF_RANGE


def test_negative_ac_rx_fails():
    op = rx.read_values(CASES / "op_code8_tt.txt", names())
    with pytest.raises(rx.StudyError, match="Rx by AC"):
        rx.evaluate("mbalay_cccii1", TT, 8, op, -43.06e3)


# finding the loop

def test_loop_found_in_an_extracted_netlist():
    ports, devices = rx.flatten(CASES / "loop_extracted.spice", "mbalay_cccii1")
    loop = rx.find_loop(devices, SIZES, "loop_extracted.spice")
    found = {(polarity, role): sorted(device.path for device in loop[polarity][role])
             for polarity in loop for role in rx.ROLES}
    print(found)
    assert ports[:2] == ["y", "x"]
    assert found == {("n", "diode"): ["x0", "x3"], ("n", "output"): ["x1", "x2"],
                     ("p", "diode"): ["x4", "x7"], ("p", "output"): ["x5", "x6"]}


def test_loop_with_a_finger_missing_fails():
    ports, devices = rx.flatten(CASES / "loop_missing.spice", "mbalay_cccii1")
    with pytest.raises(rx.StudyError, match="found 2 diode and 1 output fingers of nfet_01v8_lvt") as raised:
        rx.find_loop(devices, SIZES, "loop_missing.spice")
    print(raised.value)


def test_loop_found_in_the_schematic(tmp_path):
    cell = CELLS[0]
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(cell.netlist())
    ports, devices = rx.flatten(netlist, cell.name)
    loop = rx.find_loop(devices, rx.cell_sizes(cell.name), netlist)
    found = {(polarity, role): sorted(device.path for device in loop[polarity][role])
             for polarity in loop for role in rx.ROLES}
    print(found)
    assert found == {("n", "diode"): ["xloopn.xm1", "xloopn.xm4"], ("n", "output"): ["xloopn.xm2", "xloopn.xm3"],
                     ("p", "diode"): ["xloopp.xm1", "xloopp.xm4"], ("p", "output"): ["xloopp.xm2", "xloopp.xm3"]}


def test_unknown_port_fails():
    with pytest.raises(rx.StudyError, match="vbias"):
        rx.pin_nets("mbalay_cccii1", ["y", "x", "zp1", "ib", "vbias", "vdda", "vssa"])


def test_study_without_its_netlist_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        rx.main([str(tmp_path / "mbalay_cccii1.spice"), "--out", str(tmp_path / "run")])
    print(raised.value.code)
    assert "no such netlist" in str(raised.value.code)


# decks

@pytest.mark.parametrize("corner, passives", [("tt", "res_typical__cap_typical"), ("ss", "res_high__cap_high"),
                                              ("ff", "res_low__cap_low")])
def test_models_as_signoff_loads_them(corner, passives):
    lines = rx.model_lines(rx.read_corners(names=[corner])[0])
    print("\n".join(lines))
    assert ".param MC_MM_SWITCH=0" in lines and ".param mismatch_factor=1" in lines
    assert any(line.endswith(f"parameters_fet_{corner}.spice") for line in lines)
    assert any(line.endswith(f"rescap/{passives}.spice") for line in lines)


# one ngspice run on the schematic

@pytest.mark.simulation
def test_schematic_at_tt_code_8(tmp_path):
    netlist = ROOT / "build" / "spice" / "mbalay_cccii1.spice"
    assert netlist.is_file(), f"{netlist}: not built, run make first"
    result = rx.run_point("mbalay_cccii1", netlist, rx.read_corners(names=["tt"])[0], 8, tmp_path / "run")
    print(rx.HEADER, rx.UNITS, rx.row_text(result), sep="\n")
    assert rx.within(result.loop_ratio)
    assert rx.paper_verdict(result) == rx.OUT_OF_RANGE
