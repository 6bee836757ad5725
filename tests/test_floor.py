# Floorplan and channel routing
from dataclasses import dataclass, field

import pytest

from mbalay import kit
from mbalay.cells.floor import GAP, PITCH, POCKET_TIE, STEP, Floor, child_ports
from mbalay.magic import Mag, MagicError, Script


@dataclass
class Part:
    name: str
    ports: list
    ring: list = field(default_factory=list)

    def rings(self):
        return self.ring


def mag(name, width, height, labels):
    """A child of one box with met2 port labels at its left edge, heights given per port."""
    rects = {"metal2": [(0.0, 0.0, width, height)]}
    found = [(port, (0.0, y - 0.17, 0.26, y + 0.17), "metal2") for port, y in labels.items()]
    return Mag(name, rects, found, [], {})


def two_stacks(quiet=()):
    parts = {"a": Part("cell_a", ["P", "Q"]), "b": Part("cell_b", ["P", "R"]), "c": Part("cell_c", ["P", "S"])}
    nets = {"a": ["N1", "LOCAL"], "b": ["N1", "VSSA"], "c": ["N1", "OUT"]}
    mags = {"cell_a": mag("cell_a", 10, 5, {"P": 1.0, "Q": 2.0}),
            "cell_b": mag("cell_b", 8, 4, {"P": 1.0, "R": 3.0}),
            "cell_c": mag("cell_c", 20, 3, {"P": 1.0, "S": 2.0})}
    return Floor(["c"], [["a"], ["b"]], parts, nets, mags, ["OUT", "VSSA"], quiet=quiet)


def test_shared_nets_and_pins_take_the_street():
    floor = two_stacks().plan()
    assert set(floor.tracks) == {"N1", "OUT", "VSSA"}
    assert "LOCAL" not in floor.tracks
    assert list(floor.tracks)[:2] == ["OUT", "VSSA"]


def test_street_tracks_are_one_pitch_apart():
    floor = two_stacks().plan()
    ys = sorted(y for _, y in floor.lanes)
    assert all(abs(b - a - STEP) < 1e-9 for a, b in zip(ys, ys[1:]))


def test_street_lies_between_the_tiers():
    floor = two_stacks().plan()
    lower_top = floor.offsets["c"][1] + 3
    upper_bottom = min(floor.offsets[key][1] for key in ("a", "b"))
    ys = [y for _, y in floor.lanes]
    assert lower_top < min(ys) and max(ys) < upper_bottom


def test_street_nets_take_the_columns_farthest_from_the_stack():
    floor = two_stacks().plan()
    first = floor.columns[0]
    assert first["LOCAL"] > first["N1"]
    assert abs(first["LOCAL"] - first["N1"]) >= PITCH - 1e-9


def test_children_of_a_stack_keep_the_gap():
    parts = {"a": Part("cell_a", ["P"]), "b": Part("cell_b", ["P"])}
    nets = {"a": ["N1"], "b": ["N1"]}
    mags = {"cell_a": mag("cell_a", 10, 5, {"P": 1.0}), "cell_b": mag("cell_b", 8, 4, {"P": 1.0})}
    floor = Floor([], [["a", "b"]], parts, nets, mags, ["N1"]).plan()
    assert floor.offsets["b"][1] - (floor.offsets["a"][1] + 5) == pytest.approx(GAP)


def test_quiet_nets_run_between_shields():
    floor = two_stacks(quiet=["OUT", "N1"]).plan()
    sequence = [net for net, _ in floor.lanes]
    assert sequence[:5] == ["VSSA", "OUT", "VSSA", "N1", "VSSA"]
    assert floor.tracks["VSSA"] == floor.lanes[0][1]


def test_quiet_nets_without_the_shield_net_fail():
    parts = {"a": Part("cell_a", ["P"]), "b": Part("cell_b", ["P"])}
    nets = {"a": ["N1"], "b": ["N1"]}
    mags = {"cell_a": mag("cell_a", 10, 5, {"P": 1.0}), "cell_b": mag("cell_b", 8, 4, {"P": 1.0})}
    with pytest.raises(kit.ParameterError, match="shield net VSSA"):
        Floor([], [["a"], ["b"]], parts, nets, mags, [], quiet=["N1"]).plan()


def test_a_part_left_out_of_the_floorplan_fails():
    floor = two_stacks()
    with pytest.raises(kit.ParameterError, match="floorplan places"):
        Floor([], floor.upper, floor.parts, floor.nets, floor.mags, floor.pins)


def test_a_pin_on_no_child_fails():
    floor = two_stacks()
    floor.pins.append("NOWHERE")
    with pytest.raises(kit.ParameterError, match="NOWHERE"):
        floor.plan()


def test_a_missing_label_fails():
    part = Part("cell_a", ["P", "Q"])
    with pytest.raises(MagicError, match="no label for port Q"):
        child_ports(part, ["N1", "N2"], mag("cell_a", 10, 5, {"P": 1.0}))


def test_a_ring_side_on_met1_is_tied_above_its_corner():
    ring = Mag("cell_a", {"metal2": [(0, 0, 10, 10)]}, [("VSSA", (1.0, 0.5, 1.26, 9.5), "metal1")], [], {})
    (port,) = child_ports(Part("cell_a", ["VSSA"]), ["VSSA"], ring)
    assert port.tie and port.x == pytest.approx(1.13) and port.y == pytest.approx(0.5 + POCKET_TIE)


@pytest.mark.parametrize("layer, rect", [("metal1", (1.0, 0.5, 1.26, 0.8)), ("locali", (1.0, 0.5, 1.26, 9.5))])
def test_a_port_on_a_short_met1_or_another_layer_fails(layer, rect):
    child = Mag("cell_a", {"metal2": [(0, 0, 10, 10)]}, [("P", rect, layer)], [], {})
    with pytest.raises(MagicError, match="expected metal2"):
        child_ports(Part("cell_a", ["P"]), ["N1"], child)


def test_rings_of_children_move_with_them_and_name_the_cell_net():
    floor = two_stacks()
    floor.parts["a"].ring = [{"name": "pocket1", "net": "Q", "kind": "ptap", "layers": {}, "guard": [1, 1, 2, 2],
                              "width": 0.41}]
    rings = floor.draw(Script())
    moved = next(ring for ring in rings if ring["name"] == "a.pocket1")
    dx, dy = floor.offsets["a"]
    assert moved["net"] == "LOCAL"
    assert moved["guard"] == [kit.snap(1 + dx), kit.snap(1 + dy), kit.snap(2 + dx), kit.snap(2 + dy)]
    assert rings[-1]["name"] == "outer" and rings[-1]["net"] == "VSSA"


def test_pins_are_labelled_at_the_left_edge():
    floor = two_stacks()
    script = Script()
    floor.draw(script)
    text = script.text()
    assert "label OUT c metal2" in text and "label VSSA c metal2" in text
    assert text.count("port make") == 2
