# Row placer
from dataclasses import astuple

import pytest

from mbalay.cells.placer import (BREAK, CONTEXTS, MIN_LENGTH, SD, Layout, PlacementError, Placer, Unit,
                                 arrange, chain, context, finger_geometry, fold, split, stacked)
from mbalay.magic import MagicError, read_mag

PINS = ["VSSA", "IN", "OUT", "D", "G", "S"]


def finger(drain, gate, source, bulk="VSSA", w=1.0, l=1.0, flavour="nfet_01v8", group="m"):
    return Unit(group, flavour, w, l, drain, gate, source, bulk)


def mirror(counts, **sizes):
    return [finger(f"D{k}", "G", "S", **sizes) for k, count in enumerate(counts) for _ in range(count)]


def values(units):
    return sorted(astuple(unit) for unit in units)


def breaks(slots):
    return sum(not slot.shared for slot in slots[1:])


# wells

@pytest.mark.parametrize("unit, ground, supply, expected", [
    (finger("D", "G", "S", "VSSA"), "VSSA", "VDDA", ("sub", "VSSA")),
    (finger("D", "G", "VSSA", "VSSA"), "VSSA", "VDDA", ("sub", "VSSA")),
    (finger("D", "G", "S", "VDDA", flavour="pfet_01v8"), "VSSA", "VDDA", ("vdda", "VDDA")),
    (finger("D", "G", "VDDA", "VDDA", flavour="pfet_01v8_lvt"), "VSSA", "VDDA", ("vdda", "VDDA")),
    (finger("D", "G", "TAIL", "TAIL"), "VSSA", "VDDA", ("dnw", "TAIL")),
    (finger("D", "G", "TAIL", "TAIL", flavour="nfet_01v8_lvt"), "VSSA", "VDDA", ("dnw", "TAIL")),
    (finger("D", "G", "TOP", "TOP", flavour="pfet_01v8"), "VSSA", "VDDA", ("well", "TOP")),
    (finger("D", "G", "S", "GND"), "GND", "VDD", ("sub", "GND")),
    (finger("D", "G", "S", "VDD", flavour="pfet_01v8"), "GND", "VDD", ("vdda", "VDD")),
])
def test_context_picks_the_well(unit, ground, supply, expected):
    print(f"{unit.flavour} source {unit.source} bulk {unit.bulk} on {ground}/{supply}: expecting {expected}")
    assert context(unit, ground, supply) == expected


@pytest.mark.parametrize("unit, ground", [
    (finger("D", "G", "S", "VDDA"), "VSSA"),
    (finger("D", "G", "S", "VSSA", flavour="pfet_01v8"), "VSSA"),
    (finger("D", "G", "S", "B"), "VSSA"),
    (finger("D", "G", "S", "B", flavour="pfet_01v8"), "VSSA"),
    (finger("D", "G", "S", "VSSA"), "GND"),
])
def test_context_without_a_well_fails(unit, ground):
    print(f"{unit.flavour} source {unit.source} bulk {unit.bulk} on {ground}: expecting no well")
    with pytest.raises(PlacementError, match="fits no well"):
        context(unit, ground, "VDDA")


# folding of wide fingers

@pytest.mark.parametrize("w, tallest, count, each", [
    (4.00, 4.0, 1, 4.00),
    (4.02, 4.0, 2, 2.01),
    (15.04, 4.0, 4, 3.76),
    (9.25, 4.0, 5, 1.85),
    (8.00, 4.0, 2, 4.00),
    (15.04, 12.0, 2, 7.52),
    (4.01, 4.0, 1, 4.01),
    (4.62, 0.44, 11, 0.42),
    (4.51, 0.42, 1, 4.51),
])
def test_split_gives_the_fewest_equal_fingers(w, tallest, count, each):
    print(f"w = {w} um at most {tallest} um tall: expecting {count} x {each} um")
    pieces = split(finger("D", "G", "S", w=w), tallest)
    assert [piece.w for piece in pieces] == [each] * count


def test_split_keeps_nets_and_dummy():
    unit = Unit("m", "pfet_01v8", 15.04, 0.5, "D", "G", "S", "VDDA", True)
    print("splitting a 15.04 um dummy into pieces with its own nets")
    pieces = split(unit)
    assert len(pieces) == 4
    for piece in pieces:
        assert astuple(piece) == ("m", "pfet_01v8", 3.76, 0.5, "D", "G", "S", "VDDA", True)


