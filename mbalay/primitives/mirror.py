# Interdigitated current mirror
import re
from dataclasses import dataclass

from .. import kit
from ..magic import Script
from ..spice import Mosfet, Subcircuit
from .draw import SLOT_GAP, STRIP, TAP, TAP_GAP, TRACK, TRACK_SPACE, VIA, WELL_OVER, finger as read_finger, riser, shift, tap

def interleave(counts):
    """Finger order with a common centroid: a palindrome, so every device is centred on the row."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        counts = [2 * count for count in counts]
        odd = []
    half = [count // 2 for count in counts]
    order, placed = [], [0] * len(counts)
    for slot in range(sum(half)):
        # take the device that lags its share the most
        lag = [(half[i] * (slot + 1) / sum(half) - placed[i], -i) for i in range(len(counts)) if placed[i] < half[i]]
        chosen = -max(lag)[1]
        placed[chosen] += 1
        order.append(chosen)
    return order + odd + order[::-1]


@dataclass
class Mirror:
    """One reference and one or more outputs, ratios in whole units of identical fingers."""

    name: str
    flavour: str = "nfet_01v8"
    w: float = 2.0
    l: float = 1.0
    ratios: tuple = (1, 1)
    dummies: int = 1
    kit: str = "sky130A"

    def check(self):
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(self.name)):
            raise kit.ParameterError(f"name = {self.name!r}: not a cell name")
        device = kit.check_flavour(self.flavour)
        kit.check_size("w", self.w, device["wmin"], self.flavour)
        kit.check_size("l", self.l, device["lmin"], self.flavour)
        ratios = list(self.ratios) if isinstance(self.ratios, (list, tuple)) else None
        if not ratios or len(ratios) < 2:
            raise kit.ParameterError(f"ratios = {self.ratios!r}: needs a reference and at least one output")
        for ratio in ratios:
            if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
                raise kit.ParameterError(f"ratio = {ratio!r}: must be a whole number of 1 or more")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 1:
            raise kit.ParameterError(f"dummies = {self.dummies!r}: must be a whole number of 1 or more")
        kit.check_kit(self.kit)
        return self

    @property
    def polarity(self):
        return kit.FLAVOURS[self.flavour]["polarity"]

    @property
    def ports(self):
        return ["IN"] + [f"OUT{k}" for k in range(1, len(self.ratios))] + ["S", "B"]

    def drain(self, device):
        return "IN" if device == 0 else f"OUT{device}"

    def order(self):
        fingers = interleave(list(self.ratios))
        return [None] * self.dummies + fingers + [None] * self.dummies

    def children(self):
        return []

    def reads(self):
        return [self.device_cell()]

    def rings(self):
        return []

    def device_cell(self):
        return f"{self.name}_finger"

    def devices(self):
        """The Magic device cells to generate: name, generator and parameters."""
        return [(self.device_cell(), kit.model(self.flavour),
                 {"w": self.w, "l": self.l, "nf": 1, "guard": 0, "topc": 1, "botc": 0})]

    def netlist(self):
        cards = []
        for slot, device in enumerate(self.order()):
            if device is None:
                cards.append(Mosfet(f"D{slot}", self.flavour, "B", "B", "B", "B", self.w, self.l))
            else:
                cards.append(Mosfet(f"M{slot}", self.flavour, self.drain(device), "IN", "S", "B", self.w, self.l))
        ratio = ":".join(str(r) for r in self.ratios)
        return Subcircuit(self.name, self.ports, cards, f"{self.name} {self.flavour} mirror {ratio}").text()

    def assemble(self, mags):
        """Tcl that places the fingers and paints tracks, taps and labels, from the device geometry."""
        finger = read_finger(mags[self.device_cell()])
        order = self.order()
        pitch = kit.snap(finger["diff"][2] - finger["diff"][0] + SLOT_GAP)
        xs = [kit.snap(i * pitch) for i in range(len(order))]
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")

        # place fingers
        x1, y1 = finger["bbox"][0], finger["bbox"][1]
        for slot, x in enumerate(xs):
            script.box(x + x1, y1, x + x1, y1)
            script.add(f"getcell {self.device_cell()}", f"identify finger{slot}")

        # track rows below (S, outputs) and above (gate, bulk)
        step = TRACK + TRACK_SPACE
        diff = finger["diff"]
        strip = diff[1] - TAP_GAP - TAP
        low = strip - TRACK_SPACE - TRACK / 2
        high = finger["gate"][3] + TRACK_SPACE + TRACK / 2
        rows = {"S": low}
        for k in range(1, len(self.ratios)):
            rows[f"OUT{k}"] = low - k * step
        rows["IN"] = high
        rows["B"] = high + step
        left = xs[0] + finger["diff"][0] - TAP_GAP - TAP
        right = xs[-1] + finger["diff"][2] + TAP_GAP + TAP
        for net, y in rows.items():
            script.paint("metal2", (left - VIA, y - TRACK / 2, right + VIA, y + TRACK / 2))

        # wire each finger
        for slot, device in enumerate(order):
            x = xs[slot]
            gate = shift(finger["gate"], x)
            source = shift(finger["source"], x)
            drain = shift(finger["drain"], x)
            if device is None:
                script.paint("metal1", (source[0], source[3] - STRIP, drain[2], gate[3]))
                riser(script, (gate[0] + gate[2]) / 2, gate[3], rows["B"])
                continue
            riser(script, (source[0] + source[2]) / 2, source[1], rows["S"])
            if device == 0:
                script.paint("metal1", ((gate[0] + gate[2]) / 2, drain[3] - STRIP, drain[2], gate[3]))
            else:
                riser(script, (drain[0] + drain[2]) / 2, drain[1], rows[self.drain(device)])
            riser(script, (gate[0] + gate[2]) / 2, gate[3], rows["IN"])

        # body taps at both ends and along the bottom, so no finger is far from a tap
        for x in (left, right - TAP):
            tap(script, self.polarity, (x, strip, x + TAP, diff[3]), rows["B"])
        tap(script, self.polarity, (left, strip, right, strip + TAP))
        if self.polarity == "p":
            script.paint("nwell", (left - WELL_OVER, min(strip, finger["bbox"][1]) - WELL_OVER,
                                   right + WELL_OVER, finger["bbox"][3] + WELL_OVER))

        # label ports on the tracks
        for index, net in enumerate(self.ports, start=1):
            y = rows[net]
            script.port(net, "metal2", (left - VIA, y - TRACK / 2, left, y + TRACK / 2), index)
        return script
