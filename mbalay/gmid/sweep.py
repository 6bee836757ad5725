# gm/ID table sweep
import argparse
import math
import os
import queue
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from .. import kit
from . import (COLUMNS, COMMAND, CORNERS, FINGERS, GENERATED, GMID_STEP, HERE, KIT, LENGTHS, TEMPS, VDS, WIDTH,
               RangeError, load, table_name)

# gate sweep and the bottom of the gm/ID grid
VGS_STOP = 1.8
VGS_STEP = 0.002
GMID_LEAST = 3.0

# Rows end where one unit of gm/ID moves ID by more than a factor e^2, because on such a flat
# stretch gm/ID no longer sets the bias (the weak-inversion plateau, and the pfet_01v8 shoulder
# near gm/ID 17).
SENSITIVITY = 2.0

QUANTITIES = ("id", "gm", "gds", "vdsat", "cgg")

# one ngspice run per flavour, corner and temperature
RUN_LIMIT = 40
TIMEOUT = 600

# interpolation check: gm/ID span and step, a drain voltage between the tabulated two, other widths
CHECK_GMID = (5.0, 20.0)
CHECK_STEP = 0.25
CHECK_VDS = 0.6
CHECK_WIDTHS = (0.42, 1.0, 2.0, 8.0)


class SweepError(Exception):
    """An ngspice run that failed, timed out or gave an unusable curve."""


def model_library(root):
    combined = root / "libs.tech" / "combined" / "sky130.lib.spice"
    if combined.is_file():
        return combined
    return root / "libs.tech" / "ngspice" / "sky130.lib.spice"


def table_devices(flavour):
    return [(vds, length, WIDTH, "table") for vds in VDS for length in LENGTHS[flavour]]


def check_devices(flavour):
    """Devices between the tabulated lengths, between the drain voltages and at other widths."""
    lengths = LENGTHS[flavour]
    devices = [(vds, kit.snap(math.sqrt(lower * upper)), WIDTH, "length")
               for vds in VDS for lower, upper in zip(lengths, lengths[1:])]
    devices += [(CHECK_VDS, length, WIDTH, "vds") for length in lengths]
    devices += [(VDS[-1], length, width, f"w {width:g}") for width in CHECK_WIDTHS for length in lengths]
    return devices


