# K of the MO-CCCA against its formula
import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..cells.mocca import Mocca
from ..cells.sizing import ptat_current
from .rx import (ROOT, Corner, StudyError, base, flatten, model_lines, parse_options, read_corners, read_values,
                 run_deck, stage, worst)

COMMAND = "python3 -m mbalay.study.k"
PAPER = "A new current-mode current-controlled SIMO-type universal filter, section 2, equation (1)"
CELL = "mbalay_mocca"
NETLIST = ROOT / "build" / "spice" / f"{CELL}.spice"
RUN_FOLDER = ROOT / "build" / "study" / "k"
HINT = f"build it with python3 -m mbalay {CELL}, or give the netlist as an argument"

# study points, as benches/mocca_k.sp sets them
Q_CODES = tuple(range(8))
OUTPUTS = (1, 2, 3, 4)
UNIT = 2e-6 / 9
PTAT_SHARE = 0.4
COMMON_MODE = 0.75
FREQUENCY = 1e3

LOW = 0.95
HIGH = 1.05
DECK_FILE = "k.sp"
CSV_FILE = "k_study.csv"
TABLE_FILE = "k_study.rst"
PINS = ("ia1_pin", "ia2_pin")
BIAS_TOLERANCE = 1e-3
VOLTAGES = ("v_s",) + tuple(f"v_t{output}" for output in OUTPUTS)


@dataclass(frozen=True)
class Fingers:
    """Instance paths and models of the fingers that the study reads, by group.

    Groups s and t1 to t4 are the tail fingers under S and under each Tk. Groups d and p1 to p4 are the
    fingers on INP of the diode pair and of each output pair."""

    groups: dict

    def names(self):
        return [finger_name(group, index, quantity) for group, devices in self.groups.items()
                for index in range(len(devices)) for quantity in quantities(group)]

    def total(self, op, group, quantity):
        return sum(op[finger_name(group, index, quantity)] for index in range(len(self.groups[group])))


@dataclass
class Point:
    corner: Corner
    code: int
    q: int
    output: int
    ia1: float
    ia2: float
    tail_s: float
    tail_t: float
    k_ac: float
    n: int
    v_s: float = math.nan
    v_t: float = math.nan
    gm_id_diode: float = math.nan
    gm_id_pair: float = math.nan

    @property
    def nominal(self):
        """IA2 / IA1 as the bench sets them."""
        return 4 / (self.q + 1)

    @property
    def formula(self):
        return self.n * self.tail_t / (2 * self.tail_s)

    @property
    def ratio(self):
        return self.k_ac / self.formula

    @property
    def k_gm(self):
        """The formula with the gm/ID of the pair over that of the diodes, which is 1 in deep weak inversion."""
        return self.formula * self.gm_id_pair / self.gm_id_diode


# formulas

def agrees(ratio):
    return LOW <= ratio <= HIGH


def worst_point(points):
    """The point whose ratio lies farthest from 1, the first of them on a tie."""
    if not points:
        raise StudyError("no point to judge")
    for point in points:
        if not math.isfinite(point.ratio):
            raise StudyError(f"{point.corner.name} f0 code {point.code} Q code {point.q} OUT{point.output}: "
                             f"ratio {point.ratio}")
    ratio = worst([point.ratio for point in points])
    return next(point for point in points if point.ratio == ratio)


def bias_currents(code, q, temp):
    """IA1 and IA2 of the bench at an f0 code, a Q code and a temperature."""
    ia2 = ptat_current((code + 1) * UNIT, temp, PTAT_SHARE)
    return (q + 1) * ia2 / 4, ia2


def verdict(points, failures, planned):
    """Whether every run succeeded and the worst ratio lies within LOW to HIGH."""
    if failures or len(points) != planned:
        return False
    return agrees(worst_point(points).ratio)


# the cell and its fingers

def mocca(cell):
    for candidate in CELLS:
        if candidate.name == cell and isinstance(candidate, Mocca):
            return candidate
    raise StudyError(f"{cell}: not an MO-CCCA of mbalay.cells")


