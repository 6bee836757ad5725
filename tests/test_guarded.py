# Guard rings and deep n-well pockets
import json

import pytest

from mbalay import build, kit, magic
from mbalay.primitives import Mirror, Pockets, Ringed
from mbalay.primitives.rings import sides

SMALL = Mirror("small_mirror", "nfet_01v8", 1.0, 0.5, (1, 1))


def test_sides_close_a_ring():
    left, right = sides((0, 0, 4, 2), 1)[3], sides((0, 0, 4, 2), 1)[1]
    bottom, top = sides((0, 0, 4, 2), 1)[0], sides((0, 0, 4, 2), 1)[2]
    assert bottom == (-1, -1, 5, 0) and top == (-1, 2, 5, 3)
    assert left == (-1, 0, 0, 2) and right == (4, 0, 5, 2)


def test_ring_net_must_be_a_port():
    with pytest.raises(kit.ParameterError, match="net = 'VSS'"):
        Ringed("ringed", SMALL, net="VSS").check()


def test_ring_checks_its_child():
    with pytest.raises(kit.ParameterError, match="ratio"):
        Ringed("ringed", Mirror("bad", ratios=(1, 0))).check()


@pytest.mark.parametrize("count", [0, -1, 1.5, True])
def test_pocket_count_below_one_fails(count):
    with pytest.raises(kit.ParameterError, match="count"):
        Pockets("pockets", count=count).check()


def test_pockets_take_either_polarity():
    Pockets("pockets", flavour="pfet_01v8", count=1).check()
    Pockets("pockets", flavour="nfet_01v8", count=1).check()
    with pytest.raises(kit.ParameterError, match=r"^l = 0.345"):
        Pockets("pockets", flavour="pfet_01v8_lvt", l=0.345).check()


def test_pocket_sizes_are_checked():
    with pytest.raises(kit.ParameterError, match=r"^w = "):
        Pockets("pockets", w=0.415).check()
    Pockets("pockets", w=0.42).check()


def test_pocket_netlist_ties_bulk_to_source():
    text = Pockets("pockets", count=2).netlist()
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [card[1:5] for card in cards] == [["D1", "G1", "S1", "S1"], ["D2", "G2", "S2", "S2"]]
    assert ".subckt pockets D1 G1 S1 D2 G2 S2 VDDA VSSA" in text


def test_ringed_build_writes_its_sidecar(tmp_path):
    print("building a small mirror inside a p-tap ring")
    cell = Ringed("small_ringed", SMALL, net="B")
    build.build(cell, tmp_path)
    sidecar = json.loads((tmp_path / "spice" / "small_ringed.rings.json").read_text())
    assert sidecar["cell"] == "small_ringed"
    ring = sidecar["rings"][0]
    assert ring["net"] == "B" and ring["kind"] == "ptap"
    core = magic.extent(magic.read_mag(tmp_path / "mag" / "small_ringed" / "small_mirror.mag"))
    guard = ring["guard"]
    assert guard[0] < core[0] and guard[1] < core[1] and guard[2] > core[2] and guard[3] > core[3]
    text = (tmp_path / "spice" / "small_ringed.spice").read_text()
    assert ".subckt small_mirror " in text and "X0 IN OUT1 S B small_mirror" in text


def test_pockets_build_declares_three_kinds_of_ring(tmp_path):
    print("building two NMOS pockets in deep n-well")
    build.build(Pockets("small_pockets", w=1.0, l=0.5, count=2), tmp_path)
    rings = json.loads((tmp_path / "spice" / "small_pockets.rings.json").read_text())["rings"]
    assert [(ring["name"], ring["net"], ring["kind"]) for ring in rings] == [
        ("pocket1", "S1", "ptap"), ("pocket2", "S2", "ptap"), ("dnw", "VDDA", "ntap"), ("outer", "VSSA", "ptap")]
