# Common-centroid check
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

LIMIT = Fraction(5)

# GDS drawing layers, and the label purpose of the routing layers
DRAWN = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
         "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Via3 on capm lands on the top plate and via3 off it on the met3 bottom plate, so the two are separate cuts.
JOINS = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "bottom_via"),
         ("bottom_via", "met4"), ("capm", "top_via"), ("top_via", "met4"), ("met4", "via4"), ("via4", "met5")]

# bulk net of the dummies of each kind of cell
KINDS = {"mirror": "B", "pair": "B", "dac": "B", "mim": "BOT"}

# ports that a DAC unit row may have on its gates
UNIT_GATES = ("IN", "B")


class CentroidError(Exception):
    """A layout that cannot be checked."""


@dataclass
class Device:
    cell: str
    name: str
    count: int
    noun: str
    dx: Fraction
    dy: Fraction

    @property
    def offset(self):
        return math.hypot(self.dx, self.dy)

    @property
    def passed(self):
        return self.dx ** 2 + self.dy ** 2 <= LIMIT ** 2

    def line(self):
        noun = self.noun if self.count > 1 else self.noun[:-1]
        head = (f"{self.cell} {self.name}: {self.count} {noun}, {self.offset:.1f} nm off centre "
                f"(x {float(self.dx):+.1f}, y {float(self.dy):+.1f})")
        return head if self.passed else f"{head}: OFF-CENTRE, above {LIMIT} nm"


@dataclass
class Element:
    """A gate or a capacitor unit: its shape, its gate or top-plate net, and the nets of its diffusions."""

    polygon: db.Polygon
    net: object
    sides: tuple = ()
    row: int = 0


def inner_point(polygon):
    """A point inside the polygon: the middle of its box when that is inside, else of one convex piece."""
    middle = polygon.bbox().center()
    if polygon.inside(middle):
        return middle
    for piece in polygon.decompose_convex():
        points = list(piece.each_point_hull())
        point = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
        if piece.inside(point):
            return point
    raise CentroidError(f"no point found inside the shape at {polygon.bbox()}")


def contour(points):
    """Area and first moments inside a closed contour, exact in database units, whatever its orientation."""
    area = mx = my = 0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area += cross
        mx += (a.x + b.x) * cross
        my += (a.y + b.y) * cross
    sign = -1 if area < 0 else 1
    return Fraction(sign * area, 2), Fraction(sign * mx, 6), Fraction(sign * my, 6)


