Rx study
========

The X resistance of the CCCII(±) is set by the translinear loop of its X
stage. Two diodes (nfet_01v8_lvt from BN to Y, pfet_01v8_lvt from Y to A) each
carry IB, and they drive the output pair, whose sources meet at X. Each device
is two fingers with bulk on source. With F and G held, a change of X moves
Vgs of the NMOS output and Vsg of the PMOS output by the same amount and in
opposite senses, so the loop's law is Rx = 1 / (gm,n + gm,p) over the two
output devices. The paper that the biquad follows gives
Rx = (2 sqrt(2 Keff IB))^-1 instead, with
Keff = Kn Kp / (sqrt(Kn) + sqrt(Kp))^2 (*A new current-mode
current-controlled SIMO-type universal filter*, section 2, equation (3)).

The study measures Rx by AC on the extracted cells and sets both formulas,
taken from the simulated operating point, beside it. The loop's law must
agree with the AC value within 10 % at every corner and code (*Design review
table*, R2). The paper's expression is printed for comparison and judges
nothing.

Running the study
-----------------

You start it with::

    python3 -m mbalay.study.rx [NETLIST ...] [--corners tt ss ff] [--codes 0 8 15] [--jobs 2] [--out build/study/rx]

Each netlist must be named after its cell. By default the study reads the
extracted netlists that signoff writes (``build/signoff/cccii/netlists/``,
RC extraction, flat), which exist once a run of ``signoff/cccii.toml`` has
passed its pex step. Because every later signoff run empties that folder, the
study first copies its inputs into ``inputs/`` of its run folder. It also
takes the hierarchical schematic netlists in ``build/spice/``, and then you
should give it a run folder of its own with ``--out``.

The loop devices are found by model, by the finger size of
``Cccii.sizes()`` (``loop_n`` and ``loop_p``) and by connection. A finger
whose drain and gate share a net is a diode, and any other is an output,
where nets are compared by their name before the first ``__`` (the extraction
splits a net into ``NET`` and ``NET__...`` pieces). A finger with drain, gate
and source on one net is a dummy and is left out. The study stops with a
message unless it finds two diodes and two outputs of each flavour, with the
diodes' sources on Y and the outputs' sources on X and gates on the diodes'
gate net.

Every cell, corner and code is one ngspice run with one thread, at most two at
once, each in a folder of its own that is emptied first. The deck loads the
same model section, mismatch switches, passive corner, supply and temperature
as signoff does at that corner. The bench is that of ``benches/cccii_rx.sp``:

- VDDA at the corner's supply, with Y and every Z held at 0.75 V
- X driven at 0.75 V DC with 1 V AC through a 0 V meter
- IB = (code + 1) x 70 nA x (0.6 + 0.4 T / 300.15 K), sunk from the IB pin

The deck first writes gm, ID, Vgs, Vth, gds and Vds of every loop finger from
the operating point (``@m.xdut.<path>.msky130_fd_pr__nfet_01v8_lvt[gm]``) to
``op.txt``, then Rx = 1 / Re(i(X)) at 1 kHz to ``ac.txt``. A missing, empty,
short or unreadable file, an ngspice error or a non-positive Rx fails the run.
The study exits with 0 only if every run succeeded and every loop-law ratio
is within 10 %.

============= =================================================================
Quantity      Taken as
============= =================================================================
loop law      1 / (gm,n + gm,p), gm of a device being the sum over its fingers
K             gm^2 / (2 ID) of each output device, both summed over its fingers
paper         (2 sqrt(2 Keff IB))^-1 with the IB of the bench
ratio         formula / Rx by AC
Vov n, Vov p  least Vgs - Vth over the four fingers of each flavour (ngspice
              gives a BSIM4 PMOS its Vsg and a positive Vth)
out of range  the paper's ratio wherever Vov n or Vov p is not positive
============= =================================================================

Results
-------

The table below was printed by::

    python3 -m mbalay.study.rx build/study/rx/netlists/mbalay_cccii1.spice build/study/rx/netlists/mbalay_cccii2.spice

on 2026-12-24. Its inputs are the extracted netlists of the run of
``signoff/cccii.toml`` of the same day, whose pex step wrote them at
15:00 UTC for the committed layout and which were copied from there
unchanged. The run exited with 1,
because four loop-law ratios are more than 10 % from 1. The CSV in
``build/study/rx/rx_study.csv`` also holds Kn, Kp and gm, gds, ID and Vds of
each output device.

============= ====== ==== ====== ====== ====== ===== ======= ============ ===== =====
Cell          Corner Code IB     Rx AC  Loop   Ratio Paper   Ratio        Vov n Vov p
                          (nA)   (kOhm) (kOhm)       (kOhm)               (mV)  (mV)
