# Common-centroid MiM capacitor array
from dataclasses import dataclass

from .. import kit
from ..magic import MagicError, Script
from ..spice import MimCap, Subcircuit
from .mirror import interleave

MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAP_MIN = 2.0
CAP_MAX = 30.0
CAP_SPACE = 0.84
VIA3_SPACE = 0.08
METAL4_SPACE = 0.40
END_GAP = 1.40
VIA4_OVER_CAP = 0.10
MARGIN = 0.05
VIA4 = 1.18
METAL5 = 1.60
BUS = 1.60
BUS_PITCH = 3.20
BUS_GAP = 1.00
PORT = 1.00


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def unit_geometry(mag):
    """Capacitor, top-plate pad and bottom-plate strip of one generated unit."""
    for layer in ("mimcap", "mimcapcontact", "metal3", "metal4", "via3"):
        if not mag.layer(layer):
            raise MagicError(f"{mag.name}: no {layer} in the generated capacitor")
    cap = bbox(mag.layer("mimcap"))
    contact = bbox(mag.layer("mimcapcontact"))
    via = bbox(mag.layer("via3"))
    strip = bbox([r for r in mag.layer("metal4") if r[0] >= cap[2]])
    pad = bbox([r for r in mag.layer("metal4") if r[2] <= cap[2]])
    layers = [name for name in mag.rects if name != "checkpaint" and not name.startswith("error")]
    return {"cap": cap, "contact": contact, "via": via, "strip": strip, "pad": pad, "bbox": mag.bbox(*layers)}


def relative(geometry):
    """Geometry moved so that the capacitor's lower left corner is the origin."""
    x, y = geometry["cap"][0], geometry["cap"][1]
    return {key: (r[0] - x, r[1] - y, r[2] - x, r[3] - y) for key, r in geometry.items()}


def step(left, right):
    """Distance from the left unit's capacitor edge to the right one's, by the kit's rules."""
    width = left["cap"][2]
    need = max(left["via"][2] + VIA3_SPACE, left["strip"][2] + METAL4_SPACE - right["pad"][0], width + CAP_SPACE)
    return kit.snap(need + MARGIN)


