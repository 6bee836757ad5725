# Test cases

Inputs for the read-back tests. The first three are hand-written. The last two
are cut from `tests/fixtures/nfet_w2_l1.mag`: `truncated.mag` is its first 200
bytes and `no_end.mag` its first twelve lines.

| File | What it holds |
|---|---|
| `lambda_scale.mag` | one met1 rectangle and label in lambda units, no magscale line |
| `garbled_rect.mag` | a rect line with three numbers |
| `unknown_line.mag` | a line that Magic does not write in a .mag |
| `truncated.mag` | a file cut off in the middle of a rect line |
| `no_end.mag` | the first twelve lines of the same fixture, whole lines but no end line |

## Guard-ring cases

`make_ring_cases.py FOLDER` writes small GDS files and their ring sidecars
with KLayout's database module. Each ring is drawn 0.5 to 1.5 um outside its
guarded box under psdm, and its sidecar gives a width of 1.5 um. The tests run it into a temporary folder, so
no GDS is kept in the repository.

| Case | Expected |
|---|---|
| `closed` | closed ring on tap, li1 and met1 (pass) |
| `gap_met1` | the same ring with a 0.001 um gap in met1 (open) |
| `wrong_layer` | the met1 ring drawn on met2 (missing) |
| `misplaced` | a closed ring beside the guarded region (misplaced) |
| `overlapping` | a closed ring that overlaps the guarded region (misplaced) |
| `open_then_closed`, `closed_then_open` | two rings, one open, in both orders |
| `nested_open_inner` | an inner ring open on every layer inside a closed outer ring (inner open, outer closed) |
| `nested_closed` | the same with both rings closed (both pass) |
| `wrong_implant` | a closed p-tap ring drawn under nsdm (wrong implant) |
| `pocket_cut` | a copy of the built `mbalay_pockets_n2`, flattened, with 1 um cut out of the right-hand side of pocket1's ring on tap, li1, met1 and their contacts (pocket1 open, the rest closed); written with `--pocket-from build` |
| `truncated.gds`, `garbled`, `no_guard`, `no_rings`, `other_cell` | unreadable inputs, each a failure |

## Bench stand-ins

`standins.sp` is hand-written. It holds behavioural subcircuits under the
names of the test instances, each with parameters that set a known error: a
mirror ratio that differs at 1 uA and 10 uA, a diode mismatch, an LSB or MSB
weight that is off, an output of a 3-output DAC that is off, or two capacitor
values. The bench tests run each deck in `benches/` on these stand-ins and
compare the printed figure with the value worked out by hand, for errors of
both signs and, where a bench takes the worst of several, in both orders.

Every mirror and DAC output also grows by `gout` (5 % per volt by default) as
its drain moves away from the voltage the bench must hold it at, the diode
voltage for a mirror and 0.9 V for a DAC. With the hold in place this adds no
error. The tests also run copies of the decks with the hold source moved (for
example `Vterm` at 0 V) or with unequal currents into the translinear pair,
and each figure must then move by its hand value. The MiM bench holds no
output and has no such case.

## Pocket pair and cascode stand-ins

`standins_pockets.sp` is hand-written. It holds behavioural stand-ins for the
two pocket pairs, with an offset of either sign, and for the cascode mirror
and its plain mirror, with a known ratio error and output resistance, for the
tests in `tests/test_new_benches.py`.

## Centroid cases

`make_centroid_cases.py FOLDER` writes small GDS files for the common-centroid
check with KLayout's database module, and the tests run it into a temporary
folder. A row case is one line of fingers DABBAD (D a dummy on B) with labelled
met1 lines for IN, B, S, OUT1 and OUT2. A MiM case is two capacitors in
columns of two units with a dummy column on each side.

| Case | Expected |
|---|---|
| `centred` | both devices at the centre (pass) |
| `shift_9`, `shift_10`, `shift_11` | one gate of A moved 9, 10 or 11 nm, so A is 4.5, 5.0 or 5.5 nm off (pass, pass, fail) |
| `worst_a`, `worst_b` | two gates moved 20 and 14 nm, in both orders (the larger named as worst) |
| `weighted` | one gate of A twice as wide as the other (A off by its area-weighted centroid) |
| `unlabelled`, `shorted`, `one_sided` | a drain that reaches no label, OUT1 shorted to OUT2, a gate with diffusion on one side (each an error) |
| `mim_centred`, `mim_swapped`, `mim_dummy_moved` | ABBA columns (pass), AABB (fail), a dummy moved 20 nm (both capacitors 10 nm off) |
| `mim_unlabelled` | a top plate with no label (error) |
| `empty`, `two_tops`, `truncated.gds`, `garbled.gds` | files that cannot be checked (each an error) |

## CCCII benches

`standins_cccii.sp` is hand-written and holds behavioural subcircuits named
`mbalay_cccii1` and `mbalay_cccii2`, with the pins of the real cells. The
tests in `tests/test_cccii_benches.py` run each `benches/cccii_*.sp` deck on
them with ngspice, as signoff would (its `.spiceinit` lines, the parameters
after the deck's body, one thread), and compare every printed figure with the
value worked out by hand.

In each stand-in, IB is drawn from VDDA and X follows Y through
Rx = rs + rxib / IB, so Rx follows the bias code and the 40 % PTAT mix of the
bench. Each Z output copies the X current through its own pole. You set the
behaviour with these parameters on the instance:

| Parameter | Default | What it sets |
|---|---|---|
| `rxib`, `rs` | 26.46m, 0 | Rx (42 kOhm at 0.63 uA) |
| `iq` | 10 uA | quiescent current from VDDA, beside IB |
| `alive` | 1 | 0 opens X |
| `room`, `squeeze`, `swing` | 0.3, 0, 0.05 | headroom margins in volts |
| `gain_PIN` | 1 for a Z+, -1 for a Z- | gain of the copy, sign included |
| `pole_PIN` | 1e15 | pole of the copy in Hz (negative for a lead) |
| `rout_PIN` | 1e15 | output resistance to VSSA |
| `gm_PIN`, `cvdda_PIN` | 0, 0 | conductance and capacitance from VDDA |
| `gm_y`, `cvdda_y` | 0, 0 | conductance and capacitance from VDDA to Y |

The headroom bench includes the generator's margin expression for each cell.
The tests replace it with `standins_cccii1.headroom.inc` and
`standins_cccii2.headroom.inc`, hand-written too, which take the lesser of two
stand-in margins. Those margins start at `room`, lose `squeeze` at 1.12 uA of
IB, and move apart by `swing` for each IB of X current, so the least margin is
room - squeeze IB / 1.12 uA - 2 swing.

For every row the tests place a case just inside and just outside each limit
and judge it by the limits in `signoff/cccii.toml`. Where a bench takes the
worst of several copies or of the two cells, the tests run both orders. A
swapped Z sign must fail `transfer` and read 180 degrees in the phase rows, and
a dead copy must fail both. A deck with a missing cell, a garbled stand-in, an
open X or a missing headroom include must give no figure that a row would
take. The stand-ins have no mismatch, so for `rx_match` and `zcopy_mc` the
tests check the value of one sample, not the sigma.
