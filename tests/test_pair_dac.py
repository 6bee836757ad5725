# Translinear pair, cascode mirror, pockets and DAC
import pytest

from mbalay import build, kit
from mbalay.primitives import INSTANCES, CascodeMirror, Dac, Pair, Pockets, spread


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def centroid(rows, device):
    """Centre of a device's fingers over rows given as lists of device names."""
    spots = [(x, y) for y, row in enumerate(rows) for x, name in enumerate(row) if name == device]
    return sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)


# pair
@pytest.mark.parametrize("units", [(2, 3), (3, 2), (2,), (2, 2, 2), "22"])
def test_pair_needs_two_equal_device_lists(units):
    with pytest.raises(kit.ParameterError, match="units"):
        Pair("pair", units=units).check()


@pytest.mark.parametrize("units", [(0, 0), (-1, -1)])
def test_pair_needs_a_finger(units):
    with pytest.raises(kit.ParameterError, match="units"):
        Pair("pair", units=units).check()


def test_pair_sizes_below_the_kit_fail():
    with pytest.raises(kit.ParameterError, match=r"^l = 0.145"):
        Pair("pair", l=0.145).check()
    with pytest.raises(kit.ParameterError, match=r"^w = 0.415"):
        Pair("pair", w=0.415).check()
    Pair("pair", w=0.42, l=0.15).check()


def test_pair_rows_share_the_centre():
    print("checking the pair's centroid over its two rows")
    pair = Pair("pair", units=(3, 3))
    rows = [[finger.gate for finger in row.fingers] for row in pair.rows()]
    assert rows[0].count("GA") == rows[1].count("GA") == 3
    assert centroid(rows, "GA") == pytest.approx(centroid(rows, "GB"))


def test_pair_netlist():
    pair = Pair("pair", units=(2, 2)).check()
    text = pair.netlist()
    assert ".subckt pair DA GA SA DB GB SB B" in text
    devices = [card for card in cards(text) if "GA" in card or "GB" in card]
    assert len(devices) == 8
    assert sum(card[2] == "GA" for card in devices) == 4


# cascode mirror
def test_cascode_rows_keep_the_interleave():
    mirror = CascodeMirror("cascode", ratios=(1, 2)).check()
    bottom, top = mirror.rows()
    drains = [finger.drain for finger in top.fingers if not finger.dummy]
    sources = [finger.source for finger in top.fingers if not finger.dummy]
    assert sources == [finger.drain for finger in bottom.fingers if not finger.dummy]
    assert drains.count("IN") == 1 and drains.count("OUT1") == 2
    assert mirror.ports == ["IN", "OUT1", "VC", "S", "B"]


def test_cascode_size_below_the_kit_fails():
    with pytest.raises(kit.ParameterError, match="cascode_l"):
        CascodeMirror("cascode", cascode_l=0.145).check()


# pockets
def test_pocket_pattern_names_the_devices():
    pockets = Pockets("pockets", pattern="ABBA").check()
    assert pockets.ports == ["DA", "GA", "SA", "DB", "GB", "SB", "VDDA", "VSSA"]
    assert [card[1:5] for card in cards(pockets.netlist())] == [
        ["DA", "GA", "SA", "SA"], ["DB", "GB", "SB", "SB"], ["DB", "GB", "SB", "SB"], ["DA", "GA", "SA", "SA"]]


def test_pmos_pockets_have_no_deep_nwell_port():
    pockets = Pockets("wells", flavour="pfet_01v8_lvt", l=0.35, pattern="AB").check()
    assert pockets.ports == ["DA", "GA", "SA", "DB", "GB", "SB", "VSSA"]
    assert "n-wells of their own" in pockets.netlist()


@pytest.mark.parametrize("pattern", ["", "A-B", "A B", 12])
def test_garbled_pocket_pattern_fails(pattern):
    with pytest.raises(kit.ParameterError, match="pattern"):
        Pockets("pockets", pattern=pattern).check()


# DAC
@pytest.mark.parametrize("weights", [(), [], None, (1, 2, 3, 8), (2, 4), (1, 2, 8, 4), (1, 1)])
def test_dac_weights_must_be_binary(weights):
    with pytest.raises(kit.ParameterError, match="weights"):
        Dac("dac", weights=weights).check()


def test_one_bit_dac_passes():
    Dac("dac", weights=(1,)).check()


@pytest.mark.parametrize("key", ["reference", "outputs", "dummies"])
def test_dac_counts_below_one_fail(key):
    with pytest.raises(kit.ParameterError, match=key):
        Dac("dac", **{key: 0}).check()
    Dac("dac", **{key: 1}).check()