# mirror order

def drain_runs(order):
    runs = []
    for unit in order:
        if runs and runs[-1][0] == unit.drain:
            runs[-1][1] += 1
        else:
            runs.append([unit.drain, 1])
    return runs


@pytest.mark.parametrize("counts", [(4, 4), (4, 12), (12, 4), (8, 4), (12, 4, 4, 4, 2, 2),
                                    (2, 2), (6, 2), (3, 1)])
def test_arrange_centres_every_drain(counts):
    units = mirror(counts)
    order = arrange(units)
    print(f"mirror {counts}: {' '.join(unit.drain for unit in order)}")
    assert values(order) == values(units)

    # pairs of one drain stay together
    for drain, length in drain_runs(order):
        if counts[int(drain[1:])] % 2 == 0:
            assert length % 2 == 0, f"{drain} has a run of {length}"

    # multiples of 4 are exact, the rest may lean inside the middle block
    centre = (len(order) - 1) / 2
    middle = sum(count % 4 for count in counts)
    for k, count in enumerate(counts):
        places = [index for index, unit in enumerate(order) if unit.drain == f"D{k}"]
        offset = sum(places) / count - centre
        rest = count % 4
        allowed = (middle - rest) / 2 * rest / count
        print(f"  D{k}: {count} fingers, centroid {offset:+.3f} from the centre, allowed {allowed:.3f}")
        assert abs(offset) <= allowed + 1e-9
    if middle == 0:
        assert [unit.drain for unit in order] == [unit.drain for unit in order[::-1]]


@pytest.mark.parametrize("units", [
    [finger("A", "G1", "S"), finger("B", "G2", "S"), finger("A", "G1", "S")],
    [finger("A", "G", "S1"), finger("B", "G", "S2"), finger("A", "G", "S1"), finger("B", "G", "S2")],
])
def test_arrange_keeps_other_chains(units):
    print(f"not a mirror: {[(unit.drain, unit.gate, unit.source) for unit in units]} keeps its order")
    assert arrange(units) == units


def test_arrange_keeps_every_finger():
    units = [finger("A", "G", "S", l=1.0), finger("A", "G", "S", l=2.0), finger("B", "G", "S"),
             finger("B", "G", "S")]
    print("mirror with two lengths on drain A: every finger must come back")
    assert values(arrange(units)) == values(units)


# cascode weave

def cascode():
    lower = [finger(f"X{k}", "B1", "VSSA", w=2.0) for k in (0, 1) for _ in range(4)]
    upper = [finger(f"OUT{k}", "B2", f"X{k}") for k in (0, 1) for _ in range(4)]
    return lower, upper


@pytest.mark.parametrize("flip", [False, True])
def test_stacked_puts_each_cascode_over_its_pair(flip):
    lower, upper = cascode()
    chains = [upper, lower] if flip else [lower, upper]
    print(f"cascode 4:4 with the {'upper' if flip else 'lower'} chain first")
    result = stacked(chains)
    assert len(result) == 1
    woven = result[0]
    print(f"  {' '.join(unit.drain for unit in woven)}")
    assert values(woven) == values(lower + upper)

    # each lower run is followed by as many cascodes on its drain
    runs, index = [], 0
    while index < len(woven):
        drain = woven[index].drain
        start = index
        while index < len(woven) and woven[index].drain == drain:
            index += 1
        runs.append((drain, index - start, woven[start]))
    for (drain, length, first), (_, above, next_first) in zip(runs[::2], runs[1::2]):
        assert first.source == "VSSA" and next_first.source == drain and above == length
    assert len(runs) % 2 == 0


def test_stacked_leaves_other_groups():
    lower, upper = cascode()
    other = [finger(f"OUT{k}", "B2", f"Y{k}") for k in (0, 1) for _ in range(4)]
    cases = {"one chain": [lower], "three chains": [lower, upper, upper],
             "unequal counts": [lower, upper[:-1]], "unrelated nets": [lower, other]}
    for label, chains in cases.items():
        print(f"{label}: returned unchanged")
        assert stacked(chains) is chains


