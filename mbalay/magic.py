# Magic batch runs and .mag read-back
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

LAMBDA_UM = 0.01
DONE = "MBALAY-DONE"
FAILED = "MBALAY-ERROR"

# Magic reports most failures on stdout and still exits 0, so these lines stop the build.
ERROR_LINES = re.compile(
    r"MBALAY-ERROR|^Error|couldn't be read|No such file|invalid command name|"
    r"is not a valid|Unknown layer|Unrecognized layer|wrong # args|can't read|Cannot|"
    r"not found|expected .* but got", re.M)

# Tcl that draws one kit device into its own cell
DEVICE_PROC = r"""
proc mbalay_device {name gencell overrides} {
    set params [dict merge [sky130::${gencell}_defaults] $overrides]
    if {[catch {set params [sky130::${gencell}_check $params]} message]} {
        puts "MBALAY-ERROR $name: $message"
        quit -noprompt
    }
    # the generator's check clamps bad values with only a warning, so any change is an error
    dict for {key value} $overrides {
        set checked [dict get $params $key]
        if {[catch {expr {$checked == $value}} same] || !$same} {
            puts "MBALAY-ERROR $name: the generator changed $key from $value to $checked"
            quit -noprompt
        }
    }
    cellname create $name
    load $name
    box 0 0 0 0
    if {[catch {sky130::${gencell}_draw $params} message]} {
        puts "MBALAY-ERROR $name: $message"
        quit -noprompt
    }
    property library sky130
    property gencell $gencell
    property parameters $params
    save $name
}
"""


class MagicError(RuntimeError):
    """A Magic run that failed, or a .mag that could not be read."""


def um(value):
    return f"{kit.snap(value):.3f}um"


@dataclass
class Script:
    """Tcl for one Magic run, built step by step."""

    lines: list = field(default_factory=list)

    def add(self, *lines):
        self.lines.extend(lines)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.add(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}")

    def paint(self, layer, rect):
        self.box(*rect)
        self.add(f"paint {layer}")

    def place(self, cell, instance, x, y):
        self.add("box 0 0 0 0", f"getcell {cell}", f"identify {instance}",
                 f"move to {um(x)} {um(y)}")

    def port(self, name, layer, rect, index):
        self.box(*rect)
        self.add(f"label {name} c {layer}", f"port make {index}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def run(script, folder, kit_name, cell):
    """Run a script in batch mode; any error line or a missing end marker is a failure naming the cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.tcl"
    path.write_text(script.text() + f'puts "{DONE}"\nquit -noprompt\n')
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc(kit_name)), path.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise MagicError(f"{cell}: magic is not installed ({error})") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"{cell}: magic did not finish in 600 s") from None
    output = done.stdout + done.stderr
    (folder / f"{cell}.magic.out").write_text(output)
    bad = [line for line in output.splitlines() if ERROR_LINES.search(line)]
    if done.returncode != 0 or DONE not in output or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}, no end marker"
        raise MagicError(f"{cell}: magic failed: {reason.strip()}")
    return output


@dataclass
class Mag:
    """Paint and labels of one .mag file, in microns."""

    name: str
    rects: dict
    labels: list
    uses: list
    properties: dict
    scale: float = LAMBDA_UM

    def layer(self, *names):
        return [rect for name in names for rect in self.rects.get(name, [])]

    def bbox(self, *names):
        rects = self.layer(*names) if names else [r for rs in self.rects.values() for r in rs]
        if not rects:
            raise MagicError(f"{self.name}: no paint on {', '.join(names) or 'any layer'}")
        return (min(r[0] for r in rects), min(r[1] for r in rects),
                max(r[2] for r in rects), max(r[3] for r in rects))


def extent(mag):
    """Bounding box of a cell's own paint and of its placed subcells."""
    boxes = [mag.bbox(*[name for name in mag.rects if name != "checkpaint" and not name.startswith("error")])] \
        if any(name != "checkpaint" for name in mag.rects) else []
    for use in mag.uses:
        if "transform" not in use or "box" not in use:
            raise MagicError(f"{mag.name}: subcell {use['instance']} has no transform or box")
        a, b, c, d, e, f = use["transform"]
        x1, y1, x2, y2 = use["box"]
        corners = [(a * x + b * y + c, d * x + e * y + f) for x in (x1, x2) for y in (y1, y2)]
        xs = [x * mag.scale for x, _ in corners]
        ys = [y * mag.scale for _, y in corners]
        boxes.append((min(xs), min(ys), max(xs), max(ys)))
    if not boxes:
        raise MagicError(f"{mag.name}: empty cell")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def read_mag(path):
    """Parse a .mag; every line must be understood."""
    path = Path(path)
    if not path.is_file():
        raise MagicError(f"{path}: no such .mag file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "magic":
        raise MagicError(f"{path}:1: not a .mag file")
    scale = LAMBDA_UM
    rects, labels, uses, properties = {}, [], [], {}
    layer = None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        head = words[0]
        try:
            if head == "tech" or head == "timestamp":
                continue
            if head == "magscale":
                scale = LAMBDA_UM * int(words[1]) / int(words[2])
            elif head == "<<":
                if words[-1] != ">>" or len(words) != 3:
                    raise ValueError("bad section line")
                layer = words[1]
                if layer == "end":
                    break
            elif head == "rect" and layer not in (None, "labels", "properties"):
                x1, y1, x2, y2 = (int(word) * scale for word in words[1:5])
                if len(words) != 5 or x2 < x1 or y2 < y1:
                    raise ValueError("bad rect")
                rects.setdefault(layer, []).append(tuple(round(v, 4) for v in (x1, y1, x2, y2)))
            elif head in ("rlabel", "flabel"):
                numbers = [w for w in words[2:] if re.fullmatch(r"-?\d+", w)]
                x1, y1, x2, y2 = (int(w) * scale for w in numbers[:4])
                labels.append((words[-1], (x1, y1, x2, y2), words[1]))
            elif head == "port":
                continue
            elif head == "use":
                uses.append({"cell": words[1], "instance": words[2]})
            elif head in ("transform", "box", "array") and uses:
                uses[-1][head] = [int(word) for word in words[1:]]
            elif head == "string" and layer == "properties":
                properties[words[1]] = " ".join(words[2:])
            else:
                raise ValueError("unknown line")
        except (ValueError, IndexError) as error:
            raise MagicError(f"{path}:{number}: cannot read {line.strip()!r} ({error})") from None
    else:
        raise MagicError(f"{path}: no << end >> line")
    return Mag(path.stem, rects, labels, uses, properties, scale)


def merge(rects):
    """Group touching rectangles into regions, each given as its bounding box."""
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(_touch(rect, other) for other in g)]
        merged = [rect] + [r for g in joined for r in g]
        groups = [g for g in groups if g not in joined] + [merged]
    return sorted((min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g))
                  for g in groups)


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