@pytest.mark.parametrize("key", ["w", "switch_w", "cascode_w"])
def test_dac_width_just_below_the_kit_fails(key):
    with pytest.raises(kit.ParameterError, match=f"^{key} = 0.415"):
        Dac("dac", **{key: 0.415}).check()


@pytest.mark.parametrize("key", ["l", "switch_l", "cascode_l"])
def test_dac_length_just_below_the_kit_fails(key):
    with pytest.raises(kit.ParameterError, match=f"^{key} = 0.145"):
        Dac("dac", **{key: 0.145}).check()


def test_dac_unit_rows_share_the_centre():
    print("checking every DAC device against the array centre")
    dac = Dac("dac", reference=3, outputs=2).check()
    units = [row for row in dac.rows() if row.l == dac.l]
    assert len(units) == 2
    rows = [[(finger.gate, finger.drain) if not finger.dummy else None for finger in row.fingers] for row in units]
    middle = ((len(rows[0]) - 1) / 2, 0.5)
    devices = {name for row in rows for name in row if name}
    assert len(devices) == 1 + 2 * 5
    for device in devices:
        assert centroid(rows, device) == pytest.approx(middle), device


def test_spread_places_each_device_its_count():
    order = spread([1, 2, 4, 8])
    assert [order.count(device) for device in range(4)] == [1, 2, 4, 8]


def test_dac_fingers_follow_the_weights():
    dac = Dac("dac", weights=(1, 2, 4, 8), reference=2).check()
    found = cards(dac.netlist())
    units = [card for card in found if card[3] == "S" and card[1] in ("XR", "XO")]
    assert len(units) == 2 * (2 + 1 + 15)
    assert sum(card[1] == "XR" and card[2] == "IN" for card in units) == 2 * 2
    for bit, weight in enumerate(dac.weights):
        assert sum(card[2] == f"G{bit}" for card in units) == 2 * weight
    cascodes = [card for card in found if card[2] == "VC"]
    assert sum(card[1] == "OUT" and card[3] == "XO" for card in cascodes) == 2 * 16
    assert sum(card[1] == "IN" and card[3] == "XR" for card in cascodes) == 2 * 2


def test_dac_switches_pass_in_or_hold_the_gates():
    print("checking the pass and hold devices of bit 2 in both flavours")
    nmos = [["G2", "D2", "IN", "B", "sky130_fd_pr__nfet_01v8"], ["G2", "D2B", "S", "B", "sky130_fd_pr__nfet_01v8"]]
    pmos = [["G2", "D2B", "IN", "B", "sky130_fd_pr__pfet_01v8"], ["G2", "D2", "S", "B", "sky130_fd_pr__pfet_01v8"],
            ["G2", "D2", "IN", "VSS", "sky130_fd_pr__nfet_01v8"]]
    for flavour, expected in (("nfet_01v8", nmos), ("pfet_01v8", pmos)):
        found = cards(Dac("dac", flavour=flavour).check().netlist())
        switches = [card[1:6] for card in found if card[1] == "G2"]
        assert sorted(switches) == sorted(expected), flavour


def test_pmos_dac_nmos_passes_sit_in_their_own_row():
    rows = Dac("dac", flavour="pfet_01v8").check().rows()
    assert [row.flavour for row in rows] == ["pfet_01v8"] * 5 + ["nfet_01v8"]
    assert rows[-1].bulk == "VSS"
    assert [(finger.gate, finger.source, finger.drain) for finger in rows[-1].fingers if not finger.dummy] == [
        (f"D{bit}", "IN", f"G{bit}") for bit in range(4)]
    assert all(row.flavour == "nfet_01v8" for row in Dac("dac").check().rows())


def test_dac_ports():
    ports = ["IN", "OUT", "D0", "D1", "D2", "D3", "D0B", "D1B", "D2B", "D3B", "VC", "S", "B"]
    assert Dac("dac").ports == ports
    assert Dac("dac", flavour="pfet_01v8").ports == ports + ["VSS"]
    assert Dac("dac", outputs=3).ports[1:4] == ["OUT1", "OUT2", "OUT3"]


def test_bad_dac_leaves_nothing_in_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "INSTANCES", [Dac("good_dac"), Dac("bad_dac", weights=(1, 2, 3))])
    assert build.main(["--root", str(tmp_path)]) == 1
    assert "bad_dac: weights = (1, 2, 3)" in capsys.readouterr().out
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", [cell for cell in INSTANCES if isinstance(cell, (Pair, Dac, Pockets, CascodeMirror))],
                         ids=lambda cell: cell.name)
def test_instance_netlist(cell):
    print(f"writing the netlist of {cell.name}")
    text = cell.check().netlist()
    assert f".subckt {cell.name} {' '.join(cell.ports)}" in text
    assert " m=" not in text.lower()
