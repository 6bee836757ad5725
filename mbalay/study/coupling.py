# Coupling capacitance between nets
import argparse
import re
import sys
from pathlib import Path

COMMAND = "python3 -m mbalay.study.coupling"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?f?", re.IGNORECASE)
COMMENT = re.compile(r"\s[;$].*")
# count the nodes of each element by its first letter, and of an X card all but its last word
NODES = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "k": 0, "l": 2, "m": 4, "q": 3,
         "r": 2, "v": 2}


class CouplingError(Exception):
    pass


def farads(text):
    """A SPICE value in farads. F after the scale, as in 0.5fF, is the unit, and a lone F is femto as in SPICE."""
    found = VALUE.fullmatch(text)
    if not found:
        raise CouplingError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def cards(text, path):
    lines = []
    for line in text.splitlines():
        stripped = COMMENT.sub("", line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}: a continuation line comes before any card")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def belongs(node, net):
    """Whether a node is the net or one of its pieces. Extraction with resistance names the pieces NET__*."""
    node = node.lower()
    return node == net or node.startswith(net + "__")


class Subcircuit:
    """The ports, nodes and capacitors of one subcircuit, read from its own cards only."""

    def __init__(self, path, name):
        self.path = Path(path)
        self.name = name.lower()
        try:
            text = self.path.read_text(errors="replace")
        except OSError as error:
            raise CouplingError(f"{path}: cannot read the netlist ({error.strerror})") from None
        if not text.strip():
            raise CouplingError(f"{path}: the file is empty")

        # split the file into subcircuits
        found, current = {}, None
        for line in cards(text, path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise CouplingError(f"{path}: a .subckt card has no name")
                current = words[1].lower()
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword in (".include", ".inc", ".lib"):
                raise CouplingError(f"{path}: {words[1] if len(words) > 1 else keyword} is included inside "
                                    f"{current}, whose capacitors it may hold")
            elif current is not None and not keyword.startswith("."):
                found[current][1].append(words)
        if self.name not in found:
            raise CouplingError(f"{path}: no subcircuit {name} (found: {', '.join(found) or 'none'})")

        # collect nodes and capacitors
        ports, elements = found[self.name]
        self.nodes = {port.lower() for port in ports}
        self.capacitors = []
        for words in elements:
            letter = words[0][0].lower()
            positional = [word for word in words if "=" not in word]
            if letter == "x":
                if positional[-1].lower() in found:
                    raise CouplingError(f"{path}: {name} places subcircuit {positional[-1]} in {words[0]}; "
                                        "the netlist must be flat")
                nodes = positional[1:-1]
            elif letter in NODES:
                nodes = positional[1:1 + NODES[letter]]
            else:
                raise CouplingError(f"{path}: cannot read the card {' '.join(words)!r} in {name}")
            if len(nodes) < NODES.get(letter, 1):
                raise CouplingError(f"{path}: {words[0]} in {name} has too few nodes")
            self.nodes.update(node.lower() for node in nodes)
            if letter == "c":
                self.capacitors.append((nodes[0], nodes[1], self.capacitance(words)))

    def capacitance(self, words):
        """The value of a C card, times its m. A model name or an expression is refused."""
        if len(words) < 4:
            raise CouplingError(f"{self.path}: {words[0]} in {self.name} has no value")
        value = words[3]
        if "=" in value and value.split("=", 1)[0].lower() in ("c", "value"):
            value = value.split("=", 1)[1]
        try:
            result = farads(value)
            for word in words[4:]:
                key, _, number = word.partition("=")
                if key.lower() == "m":
                    result *= farads(number)
        except CouplingError as error:
            raise CouplingError(f"{self.path}: {words[0]} in {self.name}: {error}") from None
        return result

    def has(self, net):
        net = net.lower()
        return any(belongs(node, net) for node in self.nodes)

    def between(self, first, second):
        """Total capacitance in fF between two nets, each with its pieces, in either order."""
        first, second = first.lower(), second.lower()
        if first == second:
            raise CouplingError(f"{first} is given as both nets")
        for net in (first, second):
            if not self.has(net):
                raise CouplingError(f"{self.path}: no net {net} in {self.name}")
        total = 0.0
        for node_a, node_b, value in self.capacitors:
            if ((belongs(node_a, first) and belongs(node_b, second))
                    or (belongs(node_a, second) and belongs(node_b, first))):
                total += value
        return total * 1e15


def coupling(path, subckt, first, second):
    """Total capacitance in fF between nets first and second of subckt in the netlist at path."""
    return Subcircuit(path, subckt).between(first, second)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sum the capacitors between one net and each of "
                                     "several others inside a subcircuit of a SPICE netlist. A net takes in its "
                                     "pieces named NET__*.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("subckt")
    parser.add_argument("--from", dest="source", required=True, metavar="NET")
    parser.add_argument("--to", nargs="+", required=True, metavar="NET")
    options = parser.parse_args(argv)

    # read the netlist once for every pair
    try:
        cell = Subcircuit(options.netlist, options.subckt)
        print(f"coupling: {options.subckt} from {options.netlist}, {len(cell.capacitors)} capacitors", flush=True)
        for target in options.to:
            print(f"{options.subckt} {options.source} {target} {cell.between(options.source, target):.2f} fF",
                  flush=True)
    except CouplingError as error:
        sys.exit(f"coupling: {error}")


if __name__ == "__main__":
    main()