def finger_name(group, index, quantity):
    return f"{group}_f{index}_{quantity}"


def quantities(group):
    return ("id",) if group[0] in "st" else ("gm", "id")


def find_fingers(cell, devices, where):
    """The fingers as the cell declares them, checked against the netlist's own devices."""
    tails = [f"t{output}" for output in OUTPUTS]
    pairs = {f"pair{output}": f"p{output}" for output in OUTPUTS}
    groups = ["s"] + tails + ["d"] + list(pairs.values())

    def group_of(part, drain, gate):
        if part == "ta1" and drain == "s":
            return "s"
        if part == "ta2" and drain in tails:
            return drain
        if part == "diodes" and gate == "inp":
            return "d"
        if part in pairs and gate == "inp":
            return pairs[part]
        return None

    expected = {group: set() for group in groups}
    for part, device, drain, source, flavour, w, l, gate in cell.transistors():
        group = group_of(part, drain.lower(), gate.lower())
        if group:
            expected[group].add(f"x{part}.x{device}".lower())

    # compare with the netlist, which can be older than the cell
    found = {group: {} for group in groups}
    for device in devices:
        part = device.path.split(".")[0]
        group = group_of(part[1:], base(device.drain), base(device.gate))
        if group:
            found[group][device.path] = device.model
    for group in groups:
        if not expected[group]:
            raise StudyError(f"{cell.name}: no finger in group {group}")
        if set(found[group]) != expected[group]:
            missing = sorted(expected[group] - set(found[group]))
            extra = sorted(set(found[group]) - expected[group])
            raise StudyError(f"{where}: group {group} differs from {cell.name} (missing {missing or 'none'}, "
                             f"extra {extra or 'none'}); {HINT}")

    # check where the pairs meet their tails
    for device in devices:
        part = device.path.split(".")[0]
        if part == "xdiodes" and base(device.source) != "s":
            raise StudyError(f"{where}: diode finger {device.path} has its source on {device.source}, not on S")
        for output in OUTPUTS:
            if part == f"xpair{output}" and base(device.source) != f"t{output}":
                raise StudyError(f"{where}: pair finger {device.path} has its source on {device.source}, "
                                 f"not on T{output}")
    return Fingers({group: tuple(found[group].items()) for group in groups})


# decks

def pin_nets(cell, ports):
    nets = []
    for port in ports:
        if port in ("inp", "inn", "ia1", "ia2", "vdda"):
            nets.append(port)
        elif port == "vssa":
            nets.append("0")
        elif port.startswith("out") and port[3:].isdigit() and int(port[3:]) in OUTPUTS:
            nets.append(f"o{port[3:]}")
        else:
            raise StudyError(f"{cell}: port {port} is not one that the K bench drives")
    return nets


