# Diode-connected bias devices
from dataclasses import dataclass, field

from .. import kit
from .rows import Finger, Row, RowCell


@dataclass
class Diodes(RowCell):
    """Diode-connected devices of one flavour, one row for each net.

    sizes maps each diode's net to (w, l, fingers) or (w, l, fingers, source); every finger has its gate
    and drain on that net and its source on S unless another diode's net is named, which stacks them."""

    name: str
    flavour: str = "nfet_01v8"
    sizes: dict = field(default_factory=dict)
    dummies: int = 1
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        if not isinstance(self.sizes, dict) or not self.sizes:
            raise kit.ParameterError(f"sizes = {self.sizes!r}: needs at least one diode")
        for net, size in self.sizes.items():
            kit.check_name(net)
            if net in ("S", "B") or not isinstance(size, (list, tuple)) or len(size) not in (3, 4):
                raise kit.ParameterError(f"sizes[{net!r}] = {size!r}: needs (w, l, fingers[, source]) on a net "
                                         f"other than S or B")
            kit.check_device(self.flavour, w=size[0], l=size[1])
            kit.check_count("fingers", size[2])
            if len(size) == 4 and size[3] not in list(self.sizes) + ["S"] or len(size) == 4 and size[3] == net:
                raise kit.ParameterError(f"sizes[{net!r}]: source {size[3]!r} is not S or another diode")
        kit.check_count("dummies", self.dummies)
        kit.check_kit(self.kit)
        return self

    @property
    def polarity(self):
        return kit.polarity(self.flavour)

    @property
    def ports(self):
        return list(self.sizes) + ["S", "B"]

    def title(self):
        return f"{self.name} {self.flavour} bias diodes {', '.join(self.sizes)}"

    def rows(self):
        ends = [Finger()] * self.dummies
        rows = []
        for net, (w, l, fingers, *source) in self.sizes.items():
            rows.append(Row(self.flavour, w, l, ends + [Finger(net, (source or ["S"])[0], net)] * fingers + ends, "B"))
        return rows
