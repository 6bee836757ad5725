# gm/ID lookup against ngspice, table edges and damaged tables
import re
import shutil
import subprocess

import pytest

from mbalay import gmid, kit
from mbalay.gmid import sweep

LIMIT_PCT = 2.0
VGS_LIMIT_MV = 5.0
SPAN = 0.05


def gate_sweep(tmp_path, flavour, w, l, vgs, vds, corner, temp):
    """Sweep |Vgs| by SPAN either side of vgs at a fixed Vds; rows of |Vgs|, id, gm and cgg."""
    sign = -1 if kit.polarity(flavour) == "p" else 1
    model = kit.model(flavour)
    library = sweep.model_library(kit.check_kit("sky130A"))
    vectors = " ".join(f"@m.xdut.m{model}[{name}]" for name in ("id", "gm", "cgg"))
    deck = tmp_path / "gate.sp"
    deck.write_text("\n".join([
        f"* {flavour} gate sweep",
        f'.lib "{library}" {corner}',
        f".temp {temp}",
        "Vgate gate 0 0",
        f"Vdrain drain 0 {sign * vds:g}",
        f"Xdut drain gate 0 0 {model} w={w:.6f} l={l:g} nf=1",
        ".control",
        f"save {vectors}",
        f"dc Vgate {sign * (vgs - SPAN):.6f} {sign * (vgs + SPAN):.6f} {sign * 0.0002:g}",
        "set wr_singlescale",
        "option numdgt=9",
        f"wrdata gate.txt {vectors}",
        ".endc",
        ".end",
        ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          cwd=tmp_path, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    output = tmp_path / "gate.txt"
    assert done.returncode == 0 and output.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return [[abs(float(value)) for value in line.split()] for line in output.read_text().splitlines()]


def crossing(rows, figure, target):
    """Interpolate the sweep rows where figure(row) reaches target."""
    for lower, upper in zip(rows, rows[1:]):
        low, high = figure(lower), figure(upper)
        if (low - target) * (high - target) <= 0 and low != high:
            share = (low - target) / (low - high)
            return [a + share * (b - a) for a, b in zip(lower, upper)]
    raise AssertionError(f"the sweep never reaches {target:g} within {SPAN} V of the looked-up Vgs")


@pytest.mark.parametrize("flavour, l, current, gm_id", [
    ("nfet_01v8_lvt", 1.5, 4e-6, 15.0),
    ("pfet_01v8_lvt", 3.0, 0.5e-6, 12.0),
])
def test_lookup_against_ngspice(tmp_path, flavour, l, current, gm_id):
    """The looked-up device must reach the gm/ID at the current, and give the looked-up gm, Cgg and Vgs there."""
    assert l not in gmid.LENGTHS[flavour]
    point = gmid.lookup(flavour, l, current, gm_id, corner="tt", temp=27, vds=0.9)
    print(f"{flavour} l = {l} um: lookup gives w = {point.w:.3f} um, vgs = {point.vgs:.4f} V for {current:g} A")
    rows = gate_sweep(tmp_path, flavour, point.w, l, point.vgs, 0.9, "tt", 27)

    # width from the current where gm/ID is reached, the rest at the requested current
    _, matched, _, _ = crossing(rows, lambda row: row[2] / row[1], gm_id)
    vgs, _, gm, cgg = crossing(rows, lambda row: row[1], current)
    errors = {"width": 100 * (current / matched - 1),
              "gm": 100 * (point.gm / gm - 1),
              "cgg": 100 * (point.cgg / cgg - 1)}
    print(f"{flavour} l = {l} um at gm/ID {gm_id}: lookup differs from ngspice by "
          + ", ".join(f"{name} {value:+.2f} %" for name, value in errors.items())
          + f", vgs {1000 * (point.vgs - vgs):+.1f} mV")
    for name, value in errors.items():
        assert abs(value) <= LIMIT_PCT, f"{name} differs by {value:.2f} %"
    assert abs(point.vgs - vgs) * 1000 <= VGS_LIMIT_MV


# requests just past and just inside each edge, at nfet_01v8, l = 1 um, tt, 27 C, vds = 0.9 V
EDGES = [
    ("l", 0.145, 0.15),
    ("l", 8.005, 8.0),
    ("temp", 28, 85),
    ("corner", "sf", "ss"),
    ("vds", 0.295, 0.3),
    ("vds", 0.905, 0.6),
]


@pytest.mark.parametrize("name, outside, inside", EDGES)
def test_edges_of_the_table(name, outside, inside):
    request = {"flavour": "nfet_01v8", "l": 1.0, "current": 1e-6, "gm_id": 10.0, "corner": "tt", "temp": 27, "vds": 0.9}
    print(f"{name} = {outside!r} must fail, {inside!r} must pass")
    with pytest.raises(gmid.RangeError, match=f"^{name} = "):
        gmid.lookup(**{**request, name: outside})
    gmid.lookup(**{**request, name: inside})


@pytest.mark.parametrize("flavour, l", [("nfet_01v8", 1.0), ("pfet_01v8_lvt", 3.0)])
def test_gm_id_edges(flavour, l):
    lowest, highest = gmid.gm_id_range(flavour, l)
    print(f"{flavour} l = {l} um: gm/ID {lowest:g} to {highest:g}")
    for outside in (lowest - 0.01, highest + 0.01):
        with pytest.raises(gmid.RangeError, match=rf"^gm_id = .* outside the table's {lowest:g} to {highest:g} /V"):
            gmid.lookup(flavour, l, 1e-6, outside)
    for inside in (lowest, highest):
        gmid.lookup(flavour, l, 1e-6, inside)


def test_unknown_flavour_and_kit_fail():
    with pytest.raises(kit.ParameterError, match="^flavour = 'nfet_05v0'"):
        gmid.lookup("nfet_05v0", 1.0, 1e-6, 10.0)
    with pytest.raises(kit.ParameterError, match="^kit = 'nokit'"):
        gmid.lookup("nfet_01v8", 1.0, 1e-6, 10.0, kit="nokit")


def test_width_on_the_grid_and_above_the_minimum():
    point = gmid.lookup("nfet_01v8", 2.0, 5e-6, 12.0)
    rounded = gmid.width("nfet_01v8", 2.0, 5e-6, 12.0)
    print(f"nfet_01v8 l = 2 um, 5 uA at gm/ID 12: {point.w:.4f} um, rounded to {rounded} um")
    assert point.w <= rounded < point.w + kit.SIZE_GRID
    assert abs(rounded / kit.SIZE_GRID - round(rounded / kit.SIZE_GRID)) < 1e-9
    assert gmid.width("nfet_01v8", 2.0, 1e-9, 12.0) == kit.FLAVOURS["nfet_01v8"]["wmin"]


def damaged(tmp_path, edit):
    """A copy of the package tables with one file edited; the edit returns the new text or None to delete it."""
    for path in gmid.HERE.glob("*.csv"):
        shutil.copy(path, tmp_path / path.name)
    target = tmp_path / gmid.table_name("nfet_01v8", "tt")
    lines = target.read_text().splitlines()
    text = edit(lines)
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    return target


DAMAGES = {
    "no generated line": (lambda lines: "\n".join(lines[1:]) + "\n", r"line 1: the first line must be"),
    "wrong flavour in the header": (lambda lines: "\n".join(line.replace("# flavour = nfet_01v8", "# flavour = pfet_01v8")
                                                            for line in lines) + "\n",
                                    r"line \d+: the header gives flavour = 'pfet_01v8', not 'nfet_01v8'"),
    "wrong column line": (lambda lines: "\n".join(line.replace("gds_id", "gds") for line in lines) + "\n",
                          r"line \d+: the column line must be"),
    "a non-number": (lambda lines: "\n".join(lines[:-1] + [lines[-1].replace(",", ",x", 1)]) + "\n",
                     r"line {last}: not a number"),
    "a short row": (lambda lines: "\n".join(lines[:-1] + [lines[-1].rsplit(",", 1)[0]]) + "\n",
                    r"line {last}: 8 fields, expected 9"),
    "missing file": (lambda lines: None, r"no such table"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_table_fails(tmp_path, damage):
    edit, message = DAMAGES[damage]
    target = damaged(tmp_path, edit)
    print(f"loading tables with {damage} in {target.name}")
    last = len(target.read_text().splitlines()) if target.exists() else 0
    with pytest.raises(gmid.TableError, match=re.escape(str(target)) + ".*" + message.replace("{last}", str(last))):
        gmid.load(tmp_path)


def test_package_tables_load():
    tables = gmid.load(gmid.HERE)
    print(f"{len(tables.blocks)} tables at a reference width of {tables.width:g} um")
    assert tables.width == gmid.WIDTH


def test_failed_run_stops_the_sweep(tmp_path):
    print("running one sweep deck on a missing model library")
    job = ("nfet_01v8", "tt", 27)
    with pytest.raises(sweep.SweepError, match="^nfet_01v8 tt 27 C: ngspice failed"):
        sweep.simulate(job, tmp_path / "worker0", tmp_path / "missing.lib.spice", sweep.table_devices("nfet_01v8"))

    def work(job, folder):
        if job[2] == 27:
            raise sweep.SweepError("nfet_01v8 tt 27 C: failed on purpose")
        return []

    plan = [("nfet_01v8", "tt", temp) for temp in gmid.TEMPS]
    assert sweep.run_all(plan, 2, tmp_path, work) is None
