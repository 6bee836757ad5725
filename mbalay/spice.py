# SPICE subcircuit writer
from dataclasses import dataclass, field

from . import kit


@dataclass
class Mosfet:
    name: str
    flavour: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    def card(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {kit.model(self.flavour)} "
                f"w={self.w:g} l={self.l:g} nf=1")


@dataclass
class MimCap:
    name: str
    top: str
    bottom: str
    w: float
    l: float

    def card(self):
        return f"X{self.name} {self.top} {self.bottom} sky130_fd_pr__cap_mim_m3_1 w={self.w:g} l={self.l:g}"


@dataclass
class Instance:
    name: str
    nets: list
    cell: str

    def card(self):
        return f"X{self.name} {' '.join(self.nets)} {self.cell}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    title: str = ""

    def text(self):
        lines = [f"* {self.title or self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.card() for device in self.devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)
