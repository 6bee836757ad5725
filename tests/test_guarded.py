# Guard rings and deep n-well pockets
import json
import math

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


def test_short_pocket_netlist_text():
    print("writing the netlist of an ABBA pair of short NMOS pockets")
    text = Pockets("short", "nfet_01v8_lvt", 2.35, 0.25, pattern="ABBA").check().netlist()
    assert text.splitlines()[1:] == [
        ".subckt short DA GA SA DB GB SB VDDA VSSA",
        "XM1 DA GA SA SA sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.25 nf=1",
        "XM2 DB GB SB SB sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.25 nf=1",
        "XM3 DB GB SB SB sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.25 nf=1",
        "XM4 DA GA SA SA sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.25 nf=1",
        ".ends short",
    ]


def flat(folder, cell, layers):
    """Rectangles of the given layers in a built cell and every cell below it."""
    mag = magic.read_mag(folder / f"{cell}.mag")
    rects = mag.layer(*layers)
    for use in mag.uses:
        a, b, c, d, e, f = use["transform"]
        for x1, y1, x2, y2 in flat(folder, use["cell"], layers):
            xs = (a * x1 + b * y1 + c * mag.scale, a * x2 + b * y2 + c * mag.scale)
            ys = (d * x1 + e * y1 + f * mag.scale, d * x2 + e * y2 + f * mag.scale)
            rects.append((min(xs), min(ys), max(xs), max(ys)))
    return rects


def narrowest_gap(rects):
    """Smallest distance between two shapes that do not touch."""
    def apart(a, b):
        return math.hypot(max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3]))

    shapes = []
    for rect in rects:
        joined = [shape for shape in shapes if any(apart(rect, other) == 0 for other in shape)]
        shapes = [shape for shape in shapes if shape not in joined] + [[rect] + sum(joined, [])]
    return min(apart(a, b) for k, shape in enumerate(shapes) for other in shapes[k + 1:] for a in shape for b in other)


@pytest.mark.parametrize("cell", [
    Pockets("short_pockets", "nfet_01v8_lvt", 0.42, 0.15, pattern="ABBA"),
    Pockets("short_wells", "pfet_01v8_lvt", 0.42, 0.35, count=2),
    Ringed("short_ringed", Mirror("short_mirror", "nfet_01v8_lvt", 0.42, 0.15, (4, 2)), net="B"),
], ids=lambda cell: cell.name)
def test_short_channel_metal_spacing(tmp_path, cell):
    print(f"building {cell.name} at minimum width and length, then measuring met1 and met2 spacing")
    build.build(cell, tmp_path)
    folder = tmp_path / "mag" / cell.name
    assert narrowest_gap(flat(folder, cell.name, ["metal1", "viali", "via1"])) >= 0.14 - 1e-6
    assert narrowest_gap(flat(folder, cell.name, ["metal2", "via1"])) >= 0.14 - 1e-6
