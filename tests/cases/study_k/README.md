# K study cases

Inputs for `tests/test_study_k.py`, in the layout of ngspice's `wrdata` with
round values chosen by hand for tt, f0 code 8, Q code 3.

| File | What it holds |
|---|---|
| `op_q3_tt.txt` | an operating point with the values below, first column `vdda` as ngspice writes it |
| `ac_q3_tt.txt` | K by AC of OUT1 to OUT4: 0.97, 0.95, 0.97 and 1.00 |
| `op_garbled.txt` | the same operating point with the first value of `t2_f0_id` made unreadable (`4.90000#0000e-07`) |

The operating point has four tail fingers under S and under each Tk, two
diode fingers on INP and two pair fingers on INP for each output.

| Quantity | Value |
|---|---|
| IA1 and IA2 at the pins | 2.0 uA each, as the bench pushes them at tt, f0 code 8, Q code 3 |
| each finger under S | 500 nA, so I(S) is 2.0 uA |
| each finger under T1, T2, T3, T4 | 500, 490, 500, 510 nA, so I(Tk) is 2.00, 1.96, 2.00, 2.04 uA |
| each diode finger on INP | gm 12.5 uS at 500 nA (gm/ID 25 /V) |
| each pair finger on INP | gm 12.0 uS at 500 nA (gm/ID 24 /V) |
| V(S), V(Tk) | 322 mV, 212 mV |

With n = 2 the formula n I(Tk) / (2 I(S)) gives 1.00, 0.98, 1.00 and 1.02,
so the ratios of K by AC over the formula are 0.970, 0.969, 0.970 and 0.980.
