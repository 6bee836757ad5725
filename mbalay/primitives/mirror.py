# Interdigitated current mirror
from dataclasses import dataclass

from .. import kit
from ..magic import Script
from ..spice import Subcircuit
from .rows import Fabric, Finger, Row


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
    tied: bool = True

    def check(self):
        kit.check_name(self.name)
        kit.check_device(self.flavour, w=self.w, l=self.l)
        ratios = list(self.ratios) if isinstance(self.ratios, (list, tuple)) else None
        if not ratios or len(ratios) < 2:
            raise kit.ParameterError(f"ratios = {self.ratios!r}: needs a reference and at least one output")
        for ratio in ratios:
            kit.check_count("ratio", ratio)
        kit.check_count("dummies", self.dummies)
        if not isinstance(self.tied, bool):
            raise kit.ParameterError(f"tied = {self.tied!r}: must be True or False")
        kit.check_kit(self.kit)
        return self

    @property
    def polarity(self):
        return kit.polarity(self.flavour)

    @property
    def ports(self):
        reference = [] if self.tied else ["REF"]
        return ["IN"] + reference + [f"OUT{k}" for k in range(1, len(self.ratios))] + ["S", "B"]

    def drain(self, device):
        if device == 0:
            return "IN" if self.tied else "REF"
        return f"OUT{device}"

    def order(self):
        fingers = interleave(list(self.ratios))
        return [None] * self.dummies + fingers + [None] * self.dummies

    def row(self):
        fingers = [Finger() if device is None else Finger("IN", "S", self.drain(device)) for device in self.order()]
        return Row(self.flavour, self.w, self.l, fingers, "B")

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
        return [self.row().device(self.device_cell())]

    def netlist(self):
        ratio = ":".join(str(r) for r in self.ratios)
        return Subcircuit(self.name, self.ports, self.row().cards(""), f"{self.name} {self.flavour} mirror {ratio}").text()

    def assemble(self, mags):
        """Tcl that places the fingers and paints tracks, taps and labels, from the device geometry."""
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")
        Fabric([self.row()], self.ports).draw(script, [self.device_cell()], mags)
        return script
