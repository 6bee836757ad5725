# Guard rings and deep n-well pockets
from .. import kit

# Ring rules in um
TAP = 0.41
CONTACT = 0.17
LI = 0.33
METAL = 0.29

GDS_LAYERS = {"tap": [65, 44], "li1": [67, 20], "met1": [68, 20]}
DIFFUSIONS = {"ptap": ("psubdiff", "psubdiffcont"), "ntap": ("nsubdiff", "nsubdiffcont")}


def sides(box, width):
    """Four rectangles that make a closed ring of the given width just outside box."""
    x1, y1, x2, y2 = box
    return [(x1 - width, y1 - width, x2 + width, y1), (x2, y1, x2 + width, y2),
            (x1 - width, y2, x2 + width, y2 + width), (x1 - width, y1, x1, y2)]


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def tap_ring(script, box, kind, net, name):
    """A contacted tap ring just outside box, on tap, li and met1.

    kind is "ptap" (substrate or a p-well pocket) or "ntap" (in an n-well). Returns the
    ring's sidecar entry and the centre line of its met1, where vias may land."""
    diffusion, contact = DIFFUSIONS[kind]
    inset = (TAP - CONTACT) / 2
    layers = [(diffusion, TAP, 0.0), (contact, CONTACT, inset), ("locali", LI, inset - (LI - CONTACT) / 2),
              ("mcon", CONTACT, inset), ("metal1", METAL, inset - (METAL - CONTACT) / 2)]
    for layer, width, offset in layers:
        for rect in sides(grow(box, offset), width):
            script.paint(layer, rect)
    entry = {"name": name, "net": net, "kind": kind, "layers": dict(GDS_LAYERS),
             "guard": [kit.snap(value) for value in box], "width": TAP}
    return entry, grow(box, TAP / 2)