@dataclass
class MimArray:
    """Capacitors of whole unit counts in columns of common centroid, inside a ring of narrow dummies.

    Every bottom plate sits on one met3 sheet (BOT). The top plates of a column are joined on met4
    and rise on met5 to their capacitor's met4 bus, above the array for the first capacitor and
    below it for the second, then outward in turn."""

    name: str
    units: tuple = (8, 8)
    rows: int = 4
    w: float = 15.0
    l: float = 15.0
    ring: float = 2.0
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        units = list(self.units) if isinstance(self.units, (list, tuple)) else None
        if not units or len(units) < 2:
            raise kit.ParameterError(f"units = {self.units!r}: an array needs two or more capacitors")
        for count in units:
            kit.check_count("units", count)
        kit.check_count("rows", self.rows)
        for key in ("w", "l", "ring"):
            value = kit.check_size(key, getattr(self, key), CAP_MIN, MODEL)
            if value > CAP_MAX:
                raise kit.ParameterError(f"{key} = {value} um: above the kit's maximum of {CAP_MAX} um for {MODEL}")
        uneven = [count for count in units if count % self.rows]
        if uneven:
            raise kit.ParameterError(f"units = {self.units!r}: every count must fill whole columns of {self.rows} rows")
        columns = [count // self.rows for count in units]
        if len(interleave(columns)) != sum(columns):
            raise kit.ParameterError(f"units = {self.units!r}: more than one capacitor has an odd number of "
                                     f"columns ({columns}), so no column order has a common centroid")
        kit.check_kit(self.kit)
        return self

    @property
    def ports(self):
        return [f"C{k}" for k in range(1, len(self.units) + 1)] + ["BOT"]

    def order(self):
        return interleave([count // self.rows for count in self.units])

    def cells(self):
        return {"unit": (self.w, self.l), "side": (self.ring, self.l), "end": (self.w, self.ring),
                "corner": (self.ring, self.ring)}

    def children(self):
        return []

    def rings(self):
        return []

    def devices(self):
        return [(f"{self.name}_{kind}", MODEL, {"w": w, "l": l}) for kind, (w, l) in self.cells().items()]

    def reads(self):
        return [f"{self.name}_{kind}" for kind in self.cells()]

    def dummies(self):
        columns = len(self.order())
        kinds = ["side"] * (2 * self.rows) + ["end"] * (2 * columns) + ["corner"] * 4
        return [self.cells()[kind] for kind in kinds]

    def netlist(self):
        cards = [MimCap(f"C{k}_{i}", f"C{k}", "BOT", self.w, self.l)
                 for k, count in enumerate(self.units, start=1) for i in range(count)]
        cards += [MimCap(f"D{i}", "BOT", "BOT", w, l) for i, (w, l) in enumerate(self.dummies())]
        return Subcircuit(self.name, self.ports, cards, self.title()).text()

    def title(self):
        counts = ", ".join(str(count) for count in self.units)
        return f"{self.name}: MiM array of {counts} units of {self.w:g} x {self.l:g} um, ring of dummies"

    def assemble(self, mags):
        shapes = {kind: relative(unit_geometry(mags[f"{self.name}_{kind}"])) for kind in self.cells()}
        unit, side, end, corner = (shapes[kind] for kind in ("unit", "side", "end", "corner"))
        order = self.order()
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")

        # capacitor positions: columns at the unit pitch, dummies just outside
        pitch_x = step(unit, unit)
        pitch_y = kit.snap(self.l + CAP_SPACE + MARGIN)
        left = -step(side, unit)
        right = (len(order) - 1) * pitch_x + step(unit, side)
        # the end rows leave room for the via4 of each column's riser
        below = -kit.snap(self.ring + END_GAP)
        above = (self.rows - 1) * pitch_y + kit.snap(self.l + END_GAP)
        xs = [k * pitch_x for k in range(len(order))]
        ys = [k * pitch_y for k in range(self.rows)]
        places = [("unit", x, y) for x in xs for y in ys]
        places += [("side", x, y) for x in (left, right) for y in ys]
        places += [("end", x, y) for x in xs for y in (below, above)]
        places += [("corner", x, y) for x in (left, right) for y in (below, above)]

        extents = []
        for index, (kind, x, y) in enumerate(places):
            shape = shapes[kind]
            x1, y1 = shape["bbox"][0] + x, shape["bbox"][1] + y
            script.box(x1, y1, x1, y1)
            script.add(f"getcell {self.name}_{kind}", f"identify {kind}{index}")
            extents.append((x1, y1, shape["bbox"][2] + x, shape["bbox"][3] + y))

            # tie each dummy's top plate to its bottom-plate strip
            if kind != "unit":
                pad, strip = shape["pad"], shape["strip"]
                script.paint("metal4", (pad[2] + x - 0.2, pad[1] + y, strip[0] + x + 0.2, pad[3] + y))

        # one bottom-plate sheet under everything
        sheet = bbox(extents)
        script.paint("metal3", sheet)

        # join the top plates of each column on met4
        pad = unit["pad"]
        for x in xs:
            script.paint("metal4", (pad[0] + x, pad[1] + ys[0], pad[2] + x, pad[3] + ys[-1]))

        # buses on met4 above and below the ring, met5 risers from the column ends
        edge = sheet[0] - PORT - BUS
        buses = {}
        for k in range(len(self.units)):
            level = k // 2
            if k % 2 == 0:
                buses[k] = sheet[3] + BUS_GAP + BUS / 2 + level * BUS_PITCH
            else:
                buses[k] = sheet[1] - BUS_GAP - BUS / 2 - level * BUS_PITCH
        reach = {k: max(xs[c] for c, device in enumerate(order) if device == k) for k in buses}
        middle = (pad[0] + pad[2]) / 2
        for column, device in enumerate(order):
            x = xs[column] + middle
            if device % 2 == 0:
                start = ys[-1] + self.l - VIA4_OVER_CAP + VIA4 / 2
                script.paint("metal4", (x - METAL5 / 2, ys[-1] + pad[3] - 0.1, x + METAL5 / 2, start))
            else:
                start = ys[0] + VIA4_OVER_CAP - VIA4 / 2
                script.paint("metal4", (x - METAL5 / 2, start, x + METAL5 / 2, ys[0] + pad[1] + 0.1))
            end = buses[device]
            for y in (start, end):
                script.paint("via4", (x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2))
            low, high = min(start, end), max(start, end)
            script.paint("metal5", (x - METAL5 / 2, low - METAL5 / 2, x + METAL5 / 2, high + METAL5 / 2))
        for k, y in buses.items():
            script.paint("metal4", (edge, y - BUS / 2, reach[k] + middle + BUS / 2, y + BUS / 2))

        # ports
        for index, port in enumerate(self.ports, start=1):
            if port == "BOT":
                y = (sheet[1] + sheet[3]) / 2
                script.port(port, "metal3", (sheet[0], y - PORT / 2, sheet[0] + PORT, y + PORT / 2), index)
                continue
            y = buses[index - 1]
            script.port(port, "metal4", (edge, y - BUS / 2, edge + PORT, y + BUS / 2), index)
        return script
