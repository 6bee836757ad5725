# Rx against its two formulas
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import CELLS as ALL_CELLS
from ..cells.cccii import Cccii
from ..cells.sizing import ptat_current
from ..gmid.sweep import model_library

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m mbalay.study.rx"
PAPER = "A new current-mode current-controlled SIMO-type universal filter, section 2"
# the study covers the CCCII cells only
CELLS = [cell for cell in ALL_CELLS if isinstance(cell, Cccii)]
SIGNOFF_NETLISTS = [ROOT / "build" / "signoff" / "cccii" / "netlists" / f"{cell.name}.spice" for cell in CELLS]
RUN_FOLDER = ROOT / "build" / "study" / "rx"
CORNER_FILE = ROOT / "signoff" / "corners.limits.toml"

# study points, as benches/cccii_rx.sp sets them
CORNERS = ("tt", "ss", "ff")
CODES = (0, 8, 15)
UNIT = 70e-9
PTAT_SHARE = 0.4
COMMON_MODE = 0.75
FREQUENCY = 1e3

LIMIT = 0.10
JOBS_MOST = 2
TIMEOUT = 600
SIZE_TOLERANCE = 1e-3
QUANTITIES = ("gm", "id", "vgs", "vth", "gds", "vds")
LOOP = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
ROLES = ("diode", "output")
OP_FILE = "op.txt"
AC_FILE = "ac.txt"
CSV_FILE = "rx_study.csv"
OUT_OF_RANGE = "out of range"

# the start-up lines that signoff gives every ngspice run
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (command|vector|device)|"
                   r"unable to open|undefined parameter|too (few|many) parameters|is not available", re.I)


class StudyError(Exception):
    """A netlist, run or result that the study cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float | None
    l: float | None


@dataclass
class Point:
    cell: str
    corner: Corner
    code: int
    ib: float
    rx_ac: float
    gm_n: float
    gm_p: float
    kn: float
    kp: float
    overdrive_n: float
    overdrive_p: float
    gds_n: float
    gds_p: float
    id_n: float
    id_p: float
    vds_n: float
    vds_p: float

    @property
    def loop_law(self):
        return 1 / (self.gm_n + self.gm_p)

    @property
    def loop_ratio(self):
        return self.loop_law / self.rx_ac

    @property
    def paper(self):
        return paper_rx(self.kn, self.kp, self.ib)

    @property
    def paper_ratio(self):
        return self.paper / self.rx_ac

    @property
    def in_range(self):
        return self.overdrive_n > 0 and self.overdrive_p > 0


# formulas

def within(ratio, limit=LIMIT):
    return abs(ratio - 1) <= limit


def worst(ratios):
    """The ratio farthest from 1."""
    if not ratios:
        raise StudyError("no ratio to judge")
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def transconductance_coefficient(gm, current):
    if gm <= 0 or current <= 0:
        raise StudyError(f"gm {gm:g} S and ID {current:g} A give no K")
    return gm ** 2 / (2 * current)


def effective_coefficient(kn, kp):
    return kn * kp / (math.sqrt(kn) + math.sqrt(kp)) ** 2


def paper_rx(kn, kp, ib):
    return 1 / (2 * math.sqrt(2 * effective_coefficient(kn, kp) * ib))


def overdrive(polarity, vgs, vth):
    # ngspice's BSIM4 gives a PMOS its Vsg and a positive threshold. Flip a model that reports the
    # raw signs instead, so that the overdrive is positive in strong inversion for both flavours.
    if polarity == "p" and vth < 0:
        vgs, vth = -vgs, -vth
    return vgs - vth


def paper_verdict(point):
    return f"{point.paper_ratio:.3f}" if point.in_range else OUT_OF_RANGE


def bias_current(code, temp):
    return ptat_current((code + 1) * UNIT, temp, PTAT_SHARE)


# netlists

def base(net):
    """A net's name without the piece that the extraction appends after a double underscore."""
    return net.split("__")[0]


