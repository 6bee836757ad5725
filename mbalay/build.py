# Layout and netlist build
import argparse
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kit, magic
from .primitives import INSTANCES


def build(cell, root="build"):
    """Device pass, read-back, assembly pass; outputs land in build/ only when every step passed."""
    root = Path(root)
    cell.check()
    work = root / "run" / cell.name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # device pass
    devices = magic.Script()
    devices.add(magic.DEVICE_PROC)
    for name, gencell, params in cell.devices():
        pairs = " ".join(f"{key} {value}" for key, value in params.items())
        devices.add(f"mbalay_device {name} {gencell} {{{pairs}}}")
    magic.run(devices, work, cell.kit, f"{cell.name}_devices")
    mags = {name: magic.read_mag(work / f"{name}.mag") for name, _, _ in cell.devices()}

    # assembly pass
    assembly = cell.assemble(mags)
    assembly.add(f"save {cell.name}", f"gds write {cell.name}.gds")
    magic.run(assembly, work, cell.kit, cell.name)
    magic.read_mag(work / f"{cell.name}.mag")
    netlist = cell.netlist()

    # publish
    for folder in ("gds", "spice", f"mag/{cell.name}"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for name in [cell.name] + list(mags):
        shutil.copy(work / f"{name}.mag", root / "mag" / cell.name / f"{name}.mag")
    shutil.copy(work / f"{cell.name}.gds", root / "gds" / f"{cell.name}.gds")
    (root / "spice" / f"{cell.name}.spice").write_text(netlist)
    return cell.name


def remove(cell, root="build"):
    root = Path(root)
    for path in (root / "gds" / f"{cell.name}.gds", root / "spice" / f"{cell.name}.spice"):
        path.unlink(missing_ok=True)
    shutil.rmtree(root / "mag" / cell.name, ignore_errors=True)


def _job(cell, root):
    start = time.monotonic()
    try:
        build(cell, root)
    except (kit.ParameterError, magic.MagicError) as error:
        remove(cell, root)
        return cell.name, str(error), time.monotonic() - start
    return cell.name, None, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mbalay-build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--root", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    cells = [cell for cell in INSTANCES if not args.cells or cell.name in args.cells]
    unknown = set(args.cells) - {cell.name for cell in INSTANCES}
    if unknown:
        print(f"error: no such cell: {', '.join(sorted(unknown))}")
        return 2

    # check every cell before any Magic run
    failed = 0
    for cell in cells:
        try:
            cell.check()
        except kit.ParameterError as error:
            print(f"error: {cell.name}: {error}")
            failed += 1
    if failed:
        return 1

    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name, error, seconds in pool.map(_job, cells, [args.root] * len(cells)):
            if error:
                print(f"error: {error}")
                failed += 1
            else:
                print(f"built {name} in {seconds:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