# diffusion sharing

def test_two_fingers_share_source_and_drain():
    units = [finger("D", "G", "S", "B"), finger("D", "G", "S", "B")]
    slots = chain(units, dummies=False)
    print(f"2-finger device: {[(slot.left, slot.right) for slot in slots]}")
    assert [(slot.left, slot.right) for slot in slots] == [("S", "D"), ("D", "S")]
    assert [slot.shared for slot in slots] == [False, True]
    assert slots[1].x == pytest.approx(1.0 + 2 * SD - SD)


@pytest.mark.parametrize("first, second", [
    ({"w": 1.0}, {"w": 2.0}),
    ({"w": 2.0}, {"w": 1.0}),
    ({"flavour": "nfet_01v8"}, {"flavour": "nfet_01v8_lvt"}),
    ({"l": MIN_LENGTH - 0.01}, {"l": MIN_LENGTH - 0.01}),
    ({"l": MIN_LENGTH - 0.01}, {"l": MIN_LENGTH}),
    ({"l": MIN_LENGTH}, {"l": MIN_LENGTH - 0.01}),
])
def test_chain_breaks(first, second):
    units = [finger("D", "G", "S", "B", **first), finger("D", "G", "S", "B", **second)]
    slots = chain(units, dummies=False)
    print(f"{first} then {second}: expecting a break of {BREAK} um")
    assert not slots[1].shared
    assert slots[1].x == pytest.approx(units[0].l + 2 * SD + BREAK)


def test_chain_shares_at_the_least_length():
    units = [finger("D", "G", "S", "B", l=MIN_LENGTH, w=2.0), finger("D", "G", "S", "B", l=MIN_LENGTH, w=2.0)]
    print(f"two fingers at L = {MIN_LENGTH} um share their drain")
    slots = chain(units, dummies=False)
    assert slots[1].shared
    assert slots[1].x == pytest.approx(MIN_LENGTH + SD)


def test_chain_positions_follow_sharing():
    units = [finger("A", "G", "VSSA"), finger("A", "G", "VSSA"), finger("B", "G", "VSSA", w=2.0),
             finger("B", "G", "VSSA", w=2.0)]
    slots = chain(units)
    print(f"shared flags {[slot.shared for slot in slots]}, starts {[slot.x for slot in slots]}")
    assert [slot.shared for slot in slots] == [False, True, True, False, True, True]
    for previous, slot in zip(slots, slots[1:]):
        end = previous.x + previous.unit.l + 2 * SD
        assert slot.x == pytest.approx(end - SD if slot.shared else end + BREAK)


@pytest.mark.parametrize("l", [1.0, MIN_LENGTH - 0.01])
def test_chain_dummies_at_both_ends(l):
    units = [finger("D", "G", "VSSA", l=l), finger("D", "G", "VSSA", l=l)]
    slots = chain(units)
    print(f"L = {l} um: {[(slot.unit.dummy, slot.left, slot.right, slot.shared) for slot in slots]}")
    assert len(slots) == 4
    for end in (slots[0], slots[-1]):
        unit = end.unit
        assert unit.dummy and (unit.drain, unit.gate, unit.source, unit.bulk) == ("VSSA",) * 4
        assert (end.left, end.right) == ("VSSA", "VSSA")
        assert (unit.flavour, unit.w, unit.l) == ("nfet_01v8", 1.0, l)
    assert not any(slot.unit.dummy for slot in slots[1:-1])
    assert slots[1].shared == slots[-1].shared == (l >= MIN_LENGTH)

    print("dummies=False adds none")
    assert [slot.unit for slot in chain(units, dummies=False)] == units


@pytest.mark.parametrize("units, dummies, fewest", [
    ([finger("D1", "G1", "S", "S"), finger("D2", "G2", "S", "S")], False, 0),
    ([finger("IN", "IN", "VSSA"), finger("OUT", "IN", "VSSA")], True, 1),
])
def test_chain_has_the_fewest_breaks(units, dummies, fewest):
    slots = chain(units, dummies=dummies)
    print(f"{[(slot.left, slot.right) for slot in slots]}: {breaks(slots)} breaks, {fewest} possible")
    assert breaks(slots) == fewest


# folding of long chains

