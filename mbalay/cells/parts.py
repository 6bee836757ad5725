# Cells built from primitive parts
import re

from .. import kit
from ..spice import Instance, Subcircuit

CARD = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) w=(\S+) l=(\S+)", re.M)


class PartsCell:
    """A cell whose netlist places its parts() on the nets that connections() gives each port."""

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

    def transistors(self):
        """Every transistor but the dummies as (part, device, drain, source, flavour, w, l, gate), nets as the
        cell sees them and inner nets as x<part>.<net>."""
        found = []
        nets = self.connections()
        for key, part in self.parts().items():
            mapping = dict(zip(part.ports, nets[key]))
            for name, drain, gate, source, bulk, model, w, l in CARD.findall(part.netlist()):
                if drain == gate == source == bulk:
                    continue

                def outer(net):
                    return mapping.get(net, f"x{key}.{net}")
                found.append((key, name, outer(drain), outer(source), model.replace("sky130_fd_pr__", ""),
                              float(w), float(l), outer(gate)))
        return found
