# MO-CCCA cell generator
import re

import pytest

from mbalay import gmid, kit
from mbalay.build import build
from mbalay.cells import CELLS, sizing
from mbalay.cells.mocca import CODES, Mocca, Target, gm_id_at, ia1, inversion, plateau

CELL = next(cell for cell in CELLS if isinstance(cell, Mocca))


# parameters

@pytest.mark.parametrize("change, message", [
    ({"kit": "nokit"}, "nokit"),
    ({"target": Target(pair_flavour="pfet_01v8")}, "NMOS"),
    ({"target": Target(coefficient=0.0)}, "coefficient"),
    ({"target": Target(coefficient=0.3001)}, "coefficient"),
    ({"target": Target(coefficient=-0.05)}, "coefficient"),
])
def test_check_refuses(change, message):
    print(f"checking {change}")
    with pytest.raises(kit.ParameterError, match=message):
        Mocca("mbalay_mocca_test", **change).check()


@pytest.mark.parametrize("coefficient", [0.3, 0.05, 0.001])
def test_check_takes_a_coefficient_up_to_the_edge(coefficient):
    Mocca("mbalay_mocca_test", target=Target(coefficient=coefficient)).check()


def test_ports():
    assert CELL.ports == ["INP", "INN", "OUT1", "OUT2", "OUT3", "OUT4", "IA1", "IA2", "VDDA", "VSSA"]


# inversion coefficient

def test_inversion_by_hand():
    # gm/ID at 0.954 of the plateau: 2 / 0.954 - 1 = 1.0964, squared 1.2021, less 1 and over 4 is 0.0505
    assert inversion(0.954 * 26.0, 26.0) == pytest.approx(0.0505, abs=2e-4)
    assert inversion(26.0, 26.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("coefficient", [0.01, 0.05, 0.2])
def test_gm_id_at_inverts_inversion(coefficient):
    top = plateau("nfet_01v8", 0.35)
    assert inversion(gm_id_at("nfet_01v8", 0.35, coefficient), top) == pytest.approx(coefficient, rel=1e-9)


def test_pairs_at_the_coefficient_at_code_15():
    # each pair device is two fingers and carries IA2 / 2 at code 15 and the Q = 1 setting
    target = CELL.target
    w, l = CELL.sizes()["pair"]
    finger = CODES[15] / 4
    gm_id = sizing.gm_id_of(target.pair_flavour, w, l, finger)
    found = inversion(gm_id, plateau(target.pair_flavour, l))
    print(f"pair finger {w} / {l} um at {finger * 1e6:.3f} uA: gm/ID {gm_id:.2f}, inversion coefficient {found:.4f}")
    assert found == pytest.approx(target.coefficient, rel=0.05)


# gain

@pytest.mark.parametrize("q, gain", [(0, 4.0), (3, 1.0), (7, 0.5)])
def test_gain_by_hand(q, gain):
    # K = n IA2 / (2 IA1) with IA1 = (q + 1) IA2 / 4 and n = 2
    ia2 = CODES[8]
    assert CELL.n == 2
    assert CELL.n * ia2 / (2 * ia1(ia2, q)) == pytest.approx(gain)


def finger_sum(key, drain, q=3):
    """Current in units of IA2 of every finger of a part whose drain is on a net."""
    return sum(CELL.finger_current(key, q) for found, _, net, *rest in CELL.transistors()
               if found == key and net == drain)


@pytest.mark.parametrize("key, drain, q, expected", [
    ("ta2", "T1", 3, 1.0), ("ta2", "T4", 3, 1.0), ("ta1", "S", 3, 1.0), ("ta1", "S", 7, 2.0),
    ("ta1", "S", 0, 0.25), ("sources", "INP", 3, 1.0), ("sources", "INN", 7, 2.0), ("load1", "OUT1", 3, 0.5),
])
def test_tail_and_source_currents(key, drain, q, expected):
    found = finger_sum(key, drain, q)
    print(f"{key} into {drain} at Q code {q}: {found:.4f} IA2")
    assert found == pytest.approx(expected)


# netlist

def test_part_ports_match_their_nets():
    nets = CELL.connections()
    for key, part in CELL.parts().items():
        assert len(part.ports) == len(nets[key]), key


def test_wrong_net_count_fails():
    cell = Mocca("mbalay_mocca_test")
    nets = cell.connections()
    nets["sinks"] = nets["sinks"] + ["VSSA"]
    cell.connections = lambda: nets
    with pytest.raises(kit.ParameterError, match="ports"):
        cell.netlist()


def test_no_multiplier_and_every_instance_defined():
    text = CELL.netlist()
    assert not re.search(r"\bm\s*=", text)
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for cell in re.findall(r"^X\S+ .* (mbalay_\S+)$", text, re.M):
        assert cell in defined


def test_top_pins():
    top = re.search(r"^\.subckt mbalay_mocca (.*)$", CELL.netlist(), re.M)[1].split()
    assert top == CELL.ports


def test_headroom_leaves_out_only_the_diodes():
    terms = {label for label, *rest in CELL.headroom_terms()}
    diodes = {f"{key}.{name}" for key, name, drain, source, flavour, w, l, gate in CELL.transistors() if gate == drain}
    every = {f"{key}.{name}" for key, name, *rest in CELL.transistors()}
    assert terms == every - diodes
    assert any(label.startswith("load1.") for label in terms)
    assert any(label.startswith("pcp.") for label in terms)


# build

def test_build_writes_the_netlist_and_no_layout(tmp_path):
    stale = tmp_path / "gds" / "mbalay_mocca.gds"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    build(Mocca("mbalay_mocca"), root=tmp_path)
    assert (tmp_path / "spice" / "mbalay_mocca.spice").read_text() == CELL.netlist()
    assert (tmp_path / "spice" / "mbalay_mocca.headroom.inc").read_text().startswith("* mbalay_mocca")
    assert not stale.exists()
