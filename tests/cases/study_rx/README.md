# Rx study cases

Inputs for `tests/test_study_rx.py`. Every file here is written by hand.

| File | What it holds |
|---|---|
| `loop_extracted.spice` | a cut-down extracted `mbalay_cccii1` in Magic's style (flat, `X0` onward, nets split into `NET` and `NET__...` pieces, one card continued on a `+` line) with the 8 loop fingers, a loop-sized PMOS dummy on VDDA, an `nfet_01v8` of the loop's size, a small `nfet_01v8_lvt`, an R and two Cs |
| `loop_missing.spice` | the same with the N output finger `X2` left out |
| `op_code8_tt.txt` | an operating point in the layout of ngspice's `wrdata`, with the values below |
| `op_garbled.txt` | the same with one value of `n_output0_gm` made unreadable (`7.10000#0000e-06`) |
| `op_empty.txt` | an empty file |

The values of `op_code8_tt.txt` are rounded from the schematic of `mbalay_cccii1`
at tt, f0 code 8. Both fingers of a device carry the same values.

| Device | gm (uS) | ID (nA) | Vgs (mV) | Vth (mV) | gds (nS) | Vds (mV) |
|---|---|---|---|---|---|---|
| N diode | 7.3 | 300 | 396 | 440 | 60 | 396 |
| N output | 7.1 | 290 | 396 | 440 | 60 | 200 |
| P diode | 4.5 | 290 | 495 | 454 | 20 | 495 |
| P output | 4.5 | 290 | 495 | 454 | 20 | 400 |

The PMOS values follow ngspice's sign for BSIM4, which gives Vsg, Vsd and a
positive threshold. The output pair then has gm,n 14.2 uS and gm,p 9.0 uS, so
1/(gm,n + gm,p) is 43.10 kOhm, and the overdrives are -44 mV (N) and +41 mV
(P). The N overdrive is negative, so the paper's expression is out of range.