@pytest.mark.parametrize("count, parts, sizes", [
    (10, 1, [10]),
    (10, 2, [5, 5]),
    (10, 3, [3, 4, 3]),
    (10, 4, [3, 2, 2, 3]),
    (5, 4, [1, 1, 2, 1]),
    (5, 5, [1] * 5),
    (5, 6, [1] * 5),
])
def test_fold_in_reading_order(count, parts, sizes):
    units = list(range(count))
    pieces = fold(units, parts)
    print(f"{count} fingers in {parts} parts: {[len(piece) for piece in pieces]}")
    assert [len(piece) for piece in pieces] == sizes
    assert [unit for piece in pieces for unit in piece] == units


@pytest.mark.parametrize("order, parts", [("AABBBBAA", 2), ("AABBAABBBBAABBAA", 4), ("ABBAABBA", 4),
                                          ("AABBAAAABBAA", 5)])
def test_fold_keeps_a_palindrome_point_symmetric(order, parts):
    pieces = fold(list(order), parts)
    print(f"{order} in {parts} parts: {[''.join(piece) for piece in pieces]}")
    assert all(piece[::-1] == other for piece, other in zip(pieces, pieces[::-1]))


def test_fold_uneven_palindrome_stays_point_symmetric():
    pieces = fold(list("AABBBBAA"), 3)
    print(f"AABBBBAA in 3 parts: {[''.join(piece) for piece in pieces]}")
    assert all(piece[::-1] == other for piece, other in zip(pieces, pieces[::-1]))


# placer set-up

def test_placer_without_a_well_fails():
    units = [finger("IN", "IN", "VSSA"), finger("OUT", "IN", "S", "B")]
    print("an NMOS with bulk B and source S fits no well")
    with pytest.raises(PlacementError, match="bulk B"):
        Placer("made_up", units, ["IN", "OUT"])


def test_placer_unknown_flavour_fails():
    print("an unknown flavour must fail and name itself")
    with pytest.raises((KeyError, ValueError), match="nfet_bad"):
        Placer("made_up", [finger("D", "G", "VSSA", flavour="nfet_bad")], ["D"])


def test_placer_splits_by_well():
    units = [finger("A", "G", "VSSA", w=15.04, group="rail"),
             finger("B", "G", "T", "T", w=15.04, group="pocket"),
             finger("C", "G", "T", "T", w=15.04, flavour="pfet_01v8", group="island"),
             finger("E", "G", "P", "P", w=15.04, flavour="pfet_01v8", group="well")]
    placer = Placer("made_up", units, ["A"])
    sizes = {group: [unit.w for unit in placer.units if unit.group == group]
             for group in ("rail", "pocket", "island", "well")}
    print(f"15.04 um fingers by well: {sizes}")
    assert sizes == {"rail": [3.76] * 4, "pocket": [7.52] * 2, "island": [7.52] * 2, "well": [3.76] * 4}


# device cell geometry

@pytest.mark.parametrize("name", ["nfet_w1_l1.mag", "pfet_w1_l1.mag"])
def test_finger_geometry_of_a_device_cell(cases, name):
    geometry = finger_geometry(read_mag(cases / "placer" / name))
    print(f"{name}: diffusion {geometry['diff']}, gate {geometry['gate']}, strips {geometry['strips']}")
    assert geometry["diff"] == pytest.approx((-0.79, -0.5, 0.79, 0.5))
    assert geometry["gate"] == pytest.approx((-0.5, -0.5, 0.5, 0.5))
    assert geometry["pad"] == pytest.approx((-0.48, 0.66, 0.48, 0.89))
    assert geometry["strips"] == [pytest.approx((-0.76, -0.5, -0.53, 0.5)), pytest.approx((0.53, -0.5, 0.76, 0.5))]
    assert "checkpaint" not in geometry["paint"] and "nwell" not in geometry["paint"]
    assert "metal1" in geometry["paint"] and "poly" in geometry["paint"]


def test_finger_geometry_of_the_kit_fixture(fixtures):
    geometry = finger_geometry(read_mag(fixtures / "nfet_w2_l1.mag"))
    print(f"nfet w=2 l=1 from the kit: strips {geometry['strips']}")
    assert geometry["gate"][0] - geometry["diff"][0] == pytest.approx(SD)
    assert geometry["pad"][1] >= geometry["diff"][3]


