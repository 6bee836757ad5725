# Row placer
import re
from dataclasses import dataclass

from .. import kit
from ..magic import MagicError, Script, merge
from ..primitives.draw import finger_device
from ..primitives.rings import TAP, grow, tap_ring

# Layout rules in um
SD = 0.29               # source or drain region of a finger, gate edge to diffusion edge
BREAK = 0.30            # diffusion to diffusion where a chain is broken
TRACK = 0.26            # met2 track, as wide as a via1 with its enclosure
PITCH = 0.40            # met2 levels and met1 columns
VIA = 0.26
VIA_OVER = 0.06
STRIP = 0.26
CLEAR = 0.24            # spacing kept between unrelated shapes
BELOW = 0.38            # diffusion bottom to the first level below it
OVER = 0.20             # diffusion bottom to the first level over it
GATE_RISE = 0.30        # gate pad top to the first gate level
TAP_GAP = 0.20          # lowest level to the tap strip
ENDCAP = 0.20           # diffusion bottom to below the gate's poly end
TAP_RISER = 0.20        # content edge to the riser of a tap strip
TAP_ROOM = 0.30         # left of a chain, for the riser that ties its tap strip
WIDEST = 4.00           # widest finger; wider devices are folded
ISLAND_WIDEST = 12.0    # in a deep n-well island, where a tall finger saves a wide frame
SEARCH_STARTS = 4       # common row widths from which the search descends
MIN_LENGTH = 0.50       # fingers shorter than this never share diffusion, their gate heads would touch

# wells
WELL_OVER = 0.20        # n-well beyond a row or island's content
POCKET_GAP = 0.30       # content to the pocket's p-tap ring
WELL_GAP = 0.20         # p-tap ring to the edge of the n-well hole
NWELL_IN = 1.03         # n-well inside a deep n-well, around the hole
NWELL_OUT = 0.40        # n-well outside a deep n-well
NTAP_INSET = 0.82       # deep n-well edge to the inside of its n-tap ring
ISLAND_IN = 1.00        # deep n-well edge to PMOS content inside it
HOLE_GAP = 0.40         # n-well hole to PMOS content beside it
RING_GAP = 0.30         # outer ring to the nearest well or content
PORT_REACH = 0.30

# spacing between the well boxes of two neighbours
DNW_SPACE = 6.30        # dnwell.3
DNW_NWELL = 4.50        # nwell.7
NWELL_SPACE = 1.27      # nwell.2a
DNW_SUB = 0.80
NWELL_SUB = 0.45
SUB_SUB = 0.0
SIDE_BY_SIDE = 0.40     # between rail segments in one row, whose tap strips must not come within li spacing

CONTEXTS = ("dnw", "sub", "well", "vdda")


class PlacementError(kit.ParameterError):
    """A device the placer cannot put in any well, or a plan that cannot be routed."""


@dataclass
class Unit:
    """One finger: its group, size and nets; a dummy has every terminal on its bulk."""

    group: str
    flavour: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    bulk: str
    dummy: bool = False

    @property
    def polarity(self):
        return kit.polarity(self.flavour)


def context(unit, ground="VSSA", supply="VDDA"):
    """The well a finger goes in, as (kind, net)."""
    kit.check_flavour(unit.flavour)
    wrong = supply if unit.polarity == "n" else ground
    if unit.bulk == wrong:
        raise PlacementError(f"{unit.group}: a {unit.flavour} with bulk on {wrong} fits no well of this placer")
    if unit.polarity == "n" and unit.bulk == ground:
        return ("sub", ground)
    if unit.polarity == "p" and unit.bulk == supply:
        return ("vdda", supply)
    if unit.bulk == unit.source:
        return ("dnw" if unit.polarity == "n" else "well", unit.source)
    raise PlacementError(f"{unit.group}: a {unit.flavour} with bulk {unit.bulk} and source {unit.source} "
                         f"fits no well of this placer")


