# Guard-ring cases for the closure check
import json
import sys
from pathlib import Path

import klayout.db as db

TAP, LI1, MET1, MET2 = (65, 44), (67, 20), (68, 20), (69, 20)
NSDM, PSDM, LICON, MCON = (93, 44), (94, 20), (66, 44), (67, 44)
LAYERS = {"tap": TAP, "li1": LI1, "met1": MET1}
WIDTH = 1.0
SPACE = 0.5
GAP = 0.001

# cut in the right-hand side of pocket1's ring of a built mbalay_pockets_n2, after flattening
POCKET_CELL = "mbalay_pockets_n2"
POCKET_CUT = {"inside": 0.04, "outside": 0.05, "height": 1.0}

# Every ring is drawn in its own cell and placed at this offset, so the check must flatten.
OFFSET = (2.0, 3.0)


def frame(around, gap=False):
    x1, y1, x2, y2 = around
    inner = (x1 - SPACE, y1 - SPACE, x2 + SPACE, y2 + SPACE)
    outer = (inner[0] - WIDTH, inner[1] - WIDTH, inner[2] + WIDTH, inner[3] + WIDTH)
    sides = [(outer[0], outer[1], outer[2], inner[1]),
             (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3])]

    # split the right side by one database unit
    if gap:
        middle = round((inner[1] + inner[3]) / 2, 3)
        sides += [(inner[2], inner[1], outer[2], middle),
                  (inner[2], middle + GAP, outer[2], inner[3])]
    else:
        sides.append((inner[2], inner[1], outer[2], inner[3]))
    return sides


def shifted(box):
    return [box[0] + OFFSET[0], box[1] + OFFSET[1], box[2] + OFFSET[0], box[3] + OFFSET[1]]


def band(around):
    x1, y1, x2, y2 = around
    return (x1 - SPACE - WIDTH, y1 - SPACE - WIDTH, x2 + SPACE + WIDTH, y2 + SPACE + WIDTH)


def write_case(folder, name, rings):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"mbalay_case_{name}")
    entries = []
    for ring in rings:
        cell = layout.create_cell(f"ring_{ring['name']}")
        for layer, pair in ring["draw"].items():
            shapes = cell.shapes(layout.layer(*pair))
            for side in frame(ring["around"], gap=layer in ring.get("gaps", ())):
                shapes.insert(db.DBox(*side))

        # implant over the whole ring
        implant = db.DPolygon(db.DBox(*band(ring["around"])))
        implant.insert_hole(db.DBox(*ring["around"]))
        cell.shapes(layout.layer(*ring["implant"])).insert(implant)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*OFFSET))))

        # add device tap and local interconnect inside the guarded region
        x1, y1, x2, y2 = shifted(ring["guard"])
        top.shapes(layout.layer(*TAP)).insert(db.DBox(x1 + 1, y1 + 1, x1 + 2, y1 + 2))
        li1 = top.shapes(layout.layer(*LI1))
        loop = db.DPolygon(db.DBox(x1 + 3, y1 + 3, x1 + 6, y1 + 6))
        loop.insert_hole(db.DBox(x1 + 4, y1 + 4, x1 + 5, y1 + 5))
        li1.insert(loop)
        li1.insert(db.DBox(x1 + 1, y2 - 2, x2 - 1, y2 - 1))

        entries.append({"name": ring["name"], "net": "VSSA", "kind": "ptap",
                        "layers": {layer: list(pair) for layer, pair in LAYERS.items()},
                        "guard": shifted(ring["guard"]), "width": SPACE + WIDTH})

    # leave out timestamps so the files do not change between runs
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(folder / f"{name}.gds"), options)
    sidecar = {"cell": top.name, "rings": entries}
    (folder / f"{name}.rings.json").write_text(json.dumps(sidecar, indent=1) + "\n")
    print(f"wrote {name}.gds and {name}.rings.json")
    return sidecar


def ring(name, guard, around=None, gaps=(), draw=LAYERS, implant=PSDM):
    return {"name": name, "guard": guard, "around": around or guard, "gaps": gaps, "draw": draw, "implant": implant}