@pytest.mark.parametrize("name, words", [
    ("nfet_third_strip.mag", "found 1 and 3"),
    ("nfet_no_pad.mag", "found 0 and 2"),
    ("nfet_sd_left_0p295.mag", "not 0.29 um"),
    ("nfet_sd_right_0p285.mag", "not 0.29 um"),
    ("nfet_two_gates.mag", "one transistor layer"),
])
def test_garbled_device_cell_fails(cases, name, words):
    print(f"{name}: expecting '{words}'")
    with pytest.raises(MagicError, match=words):
        finger_geometry(read_mag(cases / "placer" / name))


# plans from hand-made device cells

def tiny(island="nfet_01v8", pins=PINS, widths=(4.0, 10.0)):
    units = [finger("IN", "IN", "VSSA", group="mirror"), finger("OUT", "IN", "VSSA", group="mirror"),
             finger("D", "G", "S", "S", flavour=island, group="pair"),
             finger("D", "G", "S", "S", flavour=island, group="pair")]
    return Placer("tiny", units, pins, widths=list(widths))


def device_cells(cases, placer):
    files = {"nfet_01v8": "nfet_w1_l1.mag", "pfet_01v8": "pfet_w1_l1.mag"}
    return {placer.cell_of(Unit("", flavour, w, l, "", "", "", "")): read_mag(cases / "placer" / files[flavour])
            for flavour, w, l in placer.kinds()}


@pytest.mark.parametrize("island", ["nfet_01v8", "pfet_01v8"])
def test_plan_of_a_tiny_cell(cases, island):
    placer = tiny(island)
    layout = placer.plan(device_cells(cases, placer))
    print(f"mirror on VSSA and a {island} pair in an island: {layout.area:.2f} um2, stubs {layout.stubs}")
    assert layout.area > 0
    assert sorted(layout.stubs) == sorted(PINS)
    assert len(set(layout.stubs.values())) == len(PINS)

    # starts rise along every chain, by the shared or broken pitch
    kinds = set()
    for row in layout.rows:
        for segment in row.segments:
            kinds.add(segment.kind)
            for slots in segment.chains:
                print(f"  {segment.kind} {segment.net}: {[slot.at for slot in slots]}")
                for previous, slot in zip(slots, slots[1:]):
                    assert slot.at > previous.at
                    step = previous.unit.l + 2 * SD + (-SD if slot.shared else BREAK)
                    assert slot.at - previous.at == pytest.approx(step)
    assert kinds == {"sub", "dnw" if island == "nfet_01v8" else "well"}


@pytest.mark.parametrize("widths", [(4.0, 10.0), (10.0, 4.0)])
def test_plan_keeps_the_least_area(cases, widths):
    placer = tiny(widths=widths)
    layout = placer.plan(device_cells(cases, placer))
    common = [Layout(placer, {kind: target for kind in CONTEXTS}).build().area for target in widths]
    print(f"widths {widths}: plan {layout.area:.2f} um2, common widths {[round(a, 2) for a in common]}")
    assert layout.area <= min(common) + 1e-9


def test_plan_pin_without_a_finger_fails(cases):
    placer = tiny(pins=PINS + ["NC"])
    print("pin NC reaches no finger")
    with pytest.raises(PlacementError):
        placer.plan(device_cells(cases, placer))


def test_plan_pin_without_a_finger_is_named(cases):
    placer = tiny(pins=PINS + ["NC"])
    with pytest.raises(PlacementError) as error:
        placer.plan(device_cells(cases, placer))
    print(f"message: {error.value}")
    assert "NC" in str(error.value)


def test_plan_with_a_garbled_device_cell_fails(cases):
    placer = tiny()
    print("a device cell with three metal1 strips stops the plan")
    with pytest.raises(MagicError, match="found 1 and 3"):
        placer.plan({"tiny_dev0": read_mag(cases / "placer" / "nfet_third_strip.mag")})


def test_plan_without_its_device_cell_fails():
    placer = tiny()
    print("a plan without the geometry of tiny_dev0 must fail and name it")
    with pytest.raises((KeyError, MagicError), match="tiny_dev0"):
        placer.plan({})
