# Sizing and floorplan tables of the cells
import argparse
import sys
from pathlib import Path

from .. import magic
from . import CELLS

WELLS = {"dnw": "deep n-well islands", "sub": "NMOS on VSSA", "well": "n-well islands", "vdda": "PMOS on VDDA"}


def table(titles, widths, rows):
    line = " ".join("=" * width for width in widths)
    lines = [line, " ".join(title.ljust(width) for title, width in zip(titles, widths)).rstrip(), line]
    lines += [" ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip() for values in rows]
    return "\n".join(lines + [line])


def sizing(cell):
    rows = []
    for key, drain, flavour, w, l, fingers, current, gm_id in cell.sizing_table():
        rows.append((key, drain, flavour, f"{w:g}", f"{l:g}", str(fingers), f"{current * 1e6:.3f}", f"{gm_id:.1f}"))
    return table(("Part", "Drain", "Flavour", "W, um", "L, um", "Fingers", "I, uA", "gm/ID"),
                 (10, 10, 15, 7, 7, 8, 9, 6), rows)


def floorplan(cell, root):
    """The rows of a placed cell, bottom to top, from the device cells of its last build."""
    folder = Path(root) / "mag" / cell.name
    placer = cell.placer()
    mags = {name: magic.read_mag(folder / f"{name}.mag") for name in placer.reads()}
    layout = placer.plan(mags)
    rows = []
    for index, row in enumerate(layout.rows, start=1):
        wells = ", ".join(WELLS[kind] for kind in sorted(row.kinds))
        groups = []
        for segment in row.segments:
            label = f"{segment.name} ({segment.net})" if segment.kind in ("dnw", "well") else segment.name
            if label not in groups:
                groups.append(label)
        height = row.content_y[1] - row.content_y[0]
        rows.append((str(index), wells, f"{height:.2f}", f"{row.width:.1f}", ", ".join(groups)))
    return table(("Row", "Wells", "Height", "Width", "Parts"), (4, 22, 7, 6, 60), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbalay.cells")
    parser.add_argument("--floorplan", action="store_true", help="print the rows of each drawn cell instead")
    parser.add_argument("--root", default="build")
    args = parser.parse_args(argv)
    for cell in CELLS:
        if args.floorplan and not getattr(cell, "drawn", True):
            continue
        print(f"{cell.name}")
        print()
        print(floorplan(cell, args.root) if args.floorplan else sizing(cell))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