def deck(cell, ports, netlist, corner, code, fingers):
    lines = [f"* K of {cell} at {corner.name}, f0 code {code}, at every Q code, by AC at {FREQUENCY / 1e3:g} kHz and "
             "from the tail currents"]
    lines += model_lines(corner)
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist}",
              f".param code={code}", ".param unit={2u / 9}", "",
              "* feed the supply, and meter every output into the common mode",
              "Vdda vdda 0 {vdd}", f"Vcm cm 0 {COMMON_MODE:g}"]
    lines += [f"Vo{output} cm o{output} 0" for output in OUTPUTS]
    lines += ["",
              f"* push IA2 and IA1 = (q + 1) IA2 / 4 into their pins through meters, {100 * PTAT_SHARE:g} % PTAT",
              f"Bptat ptat 0 V = {1 - PTAT_SHARE:g} + {PTAT_SHARE:g} * (temper + 273.15) / 300.15",
              "Vqq qq 0 4",
              "Bia2 0 ia2s I = {(code + 1) * unit} * v(ptat)", "Via2 ia2s ia2 0",
              "Bia1 0 ia1s I = {(code + 1) * unit} * v(ptat) * v(qq) / 4", "Via1 ia1s ia1 0", "",
              "* drive INP with the signal current",
              "Iinp 0 inp dc 0 ac 1", "Iinn 0 inn dc 0 ac 0", "",
              f"Xdut {' '.join(pin_nets(cell, ports))} {cell}", "",
              ".control", "set wr_vecnames", "set wr_singlescale"]

    # read the tails, the pairs and the bias, then K of every output, at each Q code
    names = op_names(fingers)
    for q in Q_CODES:
        lines += ["", f"* Q code {q}", f"alter vqq dc = {q + 1}", "op",
                  "let ia1_pin = i(Via1)", "let ia2_pin = i(Via2)", "let v_s = v(xdut.s)"]
        lines += [f"let v_t{output} = v(xdut.t{output})" for output in OUTPUTS]
        for group, devices in fingers.groups.items():
            for index, (path, model) in enumerate(devices):
                for quantity in quantities(group):
                    lines.append(f"let {finger_name(group, index, quantity)} = @m.xdut.{path}.m{model}[{quantity}]")
        lines += [f"wrdata {op_file(q)} {' '.join(names)}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        lines += [f"let k{output} = real(-i(Vo{output}))" for output in OUTPUTS]
        lines.append(f"wrdata {ac_file(q)} {' '.join(f'k{output}' for output in OUTPUTS)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def op_names(fingers):
    return list(PINS) + list(VOLTAGES) + fingers.names()


def op_file(q):
    return f"op_q{q}.txt"


def ac_file(q):
    return f"ac_q{q}.txt"


# runs

def evaluate(corner, code, q, op, k_ac, fingers, n):
    """The four points of one Q code from its operating point and its AC values."""
    label = f"{corner.name} f0 code {code} Q code {q}"

    # check that the bench's bias reached the pins
    for pin, expected in zip(PINS, bias_currents(code, q, corner.temp)):
        if not abs(op[pin] / expected - 1) <= BIAS_TOLERANCE:
            raise StudyError(f"{label}: {pin} is {op[pin]:g} A where the bench pushes {expected:g} A into the cell")

    def positive(group, quantity, what):
        total = fingers.total(op, group, quantity)
        if not total > 0:
            raise StudyError(f"{label}: {what} is {total:g}")
        return total

    tail_s = positive("s", "id", "I(S)")
    gm_id_diode = positive("d", "gm", "gm of the diode on INP") / positive("d", "id", "ID of the diode on INP")
    points = []
    for output in OUTPUTS:
        tail_t = positive(f"t{output}", "id", f"I(T{output})")
        gm_id_pair = (positive(f"p{output}", "gm", f"gm of pair {output} on INP")
                      / positive(f"p{output}", "id", f"ID of pair {output} on INP"))
        if not k_ac[output] > 0:
            raise StudyError(f"{label}: K of OUT{output} by AC is {k_ac[output]:g}")
        points.append(Point(corner, code, q, output, op["ia1_pin"], op["ia2_pin"], tail_s, tail_t, k_ac[output], n,
                            op["v_s"], op[f"v_t{output}"], gm_id_diode, gm_id_pair))
    return points


def read_q(folder, q, names):
    """The operating point and the AC values of one Q code."""
    op = read_values(Path(folder) / op_file(q), names)
    ac = read_values(Path(folder) / ac_file(q), [f"k{output}" for output in OUTPUTS], "AC")
    return op, {output: ac[f"k{output}"] for output in OUTPUTS}


def run_group(cell, netlist, corner, code, folder):
    """One ngspice run at one corner and f0 code that steps through the Q codes."""
    ports, devices = flatten(netlist, cell.name)
    fingers = find_fingers(cell, devices, netlist)
    text, names = deck(cell.name, ports, Path(netlist).resolve(), corner, code, fingers)
    run_deck(text, folder, f"{cell.name} {corner.name} f0 code {code}", DECK_FILE)

    # read every Q code back
    points = []
    for q in Q_CODES:
        op, k_ac = read_q(folder, q, names)
        points += evaluate(corner, code, q, op, k_ac, fingers, cell.n)
    return points


# report

COLUMNS = (("Corner", "", 6), ("f0", "code", 4), ("Q", "code", 4), ("IA2/IA1", "", 7), ("I(S)", "(nA)", 7),
           ("I(T)", "(nA)", 7), ("K", "AC", 6), ("K", "formula", 7), ("Ratio", "", 6), ("Output", "", 6))


def cells_of(point):
    return (point.corner.name, str(point.code), str(point.q), f"{point.nominal:.3f}", f"{point.tail_s * 1e9:.1f}",
            f"{point.tail_t * 1e9:.1f}", f"{point.k_ac:.4f}", f"{point.formula:.4f}", f"{point.ratio:.4f}",
            f"OUT{point.output}")


def table(points):
    """An rst simple table with one row per corner, f0 code and Q code, showing its worst output."""
    groups = {}
    for point in points:
        groups.setdefault((point.corner.name, point.code, point.q), []).append(point)
    rows = [cells_of(worst_point(group)) for group in groups.values()]
    widths = [max([len(top), len(bottom), width] + [len(row[index]) for row in rows])
              for index, (top, bottom, width) in enumerate(COLUMNS)]
    rule = " ".join("=" * width for width in widths)

    def line(values):
        return " ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip()
    return "\n".join([rule, line([column[0] for column in COLUMNS]), line([column[1] for column in COLUMNS]), rule]
                     + [line(row) for row in rows] + [rule])


CSV_COLUMNS = ("corner", "vdd_v", "temp_c", "f0_code", "q_code", "output", "ia1_pin_na", "ia2_pin_na", "nominal",
               "tail_s_na", "tail_t_na", "v_s_mv", "v_t_mv", "n", "k_ac", "k_formula", "ratio", "k_ac_over_nominal",
               "gm_id_diode", "gm_id_pair", "k_gm", "verdict", "note")


def csv_row(point):
    return {"corner": point.corner.name, "vdd_v": f"{point.corner.vdd:g}", "temp_c": f"{point.corner.temp:g}",
            "f0_code": point.code, "q_code": point.q, "output": f"OUT{point.output}",
            "ia1_pin_na": f"{point.ia1 * 1e9:.3f}", "ia2_pin_na": f"{point.ia2 * 1e9:.3f}",
            "nominal": f"{point.nominal:.4f}", "tail_s_na": f"{point.tail_s * 1e9:.3f}",
            "tail_t_na": f"{point.tail_t * 1e9:.3f}", "v_s_mv": f"{point.v_s * 1e3:.1f}",
            "v_t_mv": f"{point.v_t * 1e3:.1f}", "n": point.n, "k_ac": f"{point.k_ac:.5f}",
            "k_formula": f"{point.formula:.5f}", "ratio": f"{point.ratio:.5f}",
            "k_ac_over_nominal": f"{point.k_ac / point.nominal:.5f}", "gm_id_diode": f"{point.gm_id_diode:.3f}",
            "gm_id_pair": f"{point.gm_id_pair:.3f}", "k_gm": f"{point.k_gm:.5f}",
            "verdict": "pass" if agrees(point.ratio) else "fail", "note": ""}


def write_csv(path, plan, results, failures):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        for job in plan:
            if job in results:
                for point in results[job]:
                    writer.writerow(csv_row(point))
                continue
            corner, code = job
            for q in Q_CODES:
                writer.writerow({"corner": corner.name, "vdd_v": f"{corner.vdd:g}", "temp_c": f"{corner.temp:g}",
                                 "f0_code": code, "q_code": q, "verdict": "failed",
                                 "note": failures.get(job, "not run")})


def spread(points):
    """The largest spread of K by AC among the outputs of one Q code, as a fraction of the smallest."""
    groups = {}
    for point in points:
        groups.setdefault((point.corner.name, point.code, point.q), []).append(point.k_ac)
    return max(max(values) / min(values) - 1 for values in groups.values())


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Measure K of the MO-CCCA by AC at every output and "
                                     "compare it with n I(Tk) / (2 I(S)) from the tail currents of the operating "
                                     f"point ('{PAPER}').")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST,
                        help=f"the cell's netlist, named after the cell (default: the schematic, {NETLIST})")
    options = parse_options(parser, argv, RUN_FOLDER)

    # plan the runs
    started = time.monotonic()
    try:
        corners = read_corners(names=options.corners)
        options.out.mkdir(parents=True, exist_ok=True)
        for name in (CSV_FILE, TABLE_FILE):
            (options.out / name).unlink(missing_ok=True)
        netlist = stage([options.netlist], options.out, HINT)[0]
        cell = mocca(netlist.stem)
        fingers = find_fingers(cell, flatten(netlist, cell.name)[1], netlist)
    except (StudyError, kit.ParameterError) as error:
        sys.exit(f"k study: {error}")
    plan = [(corner, code) for corner in corners for code in options.codes]
    print(f"k study: {len(plan)} runs of {len(Q_CODES)} Q codes each, {options.jobs} at once, in {options.out}",
          flush=True)
    counts = {group: len(devices) for group, devices in fingers.groups.items()}
    print(f"k study: {cell.name} from {netlist}, n = {cell.n}, I(S) over {counts['s']} xta1 fingers, I(T1) to "
          f"I(T4) over {', '.join(str(counts[f't{output}']) for output in OUTPUTS)} xta2 fingers", flush=True)
    print(f"k study: K by AC at {FREQUENCY / 1e3:g} kHz over n I(Tk) / (2 I(S)) must lie within {LOW} to {HIGH}",
          flush=True)

    # run each corner and f0 code
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run_group, cell, netlist, corner, code,
                               options.out / "runs" / f"{corner.name}_code{code}"): (corner, code)
                   for corner, code in plan}
        for future in as_completed(futures):
            job = futures[future]
            corner, code = job
            try:
                results[job] = future.result()
                point = worst_point(results[job])
                print(f"k study: {corner.name} f0 code {code} done, worst ratio {point.ratio:.4f} at Q code "
                      f"{point.q} OUT{point.output}", flush=True)
            except (StudyError, kit.ParameterError) as error:
                failures[job] = str(error)
                print(f"k study: {error}", file=sys.stderr, flush=True)
            except Exception as error:
                failures[job] = f"{corner.name} f0 code {code}: {type(error).__name__}: {error}"
                print(f"k study: {failures[job]}", file=sys.stderr, flush=True)

    # write the tables and judge
    write_csv(options.out / CSV_FILE, plan, results, failures)
    points = [point for job in plan if job in results for point in results[job]]
    if points:
        text = table(points)
        (options.out / TABLE_FILE).write_text(text + "\n")
        print(text, flush=True)
    print(f"k study: wrote {options.out / CSV_FILE} and {options.out / TABLE_FILE} in "
          f"{time.monotonic() - started:.0f} s", flush=True)
    if points:
        point = worst_point(points)
        print(f"k study: worst ratio {point.ratio:.4f} ({point.corner.name} f0 code {point.code} Q code {point.q} "
              f"OUT{point.output}); K by AC of the four outputs differs by {100 * spread(points):.2g} % at most",
              flush=True)
    planned = len(plan) * len(Q_CODES) * len(OUTPUTS)
    if not verdict(points, failures, planned):
        bad = [point for point in points if not agrees(point.ratio)]
        sys.exit(f"k study: fail, {len(failures)} of {len(plan)} runs failed and {len(bad)} of {len(points)} "
                 f"ratios lie outside {LOW} to {HIGH}")
    print(f"k study: pass, every ratio within {LOW} to {HIGH}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
