# Guard-ring closure check
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

MARGIN = 20.0
KEYS = ("name", "net", "kind", "layers", "guard", "width")
REASONS = {
    "missing": "no shapes on the ring's band",
    "open": "no closed loop on the ring's band",
    "misplaced": "a closed loop is drawn but the guarded region is not inside it",
}

# implant over the tap of each ring kind, and the one that must not be there
IMPLANTS = {"ptap": ("psdm", (94, 20), "nsdm", (93, 44)), "ntap": ("nsdm", (93, 44), "psdm", (94, 20))}


class RingError(Exception):
    """A layout or sidecar that cannot be checked."""


@dataclass
class Ring:
    cell: str
    name: str
    net: str
    states: dict
    implant: str = None

    @property
    def passed(self):
        return self.implant is None and all(state == "closed" for state in self.states.values())

    def line(self):
        head = f"ring {self.cell}/{self.name} {self.net}"
        if self.passed:
            return f"{head}: closed on {', '.join(self.states)}"
        failures = []
        for state, reason in REASONS.items():
            layers = [layer for layer, found in self.states.items() if found == state]
            if layers:
                failures.append(f"{state.upper()} on {', '.join(layers)} ({reason})")
        if self.implant:
            failures.append(f"WRONG IMPLANT on tap ({self.implant})")
        return f"{head}: {'; '.join(failures)}"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_sidecar(path):
    if not Path(path).is_file():
        raise RingError(f"{path}: no such sidecar")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeError) as error:
        raise RingError(f"{path}: cannot read the sidecar ({error})")
    try:
        data = json.loads(text)
    except ValueError as error:
        raise RingError(f"{path}: not JSON ({error})")

    # check every entry before any geometry is read
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str):
        raise RingError(f"{path}: no cell name")
    rings = data.get("rings")
    if not isinstance(rings, list) or not rings:
        raise RingError(f"{path}: no rings listed")
    for number, ring in enumerate(rings, 1):
        if not isinstance(ring, dict):
            raise RingError(f"{path}: ring {number} is not an object")
        missing = [key for key in KEYS if key not in ring]
        if missing:
            raise RingError(f"{path}: ring {number} has no {', '.join(missing)}")
        guard = ring["guard"]
        if not (isinstance(guard, list) and len(guard) == 4 and all(map(_number, guard))
                and guard[0] < guard[2] and guard[1] < guard[3]):
            raise RingError(f"{path}: ring {ring['name']}: guard {guard!r} is not a box [x1, y1, x2, y2]")
        if not (_number(ring["width"]) and ring["width"] > 0):
            raise RingError(f"{path}: ring {ring['name']}: width {ring['width']!r} is not a positive number")
        if ring["kind"] not in IMPLANTS:
            raise RingError(f"{path}: ring {ring['name']}: kind {ring['kind']!r} is not one of {', '.join(IMPLANTS)}")
        layers = ring["layers"]
        if not isinstance(layers, dict) or not layers:
            raise RingError(f"{path}: ring {ring['name']}: no layers listed")
        if "tap" not in layers:
            raise RingError(f"{path}: ring {ring['name']}: no tap layer, so its implant cannot be checked")
        for layer, pair in layers.items():
            if not (isinstance(pair, list) and len(pair) == 2
                    and all(isinstance(value, int) and not isinstance(value, bool) for value in pair)):
                raise RingError(f"{path}: ring {ring['name']}: layer {layer} = {pair!r} is not [layer, datatype]")
    return data


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise RingError(f"{path}: cannot read the layout ({reason})")
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise RingError(f"{path}: top cell is {', '.join(tops) or 'absent'}, but the sidecar is for {cell}")
    return layout


def shapes_of(layout, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def encloses(region, guard):
    """True when a hole of some polygon in region holds the whole guard box."""
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (db.Region(guard) - hole).is_empty():
                return True
    return False


def layer_state(shapes, guard, band, window):
    """Closure of one layer, judged only on the shapes that lie in the ring's own band."""
    on_band = (shapes & band).merged()
    if encloses(on_band, guard):
        return "closed"

    # A loop of some other shape counts as misplaced only where it reaches this band, or where the band is bare.
    loops = db.Region([polygon for polygon in shapes.interacting(window).each() if polygon.holes()])
    strays = db.Region([polygon for polygon in loops.each()
                        if not polygon.bbox().inside(guard) and not encloses(db.Region(polygon), guard)])
    if on_band.is_empty():
        return "misplaced" if not strays.is_empty() else "missing"
    if not strays.interacting(band).is_empty():
        return "misplaced"
    return "open"


def implant_fault(layout, kind, tap, band):
    """None when the ring's tap on its band is under its own implant and clear of the other one."""
    own, own_pair, other, other_pair = IMPLANTS[kind]
    diffusion = tap & band
    if diffusion.is_empty():
        return None
    if not (diffusion - shapes_of(layout, own_pair)).is_empty():
        return f"{kind} ring needs {own} over its band"
    if not (diffusion & shapes_of(layout, other_pair)).is_empty():
        return f"{kind} ring has {other} over its band"
    return None


def check_file(gds, sidecar):
    data = read_sidecar(sidecar)
    layout = read_layout(gds, data["cell"])
    results = []
    margin = round(MARGIN / layout.dbu)
    for ring in data["rings"]:
        guard = db.DBox(*ring["guard"]).to_itype(layout.dbu)
        width = round(ring["width"] / layout.dbu)
        band = db.Region(guard.enlarged(db.Vector(width, width))) - db.Region(guard)
        window = db.Region(guard.enlarged(db.Vector(margin, margin)))
        shapes = {layer: shapes_of(layout, pair) for layer, pair in ring["layers"].items()}
        states = {layer: layer_state(region, guard, band, window) for layer, region in shapes.items()}
        implant = implant_fault(layout, ring["kind"], shapes["tap"], band)
        results.append(Ring(data["cell"], str(ring["name"]), str(ring["net"]), states, implant))
    return results


def main(argv=None, out=None):
    args = sys.argv[1:] if argv is None else list(argv)
    out = out or sys.stdout
    if not args or len(args) % 2:
        print("usage: python3 -m mbalay.checks.rings GDS SIDECAR [GDS SIDECAR ...]", file=out)
        return 2

    closed = failed = unchecked = 0
    for gds, sidecar in zip(args[::2], args[1::2]):
        try:
            results = check_file(gds, sidecar)
        except RingError as error:
            print(f"error: {error}", file=out)
            unchecked += 1
            continue
        # Any other exception is a fault in this check, and it still fails the file.
        except Exception as error:
            print(f"error: {gds}: {type(error).__name__}: {error}", file=out)
            unchecked += 1
            continue
        for result in results:
            print(result.line(), file=out)
            if result.passed:
                closed += 1
            else:
                failed += 1

    summary = f"rings: {closed} closed, {failed} failed"
    if unchecked:
        summary += f", {unchecked} file{'s' if unchecked > 1 else ''} not checked"
    print(summary, file=out)
    return 0 if closed and not failed and not unchecked else 1


if __name__ == "__main__":
    sys.exit(main())
