# CCCII cell generator
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from mbalay import gmid, kit
from mbalay.cells import CELLS, sizing
from mbalay.cells.cccii import Cccii

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def ngspice(deck, folder):
    """Run a deck in batch mode and read every 'name = value' line it echoes."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, errors="replace",
                            timeout=120, cwd=folder,
                            env={"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder),
                                 "PATH": "/usr/bin:/bin:/usr/local/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)", line)
        if found:
            try:
                figures.setdefault(found[1].lower(), []).append(float(found[2]))
            except ValueError:
                figures.setdefault(found[1].lower(), []).append(math.nan)
    return result, figures


def one(result, figures, name):
    values = figures.get(name, [])
    assert len(values) == 1 and math.isfinite(values[0]), \
        f"{name}: {values}\n{result.stdout[-1500:]}{result.stderr[-1500:]}"
    return values[0]


# sizing helpers

@pytest.mark.parametrize("value, rounded", [(0.29, 0.29), (0.2899, 0.29), (0.291, 0.3), (1.0, 1.0), (1.0001, 1.01)])
def test_on_grid_rounds_up(value, rounded):
    print(f"on_grid({value}) = {sizing.on_grid(value)}")
    assert sizing.on_grid(value) == rounded


def test_on_grid_refuses_text():
    with pytest.raises(TypeError):
        sizing.on_grid("0.29")


@pytest.mark.parametrize("w, l, count, finger", [
    (2.0, 1.0, 2, (1.0, 1.0)),
    (0.84, 1.0, 2, (0.42, 1.0)),
    (0.82, 1.0, 2, (0.42, 1.03)),
    (0.5, 2.0, 4, (0.42, 6.72)),
])
def test_split_keeps_the_shape(w, l, count, finger):
    result = sizing.split("nfet_01v8", w, l, count)
    print(f"{w}/{l} in {count} fingers: {result}")
    assert result == finger

    # check the total W/L, within one length step
    width, length = result
    assert count * width / length <= w / l + 1e-9
    assert count * width / (length - kit.SIZE_GRID) > w / l or length == l


@pytest.mark.parametrize("w, l, size", [(0.42, 2.0, (0.42, 2.0)), (0.41, 2.0, (0.42, 2.05)), (0.21, 1.0, (0.42, 2.0)),
                                        (3.0, 0.5, (3.0, 0.5))])
def test_widened_lengthens_in_proportion(w, l, size):
    print(f"widened {w}/{l}: {sizing.widened('pfet_01v8_lvt', w, l)}")
    assert sizing.widened("pfet_01v8_lvt", w, l) == size


def test_split_and_widened_refuse_an_unknown_flavour():
    with pytest.raises((KeyError, kit.ParameterError)):
        sizing.split("nfet_05v0", 0.5, 1.0, 2)
    with pytest.raises((KeyError, kit.ParameterError)):
        sizing.widened("nfet_05v0", 0.3, 1.0)


@pytest.mark.parametrize("flavour, current, gm_id, area", [
    ("pfet_01v8_lvt", 0.63e-6, 15.0, 60.0),
    ("nfet_01v8", 0.315e-6, 14.0, 8.0),
    ("nfet_01v8_lvt", 10e-6, 10.0, 0.5),
])
def test_for_area_meets_area_and_gm_id(flavour, current, gm_id, area):
    w, l = sizing.for_area(flavour, current, gm_id, area)
    looked_up = gmid.lookup(flavour, l, current, gm_id).w
    print(f"{flavour} {area} um2 at gm/ID {gm_id}: {w} x {l} um ({w * l:.2f} um2), lookup width {looked_up:.4f} um")
    assert w * l >= area
    assert looked_up <= w < looked_up + kit.SIZE_GRID

    # check that one length step shorter falls short of the area
    shortest = gmid.LENGTHS[flavour][0]
    if l > shortest:
        assert gmid.lookup(flavour, l - kit.SIZE_GRID, current, gm_id).w * (l - kit.SIZE_GRID) < area


@pytest.mark.parametrize("scale, passing", [(0.999, True), (1.001, False)])
def test_for_area_at_the_longest_length(scale, passing):
    flavour, current, gm_id = "pfet_01v8_lvt", 0.63e-6, 15.0
    longest = gmid.LENGTHS[flavour][-1]
    area = gmid.lookup(flavour, longest, current, gm_id).w * longest * scale
    print(f"{flavour}: {area:.1f} um2 at gm/ID {gm_id}, {scale} of the area at {longest} um")
    if passing:
        w, l = sizing.for_area(flavour, current, gm_id, area)
        assert l <= longest and w * l >= area
    else:
        with pytest.raises(kit.ParameterError, match=f"needs a length above {longest} um"):
            sizing.for_area(flavour, current, gm_id, area)


def test_for_area_refuses_a_gm_id_off_the_table():
    with pytest.raises(gmid.RangeError, match="^gm_id = 40 /V"):
        sizing.for_area("nfet_01v8", 1e-6, 40.0, 10.0)


@pytest.mark.parametrize("function, root", [(lambda x: x - 0.3, 0.3), (lambda x: 0.3 - x, 0.3),
                                            (lambda x: x - 0.999, 0.999), (lambda x: x, 0.0)])
def test_bisect_finds_the_root(function, root):
    assert sizing.bisect(function, 0.0, 1.0) == pytest.approx(root, abs=1e-12)


@pytest.mark.parametrize("function", [lambda x: x - 1.001, lambda x: -0.001 - x, lambda x: x * x + 1])
def test_bisect_without_a_sign_change_fails(function):
    with pytest.raises(kit.ParameterError, match="^no solution between 0 and 1"):
        sizing.bisect(function, 0.0, 1.0)


def lowest_vgs(flavour, current, corner="tt", temp=27, lengths=None):
    """The least table Vgs at a current over the tabulated lengths, at each length's highest gm/ID."""
    values = []
    for length in lengths or gmid.LENGTHS[flavour]:
        highest = gmid.gm_id_range(flavour, length, corner=corner, temp=temp)[1]
        values.append(gmid.lookup(flavour, length, current, highest, corner=corner, temp=temp).vgs)
    return min(values)


