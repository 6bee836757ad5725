# Common-centroid translinear pair
from dataclasses import dataclass

from .. import kit
from .mirror import Mirror, interleave
from .rows import Finger, Row, RowCell


@dataclass
class Pair(RowCell):
    """Devices A and B in common centroid over two rows: ABBA above BAAB."""

    name: str
    flavour: str = "nfet_01v8_lvt"
    w: float = 2.0
    l: float = 1.0
    units: tuple = (2, 2)
    dummies: int = 1
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        kit.check_device(self.flavour, w=self.w, l=self.l)
        if not isinstance(self.units, (list, tuple)) or len(self.units) != 2:
            raise kit.ParameterError(f"units = {self.units!r}: a pair needs two device lists")
        if self.units[0] != self.units[1]:
            raise kit.ParameterError(f"units = {self.units!r}: the two devices must have equal finger counts")
        kit.check_count("units", self.units[0])
        kit.check_count("dummies", self.dummies)
        kit.check_kit(self.kit)
        return self

    @property
    def ports(self):
        return ["DA", "GA", "SA", "DB", "GB", "SB", "B"]

    def title(self):
        return f"{self.name} {self.flavour} common-centroid pair, {self.units[0]} fingers per device and row"

    def rows(self):
        # an odd count alternates, and the swapped upper row brings both centroids to the middle
        count = self.units[0]
        order = interleave([count, count]) if count % 2 == 0 else [0, 1] * count
        rows = []
        for swap in (0, 1):
            fingers = [Finger()] * self.dummies
            for device in order:
                side = "AB"[device ^ swap]
                fingers.append(Finger(f"G{side}", f"S{side}", f"D{side}"))
            fingers += [Finger()] * self.dummies
            rows.append(Row(self.flavour, self.w, self.l, fingers, "B"))
        return rows


@dataclass
class CascodeMirror(RowCell):
    """An interdigitated mirror with a row of cascodes above it in the same finger order.

    The bottom gates sit on IN, the drain of the reference cascode, and the cascode gates on VC."""

    name: str
    flavour: str = "nfet_01v8"
    w: float = 2.0
    l: float = 4.0
    ratios: tuple = (1, 1)
    cascode_w: float = 2.0
    cascode_l: float = 1.0
    dummies: int = 1
    kit: str = "sky130A"
    cascode_flavour: str = None

    def check(self):
        Mirror(self.name, self.flavour, self.w, self.l, self.ratios, self.dummies, self.kit).check()
        kit.check_device(self.upper, cascode_w=self.cascode_w, cascode_l=self.cascode_l)
        if kit.polarity(self.upper) != kit.polarity(self.flavour):
            raise kit.ParameterError(f"cascode_flavour = {self.cascode_flavour!r}: not of the polarity of {self.flavour}")
        return self

    @property
    def upper(self):
        return self.cascode_flavour or self.flavour

    @property
    def ports(self):
        return ["IN"] + [f"OUT{k}" for k in range(1, len(self.ratios))] + ["VC", "S", "B"]

    def title(self):
        ratio = ":".join(str(r) for r in self.ratios)
        return f"{self.name} {self.flavour} cascode mirror {ratio}"

    def rows(self):
        order = interleave(list(self.ratios))
        ends = [Finger()] * self.dummies
        drains = ["IN"] + [f"OUT{k}" for k in range(1, len(self.ratios))]
        bottom = [Finger("IN", "S", f"X{device}") for device in order]
        top = [Finger("VC", f"X{device}", drains[device]) for device in order]
        return [Row(self.flavour, self.w, self.l, ends + bottom + ends, "B"),
                Row(self.upper, self.cascode_w, self.cascode_l, ends + top + ends, "B")]
