# Binary-weighted mirror DAC
from dataclasses import dataclass

from .. import kit
from .rows import Finger, Row, RowCell


def spread(counts):
    """Finger order that spreads every device evenly along a row."""
    order, placed = [], [0] * len(counts)
    total = sum(counts)
    for slot in range(total):
        lag = [(counts[i] * (slot + 1) / total - placed[i], -i) for i in range(len(counts)) if placed[i] < counts[i]]
        chosen = -max(lag)[1]
        placed[chosen] += 1
        order.append(chosen)
    return order


@dataclass
class Dac(RowCell):
    """Unit mirrors of binary weight plus one always-on unit, switched at the gate and cascoded.

    Every weight is drawn as fingers split equally over two unit rows, the upper row the lower one
    reversed, so all devices share the array's centre in both directions. The reference takes
    `reference` fingers in each unit row. A bit's gates are passed IN while it is on and held at S
    while it is off, so the units of one output share their cascodes. A PMOS DAC passes IN through
    an NMOS device as well, in a row of its own on VSS, because its IN can sit below a PMOS pass
    device's threshold."""

    name: str
    flavour: str = "nfet_01v8"
    w: float = 1.0
    l: float = 2.0
    weights: tuple = (1, 2, 4, 8)
    reference: int = 2
    outputs: int = 1
    switch_w: float = 1.0
    switch_l: float = 0.5
    cascode_w: float = 1.0
    cascode_l: float = 1.0
    dummies: int = 1
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        kit.check_device(self.flavour, w=self.w, switch_w=self.switch_w, cascode_w=self.cascode_w,
                         l=self.l, switch_l=self.switch_l, cascode_l=self.cascode_l)
        weights = list(self.weights) if isinstance(self.weights, (list, tuple)) else None
        if not weights:
            raise kit.ParameterError(f"weights = {self.weights!r}: a DAC needs at least one bit")
        if weights != [2 ** bit for bit in range(len(weights))]:
            raise kit.ParameterError(f"weights = {self.weights!r}: not binary (1, 2, 4, ...)")
        kit.check_count("reference", self.reference)
        kit.check_count("outputs", self.outputs)
        kit.check_count("dummies", self.dummies)
        kit.check_kit(self.kit)
        return self

    @property
    def polarity(self):
        return kit.polarity(self.flavour)

    @property
    def bits(self):
        return [f"D{bit}" for bit in range(len(self.weights))]

    @property
    def outs(self):
        return ["OUT"] if self.outputs == 1 else [f"OUT{k}" for k in range(1, self.outputs + 1)]

    @property
    def ports(self):
        ports = ["IN"] + self.outs + self.bits + [f"{bit}B" for bit in self.bits] + ["VC", "S", "B"]
        return ports + ["VSS"] if self.polarity == "p" else ports

    def title(self):
        weights = ", ".join(str(weight) for weight in self.weights)
        return (f"{self.name} {self.flavour} mirror DAC, weights {weights} and one always-on unit, "
                f"{self.outputs} output(s), reference {2 * self.reference} fingers")

    def units(self):
        """Devices as (gate, drain node, output, fingers per unit row)."""
        units = [("IN", "XR", "IN", self.reference)]
        for out in self.outs:
            node = f"XO{out[3:]}"
            units.append(("IN", node, out, 1))
            for bit, weight in enumerate(self.weights):
                units.append((f"G{bit}", node, out, weight))
        return units

    def switches(self):
        """Per bit, a pass device from IN and a device that holds the gates at S while the bit is off."""
        fingers = []
        for bit in self.bits:
            on, off = (bit, f"{bit}B") if self.polarity == "n" else (f"{bit}B", bit)
            fingers += [Finger(on, "IN", f"G{bit[1:]}"), Finger(off, "S", f"G{bit[1:]}")]
        return fingers

    def passes(self):
        """Per bit of a PMOS DAC, an NMOS pass device from IN, on while the bit is on."""
        return [Finger(bit, "IN", f"G{bit[1:]}") for bit in self.bits]

    def rows(self):
        units = self.units()
        order = spread([count for *_, count in units])
        ends = [Finger()] * self.dummies
        halves = []
        for line in (order, order[::-1]):
            bottom = [Finger(units[index][0], "S", units[index][1]) for index in line]
            cascode = [Finger("VC", units[index][1], units[index][2]) for index in line]
            halves.append((Row(self.flavour, self.w, self.l, ends + bottom + ends, "B"),
                           Row(self.flavour, self.cascode_w, self.cascode_l, ends + cascode + ends, "B")))
        switch = Row(self.flavour, self.switch_w, self.switch_l, ends + self.switches() + ends, "B")
        (unit_low, cascode_low), (unit_high, cascode_high) = halves
        rows = [cascode_low, unit_low, switch, unit_high, cascode_high]
        if self.polarity == "p":
            rows.append(Row("nfet_01v8", self.switch_w, self.switch_l, ends + self.passes() + ends, "VSS"))
        return rows
