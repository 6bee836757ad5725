# Cells built from primitive parts
import re
from dataclasses import dataclass

from .. import kit
from ..spice import Instance, Mosfet, Subcircuit
from . import headroom, sizing
from .placer import Unit

CARD = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) w=(\S+) l=(\S+)", re.M)


@dataclass
class Transistor:
    """One transistor as a part of a cell that the row placer draws: ports D, G, S and B."""

    name: str
    flavour: str
    w: float
    l: float

    ports = ["D", "G", "S", "B"]

    def netlist(self):
        card = Mosfet("M1", self.flavour, "D", "G", "S", "B", self.w, self.l)
        return Subcircuit(self.name, self.ports, [card], f"{self.name}: one {self.flavour}").text()


class PartsCell:
    """A cell whose netlist places its parts() on the nets that connections() gives each port.

    codes maps the tabulated f0 codes to the cell's bias current at 27 C, and finger_share(key, drain,
    worst) gives the current of one finger in units of it, at its largest when worst is set."""

    codes = {}

    def title(self):
        return self.name

    def children(self):
        return list(self.parts().values())

    def netlist(self):
        parts = self.parts()
        nets = self.connections()
        for key, part in parts.items():
            if len(part.ports) != len(nets[key]):
                raise kit.ParameterError(f"{part.name}: {len(part.ports)} ports, {len(nets[key])} nets given")
        top = Subcircuit(self.name, self.ports, [Instance(key, nets[key], part.name) for key, part in parts.items()],
                         self.title())
        return "".join(part.netlist() + "\n" for part in parts.values()) + top.text()

    def cards(self):
        """Every transistor card of every part but the dummies, as (part, name, flavour, w, l, terminals,
        mapping): terminals are the card's drain, gate, source and bulk, and mapping takes a part's port to
        the cell's net."""
        nets = self.connections()
        for key, part in self.parts().items():
            mapping = dict(zip(part.ports, nets[key]))
            for name, drain, gate, source, bulk, model, w, l in CARD.findall(part.netlist()):
                if drain == gate == source == bulk:
                    continue
                flavour = model.replace("sky130_fd_pr__", "")
                yield key, name, flavour, float(w), float(l), (drain, gate, source, bulk), mapping

    def transistors(self):
        """Every transistor but the dummies as (part, device, drain, source, flavour, w, l, gate), nets as the
        cell sees them and inner nets as x<part>.<net>."""
        found = []
        for key, name, flavour, w, l, terminals, mapping in self.cards():
            drain, gate, source, _ = (mapping.get(net, f"x{key}.{net}") for net in terminals)
            found.append((key, name, drain, source, flavour, w, l, gate))
        return found

    def units(self):
        """Every finger but the dummies, in each part's own order, for the row placer; inner nets of a
        part are named <part>_<net>."""
        return [Unit(key, flavour, w, l, *(mapping.get(net, f"{key}_{net}") for net in terminals))
                for key, _, flavour, w, l, terminals, mapping in self.cards()]

    def headroom_terms(self):
        """Every transistor but the diodes, with its Vdsat at each CI corner and code from the tables."""
        terms = []
        for key, name, drain, source, flavour, w, l, gate in self.transistors():
            if gate == drain:
                continue
            vdsat = {}
            for corner, temp in headroom.CORNER_TEMPS.items():
                for code, bias in self.codes.items():
                    current = self.finger_share(key, drain, worst=True) * sizing.ptat_current(bias, temp)
                    vdsat[(corner, code)] = sizing.saturation(flavour, w, l, current, corner, temp)
            terms.append((f"{key}.{name}", drain, source, kit.polarity(flavour), vdsat))
        return terms

    def sizing_table(self):
        """One row a device group at tt, 27 C and code 8: part, drain, flavour, W, L, fingers, current and gm/ID."""
        groups = {}
        for key, name, drain, source, flavour, w, l, gate in self.transistors():
            groups.setdefault((key, drain, source, gate, flavour, w, l), []).append(name)
        rows = []
        for (key, drain, source, gate, flavour, w, l), names in groups.items():
            current = self.finger_share(key, drain) * self.codes[8]
            try:
                gm_id = sizing.operating(flavour, w, l, current).gm_id
            except kit.ParameterError:
                gm_id = float("nan")
            rows.append((key, drain, flavour, w, l, len(names), current * len(names), gm_id))
        return rows
