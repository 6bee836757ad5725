# Rows of single-finger devices with track routing
from dataclasses import dataclass

from .. import kit
from ..magic import Script
from ..spice import Mosfet, Subcircuit
from .draw import (METAL_SPACE, SLOT_GAP, STRIP, TAP, TAP_GAP, TRACK, TRACK_SPACE, VIA, VIA_OVER, WELL_OVER,
                   finger as read_finger, finger_device, join, lift, riser, shift, tap)

ROW_GAP = 1.0
COLUMN_PITCH = 0.80
PORT_REACH = 0.60


@dataclass
class Finger:
    """One device finger; a finger without a gate net is a dummy tied to the row's bulk."""

    gate: str = None
    source: str = None
    drain: str = None

    @property
    def dummy(self):
        return self.gate is None

    @property
    def diode(self):
        return not self.dummy and self.gate == self.drain


@dataclass
class Row:
    """Fingers of one device size in a line, with body taps along the ends and bottom."""

    flavour: str
    w: float
    l: float
    fingers: list
    bulk: str = "B"

    @property
    def polarity(self):
        return kit.polarity(self.flavour)

    def device(self, cell):
        return finger_device(cell, self.flavour, self.w, self.l)

    def below(self):
        nets = []
        for finger in self.fingers:
            if finger.dummy:
                continue
            for net in (finger.source, None if finger.diode else finger.drain):
                if net and net not in nets:
                    nets.append(net)
        return nets

    def above(self):
        nets = []
        for finger in self.fingers:
            if not finger.dummy and finger.gate not in nets:
                nets.append(finger.gate)
        return nets + [self.bulk]

    def cards(self, prefix):
        cards = []
        for slot, finger in enumerate(self.fingers):
            if finger.dummy:
                cards.append(Mosfet(f"{prefix}D{slot}", self.flavour, self.bulk, self.bulk, self.bulk, self.bulk, self.w, self.l))
            else:
                cards.append(Mosfet(f"{prefix}M{slot}", self.flavour, finger.drain, finger.gate, finger.source,
                                    self.bulk, self.w, self.l))
        return cards


