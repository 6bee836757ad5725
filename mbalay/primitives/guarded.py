# Cells inside guard rings and deep n-well pockets
import re
from dataclasses import dataclass

from .. import kit
from ..magic import MagicError, Script, extent
from ..spice import Mosfet, Subcircuit
from .draw import STRIP, TRACK, TRACK_SPACE, VIA, VIA_OVER, finger as read_finger, shift
from .rings import TAP, grow, sides, tap_ring

RING_GAP = 0.60
PORT_REACH = 0.60
POCKET_GAP = 0.60
WELL_GAP = 0.80
NWELL_OUT = 0.40
NWELL_IN = 1.03
NTAP_INSET = 0.82
DNW_GAP = 2.50


def _check_name(name):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(name)):
        raise kit.ParameterError(f"name = {name!r}: not a cell name")


def _via(script, x, y):
    script.paint("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


@dataclass
class Ringed:
    """A built cell inside a p-tap ring that is tied to one of its ports."""

    name: str
    child: object
    net: str = "B"
    kit: str = "sky130A"

    def check(self):
        _check_name(self.name)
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
        top = Subcircuit(self.name, self.ports, title=f"{self.name}: {self.child.name} in a p-tap ring on {self.net}")
        body = top.text().replace(f".ends {self.name}",
                                  f"X0 {' '.join(self.child.ports)} {self.child.name}\n.ends {self.name}")
        return self.child.netlist() + body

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
                _via(script, centre[0], (y1 + y2) / 2)
            script.port(port, "metal2", (left, y1, left + VIA, y2), index)
        return script

    def rings(self):
        return self.child.rings() + self._rings


@dataclass
class Pockets:
    """NMOS devices, each in its own p-well pocket inside one deep n-well, bulk tied to source."""

    name: str
    flavour: str = "nfet_01v8_lvt"
    w: float = 2.0
    l: float = 1.0
    count: int = 2
    kit: str = "sky130A"

    def check(self):
        _check_name(self.name)
        device = kit.check_flavour(self.flavour)
        if device["polarity"] != "n":
            raise kit.ParameterError(f"flavour = {self.flavour!r}: pockets hold NMOS devices only")
        kit.check_size("w", self.w, device["wmin"], self.flavour)
        kit.check_size("l", self.l, device["lmin"], self.flavour)
        if not isinstance(self.count, int) or isinstance(self.count, bool) or self.count < 1:
            raise kit.ParameterError(f"count = {self.count!r}: must be a whole number of 1 or more")
        kit.check_kit(self.kit)
        return self

    @property
    def ports(self):
        names = [f"{terminal}{k}" for k in range(1, self.count + 1) for terminal in ("D", "G", "S")]
        return names + ["VDDA", "VSSA"]

    def children(self):
        return []

    def device_cell(self):
        return f"{self.name}_device"

    def devices(self):
        return [(self.device_cell(), kit.model(self.flavour),
                 {"w": self.w, "l": self.l, "nf": 1, "guard": 0, "topc": 1, "botc": 0})]

    def reads(self):
        return [self.device_cell()]

    def netlist(self):
        cards = [Mosfet(f"M{k}", self.flavour, f"D{k}", f"G{k}", f"S{k}", f"S{k}", self.w, self.l)
                 for k in range(1, self.count + 1)]
        return Subcircuit(self.name, self.ports, cards, f"{self.name}: {self.count} {self.flavour} in deep n-well pockets").text()

    def assemble(self, mags):
        finger = read_finger(mags[self.device_cell()])
        body = finger["bbox"]
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")
        self._rings = []

        # pockets side by side: device, its own p-tap ring, its well hole
        pocket = grow(body, POCKET_GAP)
        hole = grow(pocket, TAP + WELL_GAP)
        strip = 2 * NWELL_IN
        pitch = kit.snap(hole[2] - hole[0] + strip)
        holes, centres = [], []
        for k in range(self.count):
            x = k * pitch
            script.box(x + body[0], body[1], x + body[0], body[1])
            script.add(f"getcell {self.device_cell()}", f"identify device{k + 1}")
            entry, centre = tap_ring(script, shift(pocket, x), "ptap", f"S{k + 1}", f"pocket{k + 1}")
            self._rings.append(entry)
            holes.append(shift(hole, x))
            centres.append(centre)

            # tie the source to the pocket ring
            source = shift(finger["source"], x)
            script.paint("metal1", (centre[0] - STRIP / 2, source[1], source[2], source[1] + 2 * STRIP))

        # deep n-well, its n-well ring and strips, and the n-tap ring
        well = (holes[0][0] - NWELL_IN, holes[0][1] - NWELL_IN, holes[-1][2] + NWELL_IN, holes[-1][3] + NWELL_IN)
        script.paint("dnwell", well)
        for rect in sides(grow(well, -NWELL_IN), NWELL_IN + NWELL_OUT):
            script.paint("nwell", rect)
        for left, right in zip(holes, holes[1:]):
            script.paint("nwell", (left[2], left[1], right[0], left[3]))
        entry, ntap = tap_ring(script, grow(well, -NTAP_INSET), "ntap", "VDDA", "dnw")
        self._rings.append(entry)

        # substrate ring around everything
        guard = grow(well, NWELL_OUT + DNW_GAP)
        entry, outer = tap_ring(script, guard, "ptap", "VSSA", "outer")
        self._rings.append(entry)

        # route terminals out to the left on met2, one track each
        step = TRACK + TRACK_SPACE
        edge = guard[0] - TAP - PORT_REACH
        low = guard[1] - TAP - TRACK_SPACE - TRACK / 2
        high = guard[3] + TAP + TRACK_SPACE + TRACK / 2
        tracks = {}
        for k in range(self.count):
            x = k * pitch
            drain = shift(finger["drain"], x)
            gate = shift(finger["gate"], x)
            tracks[f"D{k + 1}"] = self._drop(script, drain, low - k * step, edge)
            level = high + 2 * k * step
            tracks[f"G{k + 1}"] = self._lift(script, gate, level, edge)
            ring_x = centres[k][2] - 3 * STRIP
            tracks[f"S{k + 1}"] = self._tie(script, ring_x, centres[k][3], level + step, edge)
        middle = (ntap[1] + ntap[3]) / 2
        _via(script, ntap[0], middle)
        script.paint("metal2", (edge, middle - TRACK / 2, ntap[0] + TRACK / 2, middle + TRACK / 2))
        tracks["VDDA"] = middle

        # label ports
        for index, port in enumerate(self.ports, start=1):
            if port == "VSSA":
                script.port(port, "metal1", (outer[0] - STRIP / 2, outer[1], outer[0] + STRIP / 2, outer[3]), index)
                continue
            y = tracks[port]
            script.port(port, "metal2", (edge, y - TRACK / 2, edge + VIA, y + TRACK / 2), index)
        return script

    def _drop(self, script, drain, y, edge):
        """Drain to a met2 track below: via1 on the strip, met2 down through the rings."""
        x = (drain[0] + drain[2]) / 2
        top = drain[1] + VIA / 2 + VIA_OVER
        script.paint("metal1", (x - STRIP / 2, drain[1], x + STRIP / 2, top + VIA / 2 + VIA_OVER))
        _via(script, x, top)
        script.paint("metal2", (x - TRACK / 2, y, x + TRACK / 2, top + VIA / 2 + VIA_OVER))
        script.paint("metal2", (edge, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
        return y

    def _lift(self, script, gate, y, edge):
        """Gate pad to a met2 track above."""
        x = (gate[0] + gate[2]) / 2
        middle = (gate[1] + gate[3]) / 2
        script.paint("metal1", (x - VIA / 2 - VIA_OVER, middle - VIA / 2, x + VIA / 2 + VIA_OVER, middle + VIA / 2))
        _via(script, x, middle)
        script.paint("metal2", (x - TRACK / 2, middle - VIA / 2 - VIA_OVER, x + TRACK / 2, y))
        script.paint("metal2", (edge, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
        return y

    def _tie(self, script, x, ring_y, y, edge):
        """A via on a ring's met1 centre line and met2 from there to a track."""
        _via(script, x, ring_y)
        script.paint("metal2", (x - TRACK / 2, ring_y - VIA / 2 - VIA_OVER, x + TRACK / 2, y))
        script.paint("metal2", (edge, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
        return y

    def rings(self):
        return self._rings