@pytest.mark.parametrize("flavour, current, vgs, area", [
    ("pfet_01v8_lvt", 0.315e-6, 0.75, 0.5),
    ("nfet_01v8", 0.315e-6, 0.55, 0.5),
    ("nfet_01v8", 1e-6, 0.6, 20.0),
])
def test_matched_vgs_meets_the_gate_voltage(flavour, current, vgs, area):
    w, l = sizing.matched_vgs(flavour, current, vgs, area)
    reached = sizing.operating(flavour, w, l, current).vgs
    print(f"{flavour} {current * 1e6:.3g} uA at {vgs} V: {w} x {l} um, table Vgs {reached:.4f} V")
    assert abs(reached - vgs) <= 0.005
    assert w * l >= area


@pytest.mark.parametrize("offset, passing", [(-0.001, False), (0.001, True)])
def test_matched_vgs_at_the_least_gate_voltage(offset, passing):
    flavour, current = "nfet_01v8", 0.315e-6
    vgs = lowest_vgs(flavour, current) + offset
    print(f"{flavour} at {vgs:.4f} V, {offset * 1000:+.0f} mV from the least table Vgs")
    if passing:
        w, l = sizing.matched_vgs(flavour, current, vgs, 0.5)
        assert abs(sizing.operating(flavour, w, l, current).vgs - vgs) <= 0.005
    else:
        with pytest.raises(kit.ParameterError, match="no length carries"):
            sizing.matched_vgs(flavour, current, vgs, 0.5)


def test_matched_vgs_refuses_an_area_beyond_the_table():
    with pytest.raises(kit.ParameterError, match="needs a length above 8.0 um"):
        sizing.matched_vgs("nfet_01v8", 1e-6, 0.6, 1e5)