def moments(polygon):
    area, mx, my = contour(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        a, x, y = contour(list(polygon.each_point_hole(hole)))
        area, mx, my = area - a, mx - x, my - y
    return area, mx, my


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise CentroidError(f"{path}: cannot read the layout ({reason})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CentroidError(f"{path}: expected one top cell, found {names}")

    # flatten in memory only, so the built file is never written
    tops[0].flatten(True)
    return layout, tops[0]


def extract(layout, top):
    """Nets of every conductor, with the port labels attached to the routing layers."""
    def index(pair):
        found = layout.find_layer(*pair)
        return layout.layer(*pair) if found is None else found

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(index(pair), name) for name, pair in DRAWN.items()}

    # derive gates, diffusions and the two kinds of via3
    derived = {"gate": regions["diff"] & regions["poly"], "sd": regions["diff"] - regions["poly"],
               "top_via": regions["via3"] & regions["capm"], "bottom_via": regions["via3"] - regions["capm"]}
    for name, region in derived.items():
        l2n.register(region, name)
    regions.update(derived)

    for name in {name for pair in JOINS for name in pair}:
        l2n.connect(regions[name])
    for lower, upper in JOINS:
        l2n.connect(regions[lower], regions[upper])
    for name, pair in LABELS.items():
        l2n.connect(regions[name], l2n.make_text_layer(index(pair), f"{name}_label"))
    l2n.extract_netlist()
    return l2n, regions


def where(layout, polygon):
    centre = polygon.bbox().center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


def net_of(l2n, region, polygon):
    net = l2n.probe_net(region, inner_point(polygon))
    if net is None:
        raise CentroidError(f"no net at {polygon.bbox()}")
    labels = net.name.split(",") if net.name else []
    if len(labels) > 1:
        raise CentroidError(f"one net carries the port labels {' and '.join(labels)}")
    return net


def gates(layout, l2n, regions):
    """Every gate with its nets, numbered by row from the bottom."""
    elements = []
    for polygon in regions["gate"].each():
        gate = net_of(l2n, regions["poly"], polygon)
        touching = regions["sd"].interacting(db.Region(polygon).sized(1))
        sides = [net_of(l2n, regions["sd"], side) for side in touching.each()]
        if len(sides) != 2:
            raise CentroidError(f"gate at {where(layout, polygon)} has {len(sides)} diffusion side(s), "
                                f"so its source and drain cannot be found")
        elements.append(Element(polygon, gate, tuple(sides)))
    if not elements:
        raise CentroidError("no gates (poly over diff)")

    # start a new row where the gates' heights stop overlapping
    elements.sort(key=lambda element: (element.polygon.bbox().bottom, element.polygon.bbox().left))
    row, top = -1, None
    for element in elements:
        box = element.polygon.bbox()
        if top is None or box.bottom >= top:
            row += 1
            top = box.top
        top = max(top, box.top)
        element.row = row
    return elements


def units(l2n, regions):
    elements = [Element(polygon, net_of(l2n, regions["capm"], polygon)) for polygon in regions["capm"].each()]
    if not elements:
        raise CentroidError("no capacitor units (capm)")
    return elements


def namer(layout, elements, array):
    """Names of nets: the port label, or for an unlabelled net the ports that a transistor outside the array
    joins it to, written GATE:PORT (the gate line of a DAC bit is D0:IN+D0B:S)."""
    outside = [element for element in elements if element.row not in array]

    def name(net, element, terminal):
        if net.name:
            return net.name
        routes = set()
        for other in outside:
            for near, far in (other.sides, other.sides[::-1]):
                if near.cluster_id == net.cluster_id and other.net.name and far.name:
                    routes.add(f"{other.net.name}:{far.name}")
        if not routes:
            raise CentroidError(f"{terminal} net of the gate at {where(layout, element.polygon)} "
                                f"reaches no port label")
        return "+".join(sorted(routes))
    return name


def centroids(cell, dbu, groups, members, noun):
    """Offset of each group's area-weighted centroid from the middle of the box of all members, in nm."""
    boxes = [member.bbox() for member in members]
    scale = Fraction(str(dbu)) * 1000
    middle_x = Fraction(min(box.left for box in boxes) + max(box.right for box in boxes), 2)
    middle_y = Fraction(min(box.bottom for box in boxes) + max(box.top for box in boxes), 2)
    devices = []
    for name, polygons in sorted(groups.items()):
        area = mx = my = 0
        for polygon in polygons:
            a, x, y = moments(polygon)
            area, mx, my = area + a, mx + x, my + y
        devices.append(Device(cell, name, len(polygons), noun, (mx / area - middle_x) * scale,
                              (my / area - middle_y) * scale))
    if len(devices) < 2:
        raise CentroidError(f"found {len(devices)} device(s), and a common centroid needs two or more")
    return devices


def check_file(gds, kind):
    """Centroid of every device of a matched array, against the array's centre.

    The centre is the middle of the bounding box of every gate of the array's rows, dummies included, or of
    every capm unit for a MiM array. A device's centroid is the area-weighted mean of its gates (or units).
    Gates are grouped into devices by their gate net and the pair of diffusion nets, units by their top-plate
    net. A gate or unit on the bulk net (B, or BOT for a MiM array) is a dummy. Mirrors and pairs take every
    row. A DAC takes its unit rows, those without a gate on any port other than IN and B, so the switch and
    cascode rows are left out."""
    if kind not in KINDS:
        raise CentroidError(f"{gds}: kind {kind!r} is not one of {', '.join(KINDS)}")
    layout, top = read_layout(gds)
    try:
        l2n, regions = extract(layout, top)
        bulk = KINDS[kind]

        # group capacitor units by top-plate net
        if kind == "mim":
            elements = units(l2n, regions)
            groups = {}
            for element in elements:
                if not element.net.name:
                    raise CentroidError(f"top plate of the unit at {where(layout, element.polygon)} "
                                        f"reaches no port label")
                if element.net.name != bulk:
                    groups.setdefault(element.net.name, []).append(element.polygon)
            return centroids(top.name, layout.dbu, groups, [element.polygon for element in elements], "units")

        # group the gates of the array's rows by their nets
        elements = gates(layout, l2n, regions)
        rows = sorted({element.row for element in elements})
        if kind == "dac":
            ports = {}
            for element in elements:
                if element.net.name:
                    ports.setdefault(element.row, set()).add(element.net.name)
            rows = [row for row in rows if ports.get(row, set()) <= set(UNIT_GATES)]
            if not rows:
                raise CentroidError("no unit rows (rows with gates on IN, B and unlabelled nets only)")
        array = [element for element in elements if element.row in rows]
        name = namer(layout, elements, rows)
        groups = {}
        for element in array:
            if element.net.name == bulk:
                continue
            gate = name(element.net, element, "gate")
            sides = sorted(name(side, element, "diffusion") for side in element.sides)
            groups.setdefault(f"G={gate} SD={','.join(sides)}", []).append(element.polygon)
        return centroids(top.name, layout.dbu, groups, [element.polygon for element in array], "gates")
    except CentroidError as error:
        raise CentroidError(f"{gds}: {error}")


def main(argv=None, out=None):
    args = sys.argv[1:] if argv is None else list(argv)
    out = out or sys.stdout
    if not args or len(args) % 2:
        print(f"usage: python3 -m mbalay.checks.centroid GDS KIND [GDS KIND ...] (KIND: {', '.join(KINDS)})",
              file=out)
        return 2

    devices, unchecked = [], 0
    for gds, kind in zip(args[::2], args[1::2]):
        try:
            results = check_file(gds, kind)
        except CentroidError as error:
            print(f"error: {error}", file=out)
            unchecked += 1
            continue
        # Any other exception is a fault in this check, and it still fails the file.
        except Exception as error:
            print(f"error: {gds}: {type(error).__name__}: {error}", file=out)
            unchecked += 1
            continue
        for device in results:
            print(device.line(), file=out)
        devices += results

    # sum up and name the worst device
    centred = sum(device.passed for device in devices)
    summary = f"centroids: {centred} within {LIMIT} nm, {len(devices) - centred} off-centre"
    if devices:
        worst = max(devices, key=lambda device: device.dx ** 2 + device.dy ** 2)
        summary += f", worst {worst.offset:.1f} nm ({worst.cell} {worst.name})"
    if unchecked:
        summary += f", {unchecked} file{'s' if unchecked > 1 else ''} not checked"
    print(summary, file=out)
    return 0 if devices and centred == len(devices) and not unchecked else 1


if __name__ == "__main__":
    sys.exit(main())
