# MiM array parameters, arrangement, netlist and one unit against a hand calculation
import re
import subprocess

import pytest

from mbalay import kit, magic
from mbalay.primitives import INSTANCES, MimArray

# kit's typical MiM figures (cap_mim_m3_1 defaults: carea, cperi)
AREA_FF_PER_UM2 = 2.00
PERIMETER_FF_PER_UM = 0.19


def m3_dw():
    """The kit's met3 width bias in um, which the MiM model applies to each side length."""
    models = kit.pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "sky130_fd_pr__model__r+c.model.spice"
    found = re.search(r"^\+\s*m3_dw\s*=\s*([-\d.eE]+)u\s*$", models.read_text(), re.MULTILINE)
    assert found, f"{models}: no m3_dw"
    return float(found[1])


def test_defaults_pass():
    MimArray("array").check()


@pytest.mark.parametrize("units", [(8,), (), None, (8, 0), (8, -4), (8, 4.0)])
def test_units_need_two_whole_counts(units):
    with pytest.raises(kit.ParameterError, match="units"):
        MimArray("array", units=units).check()


def test_units_must_fill_whole_columns():
    with pytest.raises(kit.ParameterError, match="whole columns of 4 rows"):
        MimArray("array", units=(8, 6), rows=4).check()
    MimArray("array", units=(8, 12), rows=4).check()


@pytest.mark.parametrize("units", [(4, 4), (4, 12)])
def test_two_odd_column_counts_have_no_centroid(units):
    with pytest.raises(kit.ParameterError, match="odd number of columns"):
        MimArray("array", units=units, rows=4).check()


@pytest.mark.parametrize("key", ["w", "l", "ring"])
def test_sizes_just_past_the_generator_limits(key):
    with pytest.raises(kit.ParameterError, match=f"^{key} = 1.99 um: below"):
        MimArray("array", **{key: 1.99}).check()
    with pytest.raises(kit.ParameterError, match=f"^{key} = 30.01 um: above"):
        MimArray("array", **{key: 30.01}).check()
    MimArray("array", **{key: 2.0}).check()
    MimArray("array", **{key: 30.0}).check()


def test_unknown_kit_fails():
    with pytest.raises(kit.ParameterError, match="kit = 'nokit'"):
        MimArray("array", kit="nokit").check()


@pytest.mark.parametrize("units, rows", [((44, 44), 11), ((22, 44), 11), ((8, 8, 8), 4)])
def test_columns_share_the_centre(units, rows):
    array = MimArray("array", units=units, rows=rows).check()
    order = array.order()
    middle = (len(order) - 1) / 2
    for device, count in enumerate(units):
        columns = [column for column, name in enumerate(order) if name == device]
        assert len(columns) * rows == count
        assert sum(columns) / len(columns) == pytest.approx(middle)


def test_netlist_counts_units_and_dummies():
    array = MimArray("array", units=(8, 16), rows=4).check()
    cards = [line.split() for line in array.netlist().splitlines() if line.startswith("X")]
    assert sum(card[1] == "C1" for card in cards) == 8
    assert sum(card[1] == "C2" for card in cards) == 16
    dummies = [card for card in cards if card[1] == "BOT"]
    assert len(dummies) == 2 * 4 + 2 * 6 + 4
    assert all(card[2] == "BOT" for card in cards)
    assert ".subckt array C1 C2 BOT" in array.netlist()
    assert " m=" not in array.netlist()


@pytest.mark.parametrize("cell", [cell for cell in INSTANCES if isinstance(cell, MimArray)], ids=lambda cell: cell.name)
def test_instance_netlist(cell):
    print(f"writing the netlist of {cell.name}")
    text = cell.check().netlist()
    assert f".subckt {cell.name} {' '.join(cell.ports)}" in text


def test_one_extracted_unit_against_the_hand_figure(tmp_path):
    """Extract a 15 x 15 um unit with Magic and measure it in ngspice at the typical corner."""
    print("drawing and extracting one 15 x 15 um unit")
    script = magic.Script()
    script.add(magic.DEVICE_PROC, "mbalay_device unit sky130_fd_pr__cap_mim_m3_1 {w 15 l 15}",
               "load unit", "extract all", "ext2spice lvs", "ext2spice -o unit.spice")
    magic.run(script, tmp_path, "sky130A", "unit")
    extracted = (tmp_path / "unit.spice").read_text()
    cards = [line for line in extracted.splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line and line.startswith("X")]
    assert len(cards) == 1, extracted
    sizes = dict(re.findall(r"\b([wl])=([\d.]+)", cards[0]))
    assert set(sizes) == {"w", "l"}, cards[0]
    w, l = float(sizes["w"]), float(sizes["l"])
    assert (w, l) == (15.0, 15.0)
    top, bottom = cards[0].split()[1:3]

    # measure the extracted unit
    side_w, side_l = w + m3_dw(), l + m3_dw()
    hand = AREA_FF_PER_UM2 * side_w * side_l + PERIMETER_FF_PER_UM * 2 * (side_w + side_l)
    library = kit.pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = tmp_path / "unit_ac.sp"
    deck.write_text(f"""* one MiM unit, capacitance from an AC current
.lib {library} tt
{cards[0].replace(top, "top", 1).replace(" " + bottom + " ", " 0 ", 1)}
Vtop top 0 dc 0 ac 1
.control
ac lin 1 100k 100k
let c_ff = abs(i(Vtop)) / (2 * pi * 100e3) * 1e15
echo "c_ff = $&c_ff"
.endc
.end
""")
    print("measuring the unit in ngspice")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          cwd=tmp_path, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    found = re.search(r"^c_ff = ([\d.eE+-]+)", done.stdout, re.MULTILINE)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    measured = float(found[1])
    print(f"unit: {measured:.1f} fF measured, {hand:.1f} fF by hand")
    assert hand == pytest.approx(459.88, abs=0.01)
    assert measured == pytest.approx(hand, rel=0.002)