# fold current at code 8, and the worst current of three folds of IB at code 15 and 85 C
FOLD = 2 * 0.63e-6
WORST = 3 * sizing.ptat_current(1.12e-6, 85)


@pytest.mark.parametrize("flavour, sigma, limit", [
    ("pfet_01v8_lvt", 0.045, 0.9),
    ("nfet_01v8", 0.03, 0.9),
    ("nfet_01v8", 0.03, 0.6),
])
def test_diode_for_headroom_meets_the_limit(flavour, sigma, limit):
    w, l = sizing.diode_for_headroom(flavour, FOLD, WORST, limit, sigma)
    vgs = sizing.operating(flavour, w, l, WORST, corner="ss", temp=85).vgs
    print(f"{flavour} under {limit} V: {w} x {l} um, Vgs {vgs:.4f} V at ss, 85 C, {WORST * 1e6:.2f} uA")
    assert vgs <= limit


def test_diode_for_headroom_below_any_size_fails():
    flavour = "nfet_01v8"
    limit = lowest_vgs(flavour, WORST, corner="ss", temp=85) - 0.001
    print(f"{flavour} under {limit:.4f} V, 1 mV below the least table Vgs at ss, 85 C")
    with pytest.raises(kit.ParameterError, match="no size keeps Vgs below"):
        sizing.diode_for_headroom(flavour, FOLD, WORST, limit, 0.03)


@pytest.mark.parametrize("temp, share", [(27, 1.0), (-40, 1 - 0.4 * 67 / 300.15), (85, 1 + 0.4 * 58 / 300.15)])
def test_ptat_current(temp, share):
    print(f"IB at {temp} C: {sizing.ptat_current(1e-6, temp) * 1e6:.6f} uA")
    assert sizing.ptat_current(1e-6, temp) == pytest.approx(share * 1e-6, rel=1e-12)


# parameter checks

@pytest.mark.parametrize("change, message", [
    ({"name": "1cccii"}, "^name = '1cccii'"),
    ({"zp": 0}, "^zp = 0"),
    ({"zn": -1}, "^zn = -1"),
    ({"zn": 0.5}, "^zn = 0.5"),
    ({"kit": "nokit"}, "^kit = 'nokit'"),
])
def test_check_refuses(change, message):
    print(f"checking a CCCII with {change}")
    with pytest.raises(kit.ParameterError, match=message):
        Cccii(**({"name": "mbalay_check"} | change)).check()


def test_check_takes_the_least_counts():
    Cccii("mbalay_check", zp=1, zn=0).check()


# netlists

@pytest.fixture(scope="module")
def netlists():
    texts = {}
    for cell in CELLS:
        print(f"sizing {cell.name} and writing its netlist")
        texts[cell.name] = cell.netlist()
    return texts


