# Coupling cases

Inputs for `tests/test_coupling.py`. Every file here is written by hand.

| File | What it holds |
|---|---|
| `pair.spice` | a flat subcircuit `pair` in the style of Magic's extraction with resistance, with nets split into `NET` and `NET__*` pieces, and a second subcircuit `other` |
| `suffixes.spice` | one capacitor from `A` to each of `B1` to `B6`, each value written in another way |
| `garbled.spice` | two capacitors from VDDA to X, the second with the value `1.2x5f` |
| `empty.spice` | an empty file |

In `pair`, the capacitance from VDDA to X is 5.0 fF. It is made of 1.5 fF and
2.5 fF written in both node orders and 0.25 fF and 0.75 fF between pieces, the
last on a card continued on a `+` line. VDDA has 4 fF to Y and 8 fF to `xd`,
which is not a piece of X. Y has no capacitor to VSSA or to `q`, which is
reached only by a resistor, so both give 0.0. The 100 fF capacitor from VDDA
to X in `other` must not be counted in `pair`.

The values in `suffixes.spice` are as follows.

| Net | Value | fF |
|---|---|---|
| B1 | `1.2f` | 1.2 |
| B2 | `3e-15` | 3.0 |
| B3 | `0.5fF` | 0.5 |
| B4 | `2p` | 2000 |
| B5 | `1.5F` (F is femto in SPICE) | 1.5 |
| B6 | `c=0.25f m=2` | 0.5 |
