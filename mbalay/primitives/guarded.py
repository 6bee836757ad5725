# Cells inside guard rings and deep n-well pockets
import re
from dataclasses import dataclass

from .. import kit
from ..magic import MagicError, Script, extent
from ..spice import Instance, Mosfet, Subcircuit
from .draw import (STRIP, TRACK, TRACK_SPACE, VIA, VIA_OVER, finger as read_finger, finger_device, join, riser,
                   shift, via)
from .rings import TAP, grow, sides, tap_ring

RING_GAP = 0.60
PORT_REACH = 0.60
POCKET_GAP = 0.60
WELL_GAP = 0.80
NWELL_OUT = 0.40
NWELL_IN = 1.03
NTAP_INSET = 0.82
DNW_GAP = 2.50
NWELL_OVER_TAP = 0.18
NWELL_SPACE = 1.27
NWELL_GAP = 0.60
COLUMN_PITCH = 0.80


@dataclass
class Ringed:
    """A built cell inside a p-tap ring that is tied to one of its ports."""

    name: str
    child: object
    net: str = "B"
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        self.child.check()
        if self.net not in self.child.ports:
            raise kit.ParameterError(f"net = {self.net!r}: not a port of {self.child.name}")
        kit.check_kit(self.kit)
        return self

    @property
    def ports(self):
        return list(self.child.ports)

    def children(self):
        return [self.child]

    def devices(self):
        return []

    def reads(self):
        return [self.child.name]

    def netlist(self):
        top = Subcircuit(self.name, self.ports, [Instance("0", self.child.ports, self.child.name)],
                         f"{self.name}: {self.child.name} in a p-tap ring on {self.net}")
        return self.child.netlist() + top.text()

    def assemble(self, mags):
        child = mags[self.child.name]
        box = extent(child)
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")
        script.box(0, 0, 0, 0)
        script.add(f"getcell {self.child.name} child 0 0", "identify core")

        # ring around the child
        guard = grow(box, RING_GAP)
        entry, centre = tap_ring(script, guard, "ptap", self.net, "outer")
        self._rings = [entry]
        left = guard[0] - TAP - PORT_REACH

        # bring each port out past the ring on met2
        ports = {label[0]: label for label in child.labels}
        missing = [port for port in self.ports if port not in ports]
        if missing:
            raise MagicError(f"{self.child.name}: no label for port {', '.join(missing)}")
        for index, port in enumerate(self.ports, start=1):
            _, (x1, y1, x2, y2), layer = ports[port]
            if layer != "metal2":
                raise MagicError(f"{self.child.name}: port {port} is on {layer}, expected metal2")
            script.paint("metal2", (left, y1, x2, y2))
            if port == self.net:
                via(script, centre[0], (y1 + y2) / 2)
            script.port(port, "metal2", (left, y1, left + VIA, y2), index)
        return script

    def rings(self):
        return self.child.rings() + self._rings