def subcircuits(text):
    """Each subcircuit of a netlist as its ports and its cards, split into fields."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = found[fields[1]] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(fields)
    return found


def kit_subcircuits():
    models = kit.check_kit("sky130A") / "libs.tech" / "combined" / "continuous"
    names = set()
    for path in models.glob("models_*.spice"):
        names.update(re.findall(r"(?im)^\.subckt\s+(sky130_fd_pr__\S+)", path.read_text()))
    return names


def undefined_cells(text, models):
    """Each X card whose cell is neither defined in the text nor a model of the kit."""
    defined = set(subcircuits(text)) | models
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    return [card for card in cards if [word for word in card if "=" not in word][-1] not in defined]


def multiplied_cards(text):
    return [line for line in text.splitlines() if re.search(r"(?i)(^|\s)m\s*=", line)]


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_part_ports_match_their_nets(netlists, cell):
    parts, nets = cell.parts(), cell.connections()
    print(f"{cell.name}: {len(parts)} parts")
    assert set(parts) == set(nets)
    for key, part in parts.items():
        assert len(part.ports) == len(nets[key]), key


@dataclass
class Rewired(Cccii):
    extra: int = -1

    def connections(self):
        nets = super().connections()
        nets["d2"] = nets["d2"][:-1] if self.extra < 0 else nets["d2"] + ["VSSA"]
        return nets


@pytest.mark.parametrize("extra", [-1, 1])
def test_wrong_net_count_fails(netlists, extra):
    source = CELLS[0]
    cell = Rewired(source.name, zp=source.zp, zn=source.zn, extra=extra)

    # take the sizes of the cell already sized, to avoid sizing again
    cell._sizes = source.sizes()
    ports = len(source.parts()["d2"].ports)
    print(f"{source.name}_d2 with {ports + extra} nets for {ports} ports")
    with pytest.raises(kit.ParameterError, match=f"^{source.name}_d2: {ports} ports, {ports + extra} nets given"):
        cell.netlist()


PINS = {
    "mbalay_cccii1": ["Y", "X", "ZP1", "ZP2", "ZP3", "ZN1", "IB", "VDDA", "VSSA"],
    "mbalay_cccii2": ["Y", "X", "ZP1", "ZN1", "ZN2", "IB", "VDDA", "VSSA"],
}


@pytest.mark.parametrize("name", PINS)
def test_top_pins(netlists, name):
    pins = subcircuits(netlists[name])[name][0]
    print(f"{name}: {' '.join(pins)}")
    assert pins == PINS[name]


@pytest.mark.parametrize("name", PINS)
def test_no_multiplier(netlists, name):
    assert multiplied_cards(netlists[name]) == []


def test_multiplier_is_found():
    card = "XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2"
    assert multiplied_cards(card) == [card]
    assert multiplied_cards(card.replace(" m=2", " M = 2")) != []


@pytest.mark.parametrize("name", PINS)
def test_every_instance_is_defined(netlists, name):
    text = netlists[name]
    cards = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{name}: {len(cards)} X cards, {len(subcircuits(text))} subcircuits")
    assert undefined_cells(text, kit_subcircuits()) == []


def test_unknown_instance_is_found(netlists):
    models = kit_subcircuits()
    text = netlists["mbalay_cccii1"]
    assert undefined_cells(text.replace("mbalay_cccii1_amp\n", "nokit_amp\n"), models) != []
    assert undefined_cells(text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_09v9 "), models) != []


# headroom include on a synthetic cell

PROBE = "mbalay_probe"
VDSAT_CORNER = {"ff": 0.14, "tt": 0.17, "ss": 0.20}
VDSAT_CODE = {0: 0.0, 8: 0.01, 15: 0.02}
CORNER_OF = {-40: "ff", 27: "tt", 85: "ss"}


@dataclass
class Probe(Cccii):
    terms: list = field(default_factory=list)

    def headroom_terms(self):
        return self.terms


def table(flat=None):
    """Vdsat of one device at each corner and code, either flat or distinct everywhere."""
    return {(corner, code): flat if flat is not None else round(VDSAT_CORNER[corner] + VDSAT_CODE[code], 4)
            for corner in VDSAT_CORNER for code in VDSAT_CODE}


def need(vdsat, temp):
    return max(4 * BOLTZMANN_OVER_Q * (temp + 273.15) + 0.05, vdsat + 0.05)


def headroom(tmp_path, n_vds, p_vds, n_table=None, p_table=None, code=8, temp=27):
    """v(headroom) of an NMOS from F to X and a PMOS from VDDA to G, their nets set by sources."""
    terms = [("n.M1", "F", "X", "n", n_table or table()), ("p.M1", "G", "VDDA", "p", p_table or table())]
    cell = Probe(PROBE, zp=1, zn=0, terms=terms)
    include = tmp_path / f"{PROBE}.headroom.inc"
    include.write_text(cell.headroom_include())

    # set the device nets, tie the other pins
    voltages = {"X": 0.3, "F": 0.3 + n_vds, "VDDA": 1.8, "G": 1.8 - p_vds}
    lines = [f"* {PROBE} headroom", f".subckt {PROBE} {' '.join(cell.ports)}"]
    lines += [f"V{net} {net.lower()} 0 {volts:.6f}" for net, volts in voltages.items()]
    lines += [f"R{pin} {pin.lower()} 0 1meg" for pin in cell.ports if pin not in voltages]
    lines += [f".ends {PROBE}", f"Xdut {' '.join(pin.lower() for pin in cell.ports)} {PROBE}", f".include {include}"]
    lines += [f".param code={code}"] * (code is not None)
    lines += [f".temp {temp}", ".control", "op", "let margin = v(headroom)", 'echo "headroom = $&margin"', ".endc",
              ".end", ""]
    deck = tmp_path / "headroom.sp"
    deck.write_text("\n".join(lines))
    print(f"headroom at code {code}, {temp} C with Vds {n_vds:.4f} V (n) and {p_vds:.4f} V (p)")
    return ngspice(deck, tmp_path)


def test_headroom_by_hand(tmp_path):
    result, figures = headroom(tmp_path, 0.40, 0.45)
    expected = min(0.40 - need(0.18, 27), 0.45 - need(0.18, 27))
    value = one(result, figures, "headroom")
    print(f"headroom {value * 1000:.2f} mV, by hand {expected * 1000:.2f} mV")
    assert value == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("device", ["n", "p"])
@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_headroom_either_side_of_the_need(tmp_path, device, offset):
    tight, loose = need(0.18, 27) + offset, 0.5
    n_vds, p_vds = (tight, loose) if device == "n" else (loose, tight)
    result, figures = headroom(tmp_path, n_vds, p_vds)
    assert one(result, figures, "headroom") == pytest.approx(offset, abs=1e-4)


@pytest.mark.parametrize("n_margin, p_margin", [(0.030, 0.020), (0.020, 0.030)])
def test_headroom_takes_the_least_device(tmp_path, n_margin, p_margin):
    base = need(0.18, 27)
    result, figures = headroom(tmp_path, base + n_margin, base + p_margin)
    assert one(result, figures, "headroom") == pytest.approx(0.020, abs=1e-4)


@pytest.mark.parametrize("vdsat, temp", [(0.11, 27), (0.10, 27), (0.11, 85)])
def test_headroom_takes_the_larger_need(tmp_path, vdsat, temp):
    # at 27 C, 4 UT + 50 mV is 153.5 mV, between the two Vdsat + 50 mV
    flat = table(vdsat)
    result, figures = headroom(tmp_path, 0.3, 0.5, flat, flat, temp=temp)
    floor = 4 * BOLTZMANN_OVER_Q * (temp + 273.15) + 0.05
    print(f"Vdsat + 50 mV = {(vdsat + 0.05) * 1000:.1f} mV, 4 UT + 50 mV = {floor * 1000:.1f} mV")
    assert one(result, figures, "headroom") == pytest.approx(0.3 - need(vdsat, temp), abs=1e-4)


@pytest.mark.parametrize("code, tabulated", [(0, 0), (3, 0), (5, 8), (8, 8), (11, 8), (12, 15), (15, 15)])
def test_headroom_takes_the_nearest_code(tmp_path, code, tabulated):
    result, figures = headroom(tmp_path, 0.4, 0.5, code=code)
    assert one(result, figures, "headroom") == pytest.approx(0.4 - need(table()[("tt", tabulated)], 27), abs=1e-4)


@pytest.mark.parametrize("temp", CORNER_OF)
def test_headroom_takes_the_corner_of_the_temperature(tmp_path, temp):
    result, figures = headroom(tmp_path, 0.5, 0.4, temp=temp)
    vdsat = table()[(CORNER_OF[temp], 8)]
    assert one(result, figures, "headroom") == pytest.approx(0.4 - need(vdsat, temp), abs=1e-4)


def test_headroom_without_code_gives_no_value(tmp_path):
    result, figures = headroom(tmp_path, 0.4, 0.5, code=None)
    print(result.stdout[-300:] + result.stderr[-300:])
    assert result.returncode != 0 and "code" in result.stdout + result.stderr
    assert not [value for value in figures.get("headroom", []) if math.isfinite(value)]


# Rx against the operating point of the output pair

def model_header(pdk_root):
    """The model lines that signoff writes at the head of every tt run."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice"]
    files += [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
              "rescap/res_typical__cap_typical__lin.spice"]
    for name in files:
        assert (library / name).is_file(), f"{library / name}: no such model file"
    switches = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
    return [f".param {switch}" for switch in switches] + [f".include {library / name}" for name in files]