def write_pocket_cut(folder, build):
    """A built pocket cell with 1 um cut out of one side of pocket1's ring, on every ring layer."""
    gds, sidecar = build / "gds" / f"{POCKET_CELL}.gds", build / "spice" / f"{POCKET_CELL}.rings.json"
    for path in (gds, sidecar):
        if not path.is_file():
            raise SystemExit(f"error: {path} is not built; run make first")
    data = json.loads(sidecar.read_text())
    pocket = next(entry for entry in data["rings"] if entry["name"] == "pocket1")
    x1, y1, x2, y2 = pocket["guard"]
    middle = (y1 + y2) / 2
    cut = (x2 - POCKET_CUT["inside"], middle - POCKET_CUT["height"] / 2,
           x2 + pocket["width"] + POCKET_CUT["outside"], middle + POCKET_CUT["height"] / 2)

    # flatten, then cut tap, li1, met1 and their contacts
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    hole = db.Region(db.DBox(*cut).to_itype(layout.dbu))
    for pair in (TAP, LI1, MET1, LICON, MCON):
        index = layout.find_layer(*pair)
        if index is None:
            raise SystemExit(f"error: {gds} has no layer {pair[0]}/{pair[1]}")
        kept = db.Region(top.shapes(index)) - hole
        top.shapes(index).clear()
        top.shapes(index).insert(kept)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(folder / "pocket_cut.gds"), options)
    (folder / "pocket_cut.rings.json").write_text(sidecar.read_text())
    print(f"wrote pocket_cut.gds, {POCKET_CELL} with pocket1 cut at {cut}")


def main(folder, build=None):
    folder.mkdir(parents=True, exist_ok=True)
    if build is not None:
        write_pocket_cut(folder, build)
        return
    left = (0.0, 0.0, 10.0, 10.0)
    right = (40.0, 0.0, 50.0, 10.0)
    around = (-10.0, -10.0, 20.0, 20.0)

    # rings that are drawn and judged
    closed = write_case(folder, "closed", [ring("outer", left)])
    write_case(folder, "gap_met1", [ring("outer", left, gaps=("met1",))])
    write_case(folder, "wrong_layer", [ring("outer", left, draw={"tap": TAP, "li1": LI1, "met2": MET2})])
    write_case(folder, "misplaced", [ring("outer", left, around=(14.0, 0.0, 24.0, 10.0))])
    write_case(folder, "overlapping", [ring("outer", left, around=(5.0, 0.0, 15.0, 10.0))])
    write_case(folder, "open_then_closed", [ring("left", left, gaps=("met1",)), ring("right", right)])
    write_case(folder, "closed_then_open", [ring("left", left), ring("right", right, gaps=("met1",))])
    write_case(folder, "nested_open_inner", [ring("inner", left, gaps=("tap", "li1", "met1")), ring("outer", around)])
    write_case(folder, "nested_closed", [ring("inner", left), ring("outer", around)])
    write_case(folder, "wrong_implant", [ring("outer", left, implant=NSDM)])

    # files that cannot be checked
    gds = (folder / "closed.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(gds[:len(gds) // 2])
    (folder / "garbled.rings.json").write_text("cell mbalay_case_closed, ring outer around 2 3 12 13\n")
    broken = json.loads(json.dumps(closed))
    del broken["rings"][0]["guard"]
    (folder / "no_guard.rings.json").write_text(json.dumps(broken, indent=1) + "\n")
    (folder / "other_cell.rings.json").write_text(json.dumps(dict(closed, cell="mbalay_case_other"), indent=1) + "\n")
    (folder / "no_rings.rings.json").write_text(json.dumps(dict(closed, rings=[]), indent=1) + "\n")
    print("wrote truncated.gds and the broken sidecars")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4) or (len(sys.argv) == 4 and sys.argv[2] != "--pocket-from"):
        sys.exit("usage: make_ring_cases.py FOLDER [--pocket-from BUILD]")
    main(Path(sys.argv[1]), Path(sys.argv[3]) if len(sys.argv) == 4 else None)
