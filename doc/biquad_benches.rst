Biquad benches and studies
==========================

The biquad block, its aggressor and its studies are not built yet. This page
holds the rules that their benches must follow when they are built, beyond
what *mbalay architecture* (Testbenches and Studies) already asks. Each rule
answers a case of the second review (rows S1 to S4 of the design review
table), and each case stays on ``signoff/pending`` until its bench exists and
passes.

Crossings
---------

The crossings study must run every row of ``signoff/biquad.limits.toml`` that
is not a stretch row, and every derived row of the CCCII and MO-CCCA cells, at
all four crossings of ``signoff/crossings.limits.toml``. It runs on the
extracted block. Running only the shortest bench of each block is not enough,
because a stage that leaves saturation at ss, -40 C and 1.62 V lowers the
supply current and so passes the ``supply_current`` row, while f0, Q, span and
ripple go unmeasured. The corners of CI do not cover this case, since their
slow corner is hot. The crossings must pass before release 3 (S1).

Aggressor strength
------------------

The aggressor must draw a stated current from VDDD: a mean current, a peak
current and an edge time, each taken from the datasheet of a named
microcontroller and cited there. The ripple bench measures all three on the
aggressor's VDDD pin and fails when any of them falls short. A non-zero
``aggressor_pct`` alone is not enough, because a hundred small inverters
clocked at 10 MHz draw only a few microamps and leave the ripple row untested
(S2).

Ripple codes
------------

The AC ripple sweep runs at f0 codes 0, 8 and 15, each with every Q code. The
transient with the aggressor runs at the combination that gave the largest
AC figure, and ``lp_pct`` is the largest figure of all these runs. A sweep at
mid code and Q = 1 alone can pass while code 15 fails, because the bias
currents and output conductances there are 16/9 of those at code 8, and an
error at the MO-CCCA input reaches LP with gain K, which is 4 at the lowest Q
code (S3).

Output gains
------------

The ``ac`` bench measures the passband gain and sign of all five outputs (LP,
BP, HP, BS and AP) and the notch depth of BS, and each gets a derived row in
``signoff/biquad.toml``. The rows run on the extracted block at every corner
and in the crossings study. LP must show gain K, BP a gain of 1 at f0, and
HP, BS and AP their passband gains. Without these rows an output stage that
loses half its gain still signs off, and a halved LP stage even improves
``lp_pct``, since that figure divides by a fixed 10 uA (S4).