def output_fingers(text, cell):
    """Instance paths and models of the devices whose source is the cell's X pin."""
    found = subcircuits(text)
    fingers = []
    for card in found[cell][1]:
        instance, nets, child = card[0], card[1:-1], card[-1]
        mapping = dict(zip(found[child][0], nets))
        for device in found[child][1]:
            if device[5].startswith("sky130_fd_pr__") and mapping.get(device[3]) == "X":
                fingers.append((f"{instance}.{device[0]}".lower(), device[5]))
    return fingers


def rx_deck(tmp_path, netlist, fingers):
    """X held at 0.75 V with 1 V AC, IB of code 8 sunk at 27 C, gm of each output finger at the operating point."""
    cell = "mbalay_cccii1"
    lines = ["* CCCII1 Rx against 1/(gm,n + gm,p)"] + model_header(kit.pdk_root())
    lines += [".temp 27", f".include {netlist}", "Vdda vdda 0 1.8", "Vy y 0 0.75", "Vx x 0 dc 0.75 ac 1",
              "Iib ib 0 0.63u"]
    lines += [f"V{pin} {pin} 0 0.75" for pin in ("zp1", "zp2", "zp3", "zn1")]
    lines += [f"Xdut y x zp1 zp2 zp3 zn1 ib vdda 0 {cell}", ".control", "op"]
    for polarity in ("n", "p"):
        vectors = [f"@m.xdut.{path}.m{model}[gm]" for path, model in fingers if f"__{polarity}fet" in model]
        lines += [f"let gm_{polarity} = {' + '.join(vectors)}", f'echo "gm_{polarity} = $&gm_{polarity}"']
    lines += ["ac lin 1 10k 10k", "let rx_ac = -1 / real(i(Vx))", 'echo "rx_ac = $&rx_ac"', ".endc", ".end", ""]
    deck = tmp_path / "rx.sp"
    deck.write_text("\n".join(lines))
    return deck