def split(unit, tallest=WIDEST):
    """A finger wider than tallest as the fewest equal fingers that fit, each on the kit's size grid and
    at least the flavour's least width; a width with no such division stays whole. LVS merges the
    fingers back into one device."""
    if unit.w <= tallest:
        return [unit]
    hundredths = round(unit.w / kit.SIZE_GRID)
    for count in range(-(-hundredths // round(tallest / kit.SIZE_GRID)), 4 * hundredths):
        if hundredths % count == 0 and hundredths // count * kit.SIZE_GRID >= kit.FLAVOURS[unit.flavour]["wmin"]:
            w = round(hundredths // count * kit.SIZE_GRID, 2)
            return [Unit(unit.group, unit.flavour, w, unit.l, unit.drain, unit.gate, unit.source, unit.bulk,
                         unit.dummy) for _ in range(count)]
    return [unit]


def arrange(units):
    """Fingers of a mirror reordered so that each pair shares its drain and the pairs sit in common
    centroid; any other chain keeps its order."""
    sources = {(unit.source, unit.gate) for unit in units}
    if len(sources) != 1:
        return list(units)
    drains = list(dict.fromkeys(unit.drain for unit in units))
    counts = {drain: sum(unit.drain == drain for unit in units) for drain in drains}
    queues = {drain: [unit for unit in units if unit.drain == drain] for drain in drains}

    # half of every device's pairs on each side, the odd pairs and single fingers in the middle
    half = {drain: counts[drain] // 4 for drain in drains}
    middle = []
    for drain in drains:
        middle += [drain] * (counts[drain] - 4 * half[drain])
    side, placed = [], {drain: 0 for drain in drains}
    total = sum(half.values())
    for slot in range(total):
        lag = [(half[d] * (slot + 1) / total - placed[d], -k) for k, d in enumerate(drains) if placed[d] < half[d]]
        chosen = drains[-max(lag)[1]]
        placed[chosen] += 1
        side += [chosen, chosen]
    order = side + middle + side[::-1]
    return [queues[drain].pop(0) for drain in order]


def stacked(chains):
    """A cascode group's upper chain woven into its lower one, each cascode pair beside the pair under
    it, so that the node between them stays local; other groups keep one chain for each size."""
    if len(chains) != 2:
        return chains
    for lower, upper in (chains, chains[::-1]):
        if len(lower) == len(upper) and sorted(u.source for u in upper) == sorted(u.drain for u in lower):
            break
    else:
        return chains
    order = arrange(lower)
    remaining = list(upper)
    woven, index = [], 0
    while index < len(order):
        drain = order[index].drain
        run = []
        while index < len(order) and order[index].drain == drain:
            run.append(order[index])
            index += 1
        above = [unit for unit in remaining if unit.source == drain][:len(run)]
        for unit in above:
            remaining.remove(unit)
        woven += run + above
    return [woven]


@dataclass
class Slot:
    """A placed finger: its unit, the nets on its left and right diffusion, and where its diffusion starts."""

    unit: Unit
    left: str
    right: str
    x: float = 0.0
    shared: bool = False   # its left diffusion is the previous finger's right


def chain(units, dummies=True):
    """Orient each finger so that it shares diffusion with the one before wherever the nets allow, and put
    a dummy at each end."""
    def fits(first, second):
        return (first.l >= MIN_LENGTH and second.l >= MIN_LENGTH
                and (first.flavour, first.w) == (second.flavour, second.w))

    slots = []
    for index, unit in enumerate(units):
        previous = slots[-1] if slots else None
        if previous is not None and fits(previous.unit, unit) and previous.right in (unit.source, unit.drain):
            left = previous.right
            right = unit.drain if left == unit.source else unit.source
            slots.append(Slot(unit, left, right, shared=True))
            continue

        # with no diffusion to share on the left, face the next finger or the end dummy
        following = units[index + 1] if index + 1 < len(units) else None
        if following is not None:
            ahead = {following.source, following.drain} if fits(unit, following) else set()
        else:
            ahead = {unit.bulk} if dummies and unit.l >= MIN_LENGTH else set()
        behind = {unit.bulk} if dummies and not slots and unit.l >= MIN_LENGTH else set()

        def score(left, right):
            return (right in ahead) + (left in behind)
        left, right = unit.source, unit.drain
        if score(right, left) > score(left, right):
            left, right = right, left
        slots.append(Slot(unit, left, right))
    if dummies and slots:
        for end in (0, -1):
            unit = slots[end].unit
            dummy = Unit(unit.group, unit.flavour, unit.w, unit.l, unit.bulk, unit.bulk, unit.bulk, unit.bulk, True)
            if end == 0:
                slots.insert(0, Slot(dummy, unit.bulk, unit.bulk))
                slots[1].shared = slots[1].left == unit.bulk and unit.l >= MIN_LENGTH
            else:
                slots.append(Slot(dummy, unit.bulk, unit.bulk, shared=slots[-1].right == unit.bulk
                                  and unit.l >= MIN_LENGTH))

    # diffusion starts
    for index, slot in enumerate(slots):
        if index:
            previous = slots[index - 1]
            end = previous.x + previous.unit.l + 2 * SD
            slot.x = kit.snap(end - SD if slot.shared else end + BREAK)
    return slots


def width(slots):
    last = slots[-1]
    return kit.snap(last.x + last.unit.l + 2 * SD)


@dataclass
class Segment:
    """Chains that stand side by side in one well: one chain in a rail well, or an island's NMOS chain
    in its pocket followed by its PMOS chains."""

    kind: str
    net: str
    chains: list
    name: str = ""

    def fingers(self):
        return [slot for slots in self.chains for slot in slots]


@dataclass
class Row:
    segments: list
    kind: str


def fold(units, parts):
    """Split a chain's fingers into parts in reading order; a palindrome then keeps a point-symmetric
    centroid over the rows."""
    parts = max(1, min(parts, len(units)))
    sizes = [len(units) // parts] * parts

    # lengthen pieces in pairs from both ends, and the middle one for an odd remainder
    remainder = len(units) % parts
    for k in range(remainder // 2):
        sizes[k] += 1
        sizes[parts - 1 - k] += 1
    if remainder % 2:
        sizes[parts // 2] += 1
    pieces, start = [], 0
    for size in sizes:
        pieces.append(units[start:start + size])
        start += size
    return pieces


class Placer:
    """Plans and draws a cell from its fingers.

    units is the list of fingers in the order each group wants them; pins are the cell's ports in
    order. Call plan(mags) with the device cells' geometry, then draw(script)."""

    def __init__(self, name, units, pins, ground="VSSA", supply="VDDA", widths=None, loud=()):
        self.name, self.units, self.pins = name, list(units), list(pins)
        self.loud = set(loud)
        self.ground, self.supply = ground, supply
        self.widths = widths or [kit.snap(20 + 2 * k) for k in range(41)]
        for unit in self.units:
            context(unit, ground, supply)
        pockets = {context(unit, ground, supply)[1] for unit in self.units
                   if context(unit, ground, supply)[0] == "dnw"}
        self.units = [piece for unit in self.units
                      for piece in split(unit, ISLAND_WIDEST if context(unit, ground, supply)[1] in pockets
                                         else WIDEST)]

    # device cells
    def kinds(self):
        """Each distinct (flavour, w, l) of the fingers, in order."""
        return list(dict.fromkeys((unit.flavour, unit.w, unit.l) for unit in self.units))

    def cell_of(self, unit):
        if getattr(self, "_cells", None) is None:
            self._cells = {kind: f"{self.name}_dev{k}" for k, kind in enumerate(self.kinds())}
        return self._cells[(unit.flavour, unit.w, unit.l)]

    def devices(self):
        return [finger_device(f"{self.name}_dev{k}", *kind) for k, kind in enumerate(self.kinds())]

    def reads(self):
        return [f"{self.name}_dev{k}" for k in range(len(self.kinds()))]

    # segments
    def segments(self, targets):
        """Segments of each context; rail chains longer than their context's target are folded."""
        groups = {}
        for unit in self.units:
            kind, net = context(unit, self.ground, self.supply)
            key = ("island", net) if kind in ("dnw", "well") else (kind, unit.group)
            groups.setdefault(key, {}).setdefault((unit.group, unit.flavour, unit.w), []).append(unit)
        found = {kind: [] for kind in CONTEXTS}
        islands = {}
        for (kind, label), chains in groups.items():
            if kind in ("sub", "vdda"):
                for units in stacked(list(chains.values())):
                    group = units[0].group
                    ordered = arrange(units)
                    slots = chain(ordered)
                    parts = int(max(1, -(-width(slots) // targets[kind])))
                    for piece in fold(ordered, parts):
                        rail = self.ground if kind == "sub" else self.supply
                        segment = Segment(kind, rail, [chain(piece)], group)
                        segment.folded = parts > 1
                        found[kind].append(segment)
                continue

            # an island holds its NMOS chains in the pocket, then its PMOS chains
            nmos = [units for units in chains.values() if units[0].polarity == "n"]
            pmos = [units for units in chains.values() if units[0].polarity == "p"]
            kind = "dnw" if nmos else "well"
            segment = Segment(kind, label, [chain(units, dummies=False) for units in nmos + pmos],
                              "+".join(dict.fromkeys(units[0].group for units in nmos + pmos)))
            segment.pocket = len(nmos)
            islands.setdefault(kind, []).append(segment)
        for kind, segments in islands.items():
            found[kind] += segments
        return found

    def plan(self, mags):
        """Search a target row width for each well context, one context at a time, and keep the plan of
        least area."""
        missing = [name for name in self.reads() if name not in mags]
        if missing:
            raise MagicError(f"{self.name}: no geometry for device cell {', '.join(missing)}")
        self.geometry = {name: finger_geometry(mags[name]) for name in self.reads()}
        errors = []

        def attempt(targets):
            try:
                return Layout(self, dict(targets)).build()
            except PlacementError as error:
                errors.append(str(error))
                return None

        starts = [layout for layout in (attempt({kind: target for kind in CONTEXTS}) for target in self.widths)
                  if layout]
        if not starts:
            raise PlacementError(f"{self.name}: no row width from {self.widths[0]} to {self.widths[-1]} um "
                                 f"gives a plan ({errors[-1]})")

        # descend one context at a time from each of the best few common widths
        best = None
        for layout in sorted(starts, key=lambda layout: layout.area)[:SEARCH_STARTS]:
            for _ in range(2):
                for kind in CONTEXTS:
                    for target in self.widths:
                        trial = attempt(dict(layout.targets, **{kind: target}))
                        if trial and trial.area < layout.area - 1e-9:
                            layout = trial
            if best is None or layout.area < best.area - 1e-9:
                best = layout
        self.layout = best
        return best

    def draw(self, script):
        return self.layout.draw(script)


def finger_geometry(mag):
    """Diffusion, gate, gate pad and the two source and drain strips of a single-finger device, and its
    paint, in the cell's own coordinates."""
    diffusion = mag.bbox("ndiff", "pdiff")
    gates = [name for name in mag.rects if re.fullmatch(r"[np]mos(lvt|hvt)?", name)]
    if len(gates) != 1:
        raise MagicError(f"{mag.name}: expected one transistor layer, found {gates}")
    gate = mag.bbox(gates[0])
    regions = merge(mag.layer("metal1"))
    pads = [r for r in regions if r[1] >= diffusion[3]]
    strips = sorted((r for r in regions if r[1] < diffusion[3]), key=lambda r: r[0])
    if len(pads) != 1 or len(strips) != 2:
        raise MagicError(f"{mag.name}: expected one gate pad above the diffusion and two strips on "
                         f"metal1, found {len(pads)} and {len(strips)}")
    if abs(gate[0] - diffusion[0] - SD) > 1e-6 or abs(diffusion[2] - gate[2] - SD) > 1e-6:
        raise MagicError(f"{mag.name}: source and drain regions are not {SD} um wide")
    paint = {name: rects for name, rects in mag.rects.items()
             if name not in ("checkpaint", "nwell") and not name.startswith("error")}
    return {"diff": diffusion, "gate": gate, "pad": pads[0], "strips": strips, "paint": paint}


class Layout:
    """One plan at one target row width: rows, levels, columns and the cell box."""

    def __init__(self, placer, targets):
        self.placer, self.targets = placer, targets
        self.pins = placer.pins

    # a finger's geometry relative to its diffusion's bottom left corner
    def shape(self, unit):
        g = self.placer.geometry[self.placer.cell_of(unit)]
        x0, y0 = g["diff"][0], g["diff"][1]

        def moved(rect):
            return (rect[0] - x0, rect[1] - y0, rect[2] - x0, rect[3] - y0)
        return {"pad": moved(g["pad"]), "strips": [moved(r) for r in g["strips"]],
                "top": g["diff"][3] - y0, "origin": (x0, y0), "paint": g["paint"]}

    def build(self):
        found = self.placer.segments(self.targets)

        # first fit, widest item first; the chains of one group stay together unless the group was folded
        packed = []
        for kind in CONTEXTS:
            items = []
            for segment in found[kind]:
                if items and items[-1][-1].name == segment.name and not getattr(segment, "folded", False):
                    items[-1].append(segment)
                else:
                    items.append([segment])
            bins = []
            for item in sorted(items, key=lambda item: -self.item_width(item)):
                for members in bins:
                    if self.row_width(members + [item]) <= self.targets[kind]:
                        members.append(item)
                        break
                else:
                    bins.append([item])
            packed += bins

        # move items into earlier rows of their own kind that still have room, without widening the cell
        limit = max(self.row_width(members) for members in packed)
        for index, members in enumerate(packed):
            for later in packed[index + 1:]:
                kinds = {s.kind for item in members for s in item}
                for item in sorted(later, key=self.item_width):
                    if {item[0].kind} == kinds and self.row_width(members + [item]) <= limit:
                        members.append(item)
                        later.remove(item)
        rows = [Row([s for item in members for s in item], members[0][0].kind) for members in packed if members]
        self.rows = rows
        for row in rows:
            self.place_row(row)

        # a rail row leans on the tap strip of a rail row of its kind just below it
        previous = None
        for row in rows:
            row.kinds = {seg.kind for seg in row.segments}
            rail = len(row.kinds) == 1 and row.kinds <= {"sub", "vdda"}
            row.tapped = bool(row.kinds & {"sub", "vdda", "well"}) and not (
                rail and previous is not None and previous.kinds == row.kinds and previous.tapped
                and previous.width >= row.width)
            previous = row

        # each net that leaves its rows takes the channel nearer its fingers; the pins leave on the left
        self.width = max(row.width for row in rows)
        xs = {}
        for row in rows:
            row.points = self.terminals(row)
            for net, _, x, *_ in row.points:
                xs.setdefault(net, []).append(x)
        self.side = {net: "left" if net in self.pins or sum(v) / len(v) < self.width / 2 else "right"
                     for net, v in xs.items()}
        for row in rows:
            self.levels(row)
        self.stack()
        self.route()
        return self

    # content and frames
    def item_width(self, item):
        return (sum(self.content_width(s) + self.margin(s)[0] + self.margin(s)[2] for s in item)
                + sum(self.spacing(a, b) for a, b in zip(item, item[1:])))

    def row_width(self, items):
        segments = [s for item in items for s in item]
        return (sum(self.content_width(s) + self.margin(s)[0] + self.margin(s)[2] for s in segments)
                + sum(self.spacing(a, b) for a, b in zip(segments, segments[1:])))

    def content_width(self, segment):
        total = 0.0
        for index, slots in enumerate(segment.chains):
            if index:
                total += self.chain_gap(segment, index)
            total += width(slots)
        return total + 2 * CLEAR + (TAP_ROOM if segment.kind != "dnw" else 0.0)

    def chain_gap(self, segment, index):
        """Gap between the chain before index and the one at index."""
        if segment.kind == "dnw" and index == segment.pocket:
            return POCKET_GAP + TAP + WELL_GAP + HOLE_GAP
        return 1.0

    def margin(self, segment):
        """Content to the well box on the left, bottom, right and top."""
        if segment.kind == "dnw":
            frame = POCKET_GAP - CLEAR + TAP + WELL_GAP + NWELL_IN
            right = ISLAND_IN if segment.pocket < len(segment.chains) else frame
            return (frame, frame, right, frame)
        if segment.kind in ("well", "vdda"):
            return (WELL_OVER,) * 4
        return (0.0,) * 4

    def spacing(self, a, b, vertical=False):
        kinds = {a.kind, b.kind}
        if not vertical and kinds == {"sub"}:
            return SIDE_BY_SIDE
        if not vertical and kinds == {"vdda"}:
            return SIDE_BY_SIDE - 2 * WELL_OVER
        same = a.net == b.net
        if kinds == {"dnw"}:
            return DNW_SPACE
        if "dnw" in kinds:
            return DNW_SUB if "sub" in kinds else DNW_NWELL
        if kinds == {"vdda"}:
            return -2 * WELL_OVER
        if kinds <= {"well", "vdda"}:
            return 0.0 if same else NWELL_SPACE
        if "sub" in kinds and len(kinds) == 2:
            return NWELL_SUB
        return SUB_SUB

    # rows
    def place_row(self, row):
        """Finger x positions and the content box of one row, with the diffusion bottom at y = 0."""
        x = 0.0
        for index, segment in enumerate(row.segments):
            if index:
                x = max(other.box_x[1] + self.spacing(other, segment) for other in row.segments[:index])
            left, _, right, _ = self.margin(segment)
            first = x + left
            start = first + CLEAR + (TAP_ROOM if segment.kind != "dnw" else 0.0)
            for k, slots in enumerate(segment.chains):
                if k:
                    start += self.chain_gap(segment, k)
                for slot in slots:
                    slot.at = kit.snap(start + slot.x)
                start += width(slots)
                if segment.kind == "dnw" and k == segment.pocket - 1:
                    segment.pocket_x = (first, start + CLEAR)
            segment.content_x = (first, start + CLEAR)
            segment.box_x = (x, start + CLEAR + right)
            x = segment.box_x[1]
        row.width = x

    def terminals(self, row):
        """Each net's connection points in a row as (net, kind, x, reach, slot, side): kind "sd" for a
        strip, with the range of heights over the diffusion where a via can land on it, and "gate" for
        a gate run."""
        points = []
        row.straps, row.runs = [], []
        for segment in row.segments:
            for slots in segment.chains:
                runs = []
                for index, slot in enumerate(slots):
                    shape = self.shape(slot.unit)
                    unit = slot.unit

                    # gate runs of neighbours on one gate net
                    if unit.dummy:
                        runs.append(None)
                    elif (runs and runs[-1] is not None and runs[-1][0] == unit.gate
                          and runs[-1][1][-1].unit.w == unit.w):
                        runs[-1][1].append(slot)
                    else:
                        runs.append((unit.gate, [slot]))

                    # strips; a shared left strip belongs to the finger before
                    dummy_strapped = False
                    for side, net in ((0, slot.left), (1, slot.right)):
                        if side == 0 and slot.shared:
                            continue
                        following = slots[index + 1] if index + 1 < len(slots) else None
                        neighbours = [slot] + ([following] if side == 1 and following and following.shared else [])
                        strip = shape["strips"][side]
                        sx = slot.at + (strip[0] + strip[2]) / 2
                        reach = (strip[1] + VIA / 2 + 0.05, strip[3] - VIA / 2 - 0.05)
                        if unit.dummy:
                            strapped = len(neighbours) == 1 and not dummy_strapped
                            dummy_strapped = dummy_strapped or strapped
                        else:
                            strapped = all(not n.unit.dummy and n.unit.gate == net for n in neighbours)
                        if strapped:
                            row.straps.append((slot, side, sx))
                        points.append((net, "sd", sx, reach, slot, side))
                row.runs += [run for run in runs if run is not None]
        for segment in row.segments:
            if row.tapped and segment.kind != "dnw":
                points.append((segment.net, "sd", segment.content_x[0] + TAP_RISER, (99.0, -99.0), None, None))
        strapped_slots = {id(slot) for slot, _, _ in row.straps}
        for gate, slots in row.runs:
            if not any(id(slot) in strapped_slots for slot in slots):
                pad = self.shape(slots[0].unit)["pad"]
                points.append((gate, "gate", slots[0].at + (pad[0] + pad[2]) / 2, None, slots[0], None))
        return points

    def levels(self, row):
        """Left-edge assignment of every net of the row to a met2 level."""
        points = row.points
        tallest = max(self.shape(s.unit)["top"] for seg in row.segments for s in seg.fingers())
        pad_top = max(self.shape(s.unit)["pad"][3] for seg in row.segments for s in seg.fingers())
        over = []
        y = OVER + VIA / 2
        while y + VIA / 2 + 0.05 <= tallest:
            over.append(kit.snap(y))
            y += PITCH
        nets = {}
        for net, kind, x, reach, *_ in points:
            entry = nets.setdefault((net, kind), {"xs": [], "reach": (-99.0, 99.0)})
            entry["xs"].append(x)
            if reach is not None:
                entry["reach"] = (max(entry["reach"][0], reach[0]), min(entry["reach"][1], reach[1]))
        row.nets = nets
        row.over, row.pad_top = over, pad_top
        row.assigned = {}
        occupied = {}

        # left edge first: nets bound for the left channel, then every other by where its track starts
        def order(item):
            (net, kind), entry = item
            left = self.leaves(row, net, kind) and self.side[net] == "left"
            return (0 if left else 1, min(entry["xs"]), net, kind)
        below = 0
        above = 0
        for (net, kind), entry in sorted(nets.items(), key=order):
            span = (min(entry["xs"]) - 0.5, max(entry["xs"]) + 0.5)
            if self.leaves(row, net, kind):
                span = (-1e9, span[1]) if self.side[net] == "left" else (span[0], 1e9)
            if kind == "sd":
                low, high = entry["reach"]
                candidates = [("over", k) for k, y in enumerate(over) if low <= y <= high]
                candidates += [("below", k) for k in range(below + 1)]
            else:
                candidates = [("above", k) for k in range(above + 1)]
            for level in candidates:
                if all(span[1] + CLEAR < other[0] or other[1] + CLEAR < span[0] for other in occupied.get(level, [])):
                    occupied.setdefault(level, []).append(span)
                    row.assigned[(net, kind)] = (level, span)
                    if level[0] == "below":
                        below = max(below, level[1] + 1)
                    if level[0] == "above":
                        above = max(above, level[1] + 1)
                    break
        row.below, row.above = below, above

    def leaves(self, row, net, kind):
        """Whether a net's track in this row must reach the channel."""
        if not hasattr(self, "_rows_of"):
            self._rows_of = {}
            for other in self.rows:
                for seg in other.segments:
                    for slot in seg.fingers():
                        u = slot.unit
                        for n in (u.drain, u.gate, u.source, u.bulk):
                            self._rows_of.setdefault(n, set()).add(id(other))
        kinds = {k for (n, k) in row.nets if n == net}
        islands = {seg.net for seg in row.segments if seg.kind in ("dnw", "well")}
        return (net in self.pins or len(self._rows_of.get(net, ())) > 1 or len(kinds) > 1 or net in islands)

    def level_y(self, row, level):
        side, k = level
        if side == "over":
            return row.over[k]
        if side == "below":
            return kit.snap(-BELOW - k * PITCH)
        return kit.snap(row.pad_top + GATE_RISE + k * PITCH)

    def stack(self):
        """Rows bottom to top, each at the least height its rules allow against every row below."""
        for row in self.rows:
            lowest = -BELOW - (row.below - 1) * PITCH - VIA / 2 - VIA_OVER if row.below else -ENDCAP
            tap = row.tapped
            bottom = lowest - (TAP_GAP + TAP if tap else 0.0) - CLEAR
            if row.above:
                top = row.pad_top + GATE_RISE + (row.above - 1) * PITCH + VIA / 2 + VIA_OVER + CLEAR
            else:
                top = row.pad_top + CLEAR
            row.content_y = (bottom, top)
            row.tap_y = lowest - TAP_GAP - TAP if tap else None
        placed = []
        for row in self.rows:
            base = 0.0
            for other in placed:
                for a in other.segments:
                    for b in row.segments:
                        gap = self.spacing(a, b, vertical=True)
                        base = max(base, other.base + other.content_y[1] + self.margin(a)[3] + gap
                                   + self.margin(b)[1] - row.content_y[0])
            row.base = kit.snap(base) if placed else kit.snap(self.margin(row.segments[0])[1] - row.content_y[0])
            placed.append(row)

    # channel
    def route(self):
        """Track heights of every net, the columns of both channels and the cell box."""
        spans = {}
        self.tracks = []
        for row in self.rows:
            for (net, kind), (level, span) in row.assigned.items():
                y = kit.snap(row.base + self.level_y(row, level))
                leaves = span[0] < -1e8 or span[1] > 1e8
                self.tracks.append((row, net, kind, y, span, leaves))
                if leaves:
                    spans.setdefault(net, []).append(y)
        missing = [pin for pin in self.pins if pin not in spans]
        if missing:
            raise PlacementError(f"pins {', '.join(missing)} reach no finger")

        # pins leave on their own lowest track at distinct heights
        self.stubs = {}
        taken = set()
        for pin in self.pins:
            choice = next((y for y in sorted(spans[pin]) if y not in taken), None)
            if choice is None:
                raise PlacementError(f"pin {pin}: every track height is taken by another pin")
            taken.add(choice)
            self.stubs[pin] = choice

        # columns packed by height in each channel, pins first and outermost
        lanes = {"left": [], "right": []}
        lane_of = {}
        # Quiet nets take the lanes next to the rows and nets that follow the supply the outer ones, so
        # that the two meet in one pair of lanes at most.
        loud = self.placer.loud
        for net in sorted(spans, key=lambda n: (n in loud, n not in self.pins, min(spans[n]), n)):
            low, high = min(spans[net]), max(spans[net])
            side = lanes[self.side[net]]
            first = 0
            if net in loud:
                first = max([lane_of[n] + 1 for n in spans if n in lane_of and n not in loud
                             and self.side[n] == self.side[net]] or [0])
            for index in range(first, len(side)):
                if side[index] is None or side[index] + PITCH + VIA + 2 * VIA_OVER < low:
                    break
            else:
                index = len(side)
                side.append(None)
            while len(side) <= index:
                side.append(None)
            side[index] = high
            lane_of[net] = index
        left = len(lanes["left"]) * PITCH + CLEAR
        self.origin = kit.snap(left + 0.5)
        right = kit.snap(self.origin + self.width + 0.5)
        self.columns = {}
        for net, index in lane_of.items():
            if self.side[net] == "left":
                self.columns[net] = kit.snap(left - CLEAR - (index + 0.5) * PITCH)
            else:
                self.columns[net] = kit.snap(right + CLEAR + (index + 0.5) * PITCH)
        self.spans = spans

        # cell box inside the ring
        xs, ys = [0.0, right + (2 * CLEAR + len(lanes["right"]) * PITCH if lanes["right"] else 0.0)], []
        for row in self.rows:
            for seg in row.segments:
                left_margin, bottom, right_margin, top = self.margin(seg)
                out = NWELL_OUT if seg.kind == "dnw" else 0.0
                xs += [self.origin + seg.box_x[1] + out]
                ys += [row.base + row.content_y[0] - bottom - out, row.base + row.content_y[1] + top + out]
            ys += [y for y in self.stubs.values()]
        self.body = (min(xs), min(ys), max(xs), max(ys))
        self.guard = grow(self.body, RING_GAP)
        outer = grow(self.guard, TAP)
        self.edge = kit.snap(outer[0] - PORT_REACH)
        self.area = (outer[2] - self.edge) * (outer[3] - outer[1])

    # drawing
    def draw(self, script):
        rings = []
        for row in self.rows:
            rings += self.draw_row(script, row)

        # tracks and columns
        ends = {}
        for row, net, kind, y, span, leaves in self.tracks:
            xs = [self.origin + x for x in row.nets[(net, kind)]["xs"]]
            if leaves:
                xs.append(self.columns[net])
            left, right = min(xs) - VIA / 2 - VIA_OVER, max(xs) + VIA / 2 + VIA_OVER
            if net in self.stubs and self.stubs[net] == y:
                left = self.edge
            script.paint("metal2", (left, y - TRACK / 2, right, y + TRACK / 2))
            if leaves:
                via(script, self.columns[net], y)
        for net, ys in self.spans.items():
            x = self.columns[net]
            script.paint("metal1", (x - STRIP / 2, min(ys) - VIA / 2 - VIA_OVER, x + STRIP / 2,
                                    max(ys) + VIA / 2 + VIA_OVER))

        # ring on VSSA, tied where the VSSA pin crosses it
        entry, centre = tap_ring(script, self.guard, "ptap", self.placer.ground, "outer")
        rings.append(entry)
        via(script, centre[0], self.stubs[self.placer.ground])
        for index, pin in enumerate(self.pins, start=1):
            y = self.stubs[pin]
            script.port(pin, "metal2", (self.edge, y - TRACK / 2, self.edge + VIA, y + TRACK / 2), index)
        return rings

    def track_y(self, row, net, kind):
        level, _ = row.assigned[(net, kind)]
        return kit.snap(row.base + self.level_y(row, level))

    def draw_row(self, script, row):
        """Wells first, because Magic turns diffusion that a later n-well covers into the other type."""
        rings = []
        ox, oy = self.origin, row.base
        for segment in row.segments:
            rings += self.draw_well(script, row, segment)
        for segment in row.segments:
            for slots in segment.chains:
                for slot in slots:
                    self.paint_finger(script, slot, ox, oy)
                self.paint_gates(script, slots, ox, oy)
        for segment in row.segments:
            rings += self.draw_taps(script, row, segment)

        # strips to their tracks, gate runs to theirs
        for net, kind, x, reach, slot, side in row.points:
            if slot is None:
                continue
            y = self.track_y(row, net, kind)
            if kind == "gate":
                pad = self.shape(slot.unit)["pad"]
                riser(script, ox + x, oy + pad[3] - 0.1, y)
                continue
            strip = self.shape(slot.unit)["strips"][side]
            if reach[0] <= y - oy <= reach[1]:
                script.paint("metal1", (ox + x - STRIP / 2, y - VIA / 2 - VIA_OVER, ox + x + STRIP / 2,
                                        y + VIA / 2 + VIA_OVER))
                via(script, ox + x, y)
            else:
                riser(script, ox + x, oy + strip[1] + 0.1, y)

        # diode straps
        for slot, side, x in row.straps:
            shape = self.shape(slot.unit)
            strip, pad = shape["strips"][side], shape["pad"]
            x1, x2 = ox + slot.at + strip[0], ox + slot.at + strip[2]
            script.paint("metal1", (x1, oy + strip[3] - 0.1, x2, oy + pad[3]))
            script.paint("metal1", (x1 - 0.07, oy + pad[1], x2 + 0.07, oy + pad[3]))
        return rings

    def paint_finger(self, script, slot, ox, oy):
        shape = self.shape(slot.unit)
        x0, y0 = shape["origin"]
        dx, dy = ox + slot.at - x0, oy - y0
        for layer, rects in shape["paint"].items():
            for r in rects:
                script.paint(layer, (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy))

    def paint_gates(self, script, slots, ox, oy):
        """Bridge the gate pads of neighbours on one gate net."""
        for a, b in zip(slots, slots[1:]):
            if a.unit.dummy or b.unit.dummy or a.unit.gate != b.unit.gate or a.unit.w != b.unit.w:
                continue
            pa, pb = self.shape(a.unit)["pad"], self.shape(b.unit)["pad"]
            script.paint("metal1", (ox + a.at + pa[2] - 0.05, oy + max(pa[1], pb[1]), ox + b.at + pb[0] + 0.05,
                                    oy + min(pa[3], pb[3])))

    def draw_well(self, script, row, segment):
        """N-wells and deep n-wells of a segment."""
        ox, oy = self.origin, row.base
        x1, x2 = ox + segment.content_x[0], ox + segment.content_x[1]
        y1, y2 = oy + row.content_y[0], oy + row.content_y[1]
        if segment.kind in ("vdda", "well"):
            script.paint("nwell", grow((x1, y1, x2, y2), WELL_OVER))
        if segment.kind != "dnw":
            return []
        left, bottom, right, top = self.margin(segment)
        well = (x1 - left, y1 - bottom, x2 + right, y2 + top)
        script.paint("dnwell", well)
        script.paint("nwell", grow(well, NWELL_OUT))
        hole = grow(self.pocket(row, segment), TAP + WELL_GAP)
        script.add(f"box {um(hole[0])} {um(hole[1])} {um(hole[2])} {um(hole[3])}", "erase nwell")
        return []

    def pocket(self, row, segment):
        ox, oy = self.origin, row.base
        px1, px2 = ox + segment.pocket_x[0], ox + segment.pocket_x[1]
        y1, y2 = oy + row.content_y[0], oy + row.content_y[1]
        return (px1 - POCKET_GAP + CLEAR, y1 - POCKET_GAP + CLEAR, px2 + POCKET_GAP - CLEAR, y2 + POCKET_GAP - CLEAR)

    def draw_taps(self, script, row, segment):
        """Tap strips of rail rows and n-well islands, rings of deep n-well islands."""
        ox, oy = self.origin, row.base
        x1, x2 = ox + segment.content_x[0], ox + segment.content_x[1]
        y1, y2 = oy + row.content_y[0], oy + row.content_y[1]
        if segment.kind != "dnw":
            if not row.tapped:
                return []
            polarity = "n" if segment.kind == "sub" else "p"
            ty = oy + row.tap_y
            tap_strip(script, polarity, (x1, ty, x2, ty + TAP))

            # tie the strip up to the bulk track at its left end
            y = self.track_y(row, segment.net, "sd")
            column = x1 + TAP_RISER
            script.paint("viali", (column - 0.085, ty + 0.12, column + 0.085, ty + TAP - 0.12))
            riser(script, column, ty + 0.06, y)
            return []

        # pocket ring and the deep n-well's n-tap ring, both tied to the island net where its track crosses
        rings = []
        entry, centre = tap_ring(script, self.pocket(row, segment), "ptap", segment.net, f"pocket_{segment.net}")
        rings.append(entry)
        left, bottom, right, top = self.margin(segment)
        well = (x1 - left, y1 - bottom, x2 + right, y2 + top)
        entry2, ntap = tap_ring(script, grow(well, -NTAP_INSET), "ntap", segment.net, f"dnw_{segment.net}")
        rings.append(entry2)
        y = self.track_y(row, segment.net, "sd")
        via(script, centre[0], y)
        via(script, ntap[0], y)
        return rings


def um(value):
    return f"{kit.snap(value):.3f}um"


def via(script, x, y):
    script.paint("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


def riser(script, x, start, y):
    """A met1 strip from a terminal to a met2 level, with one via1."""
    end = y - VIA / 2 - VIA_OVER if y < start else y + VIA / 2 + VIA_OVER
    script.paint("metal1", (x - STRIP / 2, min(start, end), x + STRIP / 2, max(start, end)))
    via(script, x, y)


def tap_strip(script, polarity, rect):
    """Tap diffusion along a row with a contacted li stripe."""
    x1, y1, x2, y2 = rect
    kind, contact = ("psubdiff", "psubdiffcont") if polarity == "n" else ("nsubdiff", "nsubdiffcont")
    script.paint(kind, rect)
    middle = (y1 + y2) / 2
    script.paint(contact, (x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085))
    script.paint("locali", (x1 + 0.04, middle - 0.085, x2 - 0.04, middle + 0.085))
