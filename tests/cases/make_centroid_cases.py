# Centroid cases for the common-centroid check
import sys
from pathlib import Path

import klayout.db as db

DIFF, POLY, LICON, LI1, MCON, MET1 = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)
MET1_LABEL = (68, 5)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
MET3_LABEL, MET4_LABEL = (70, 5), (71, 5)

# Coordinates are in nm. Fingers sit 2000 apart, each a 1000 wide diffusion with a 200 long gate at 400.
PITCH = 2000
ROW = "DABBAD"
DRAINS = {"A": "OUT1", "B": "OUT2"}
LINES = {"IN": 5000, "B": 6000, "S": -3000, "OUT1": -4000, "OUT2": -5000}

# Capacitor units are 10000 square at a 12000 pitch, in columns of two, with a dummy column on each side.
CAP = 10000
CAP_PITCH = 12000
BUSES = {"C1": 26000, "C2": -5600}

# Every case is drawn in a child cell placed at this offset, so the check must flatten.
OFFSET = (3000, 7000)


def paint(cell, layout, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.Box(x1, y1, x2, y2))


def label(cell, layout, pair, text, x, y):
    cell.shapes(layout.layer(*pair)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def save(layout, folder, name):
    # leave out timestamps so the files do not change between runs
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(folder / f"{name}.gds"), options)
    print(f"wrote {name}.gds")


def placed(name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"mbalay_case_{name}")
    child = layout.create_cell(f"{name}_body")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(*OFFSET))))
    return layout, child


def contact(cell, layout, x1, x2, net):
    """One mcon where an li1 stub crosses the met1 line of a net."""
    paint(cell, layout, MCON, x1 + 20, LINES[net] + 20, x2 - 20, LINES[net] + 180)


def write_row(folder, name, shifts=None, wide=(), ports=LINES, extra=(), one_sided=()):
    """Fingers D A B B A D with their gates on IN, sources on S and drains on OUT1 and OUT2.

    shifts moves the poly of a slot by some nm, wide doubles the diffusion width of a slot about
    the row's middle, and in a one-sided slot the poly covers the drain side of the diffusion."""
    shifts = shifts or {}
    layout, cell = placed(name)
    for slot, device in enumerate(ROW):
        x = slot * PITCH
        g = x + shifts.get(slot, 0)
        bottom, top = (-1000, 3000) if slot in wide else (0, 2000)
        paint(cell, layout, DIFF, x, bottom, x + 1000, top)
        paint(cell, layout, POLY, g + 400, -1300, g + (1100 if slot in one_sided else 600), 3600)
        paint(cell, layout, LICON, g + 420, 3300, g + 580, 3500)
        gate = "B" if device == "D" else "IN"
        paint(cell, layout, LI1, g + 400, 3300, g + 600, LINES[gate] + 200)
        contact(cell, layout, g + 400, g + 600, gate)
        for left in (x + 100,) if slot in one_sided else (x + 100, x + 700):
            paint(cell, layout, LICON, left + 20, 920, left + 180, 1080)

        # a dummy ties both diffusions to its gate in li1
        if device == "D":
            paint(cell, layout, LI1, x + 100, 900, x + 900, 1100)
            paint(cell, layout, LI1, g + 400, 900, g + 600, 3300)
            continue
        for left, net in ((x + 100, "S"), (x + 700, DRAINS[device])):
            paint(cell, layout, LI1, left, LINES[net], left + 200, 1100)
            contact(cell, layout, left, left + 200, net)

    # met1 lines with their port labels at the left
    for net, y in LINES.items():
        paint(cell, layout, MET1, -1000, y, len(ROW) * PITCH, y + 200)
        if net in ports:
            label(cell, layout, MET1_LABEL, net, -900, y + 100)
    for box in extra:
        paint(cell, layout, MET1, *box)
    save(layout, folder, name)
    return layout


def write_mim(folder, name, order="ABBA", dummy_shift=0, ports=BUSES):
    """Columns of two capacitor units on one met3 sheet (BOT), a BOT dummy column at each side."""
    layout, cell = placed(name)
    unit = layout.create_cell(f"{name}_unit")
    paint(unit, layout, CAPM, 0, 0, CAP, CAP)
    paint(unit, layout, VIA3, 4000, 4000, 6000, 6000)
    columns = len(order)
    for column, device in enumerate(order):
        x = column * CAP_PITCH
        for row in range(2):
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(x, row * CAP_PITCH))))

        # met4 column up to the bus of C1 or down to the bus of C2
        bus = BUSES["C1" if device == "A" else "C2"]
        low, high = (0, bus + 1600) if device == "A" else (bus, CAP_PITCH + CAP)
        paint(cell, layout, MET4, x + 3000, low, x + 7000, high)

    # dummies with the top plate tied down to met3 outside the capm
    right = (columns - 1) * CAP_PITCH + CAP
    for x, tie in ((-4000, -1800), (right + 2000 + dummy_shift, right + 800 + dummy_shift)):
        paint(cell, layout, CAPM, x, 0, x + 2000, CAP_PITCH + CAP)
        paint(cell, layout, VIA3, x + 500, 10000, x + 1500, 11000)
        paint(cell, layout, VIA3, tie, 10000, tie + 1000, 11000)
        paint(cell, layout, MET4, min(x + 500, tie) - 200, 9800, max(x + 1500, tie + 1000) + 200, 11200)

    paint(cell, layout, MET3, -6000, -2000, right + 6000, CAP_PITCH + CAP + 2000)
    label(cell, layout, MET3_LABEL, "BOT", -5500, 11000)
    for net, y in BUSES.items():
        paint(cell, layout, MET4, -6000, y, right - 2000, y + 1600)
        if net in ports:
            label(cell, layout, MET4_LABEL, net, -5500, y + 800)
    save(layout, folder, name)


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)

    # rows that are judged
    write_row(folder, "centred")
    for shift in (9, 10, 11):
        write_row(folder, f"shift_{shift}", shifts={1: shift})
    write_row(folder, "worst_a", shifts={1: 20, 2: 14})
    write_row(folder, "worst_b", shifts={1: 14, 2: 20})
    write_row(folder, "weighted", wide={1})

    # rows that cannot be judged
    write_row(folder, "unlabelled", ports=[net for net in LINES if net != "OUT2"])
    write_row(folder, "shorted", extra=[(-600, LINES["OUT2"], -400, LINES["OUT1"] + 200)])
    write_row(folder, "one_sided", one_sided={3})

    # capacitor arrays
    write_mim(folder, "mim_centred")
    write_mim(folder, "mim_swapped", order="AABB")
    write_mim(folder, "mim_dummy_moved", dummy_shift=20)
    write_mim(folder, "mim_unlabelled", ports=["C1"])

    # files that cannot be read
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mbalay_case_empty")
    paint(cell, layout, MET1, 0, 0, 1000, 200)
    save(layout, folder, "empty")
    layout.create_cell("mbalay_case_other")
    save(layout, folder, "two_tops")
    data = (folder / "centred.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(data[:len(data) // 2])
    (folder / "garbled.gds").write_text("mbalay_case_centred: fingers D A B B A D\n")
    print("wrote truncated.gds and garbled.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_centroid_cases.py FOLDER")
    main(Path(sys.argv[1]))
