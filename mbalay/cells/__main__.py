# Sizing tables of the cells
import sys

from . import CELLS


def main():
    for cell in CELLS:
        print(f"{cell.name}")
        print()
        widths = (10, 10, 15, 7, 7, 8, 9, 6)
        line = " ".join("=" * width for width in widths)
        print(line)
        print(" ".join(title.ljust(width) for title, width in
                       zip(("Part", "Drain", "Flavour", "W, um", "L, um", "Fingers", "I, uA", "gm/ID"), widths)).rstrip())
        print(line)
        for key, drain, flavour, w, l, fingers, current, gm_id in cell.sizing_table():
            values = (key, drain, flavour, f"{w:g}", f"{l:g}", str(fingers), f"{current * 1e6:.3f}", f"{gm_id:.1f}")
            print(" ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip())
        print(line)
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