def cards(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and its instance cards, names in lower case."""
    found, current = {}, None
    for line in cards(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append(words)
    return found


def size(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def flatten(path, cell):
    """The cell's ports and every kit transistor below it, with instance paths and nets as seen from the cell."""
    try:
        found = subcircuits(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: cannot read the netlist ({error.strerror})") from None
    if cell not in found:
        raise StudyError(f"{path}: no subcircuit {cell}")
    devices = []

    def walk(name, prefix, mapping, depth):
        if depth > 16:
            raise StudyError(f"{path}: subcircuit {name} nests more than 16 deep")
        for words in found[name][1]:
            positional = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            instance, child = positional[0], positional[-1]
            nets = [mapping.get(net, f"{prefix}{net}") for net in positional[1:-1]]
            if child in found:
                ports = found[child][0]
                if len(ports) != len(nets):
                    raise StudyError(f"{path}: {prefix}{instance} gives {len(nets)} nets to the {len(ports)} ports "
                                     f"of {child}")
                walk(child, f"{prefix}{instance}.", dict(zip(ports, nets)), depth + 1)
            elif child.startswith("sky130_fd_pr__") and "fet" in child:
                if len(nets) != 4:
                    raise StudyError(f"{path}: {prefix}{instance} has {len(nets)} nets, a transistor has 4")
                devices.append(Device(f"{prefix}{instance}", child, *nets, size(values.get("w")), size(values.get("l"))))

    ports = found[cell][0]
    walk(cell, "", {port: port for port in ports}, 0)
    return ports, devices


def cell_sizes(cell):
    for candidate in CELLS:
        if candidate.name == cell:
            sizes = candidate.sizes()
            return {"n": sizes["loop_n"], "p": sizes["loop_p"]}
    raise StudyError(f"{cell}: not a cell of mbalay.cells (known: {', '.join(c.name for c in CELLS)})")


def find_loop(devices, sizes, where):
    """The diode and output fingers of each flavour, told apart by whether drain and gate share a net."""
    loop = {}
    for polarity, flavour in LOOP.items():
        model = kit.model(flavour)
        width, length = sizes[polarity]
        diodes, outputs = [], []
        for device in devices:
            if device.model != model:
                continue
            if device.w is None or device.l is None:
                raise StudyError(f"{where}: {device.path} ({flavour}) has no numeric w and l")
            if abs(device.w - width) > SIZE_TOLERANCE or abs(device.l - length) > SIZE_TOLERANCE:
                continue
            drain, gate, source = base(device.drain), base(device.gate), base(device.source)
            if drain == gate == source:
                continue
            (diodes if drain == gate else outputs).append(device)
        if len(diodes) != 2 or len(outputs) != 2:
            raise StudyError(f"{where}: found {len(diodes)} diode and {len(outputs)} output fingers of {flavour} "
                             f"w={width:g} l={length:g}, where the loop has 2 of each")

        # check the loop's own connections
        gates = {base(device.gate) for device in diodes}
        for device in diodes:
            if base(device.source) != "y":
                raise StudyError(f"{where}: diode finger {device.path} of {flavour} has its source on "
                                 f"{device.source}, not on Y")
        for device in outputs:
            if base(device.source) != "x" or base(device.gate) not in gates:
                raise StudyError(f"{where}: output finger {device.path} of {flavour} has gate {device.gate} and "
                                 f"source {device.source}, not the diodes' gate and X")
        loop[polarity] = {"diode": diodes, "output": outputs}
    return loop


# decks

def read_corners(path=CORNER_FILE, names=CORNERS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: cannot read the corners ({error})") from None
    known = {entry["name"]: entry for entry in table.get("corner", []) if "name" in entry}
    corners = []
    for name in names:
        if name not in known:
            raise StudyError(f"{path}: no corner {name}")
        entry = known[name]
        corners.append(Corner(name, entry.get("process", name), float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ")))
    return corners


def section(library, name, depth=0):
    """The dot cards of one section of the model library, with whole paths."""
    if depth > 4:
        raise StudyError(f"{library}: section {name} calls sections more than 4 deep")
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"{library}: no section {name}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(library.parent / words[1], words[2], depth + 1)
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line.strip())
    return lines


def model_lines(corner):
    library = model_library(kit.check_kit("sky130A"))
    lines = section(library, corner.process)

    # The kit pairs its passive corners with typical transistors only, so signoff swaps them into the
    # ss and ff sections, and so does this study.
    if corner.res != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text:
            raise StudyError(f"{library}: section {corner.process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        lines = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}").split("\n")
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise StudyError(f"{library}: {line.split(None, 1)[1]} is not a file")
    return lines


def pin_nets(cell, ports):
    nets = []
    for port in ports:
        if port == "y" or re.fullmatch(r"z[pn]\d+", port):
            nets.append("cm")
        elif port in ("x", "ib", "vdda"):
            nets.append(port)
        elif port == "vssa":
            nets.append("0")
        else:
            raise StudyError(f"{cell}: port {port} is not one that the Rx bench drives")
    return nets


def vector(polarity, role, index, quantity):
    return f"{polarity}_{role}{index}_{quantity}"


def deck(cell, ports, netlist, corner, code, loop):
    lines = [f"* Rx of {cell} at {corner.name}, f0 code {code}, from the X current of a {FREQUENCY / 1e3:g} kHz drive"]
    lines += model_lines(corner)
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist}",
              f".param unit={UNIT * 1e9:g}n", f".param code={code}", "",
              "* feed the supply and the common mode, and drive X through its meter",
              "Vdda vdda 0 {vdd}", f"Vcm cm 0 {COMMON_MODE:g}", f"Vx xd 0 dc {COMMON_MODE:g} ac 1", "Vmeter xd x 0", "",
              f"* sink code + 1 units of bias, {100 * PTAT_SHARE:g} % PTAT",
              f"Bptat ptat 0 V = {1 - PTAT_SHARE:g} + {PTAT_SHARE:g} * (temper + 273.15) / 300.15",
              "Bib ib 0 I = {(code + 1) * unit} * v(ptat)", "",
              "* hold Y and every Z at the common mode",
              f"Xdut {' '.join(pin_nets(cell, ports))} {cell}", "",
              ".control", "op"]
    names = []
    for polarity in LOOP:
        for role in ROLES:
            for index, device in enumerate(loop[polarity][role]):
                for quantity in QUANTITIES:
                    name = vector(polarity, role, index, quantity)
                    lines.append(f"let {name} = @m.xdut.{device.path}.m{device.model}[{quantity}]")
                    names.append(name)
    lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {OP_FILE} {' '.join(names)}", "",
              "* take Rx from the real part of the X admittance",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let rx_ohm = 1 / real(i(Vmeter))",
              f"wrdata {AC_FILE} rx_ohm",
              ".endc", ".end", ""]
    return "\n".join(lines), names


# runs

def read_values(path, names, what="operating-point"):
    """One row of named numbers as ngspice's wrdata writes it, every name present and finite."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no {what} file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise StudyError(f"{path}: the {what} file is empty")
    header = lines[0].split()
    if len(lines) != 2:
        raise StudyError(f"{path}: the {what} file holds {len(lines) - 1} rows of values, not 1")
    row = lines[1].split()
    if len(row) != len(header):
        raise StudyError(f"{path}: {len(header)} names but {len(row)} values")
    values = {}
    for name, text in zip(header, row):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise StudyError(f"{path}: {name} = {text!r} is not a number") from None
    for name in names:
        if name not in values:
            raise StudyError(f"{path}: no value of {name}")
        if not math.isfinite(values[name]):
            raise StudyError(f"{path}: {name} = {values[name]}")
    return {name: values[name] for name in names}


def evaluate(cell, corner, code, op, rx_ac):
    """The loop's law, the paper's expression and the overdrives from one operating point."""
    if not rx_ac > 0:
        raise StudyError(f"{cell} {corner.name} code {code}: Rx by AC is {rx_ac:g} Ohm")
    gm, current, least, gds, vds = {}, {}, {}, {}, {}
    for polarity in LOOP:
        count = len([name for name in op if name.startswith(f"{polarity}_output") and name.endswith("_gm")])
        if count == 0:
            raise StudyError(f"{cell} {corner.name} code {code}: no output finger of {LOOP[polarity]}")
        gm[polarity] = sum(op[vector(polarity, "output", index, "gm")] for index in range(count))
        current[polarity] = sum(abs(op[vector(polarity, "output", index, "id")]) for index in range(count))
        gds[polarity] = sum(op[vector(polarity, "output", index, "gds")] for index in range(count))
        vds[polarity] = min(op[vector(polarity, "output", index, "vds")] for index in range(count))
        least[polarity] = min(overdrive(polarity, op[name[:-3] + "vgs"], op[name[:-3] + "vth"])
                              for name in op if name.startswith(f"{polarity}_") and name.endswith("_vgs"))
    if gm["n"] + gm["p"] <= 0:
        raise StudyError(f"{cell} {corner.name} code {code}: gm of the output pair is {gm['n'] + gm['p']:g} S")
    return Point(cell, corner, code, bias_current(code, corner.temp), rx_ac, gm["n"], gm["p"],
                 transconductance_coefficient(gm["n"], current["n"]),
                 transconductance_coefficient(gm["p"], current["p"]), least["n"], least["p"], gds["n"], gds["p"],
                 current["n"], current["p"], vds["n"], vds["p"])


def run_deck(text, folder, label, name="rx.sp"):
    """One ngspice run of a deck in a folder of its own, emptied first, with one thread."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # run with one thread and the folder's own start-up file
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{label}: ngspice ran past {TIMEOUT} s in {folder}") from None
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{label}: ngspice failed with exit {done.returncode}, see {log}")
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if errors:
        raise StudyError(f"{label}: ngspice reported '{errors[0]}', see {log}")


def run_point(cell, netlist, corner, code, folder):
    """One ngspice run of one cell, corner and code."""
    label = f"{cell} {corner.name} code {code}"
    ports, devices = flatten(netlist, cell)
    loop = find_loop(devices, cell_sizes(cell), f"{netlist}")
    text, names = deck(cell, ports, Path(netlist).resolve(), corner, code, loop)
    run_deck(text, folder, label)

    # read both files back
    op = read_values(folder / OP_FILE, names)
    rx_ac = read_values(folder / AC_FILE, ["rx_ohm"], "AC")["rx_ohm"]
    return evaluate(cell, corner, code, op, rx_ac)


# report

HEADER = (f"{'cell':14} {'corner':6} {'code':>4} {'IB nA':>6} {'Rx AC':>8} {'loop':>8} {'ratio':>6} "
          f"{'paper':>8} {'ratio':>12} {'Vov n':>6} {'Vov p':>6}")
UNITS = f"{'':14} {'':6} {'':>4} {'':>6} {'kOhm':>8} {'kOhm':>8} {'':>6} {'kOhm':>8} {'':>12} {'mV':>6} {'mV':>6}"


def row_text(point):
    return (f"{point.cell:14} {point.corner.name:6} {point.code:4d} {point.ib * 1e9:6.1f} {point.rx_ac / 1e3:8.2f} "
            f"{point.loop_law / 1e3:8.2f} {point.loop_ratio:6.3f} {point.paper / 1e3:8.2f} "
            f"{paper_verdict(point):>12} {point.overdrive_n * 1e3:6.0f} {point.overdrive_p * 1e3:6.0f}")


CSV_COLUMNS = ("cell", "corner", "vdd_v", "temp_c", "code", "ib_na", "rx_ac_kohm", "loop_law_kohm", "loop_ratio",
               "loop_verdict", "paper_kohm", "paper_ratio", "paper_verdict", "gm_n_us", "gm_p_us", "kn_ua_v2",
               "kp_ua_v2", "overdrive_n_mv", "overdrive_p_mv", "gds_n_us", "gds_p_us", "id_n_na", "id_p_na",
               "vds_n_mv", "vds_p_mv", "note")


def csv_row(point):
    return {"cell": point.cell, "corner": point.corner.name, "vdd_v": f"{point.corner.vdd:g}",
            "temp_c": f"{point.corner.temp:g}", "code": point.code, "ib_na": f"{point.ib * 1e9:.2f}",
            "rx_ac_kohm": f"{point.rx_ac / 1e3:.4f}", "loop_law_kohm": f"{point.loop_law / 1e3:.4f}",
            "loop_ratio": f"{point.loop_ratio:.4f}", "loop_verdict": "pass" if within(point.loop_ratio) else "fail",
            "paper_kohm": f"{point.paper / 1e3:.4f}", "paper_ratio": f"{point.paper_ratio:.4f}",
            "paper_verdict": "in range" if point.in_range else OUT_OF_RANGE,
            "gm_n_us": f"{point.gm_n * 1e6:.4f}", "gm_p_us": f"{point.gm_p * 1e6:.4f}",
            "kn_ua_v2": f"{point.kn * 1e6:.4f}", "kp_ua_v2": f"{point.kp * 1e6:.4f}",
            "overdrive_n_mv": f"{point.overdrive_n * 1e3:.1f}", "overdrive_p_mv": f"{point.overdrive_p * 1e3:.1f}",
            "gds_n_us": f"{point.gds_n * 1e6:.4f}", "gds_p_us": f"{point.gds_p * 1e6:.4f}",
            "id_n_na": f"{point.id_n * 1e9:.2f}", "id_p_na": f"{point.id_p * 1e9:.2f}",
            "vds_n_mv": f"{point.vds_n * 1e3:.1f}", "vds_p_mv": f"{point.vds_p * 1e3:.1f}", "note": ""}


def write_csv(path, plan, points, failures):
    order = {job: index for index, job in enumerate(plan)}
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        for job in sorted(order, key=order.get):
            if job in points:
                writer.writerow(csv_row(points[job]))
            else:
                cell, _, corner, code = job
                writer.writerow({"cell": cell, "corner": corner.name, "vdd_v": f"{corner.vdd:g}",
                                 "temp_c": f"{corner.temp:g}", "code": code, "loop_verdict": "failed",
                                 "note": failures.get(job, "not run")})


def verdict(points, failures, planned):
    """Whether every run succeeded and every loop-law ratio is within the limit."""
    if failures or len(points) != planned:
        return False
    return all(within(point.loop_ratio) for point in points)


# command

def stage(netlists, folder, hint="run signoff run signoff/cccii.toml past its pex step, or give the netlists as "
                                 "arguments"):
    """Copy each netlist into the run folder, because a later signoff run empties its own folder."""
    staged = []
    inputs = folder / "inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    for path in netlists:
        path = Path(path).resolve()
        if not path.is_file():
            raise StudyError(f"{path}: no such netlist ({hint})")
        if folder.resolve() in path.parents:
            staged.append(path)
            continue
        copy = inputs / path.name
        shutil.copyfile(path, copy)
        staged.append(copy)
    return staged


def parse_options(parser, argv, folder):
    """Add the corner, code, job and run folder options of a study, and read the command line."""
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES), choices=range(16), metavar="CODE")
    parser.add_argument("--jobs", type=int, default=JOBS_MOST, help=f"ngspice runs at once, 1 to {JOBS_MOST}")
    parser.add_argument("--out", type=Path, default=folder, help="run folder")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= JOBS_MOST:
        parser.error(f"--jobs must be 1 to {JOBS_MOST}")
    return options


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Measure Rx at X by AC and compare it with "
                                     "1/(gm,n + gm,p) of the output pair and with the expression of "
                                     f"'{PAPER}', from the operating point.")
    parser.add_argument("netlists", nargs="*", type=Path, default=SIGNOFF_NETLISTS,
                        help="cell netlists, each named after its cell (default: the extracted ones of signoff)")
    options = parse_options(parser, argv, RUN_FOLDER)

    # plan the runs
    started = time.monotonic()
    try:
        corners = read_corners(names=options.corners)
        options.out.mkdir(parents=True, exist_ok=True)
        (options.out / CSV_FILE).unlink(missing_ok=True)
        netlists = stage(options.netlists, options.out)
        for netlist in netlists:
            cell = netlist.stem
            find_loop(flatten(netlist, cell)[1], cell_sizes(cell), netlist)
    except (StudyError, kit.ParameterError) as error:
        sys.exit(f"rx study: {error}")
    plan = [(netlist.stem, netlist, corner, code) for netlist in netlists for corner in corners
            for code in options.codes]
    print(f"rx study: {len(plan)} runs, {options.jobs} at once, in {options.out}", flush=True)
    for netlist in netlists:
        print(f"rx study: {netlist.stem} from {netlist}", flush=True)
    print(f"rx study: loop law 1/(gm,n + gm,p) must be within {100 * LIMIT:g} % of Rx by AC; the paper's "
          f"(2 sqrt(2 Keff IB))^-1 ({PAPER}) is shown beside it and judges nothing", flush=True)
    print(HEADER, UNITS, sep="\n", flush=True)

    # run and print each point as it ends
    points, failures = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run_point, cell, netlist, corner, code,
                               options.out / "runs" / f"{cell}_{corner.name}_code{code}"): (cell, netlist, corner, code)
                   for cell, netlist, corner, code in plan}
        for future in as_completed(futures):
            job = futures[future]
            try:
                points[job] = future.result()
                print(row_text(points[job]), flush=True)
            except (StudyError, kit.ParameterError) as error:
                failures[job] = str(error)
                print(f"rx study: {error}", file=sys.stderr, flush=True)
            except Exception as error:
                failures[job] = f"{job[0]} {job[2].name} code {job[3]}: {type(error).__name__}: {error}"
                print(f"rx study: {failures[job]}", file=sys.stderr, flush=True)

    # write the table and judge
    write_csv(options.out / CSV_FILE, plan, points, failures)
    print(f"rx study: wrote {options.out / CSV_FILE} in {time.monotonic() - started:.0f} s", flush=True)
    done = list(points.values())
    if done:
        ratio = worst([point.loop_ratio for point in done])
        where = next(point for point in done if point.loop_ratio == ratio)
        print(f"rx study: worst loop-law ratio {ratio:.3f} ({where.cell} {where.corner.name} code {where.code}); "
              f"paper's expression out of range at {sum(not point.in_range for point in done)} of {len(done)} points",
              flush=True)
    if not verdict(done, failures, len(plan)):
        bad = [point for point in done if not within(point.loop_ratio)]
        sys.exit(f"rx study: fail, {len(failures)} runs failed and {len(bad)} loop-law ratios are more than "
                 f"{100 * LIMIT:g} % from 1")
    print(f"rx study: pass, every loop-law ratio within {100 * LIMIT:g} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
