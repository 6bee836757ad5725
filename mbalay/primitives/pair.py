# Common-centroid translinear pair
import re
from dataclasses import dataclass

from .. import kit
from .mirror import Mirror, interleave
from .rows import Finger, Row, RowCell


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise kit.ParameterError(f"{name} = {value!r}: must be a whole number of {least} or more")
    return value


def check_name(name):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(name)):
        raise kit.ParameterError(f"name = {name!r}: not a cell name")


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
        check_name(self.name)
        device = kit.check_flavour(self.flavour)
        kit.check_size("w", self.w, device["wmin"], self.flavour)
        kit.check_size("l", self.l, device["lmin"], self.flavour)
        if not isinstance(self.units, (list, tuple)) or len(self.units) != 2:
            raise kit.ParameterError(f"units = {self.units!r}: a pair needs two device lists")
        if self.units[0] != self.units[1]:
            raise kit.ParameterError(f"units = {self.units!r}: the two devices must have equal finger counts")
        check_count("units", self.units[0])
        check_count("dummies", self.dummies)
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

    def check(self):
        Mirror(self.name, self.flavour, self.w, self.l, self.ratios, self.dummies, self.kit).check()
        device = kit.FLAVOURS[self.flavour]
        kit.check_size("cascode_w", self.cascode_w, device["wmin"], self.flavour)
        kit.check_size("cascode_l", self.cascode_l, device["lmin"], self.flavour)
        return self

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
                Row(self.flavour, self.cascode_w, self.cascode_l, ends + top + ends, "B")]