@dataclass
class Fabric:
    """Rows stacked bottom to top; nets with several tracks are joined by met1 columns at the left."""

    rows: list
    ports: list

    def draw(self, script, names, mags):
        self.tracks, self.lefts = {}, []
        geometry = [read_finger(mags[name]) for name in names]
        base = 0.0
        spans = []
        for index, (row, finger) in enumerate(zip(self.rows, geometry)):
            strip = finger["diff"][1] - TAP_GAP - TAP
            lowest = strip - TRACK_SPACE - TRACK / 2 - (len(row.below()) - 1) * (TRACK + TRACK_SPACE)
            if index:
                base = spans[-1][1] + ROW_GAP - (lowest - TRACK / 2)
            top = self._row(script, names[index], row, finger, base)
            spans.append((base + lowest - TRACK / 2, top))

        # join tracks of one net and bring ports to the left edge
        joined = [net for net, ys in self.tracks.items() if len(ys) > 1]
        first = min(x for x, _ in self.lefts)
        columns = {net: first - (k + 1) * COLUMN_PITCH for k, net in enumerate(joined)}
        edge = first - (len(joined) + 1) * COLUMN_PITCH - PORT_REACH
        for net, ys in self.tracks.items():
            if net in self.ports:
                reach = edge
            elif net in columns:
                reach = columns[net] - VIA / 2 - VIA_OVER
            else:
                continue
            for y, x in ys:
                script.paint("metal2", (reach, y - TRACK / 2, x, y + TRACK / 2))
            if net in columns:
                join(script, columns[net], [y for y, _ in ys])

        # label ports on their lowest track
        for index, net in enumerate(self.ports, start=1):
            if net not in self.tracks:
                raise kit.ParameterError(f"port {net} has no track")
            y = min(y for y, _ in self.tracks[net])
            script.port(net, "metal2", (edge, y - TRACK / 2, edge + VIA, y + TRACK / 2), index)
        return spans

    def _row(self, script, cell, row, finger, base):
        """Place one row at height base; returns the top of its highest track."""
        pitch = kit.snap(finger["diff"][2] - finger["diff"][0] + SLOT_GAP)
        xs = [kit.snap(i * pitch) for i in range(len(row.fingers))]
        diff = lift(finger["diff"], base)
        gate, source, drain = (lift(finger[key], base) for key in ("gate", "source", "drain"))
        x1, y1 = finger["bbox"][0], finger["bbox"][1] + base
        for slot, x in enumerate(xs):
            script.box(x + x1, y1, x + x1, y1)
            script.add(f"getcell {cell}", f"identify {cell}_{slot}")

        # tracks
        step = TRACK + TRACK_SPACE
        strip = diff[1] - TAP_GAP - TAP
        rows = {}
        for k, net in enumerate(row.below()):
            rows[("below", net)] = strip - TRACK_SPACE - TRACK / 2 - k * step
        for k, net in enumerate(row.above()):
            rows[("above", net)] = gate[3] + TRACK_SPACE + TRACK / 2 + k * step
        left = xs[0] + diff[0] - TAP_GAP - TAP
        right = xs[-1] + diff[2] + TAP_GAP + TAP
        for (_, net), y in rows.items():
            script.paint("metal2", (left - VIA, y - TRACK / 2, right + VIA, y + TRACK / 2))
            self.tracks.setdefault(net, []).append((y, left))
        self.lefts.append((left - VIA, base))

        # risers
        for slot, item in enumerate(row.fingers):
            x = xs[slot]
            g, s, d = shift(gate, x), shift(source, x), shift(drain, x)
            middle = (g[0] + g[2]) / 2
            if item.dummy:
                script.paint("metal1", (s[0], s[3] - STRIP, d[2], g[3]))
                riser(script, middle, g[3], rows[("above", row.bulk)])
                continue
            riser(script, (s[0] + s[2]) / 2, s[1], rows[("below", item.source)])
            if item.diode:
                # Start the strap one met1 space clear of the source strip, which reaches past the
                # middle of the gate pad at short lengths.
                script.paint("metal1", (max(middle, s[2] + METAL_SPACE), d[3] - STRIP, d[2], g[3]))
            else:
                riser(script, (d[0] + d[2]) / 2, d[1], rows[("below", item.drain)])
            riser(script, middle, g[3], rows[("above", item.gate)])

        # body taps at both ends and along the bottom
        for x in (left, right - TAP):
            tap(script, row.polarity, (x, strip, x + TAP, diff[3]), rows[("above", row.bulk)])
        tap(script, row.polarity, (left, strip, right, strip + TAP))
        top = max(rows.values()) + TRACK / 2
        if row.polarity == "p":
            script.paint("nwell", (left - WELL_OVER, strip - WELL_OVER, right + WELL_OVER,
                                   finger["bbox"][3] + base + WELL_OVER))
        return top


class RowCell:
    """A cell drawn as a Fabric of rows; subclasses give rows() and ports."""

    def children(self):
        return []

    def rings(self):
        return []

    def kinds(self):
        """Each distinct (flavour, w, l) of the rows, in order."""
        sizes = []
        for row in self.rows():
            if (row.flavour, row.w, row.l) not in sizes:
                sizes.append((row.flavour, row.w, row.l))
        return sizes

    def cell_of(self, row):
        return f"{self.name}_dev{self.kinds().index((row.flavour, row.w, row.l))}"

    def devices(self):
        return [row.device(self.cell_of(row)) for row in self._distinct()]

    def reads(self):
        return [self.cell_of(row) for row in self._distinct()]

    def _distinct(self):
        rows, seen = [], set()
        for row in self.rows():
            if (row.flavour, row.w, row.l) not in seen:
                seen.add((row.flavour, row.w, row.l))
                rows.append(row)
        return rows

    def netlist(self):
        cards = [card for index, row in enumerate(self.rows()) for card in row.cards(f"R{index}")]
        return Subcircuit(self.name, self.ports, cards, self.title()).text()

    def assemble(self, mags):
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")
        rows = self.rows()
        Fabric(rows, self.ports).draw(script, [self.cell_of(row) for row in rows], mags)
        return script
