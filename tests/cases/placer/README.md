# Placer cases

Hand-written single-finger device cells for the row placer tests. Each one is
laid out as the kit's generator draws a finger (see
`tests/fixtures/nfet_w2_l1.mag`), at W = 1 um and L = 1 um, with
`magscale 1 2`. The gate pad sits on metal1 above the diffusion, and each
source or drain region is 0.29 um wide with a metal1 strip over it.

| File | What it holds | Expected |
|---|---|---|
| `nfet_w1_l1.mag` | nfet_01v8 finger | read |
| `pfet_w1_l1.mag` | the same finger as pfet_01v8 inside its n-well | read |
| `nfet_third_strip.mag` | an extra metal1 strip beside the drain | three strips (error) |
| `nfet_no_pad.mag` | the gate pad removed from metal1 | no pad (error) |
| `nfet_sd_left_0p295.mag` | the source region drawn 0.295 um wide | not 0.29 um (error) |
| `nfet_sd_right_0p285.mag` | the drain region drawn 0.285 um wide | not 0.29 um (error) |
| `nfet_two_gates.mag` | an nmoslvt rectangle beside the nmos gate | two transistor layers (error) |

The plan tests use the first two as the device cells of a small cell, a 1:1
NMOS mirror on VSSA beside a 2-finger device whose bulk is its source, so no
Magic run is needed.