def deck(flavour, corner, temp, library, devices):
    """Every device on one gate sweep, so the models load once per run."""
    sign = -1 if kit.polarity(flavour) == "p" else 1
    model = kit.model(flavour)
    lines = [f"* gm/ID sweep of {flavour} at {corner}, {temp} C",
             f'.lib "{library}" {corner}',
             f".temp {temp}",
             "Vgate gate 0 0"]
    for index, (vds, length, width, _) in enumerate(devices):
        lines.append(f"Vd{index} d{index} 0 {sign * vds:g}")
        lines.append(f"X{index} d{index} gate 0 0 {model} w={width:g} l={length:g} nf={FINGERS}")
    vectors = [f"@m.x{index}.m{model}[{quantity}]" for index in range(len(devices)) for quantity in QUANTITIES]
    lines += [".control",
              *(f"save {vector}" for vector in vectors),
              f"dc Vgate 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"wrdata sweep.txt {' '.join(vectors)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def simulate(job, folder, library, devices):
    """Run one deck in the worker's folder and return |Vgs| and each device's curves."""
    flavour, corner, temp = job
    label = f"{flavour} {corner} {temp} C"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(flavour, corner, temp, library, devices))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{label}: ngspice ran past {TIMEOUT} s in {folder}") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    output = folder / "sweep.txt"
    if done.returncode != 0 or not output.is_file():
        raise SweepError(f"{label}: ngspice failed with exit {done.returncode}, see {folder / 'ngspice.log'}")

    # split the columns, scale first
    rows = [line.split() for line in output.read_text().splitlines()[1:] if line.strip()]
    expected = 1 + len(QUANTITIES) * len(devices)
    if len(rows) < 2 or any(len(row) != expected for row in rows):
        raise SweepError(f"{label}: {output} does not hold {expected} columns")
    try:
        columns = [[abs(float(value)) for value in column] for column in zip(*rows)]
    except ValueError:
        raise SweepError(f"{label}: {output} holds a value that is not a number") from None
    count = len(QUANTITIES)
    return columns[0], [columns[1 + index * count:1 + (index + 1) * count] for index in range(len(devices))]


def tabulate(vgs, curve, width, label, step=GMID_STEP):
    """Resample one device's curve onto a gm/ID grid, on the stretch where gm/ID falls with |Vgs|."""
    drain, gm, gds, vdsat, cgg = curve
    if min(drain) <= 0:
        raise SweepError(f"{label}: a drain current of 0 A in the sweep")
    gmid = [g / i for g, i in zip(gm, drain)]

    # find the falling stretch, from the top of the sweep back to where the curve flattens
    start = len(gmid) - 1
    while start > 0 and gmid[start - 1] > gmid[start]:
        if math.log(drain[start] / drain[start - 1]) > SENSITIVITY * (gmid[start - 1] - gmid[start]):
            break
        start -= 1
    top, bottom = gmid[start], gmid[-1]

    # walk the grid down from its top while the sweep index rises
    first = max(GMID_LEAST, math.ceil(bottom / step - 1e-9) * step)
    count = math.floor(top / step + 1e-9) - round(first / step)
    rows = []
    index = start
    for number in range(count, -1, -1):
        key = first + number * step
        while gmid[index + 1] > key:
            index += 1
        share = (gmid[index] - key) / (gmid[index] - gmid[index + 1])

        def at(values, logarithmic=False):
            low, high = values[index], values[index + 1]
            if logarithmic:
                return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            return low + share * (high - low)

        rows.append({"gm_id": key, "id_w": at(drain, True) / width,
                     "gds_id": at([d / i for d, i in zip(gds, drain)], True),
                     "vgs": at(vgs), "vdsat": at(vdsat), "cgg_w": at(cgg) / width})
    if not rows:
        raise SweepError(f"{label}: gm/ID runs from {bottom:.2f} to {top:.2f} /V, which holds no grid value")
    rows.reverse()
    return rows


def number(value):
    """Four significant digits in the shorter of the plain and exponent forms."""
    mantissa, exponent = f"{value:.3e}".split("e")
    return min(f"{value:.4g}", f"{mantissa}e{int(exponent)}", key=len)


def sweep_run(job, folder, library):
    flavour, corner, temp = job
    devices = table_devices(flavour)
    vgs, curves = simulate(job, folder, library, devices)
    lines = []
    for (vds, length, width, _), curve in zip(devices, curves):
        for row in tabulate(vgs, curve, width, f"{flavour} {corner} {temp} C, vds {vds:g} V, l {length:g} um"):
            lines.append((temp, vds, length, row["gm_id"],
                          f"{temp},{vds:g},{length:g},{row['gm_id']:g},{number(row['id_w'])},"
                          f"{number(row['gds_id'])},{row['vgs']:.4f},{row['vdsat']:.4f},{number(row['cgg_w'])}"))
    return lines


def check_run(job, folder, library, tables):
    """Interpolation errors of the tables against devices that are not in them."""
    flavour, corner, temp = job
    devices = check_devices(flavour)
    vgs, curves = simulate(job, folder, library, devices)
    errors = []
    for (vds, length, width, kind), curve in zip(devices, curves):
        label = f"{flavour} {corner} {temp} C, vds {vds:g} V, l {length:g} um, w {width:g} um"
        for row in tabulate(vgs, curve, width, label, step=CHECK_STEP):
            if not CHECK_GMID[0] <= row["gm_id"] <= CHECK_GMID[1]:
                continue
            try:
                point = tables.lookup(flavour, length, 1e-6, row["gm_id"], corner=corner, temp=temp, vds=vds)
            except RangeError:
                continue
            region = "short" if length < 0.5 else "long"
            errors.append(((flavour, kind, region),
                           100 * (row["id_w"] * point.w / point.current - 1),
                           1000 * (point.vgs - row["vgs"]),
                           100 * (point.cgg / point.w / row["cgg_w"] - 1),
                           100 * (point.gds / point.current / row["gds_id"] - 1)))
    return errors


def worker(jobs, folder, work, results, failures, lock):
    while not failures:
        try:
            job = jobs.get_nowait()
        except queue.Empty:
            return
        started = time.monotonic()
        try:
            result = work(job, folder)
        except SweepError as error:
            failures.append(str(error))
            return
        except Exception as error:
            failures.append(f"{job[0]} {job[1]} {job[2]} C: {type(error).__name__}: {error}")
            return
        with lock:
            results[job] = result
            print(f"{len(results):3d} done: {job[0]} {job[1]} {job[2]} C in {time.monotonic() - started:.0f} s",
                  flush=True)


def run_all(plan, jobs_at_once, work_folder, work):
    """Run every job on a fixed folder per worker; stop at the first failure."""
    jobs = queue.Queue()
    for job in plan:
        jobs.put(job)
    results, failures, lock = {}, [], threading.Lock()
    threads = [threading.Thread(target=worker, args=(jobs, work_folder / f"worker{number}", work,
                                                     results, failures, lock))
               for number in range(jobs_at_once)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures or len(results) != len(plan):
        for failure in failures:
            print(f"gmid sweep: {failure}", file=sys.stderr)
        return None
    return results


def write_tables(results, flavours, folder, library):
    """Write every table beside a scratch name first, then move them all into place."""
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for flavour in flavours:
        for corner in CORNERS:
            lines = sorted(line for temp in TEMPS for line in results[(flavour, corner, temp)])
            header = [GENERATED,
                      f"# kit = {KIT}",
                      f"# flavour = {flavour}",
                      f"# corner = {corner}",
                      f"# w_um = {WIDTH:g}",
                      f"# nf = {FINGERS}",
                      "# vsb = 0",
                      f"# models = {library}",
                      "# units: temp C, vds V, l um, gm_id 1/V, id_w A/um, gds_id 1/V, vgs V, vdsat V, cgg_w F/um",
                      "# vgs and vdsat are magnitudes (vsg for pfet)",
                      ",".join(COLUMNS)]
            path = folder / table_name(flavour, corner)
            scratch = path.with_name(path.name + ".new")
            scratch.write_text("\n".join(header + [line[-1] for line in lines]) + "\n")
            written.append((scratch, path))
    for scratch, path in written:
        os.replace(scratch, path)
    return [path for _, path in written]


def report(results):
    """Median and worst interpolation errors for each flavour and kind of device."""
    groups = {}
    for errors in results.values():
        for key, *values in errors:
            groups.setdefault(key, []).append(values)
    print(f"interpolation errors at gm/ID {CHECK_GMID[0]:g} to {CHECK_GMID[1]:g} in steps of {CHECK_STEP:g}, "
          "every corner and temperature, as median / worst")
    print(f"{'flavour':14} {'device':8} {'l':6} {'points':>6} {'w in 2 %':>8} {'w %':>12} {'vgs mV':>12} "
          f"{'cgg %':>12} {'gds %':>12}")
    for (flavour, kind, region), values in sorted(groups.items()):
        within = sum(abs(value[0]) <= 2 for value in values) / len(values)
        figures = []
        for column in range(4):
            spread = sorted((value[column] for value in values), key=abs)
            figures.append(f"{abs(spread[len(spread) // 2]):5.1f} /{spread[-1]:6.1f}")
        print(f"{flavour:14} {kind:8} {region:6} {len(values):6d} {100 * within:7.0f}% {' '.join(figures)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep single devices in ngspice and write the "
                                     "gm/ID tables, or check the tables against devices that are not in them.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--work", type=Path, default=HERE.parents[1] / "build" / "gmid",
                        help="folder that holds one run folder per worker")
    parser.add_argument("--out", type=Path, default=HERE, help="folder of the tables")
    parser.add_argument("--check", action="store_true",
                        help="compare the tables in --out with direct sweeps between their points, write nothing")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # plan the runs
    root = kit.check_kit(KIT)
    library = model_library(root)
    flavours = list(kit.FLAVOURS)
    plan = [(flavour, corner, temp) for flavour in flavours for corner in CORNERS for temp in TEMPS]
    if len(plan) > RUN_LIMIT:
        sys.exit(f"gmid sweep: {len(plan)} runs planned, above the limit of {RUN_LIMIT}")
    started = time.monotonic()
    print(f"gmid sweep: {len(plan)} runs, {options.jobs} at once, models from {library}", flush=True)

    # compare the tables with devices between their points
    if options.check:
        tables = load(options.out)
        results = run_all(plan, options.jobs, options.work, lambda job, folder: check_run(job, folder, library, tables))
        if results is None:
            sys.exit("gmid sweep: check stopped")
        report(results)
        print(f"gmid sweep: check done in {time.monotonic() - started:.0f} s", flush=True)
        return 0

    # sweep, and write the tables only after every run passed
    results = run_all(plan, options.jobs, options.work, lambda job, folder: sweep_run(job, folder, library))
    if results is None:
        sys.exit("gmid sweep: stopped, no table written")
    paths = write_tables(results, flavours, options.out, library.relative_to(root.parent))
    size = sum(path.stat().st_size for path in paths)
    print(f"gmid sweep: wrote {len(paths)} tables, {size / 1024:.0f} kB, "
          f"in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