@dataclass
class Pockets:
    """Devices each in a pocket of their own with bulk tied to source.

    NMOS pockets are p-wells inside one deep n-well, PMOS pockets are separate n-wells. The pattern
    names the device in each pocket from left to right ("ABBA" is a common-centroid pair); without
    one, count devices 1, 2, ... each take one pocket."""

    name: str
    flavour: str = "nfet_01v8_lvt"
    w: float = 2.0
    l: float = 1.0
    count: int = 2
    pattern: str = None
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        kit.check_device(self.flavour, w=self.w, l=self.l)
        if self.pattern is None:
            kit.check_count("count", self.count)
        elif not isinstance(self.pattern, str) or not re.fullmatch(r"[A-Za-z0-9]+", self.pattern):
            raise kit.ParameterError(f"pattern = {self.pattern!r}: must be letters or digits, one per pocket")
        kit.check_kit(self.kit)
        return self

    @property
    def polarity(self):
        return kit.polarity(self.flavour)

    @property
    def labels(self):
        if self.pattern is None:
            return [str(k) for k in range(1, self.count + 1)]
        return list(self.pattern)

    @property
    def names(self):
        return list(dict.fromkeys(self.labels))

    @property
    def ports(self):
        names = [f"{terminal}{label}" for label in self.names for terminal in ("D", "G", "S")]
        return names + (["VDDA", "VSSA"] if self.polarity == "n" else ["VSSA"])

    def children(self):
        return []

    def device_cell(self):
        return f"{self.name}_device"

    def devices(self):
        return [finger_device(self.device_cell(), self.flavour, self.w, self.l)]

    def reads(self):
        return [self.device_cell()]

    def netlist(self):
        cards = [Mosfet(f"M{k}", self.flavour, f"D{x}", f"G{x}", f"S{x}", f"S{x}", self.w, self.l)
                 for k, x in enumerate(self.labels, start=1)]
        where = "deep n-well pockets" if self.polarity == "n" else "n-wells of their own"
        return Subcircuit(self.name, self.ports, cards, f"{self.name}: {len(cards)} {self.flavour} in {where}").text()

    def assemble(self, mags):
        finger = read_finger(mags[self.device_cell()])
        body = finger["bbox"]
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")
        self._rings = []
        nmos = self.polarity == "n"

        # pockets side by side: device, its own tap ring, its well hole or well
        pocket = grow(body, POCKET_GAP)
        if nmos:
            hole = grow(pocket, TAP + WELL_GAP)
            pitch = kit.snap(hole[2] - hole[0] + 2 * NWELL_IN)
        else:
            hole = grow(pocket, TAP + NWELL_OVER_TAP)
            pitch = kit.snap(hole[2] - hole[0] + NWELL_SPACE)
        holes, centres = [], []
        for k, label in enumerate(self.labels):
            x = k * pitch
            script.box(x + body[0], body[1], x + body[0], body[1])
            script.add(f"getcell {self.device_cell()}", f"identify device{k + 1}")
            kind = "ptap" if nmos else "ntap"
            entry, centre = tap_ring(script, shift(pocket, x), kind, f"S{label}", f"pocket{k + 1}")
            self._rings.append(entry)
            holes.append(shift(hole, x))
            centres.append(centre)
            if not nmos:
                script.paint("nwell", shift(hole, x))

            # tie the source to the pocket ring
            source = shift(finger["source"], x)
            script.paint("metal1", (centre[0] - STRIP / 2, source[1], source[2], source[1] + STRIP))

        # deep n-well, its n-well ring and strips, and the n-tap ring
        well = (holes[0][0] - NWELL_IN, holes[0][1] - NWELL_IN, holes[-1][2] + NWELL_IN, holes[-1][3] + NWELL_IN)
        if nmos:
            script.paint("dnwell", well)
            for rect in sides(grow(well, -NWELL_IN), NWELL_IN + NWELL_OUT):
                script.paint("nwell", rect)
            for left, right in zip(holes, holes[1:]):
                script.paint("nwell", (left[2], left[1], right[0], left[3]))
            entry, ntap = tap_ring(script, grow(well, -NTAP_INSET), "ntap", "VDDA", "dnw")
            self._rings.append(entry)

        # substrate ring around everything
        guard = grow(well, NWELL_OUT + DNW_GAP) if nmos else grow(grow(well, -NWELL_IN), NWELL_GAP)
        entry, outer = tap_ring(script, guard, "ptap", "VSSA", "outer")
        self._rings.append(entry)

        # route terminals out to the left on met2, one track per pocket
        step = TRACK + TRACK_SPACE
        joined = 3 * sum(self.labels.count(label) > 1 for label in self.names)
        edge = guard[0] - TAP - PORT_REACH - (joined + 1) * COLUMN_PITCH if joined else guard[0] - TAP - PORT_REACH
        low = guard[1] - TAP - TRACK_SPACE - TRACK / 2
        high = guard[3] + TAP + TRACK_SPACE + TRACK / 2
        tracks = {}
        for k, label in enumerate(self.labels):
            x = k * pitch
            drain = shift(finger["drain"], x)
            gate = shift(finger["gate"], x)
            tracks.setdefault(f"D{label}", []).append(self._drop(script, drain, low - k * step, edge))
            level = high + 2 * k * step
            tracks.setdefault(f"G{label}", []).append(self._lift(script, gate, level, edge))

            # Tie the source one track pitch right of the gate riser, because its met2 rises past the
            # end of the gate track.
            tie = (gate[0] + gate[2]) / 2 + step
            tracks.setdefault(f"S{label}", []).append(self._tie(script, tie, centres[k][3], level + step, edge))

        # join the tracks of a device that has several pockets with a met1 column left of the ring
        column = guard[0] - TAP - PORT_REACH
        for net, ys in tracks.items():
            if len(ys) < 2:
                continue
            column -= COLUMN_PITCH
            join(script, column, ys)
        if nmos:
            middle = (ntap[1] + ntap[3]) / 2
            via(script, ntap[0], middle)
            script.paint("metal2", (edge, middle - TRACK / 2, ntap[0] + TRACK / 2, middle + TRACK / 2))
            tracks["VDDA"] = [middle]

        # label ports on their lowest track
        for index, port in enumerate(self.ports, start=1):
            if port == "VSSA":
                script.port(port, "metal1", (outer[0] - STRIP / 2, outer[1], outer[0] + STRIP / 2, outer[3]), index)
                continue
            y = min(tracks[port])
            script.port(port, "metal2", (edge, y - TRACK / 2, edge + VIA, y + TRACK / 2), index)
        return script

    def _drop(self, script, drain, y, edge):
        """Drain to a met2 track below: via1 under the strip, met2 down through the rings."""
        x = (drain[0] + drain[2]) / 2

        # Land the via below the diffusion, because on a narrow strip it would come within met1
        # spacing of the gate's via pad.
        landing = drain[1] - VIA / 2 - VIA_OVER
        riser(script, x, drain[1], landing)
        script.paint("metal2", (x - TRACK / 2, y, x + TRACK / 2, drain[1]))
        script.paint("metal2", (edge, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
        return y

    def _lift(self, script, gate, y, edge):
        """Gate pad to a met2 track above."""
        x = (gate[0] + gate[2]) / 2
        middle = (gate[1] + gate[3]) / 2
        script.paint("metal1", (x - VIA / 2 - VIA_OVER, middle - VIA / 2, x + VIA / 2 + VIA_OVER, middle + VIA / 2))
        via(script, x, middle)
        script.paint("metal2", (x - TRACK / 2, middle - VIA / 2 - VIA_OVER, x + TRACK / 2, y))
        script.paint("metal2", (edge, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
        return y

    def _tie(self, script, x, ring_y, y, edge):
        """A via on a ring's met1 centre line and met2 from there to a track."""
        via(script, x, ring_y)
        script.paint("metal2", (x - TRACK / 2, ring_y - VIA / 2 - VIA_OVER, x + TRACK / 2, y))
        script.paint("metal2", (edge, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
        return y

    def rings(self):
        return self._rings