@pytest.fixture(scope="module")
def built_netlist():
    path = ROOT / "build" / "spice" / "mbalay_cccii1.spice"
    assert path.is_file(), f"{path}: not built, run make first"
    return path


def test_rx_against_the_output_pair(tmp_path, built_netlist):
    fingers = output_fingers(built_netlist.read_text(), "mbalay_cccii1")
    print("output fingers: " + ", ".join(path for path, _ in fingers))
    assert sorted("nfet" in model for _, model in fingers) == [False, False, True, True]

    result, figures = ngspice(rx_deck(tmp_path, built_netlist, fingers), tmp_path)
    gm_n, gm_p = one(result, figures, "gm_n"), one(result, figures, "gm_p")
    rx_ac = one(result, figures, "rx_ac")
    rx_gm = 1 / (gm_n + gm_p)
    print(f"Rx by AC {rx_ac / 1e3:.2f} kOhm, 1/(gm,n + gm,p) {rx_gm / 1e3:.2f} kOhm "
          f"(gm,n {gm_n * 1e6:.2f} uS, gm,p {gm_p * 1e6:.2f} uS)")
    assert rx_ac > 0 and abs(rx_ac / rx_gm - 1) <= 0.10


def test_rx_with_a_missing_finger_gives_no_gm(tmp_path, built_netlist):
    fingers = output_fingers(built_netlist.read_text(), "mbalay_cccii1")
    fingers = [(path.replace("xm2", "xm9"), model) for path, model in fingers]
    result, figures = ngspice(rx_deck(tmp_path, built_netlist, fingers), tmp_path)
    print(result.stdout[-300:] + result.stderr[-300:])
    assert not [value for value in figures.get("gm_n", []) + figures.get("gm_p", []) if math.isfinite(value)]
