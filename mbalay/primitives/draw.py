# Shared drawing rules and helpers for rows of fingers
from .. import kit
from ..magic import MagicError, merge

# Layout rules in um
TRACK = 0.34
TRACK_SPACE = 0.30
METAL_SPACE = 0.14
VIA = 0.26
VIA_OVER = 0.06
STRIP = 0.26
SLOT_GAP = 0.60
TAP = 0.41
TAP_CONTACT = 0.17
TAP_GAP = 0.40
WELL_OVER = 0.40


def shift(rect, x):
    return (rect[0] + x, rect[1], rect[2] + x, rect[3])


def lift(rect, y):
    return (rect[0], rect[1] + y, rect[2], rect[3] + y)


def via(script, x, y):
    script.paint("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


def riser(script, x, start, y):
    """A met1 strip from a terminal to a met2 track, with one via1."""
    end = y - VIA / 2 - VIA_OVER if y < start else y + VIA / 2 + VIA_OVER
    script.paint("metal1", (x - STRIP / 2, start, x + STRIP / 2, end))
    via(script, x, y)


def join(script, x, ys):
    """A met1 column at x with a via1 onto each met2 track at the heights ys."""
    script.paint("metal1", (x - STRIP / 2, min(ys) - VIA / 2 - VIA_OVER, x + STRIP / 2, max(ys) + VIA / 2 + VIA_OVER))
    for y in ys:
        via(script, x, y)


def finger_device(cell, flavour, w, l):
    """A single-finger device cell from the kit's generator: name, generator and parameters."""
    return (cell, kit.model(flavour), {"w": w, "l": l, "nf": 1, "guard": 0, "topc": 1, "botc": 0})


def tap(script, polarity, rect, track=None):
    """Tap diffusion with a contacted li stripe; a column with a track also gets met1 up to it."""
    x1, y1, x2, y2 = rect
    kind, contact = ("psubdiff", "psubdiffcont") if polarity == "n" else ("nsubdiff", "nsubdiffcont")
    script.paint(kind, rect)
    if track is None:
        middle = (y1 + y2) / 2
        script.paint(contact, (x1 + 0.12, middle - TAP_CONTACT / 2, x2 - 0.12, middle + TAP_CONTACT / 2))
        script.paint("locali", (x1 + 0.04, middle - TAP_CONTACT / 2, x2 - 0.04, middle + TAP_CONTACT / 2))
        return
    middle = (x1 + x2) / 2
    script.paint(contact, (middle - TAP_CONTACT / 2, y1 + 0.12, middle + TAP_CONTACT / 2, y2 - 0.12))
    script.paint("locali", (middle - TAP_CONTACT / 2, y1 + 0.04, middle + TAP_CONTACT / 2, y2 - 0.04))
    script.paint("mcon", (middle - TAP_CONTACT / 2, y1 + 0.12, middle + TAP_CONTACT / 2, y2 - 0.12))
    script.paint("metal1", (middle - STRIP / 2, y1 + 0.06, middle + STRIP / 2, y2 - 0.06))
    riser(script, middle, y2 - 0.06, track)


def finger(mag):
    """Terminal regions of a single-finger device: gate pad on top, source left, drain right."""
    diff = mag.bbox("ndiff", "pdiff")
    regions = merge(mag.layer("metal1"))
    gates = [r for r in regions if r[1] >= diff[3]]
    sides = [r for r in regions if r[1] < diff[3]]
    if len(gates) != 1 or len(sides) != 2:
        raise MagicError(f"{mag.name}: expected one gate pad above the diffusion and two "
                         f"side strips on metal1, found {len(gates)} and {len(sides)}")
    layers = [name for name in mag.rects if name != "checkpaint" and not name.startswith("error")]
    return {"diff": diff, "gate": gates[0], "source": sides[0], "drain": sides[1], "bbox": mag.bbox(*layers)}
