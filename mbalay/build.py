# Layout and netlist build
import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kit, magic
from .cells import CELLS
from .primitives import INSTANCES


def draw(cell, work):
    """Draw the cell's children, its device cells, then the cell itself, all in one run folder."""
    for child in cell.children():
        draw(child, work)

    # device pass
    if cell.devices():
        devices = magic.Script()
        devices.add(magic.DEVICE_PROC)
        for name, gencell, params in cell.devices():
            pairs = " ".join(f"{key} {value}" for key, value in params.items())
            devices.add(f"mbalay_device {name} {gencell} {{{pairs}}}")
        magic.run(devices, work, cell.kit, f"{cell.name}_devices")

    # assembly pass on the read-back geometry
    mags = {name: magic.read_mag(work / f"{name}.mag") for name in cell.reads()}
    assembly = cell.assemble(mags)
    assembly.add(f"save {cell.name}")
    magic.run(assembly, work, cell.kit, cell.name)
    return magic.read_mag(work / f"{cell.name}.mag")


def build(cell, root="build"):
    """Build one cell; its outputs land in build/ only when every step passed."""
    root = Path(root)
    cell.check()
    netlist = cell.netlist()
    if not getattr(cell, "drawn", True):
        # a cell whose layout is not drawn yet publishes its netlist and headroom include only
        remove(cell, root)
        publish_netlist(cell, root, netlist)
        return cell.name
    work = root / "run" / cell.name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    draw(cell, work)
    script = magic.Script()
    script.add(f"load {cell.name}", f"gds write {cell.name}.gds")
    magic.run(script, work, cell.kit, f"{cell.name}_gds")
    rings = cell.rings()

    # publish
    for folder in ("gds", "spice", f"mag/{cell.name}"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for path in work.glob("*.mag"):
        shutil.copy(path, root / "mag" / cell.name / path.name)
    shutil.copy(work / f"{cell.name}.gds", root / "gds" / f"{cell.name}.gds")
    publish_netlist(cell, root, netlist)
    if rings:
        sidecar = {"cell": cell.name, "rings": rings}
        (root / "spice" / f"{cell.name}.rings.json").write_text(json.dumps(sidecar, indent=1) + "\n")
    return cell.name


def publish_netlist(cell, root, netlist):
    (root / "spice").mkdir(parents=True, exist_ok=True)
    (root / "spice" / f"{cell.name}.spice").write_text(netlist)
    if hasattr(cell, "headroom_include"):
        (root / "spice" / f"{cell.name}.headroom.inc").write_text(cell.headroom_include())


def remove(cell, root="build"):
    root = Path(root)
    for path in (root / "gds" / f"{cell.name}.gds", root / "spice" / f"{cell.name}.spice",
                 root / "spice" / f"{cell.name}.headroom.inc",
                 root / "spice" / f"{cell.name}.rings.json"):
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
    known = INSTANCES + CELLS
    cells = [cell for cell in known if not args.cells or cell.name in args.cells]
    unknown = set(args.cells) - {cell.name for cell in known}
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