============= ====== ==== ====== ====== ====== ===== ======= ============ ===== =====
mbalay_cccii1 tt     0    70.0   357.60 407.83 1.141 710.37  out of range -128  -85
mbalay_cccii1 tt     8    630.0  43.06  43.11  1.001 87.23   out of range -44   41
mbalay_cccii1 tt     15   1120.0 25.87  25.87  1.000 53.66   out of range -19   80
mbalay_cccii1 ss     0    75.4   364.40 616.88 1.693 1025.30 out of range -129  -88
mbalay_cccii1 ss     8    678.7  43.74  43.78  1.001 88.91   out of range -33   48
mbalay_cccii1 ss     15   1206.6 26.47  26.45  0.999 54.88   out of range -6    90
mbalay_cccii1 ff     0    63.8   355.85 356.98 1.003 663.81  out of range -125  -74
mbalay_cccii1 ff     8    573.8  42.42  42.47  1.001 83.63   out of range -52   37
mbalay_cccii1 ff     15   1020.0 25.13  25.14  1.000 51.05   out of range -30   71
mbalay_cccii2 tt     0    70.0   357.60 407.84 1.141 710.38  out of range -128  -85
mbalay_cccii2 tt     8    630.0  43.06  43.11  1.001 87.23   out of range -44   41
mbalay_cccii2 tt     15   1120.0 25.87  25.87  1.000 53.66   out of range -19   80
mbalay_cccii2 ss     0    75.4   364.39 616.82 1.693 1025.16 out of range -129  -88
mbalay_cccii2 ss     8    678.7  43.73  43.78  1.001 88.91   out of range -33   48
mbalay_cccii2 ss     15   1206.6 26.47  26.45  0.999 54.88   out of range -6    90
mbalay_cccii2 ff     0    63.8   355.85 356.98 1.003 663.81  out of range -125  -74
mbalay_cccii2 ff     8    573.8  42.43  42.48  1.001 83.63   out of range -52   37
mbalay_cccii2 ff     15   1020.0 25.13  25.14  1.000 51.05   out of range -30   71
============= ====== ==== ====== ====== ====== ===== ======= ============ ===== =====

The AC values agree with those that the ``cccii_rx`` bench of the same
signoff run printed at each corner, to the six digits that the bench prints.
The AC values of the two cells differ by less than 0.01 %, because the cells
share the X stage and differ only in their Z outputs.

The loop's law
--------------

At codes 8 and 15 at every corner, and at code 0 at ff, the loop's law is
within 0.4 % of Rx by AC. It fails at code 0 at tt (1.141) and at ss (1.693).
There the NMOS output is not in saturation. F, its drain, sits only 28 mV
above X at tt and 5 mV below X at ss, so the device works as a resistor whose
drain conductance is comparable to its gm or larger. The figures below are
from the same run, ``mbalay_cccii1`` at code 0, each summed over the two
fingers of a device.

====== ========= ========= ========== ========== ========= ========= ==========
Corner gm,n (uS) gm,p (uS) gds,n (uS) gds,p (uS) ID,n (nA) ID,p (nA) Vds,n (mV)
====== ========= ========= ========== ========== ========= ========= ==========
tt     1.23      1.22      0.82       0.006      43.7      63.4      28
ss     0.34      1.28      2.50       0.006      14.6      71.8      -5
ff     1.68      1.12      0.028      0.007      49.0      52.3      106
====== ========= ========= ========== ========== ========= ========= ==========

At ss the NMOS output carries a fifth of its share of IB, so gm,n has
collapsed as well. Adding gds to gm overshoots the other way (305 kOhm at tt
and 243 kOhm at ss), because F is not an AC ground and follows X in part. F
lacks room at the lowest code. That is a matter of the fold's bias and not of
the formula, and until F keeps its room at code 0 the requirement of R2 is
not met there.

Where the pair is in saturation, the loop's law leaves out three small terms:

- The output conductance of the pair, into F and G. At codes 8 and 15,
  gds,n + gds,p is 0.8 % of gm,n + gm,p or less. Only part of it reaches Rx,
  because F and G follow X in part.
- The wiring resistance in series with X in the extracted netlist. The same
  study on the schematic netlists (``--out build/study/rx_schematic``, run on
  the same day) gives AC values 0.04 to 0.05 kOhm lower at codes 8 and 15, and
  loop-law ratios of 1.001 to 1.002.
- Body effect, which is absent. Every loop finger has its bulk on its own
  source (deep n-well pockets for the NMOS, n-wells of their own for the
  PMOS), so gmb does not enter.

The paper's expression
----------------------

The paper's expression is out of range at every point, because the NMOS
overdrive is negative everywhere (-6 to -129 mV). The PMOS overdrive is
positive at codes 8 and 15 (37 to 90 mV) and negative at code 0. The loop is
sized for gm/ID of 24 (NMOS) and 15 (PMOS), which is weak and moderate
inversion. There gm = ID / (n UT) and not sqrt(2 K ID), so gm^2 / (2 ID) =
ID / (2 n^2 UT^2) is not a device constant but a number that scales with the
current, and a Keff built from it has no meaning.

Even in strong inversion the expression does not describe this loop. With
K = gm^2 / (2 ID) and each device at ID = IB, it reduces to
(1/gm,n + 1/gm,p) / 2, which is at least twice 1 / (gm,n + gm,p) and exactly
twice it when gm,n = gm,p. That is the value of a loop in which the NMOS and
PMOS drops are in series between X and Y, whereas here the two outputs are in
parallel at X. At codes 8 and 15 the printed ratios of 1.97 to 2.07 follow
from this, from gm,n and gm,p being unequal, and from the output devices
carrying 4 to 12 % less than IB.

Files
-----

The run folder ``build/study/rx/`` contains:

==================================== ==========================================
Path                                 Contents
==================================== ==========================================
``inputs/``                          copies of netlists given from elsewhere
``netlists/``                        the extracted netlists behind the results
                                     above, copied from the signoff run
``runs/<cell>_<corner>_code<code>/`` ``rx.sp``, ``.spiceinit``,
                                     ``ngspice.log``, ``op.txt``, ``ac.txt``
``rx_study.csv``                     one row per cell, corner and code
``study.log``                        the printed table of the run above
==================================== ==========================================

``tests/test_study_rx.py`` checks the verdict at the 10 % limit, the choice of
the worst ratio, the reading of the operating-point files, both formulas
against round numbers, the out-of-range verdict at code 8 and the device
finder on hand-written netlists in ``tests/cases/study_rx/``. Its one ngspice
test, marked ``simulation``, runs ``mbalay_cccii1`` from
``build/spice/`` at tt, code 8.
