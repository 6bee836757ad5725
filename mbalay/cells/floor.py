# Floorplan and channel routing of a cell made of placed primitives
#
# The children stand in stacks. Each stack has a channel on its left, where every net of the stack
# has a met1 column, and each port of a child reaches its column on a met2 stub at the port's own
# height. Nets that several channels share, and the cell's pins, run on met2 tracks of one street
# that crosses every channel between the lower tier and the upper one. The lower tier is one stack
# that shares the first channel. Only li1, met1 and met2 are used, so the cell can lie under a MiM
# array, and a met1 column never meets a met2 stub of another net except where it crosses it.
from dataclasses import dataclass

from .. import kit
from ..magic import MagicError, Script, extent
from ..primitives.draw import STRIP, TRACK, VIA, VIA_OVER, via
from ..primitives.rings import TAP, grow, tap_ring

GAP = 2.0           # between child boxes: n-well to n-well and n-well to deep n-well spacing with margin
PITCH = 0.80        # met1 columns of a channel
STEP = 0.64         # met2 tracks of the street, TRACK plus the track space
CLEAR = 1.0         # last column to its stack
STREET_GAP = 1.5    # street to each tier
RING_GAP = 1.0
PORT_REACH = 0.60
POCKET_TIE = 1.0    # a pocket cell's outer ring is tied on its left side, this far above its bottom corner


@dataclass
class Port:
    """One port of a placed child: its net, the height of its stub and where the stub ends."""

    net: str
    x: float
    y: float
    tie: bool = False       # a met1 ring port: a via at x, y takes it up to met2


def child_ports(part, nets, mag):
    """Ports of one child in its own coordinates, from its labels; a port on met1 is tied where
    its ring runs vertically."""
    labels = {label[0]: label for label in mag.labels}
    ports = []
    for name, net in zip(part.ports, nets):
        if name not in labels:
            raise MagicError(f"{part.name}: no label for port {name}")
        _, (x1, y1, x2, y2), layer = labels[name]
        if layer == "metal2":
            ports.append(Port(net, x1, (y1 + y2) / 2))
        elif layer == "metal1" and y2 - y1 > 2 * POCKET_TIE:
            ports.append(Port(net, (x1 + x2) / 2, y1 + POCKET_TIE, tie=True))
        else:
            raise MagicError(f"{part.name}: port {name} is on {layer}, expected metal2 or a met1 ring side")
    return ports


