# Guard-ring closure check
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

MARGIN = 20.0
KEYS = ("name", "net", "kind", "layers", "guard")
REASONS = {
    "missing": "no shapes near the guarded region",
    "open": "no closed loop around the guarded region",
    "misplaced": "a closed loop is drawn but the guarded region is not inside it",
}


class RingError(Exception):
    """A layout or sidecar that cannot be checked."""


@dataclass
class Ring:
    cell: str
    name: str
    net: str
    states: dict

    @property
    def passed(self):
        return all(state == "closed" for state in self.states.values())

    def line(self):
        head = f"ring {self.cell}/{self.name} {self.net}"
        if self.passed:
            return f"{head}: closed on {', '.join(self.states)}"
        failures = []
        for state, reason in REASONS.items():
            layers = [layer for layer, found in self.states.items() if found == state]
            if layers:
                failures.append(f"{state.upper()} on {', '.join(layers)} ({reason})")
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
        layers = ring["layers"]
        if not isinstance(layers, dict) or not layers:
            raise RingError(f"{path}: ring {ring['name']}: no layers listed")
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


def layer_state(layout, pair, guard):
    index = layout.find_layer(*pair)
    if index is None:
        return "missing"
    window = db.Region(guard.enlarged(db.Vector(round(MARGIN / layout.dbu), round(MARGIN / layout.dbu))))
    shapes = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    near = shapes.interacting(window)
    if near.is_empty():
        return "missing"

    # closed when some hole of the merged shapes holds the whole guard box
    loops = [polygon for polygon in near.each() if polygon.holes()]
    for polygon in loops:
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (db.Region(guard) - hole).is_empty():
                return "closed"

    # Loops wholly inside the guard box are device wiring, not a ring, so only the others count.
    if any(not polygon.bbox().inside(guard) for polygon in loops):
        return "misplaced"
    return "open"


def check_file(gds, sidecar):
    data = read_sidecar(sidecar)
    layout = read_layout(gds, data["cell"])
    results = []
    for ring in data["rings"]:
        guard = db.DBox(*ring["guard"]).to_itype(layout.dbu)
        states = {layer: layer_state(layout, pair, guard) for layer, pair in ring["layers"].items()}
        results.append(Ring(data["cell"], str(ring["name"]), str(ring["net"]), states))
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