class Floor:
    """Places children in stacks and routes them; pins come out on met2 at the left edge."""

    def __init__(self, lower, upper, parts, nets, mags, pins, quiet=(), shield="VSSA"):
        self.lower, self.upper = list(lower), [list(stack) for stack in upper]
        self.parts, self.nets, self.mags, self.pins = parts, nets, mags, list(pins)
        self.quiet, self.shield = list(quiet), shield
        placed = self.lower + [key for stack in self.upper for key in stack]
        if sorted(placed) != sorted(parts):
            raise kit.ParameterError(f"floorplan places {sorted(placed)}, the cell has {sorted(parts)}")

    def _stack_nets(self, keys):
        found = []
        for key in keys:
            for net in self.nets[key]:
                if net not in found:
                    found.append(net)
        return found

    def plan(self):
        """Every child's offset, every column and street track; nothing is drawn."""
        ports, boxes = {}, {}
        for key in self.parts:
            mag = self.mags[self.parts[key].name]
            boxes[key] = extent(mag)
            ports[key] = child_ports(self.parts[key], self.nets[key], mag)

        # channels: the first serves the lower stack and the first upper stack
        served = [self.lower + self.upper[0]] + self.upper[1:]
        channel_nets = [self._stack_nets(keys) for keys in served]
        count = {}
        for nets in channel_nets:
            for net in nets:
                count[net] = count.get(net, 0) + 1
        missing = [pin for pin in self.pins if pin not in count]
        if missing:
            raise kit.ParameterError(f"pins {', '.join(missing)} reach no child")
        street = [net for net in self.pins] + sorted(net for net in count if count[net] > 1 and net not in self.pins)
        if self.quiet and self.shield not in street:
            raise kit.ParameterError(f"shield net {self.shield} is not in the street")

        # Quiet nets of the street each run between two shield tracks, because a long street track
        # couples about 0.07 fF/um into its neighbours.
        sequence = []
        for net in [net for net in street if net in self.quiet]:
            sequence += [self.shield, net]
        sequence += [self.shield] if sequence else []
        sequence += [net for net in street if net not in self.quiet and net not in sequence]

        # x: channel, stack, channel, stack ...; street nets take the columns farthest from the stack
        columns, stack_x, x = [], [], 0.0
        for nets in channel_nets:
            order = [net for net in street if net in nets] + [net for net in nets if net not in street]

            # Quiet columns stand next to the stack, one empty pitch apart, with the shield between
            # them and the rest.
            loud = [net for net in order if net not in self.quiet and net != self.shield]
            calm = [net for net in order if net in self.quiet]
            order = loud + ([self.shield] if self.shield in order else [])
            for net in calm:
                order += [None, net]
            columns.append({net: kit.snap(x + (k + 0.5) * PITCH) for k, net in enumerate(order) if net})
            x = kit.snap(x + len(order) * PITCH + CLEAR)
            stack_x.append(x)
            # the lower stack lies below the street, so only the upper stack sets the next channel
            upper = self.upper[len(stack_x) - 1]
            width = max(boxes[key][2] - boxes[key][0] for key in upper)
            x = kit.snap(x + width + CLEAR)

        # y: lower tier, street, upper tier
        offsets = {}

        def stack(keys, sx, y):
            for key in keys:
                box = boxes[key]
                offsets[key] = (kit.snap(sx - box[0]), kit.snap(y - box[1]))
                y = kit.snap(y + box[3] - box[1] + GAP)
            return y - GAP

        top = stack(self.lower, stack_x[0], 0.0) if self.lower else -STREET_GAP
        first = kit.snap(top + STREET_GAP + TRACK / 2)
        lanes = [(net, kit.snap(first + k * STEP)) for k, net in enumerate(sequence)]
        tracks = {}
        for net, y in lanes:
            tracks.setdefault(net, y)
        base = kit.snap(first + (len(sequence) - 1) * STEP + TRACK / 2 + STREET_GAP)
        for keys, sx in zip(self.upper, stack_x):
            stack(keys, sx, base)

        self.boxes, self.ports, self.offsets = boxes, ports, offsets
        self.columns, self.tracks, self.lanes, self.served = columns, tracks, lanes, served
        return self

    def draw(self, script):
        """Children, stubs, columns, street, the p-tap ring on VSSA and the pins; returns the ring entries."""
        self.plan()
        rings = []
        for key, (dx, dy) in self.offsets.items():
            part = self.parts[key]
            script.box(dx, dy, dx, dy)
            script.add(f"getcell {part.name} child 0 0", f"identify {key}")
            outer = dict(zip(part.ports, self.nets[key]))
            for ring in part.rings():
                x1, y1, x2, y2 = ring["guard"]
                moved = dict(ring, name=f"{key}.{ring['name']}", net=outer.get(ring["net"], ring["net"]),
                             guard=[kit.snap(x1 + dx), kit.snap(y1 + dy), kit.snap(x2 + dx), kit.snap(y2 + dy)])
                rings.append(moved)

        # stubs from each port to its net's column
        spans, named = {}, set()
        for channel, keys in enumerate(self.served):
            for key in keys:
                dx, dy = self.offsets[key]
                for port in self.ports[key]:
                    column = self.columns[channel][port.net]
                    px, py = kit.snap(port.x + dx), kit.snap(port.y + dy)
                    end = px + VIA / 2 if port.tie else px + VIA
                    if port.tie:
                        via(script, px, py)
                    script.paint("metal2", (column - VIA / 2 - VIA_OVER, py - TRACK / 2, end, py + TRACK / 2))
                    via(script, column, py)
                    spans.setdefault((channel, port.net), []).append(py)

                    # name each inner net once, so that extraction keeps its name
                    if port.net not in self.pins and port.net not in named:
                        named.add(port.net)
                        script.box(column + VIA, py - TRACK / 2, column + VIA + 0.1, py + TRACK / 2)
                        script.add(f"label {port.net} c metal2")

        # street tracks join the columns of a net and bring pins to the left
        body = self.bbox()
        guard = grow(body, RING_GAP)
        edge = guard[0] - TAP - PORT_REACH
        for net, y in self.lanes:
            xs = [columns[net] for columns in self.columns if net in columns]
            if net == self.shield:
                xs = [min(x for columns in self.columns for x in columns.values()),
                      max(x for columns in self.columns for x in columns.values())]
            left = edge if net in self.pins else min(xs) - VIA / 2 - VIA_OVER
            script.paint("metal2", (left, y - TRACK / 2, max(xs) + VIA / 2 + VIA_OVER, y + TRACK / 2))
            for channel, columns in enumerate(self.columns):
                if net in columns:
                    via(script, columns[net], y)
                    spans.setdefault((channel, net), []).append(y)
        for (channel, net), ys in spans.items():
            x = self.columns[channel][net]
            script.paint("metal1", (x - STRIP / 2, min(ys) - VIA / 2 - VIA_OVER, x + STRIP / 2,
                                    max(ys) + VIA / 2 + VIA_OVER))

        # the ring, tied to VSSA where the VSSA pin crosses it
        entry, centre = tap_ring(script, guard, "ptap", "VSSA", "outer")
        rings.append(entry)
        for net, y in self.lanes:
            if net == "VSSA":
                via(script, centre[0], y)
        for index, pin in enumerate(self.pins, start=1):
            y = self.tracks[pin]
            script.port(pin, "metal2", (edge, y - TRACK / 2, edge + VIA, y + TRACK / 2), index)
        self.guard, self.edge = guard, edge
        return rings

    def bbox(self):
        """Box of the children, the channels and the street, before the ring."""
        xs, ys = [0.0], []
        for key, (dx, dy) in self.offsets.items():
            x1, y1, x2, y2 = self.boxes[key]
            xs += [x1 + dx, x2 + dx]
            ys += [y1 + dy, y2 + dy]
        ys += [y - TRACK / 2 for _, y in self.lanes] + [y + TRACK / 2 for _, y in self.lanes]
        return (min(xs), min(ys), max(xs), max(ys))

    def wiring(self, net):
        """Drawn length in um of a net's stubs, columns and street track, for the datasheet."""
        if not hasattr(self, "offsets"):
            self.plan()
        total, ys = 0.0, {}
        for channel, keys in enumerate(self.served):
            for key in keys:
                dx, dy = self.offsets[key]
                for port in self.ports[key]:
                    if port.net == net:
                        total += port.x + dx - self.columns[channel][net]
                        ys.setdefault(channel, []).append(port.y + dy)
        if net in self.tracks:
            xs = [columns[net] for columns in self.columns if net in columns]
            total += max(xs) - min(xs)
            for channel, columns in enumerate(self.columns):
                if net in columns:
                    ys.setdefault(channel, []).append(self.tracks[net])
        total += sum(max(v) - min(v) for v in ys.values())
        return total
