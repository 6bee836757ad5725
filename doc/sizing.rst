Sizing the primitives for matching
==================================

The mirror, the translinear pair and the DAC units are sized by gate area
against their mismatch rows. Each table below lists the sizes that were tried
and the sigma each one gave, so that you can pick a size for a new copy
without repeating the runs. All runs use signoff 1.6c with its fixed seeds.
A sigma from 30 samples is only good to about 13 %, so a size that lands just
under a limit on one draw is not a safe choice. Every 30-sample figure
therefore has the 300-sample figure of the same size beside it. Because the
seeds are fixed, samples 1 to 30 of a 300-sample run are the 30 samples that
CI draws.

Choose a size from the kit's estimate and confirm it with 300 samples, never
from a 30-sample draw (W 4 L 3 in the pair table shows why). The estimate for
one device is the kit's threshold mismatch for the flavour (``sw_mm_vth0`` in
the kit's ``models_global.spice``, returned by ``mbalay.kit.avt``) over the
square root of the device's gate area. The difference of two devices is the
square root of two times larger, and a current error is the threshold error
times the device's gm/ID.

Note that the sky130 models scale worse than Pelgrom's law for the mirror.
At equal gate area, a long and narrow finger matches better than a short and
wide one (W 2 L 8 against W 4 L 4 in the mirror table).

1:1 NMOS mirror
---------------

``mbalay_mirror_n11`` is nfet_01v8. The signed sigma is that of
``mirror.error_1u_pct`` and ``mirror.error_10u_pct``, and the locked sigma is
that of ``mirror.error_pct``, which is the absolute error. The figures without
brackets come from ``signoff run signoff/primitives.toml --only
drc,lvs,pex,spec`` on the extracted (rc) netlist at tt with 30 samples. The
figures in brackets come from ``signoff sim signoff/primitives.toml mirror
--corner tt --samples 300``. The cell area is the ``figures:`` line of the
same run.

=== === ========= ======== ============= ============== ============= =========
W   L   Fingers   Gate     Signed 1 uA   Signed 10 uA   Locked        Cell
um  um  per dev.  um2      %             %              %             um2
=== === ========= ======== ============= ============== ============= =========
2   4   1         8        2.37 [2.35]   0.924 [0.911]  1.308 [1.417] 189
5   8   4         160      0.767 [0.721] 0.399 [0.376]  0.463 [0.431] 821
5   8   6         240      0.811 [0.661] 0.478 [0.389]  0.448 [0.382] 1145
5   8   8         320      0.618 [0.568] 0.395 [0.363]  0.368 [0.332] 1468
2   8   12        192      0.676 [0.730] 0.367 [0.396]  0.427 [0.416] 1393
3   8   8         192      0.672 [0.733] 0.366 [0.400]  0.416 [0.445] 1134
3   8   10        240      0.686 [0.636] 0.399 [0.371]  0.435 [0.380] 1384
4   8   8         256      0.637 [0.650] 0.382 [0.390]  0.451 [0.395] 1301
=== === ========= ======== ============= ============== ============= =========

Other sizes were only simulated with 30 and 300 samples. Their signed sigmas
at 1 uA are W 2 L 8 with 8 fingers 0.921 [0.896], W 2 L 8 with 16 fingers
0.789 [0.706], W 4 L 4 with 8 fingers 1.10 [0.999], W 4 L 4 with 12 fingers
0.784 [0.823], W 4 L 8 with 6 fingers 0.783 [0.762] and W 1 L 8 with 16
fingers 0.897 [0.837].

The test instance is W 4 L 8 with 8 fingers per device. It is the smallest
cell whose signed sigma stays below 0.7 % in both the 30-sample and the
300-sample run. Since these runs the mirror is drawn by the same row code as the
other primitives, which makes the cell 1 312 um2, and its sigmas are
unchanged.

For the test instance, the kit's estimate of the signed sigma is the square
root of two times 3.356 mV um over the square root of 256 um2, times a gm/ID
of 21.5 /V, which gives 0.64 % against the 0.650 % simulated with 300 samples.
The gm/ID is that of one finger (125 nA) at an input of 1 uA, in an operating
point of the schematic netlist with the kit's tt models. In the 300-sample run
of the committed build (``signoff sim signoff/primitives.toml mirror --corner
tt --samples 300``), 39 of 300 samples have an error above 1 % at 1 uA and 3
of 300 at 10 uA. The mirror rows limit the sigma, so these samples fail no
row.

Translinear pair
----------------

``mbalay_pair_n`` is nfet_01v8_lvt, and each device has ``2n`` fingers for
``units=(n, n)``. The sigma is that of ``translinear.offset_mv`` on the
extracted netlist at tt. The 30-sample figures come from ``signoff run
signoff/primitives.toml --only drc,lvs,pex,spec``, and the 300-sample figures
from ``signoff sim signoff/primitives.toml translinear --corner tt --samples
300`` with each size built in turn. The estimate is the square root of two
times 5.456 mV um over the square root of the gate area of one device. The
mean Vgs is that of ``translinear.vgs_mv`` at 1 uA.

=== === ========= ======== ========= ========= ========= ======== =======
W   L   Fingers   Gate     Estimate  Sigma of  Sigma of  Mean     Cell
um  um  per dev.  um2      mV        30, mV    300, mV   Vgs mV   um2
=== === ========= ======== ========= ========= ========= ======== =======
2   1   4         8        2.73      3.02      2.88      450      355
4   2   8         64       0.964     0.810     0.943     395      823
6   2   8         96       0.788     0.805     0.796     377      984
4   3   8         96       0.788     0.695     0.784     401      1027
4   2   12        96       0.788     0.682     0.834     380      1082
4   3.5 8         112      0.729     0.499     0.650     404      1129
4   4   8         128      0.682     0.487     0.615     407      1231
=== === ========= ======== ========= ========= ========= ======== =======

The three shapes of 96 um2 give 0.68 to 0.81 mV with 30 samples and 0.78 to
0.83 mV with 300, against an estimate of 0.79 mV, so the 0.695 mV of W 4 L 3
is a lucky draw. The test instance is therefore W 4 L 4 with 8 fingers per
device, whose estimate of 0.682 mV stands against 0.615 mV simulated with 300
samples. The CCCII copies should be given at least this area.

DAC unit
--------

``mbalay_dac_n4`` is nfet_01v8 with an LSB of two fingers at 35 nA each. The
worst DNL of a sample is ``dac.dnl_lsb``, the largest absolute DNL over the 15
steps between its 16 codes, and the table gives the largest value over all
samples.
The sigma of the worst DNL is the sigma of ``dac.dnl_lsb`` over the samples, as
signoff prints it. Because that value is the largest of 15 folded steps, it is
not the sigma of a step, so the table also gives the sigma over the samples of
the DNL at the major carry. That is the step from code 7 to code 8, entry 7 of
the ``dnl`` vector that each sample's ``run.log`` prints. Both sigmas are
computed in the same way for 30 and 300 samples.

The figures without brackets come from ``signoff sim signoff/primitives.toml
dac --corner tt --schematic``, which draws the 30 samples of ``dac_dnl_mc``,
and the figures in brackets from the same command with ``--samples 300``. Both
use the schematic netlist of the gate-switched DAC.

=== === ======== ============= ============== ==============
W   L   Finger   Worst DNL,    Sigma of worst Sigma of DNL
um  um  um2      LSB           DNL, LSB       at carry, LSB
=== === ======== ============= ============== ==============
1   2   2        0.465 [0.566] 0.089 [0.097]  0.168 [0.189]
4   2   8        0.203 [0.249] 0.039 [0.042]  0.073 [0.083]
2   4   8        0.203 [0.248] 0.039 [0.042]  0.073 [0.083]
1   8   8        0.200 [0.244] 0.038 [0.042]  0.072 [0.081]
3   3   9        0.190 [0.232] 0.036 [0.039]  0.068 [0.077]
2   8   16       0.137 [0.168] 0.026 [0.029]  0.049 [0.056]
=== === ======== ============= ============== ==============

Here the sigma follows the square root of the finger area, and the finger's
shape does not matter. The test instance is W 4 L 2, the shortest finger of
8 um2, which keeps the rows short.

For one finger of the test instance, the kit's estimate is 3.356 mV um over
the square root of 8 um2, or 1.19 mV, times a gm/ID of 24.3 /V, which gives a
current sigma of 2.88 %. The gm/ID is that of one unit finger at 35 nA in an
operating point of the ``dac`` bench's circuit at code 15, on the schematic
netlist with the kit's tt models. The carry step sets the 16 fingers of bit 3
against the 14 fingers of bits 0 to 2, and an LSB is two fingers, so the sigma
of the DNL at the carry is the square root of 30 over two times that of one
finger. This estimate of 0.079 LSB stands against 0.083 LSB simulated with 300
samples, and it is more than six times below the 0.5 LSB of ``dac_dnl_mc``.

After extraction, ``signoff sim signoff/primitives.toml dac --corner tt`` gives
a worst DNL of 0.222 LSB over its 30 samples, and the same command with
``--samples 300`` gives 0.225 LSB over 300, against 0.5 LSB for
``dac_dnl_mc``. The sigma of the worst DNL is 0.049 [0.042] LSB, and the sigma
at the carry is 0.095 [0.083] LSB. The 30-sample figures after extraction
differ from the W 4 L 2 row of the table, and the 300-sample figures agree
with it.

Pocket pairs
------------

``mbalay_pair_n_pockets`` (nfet_01v8_lvt) and ``mbalay_pair_p_wells``
(pfet_01v8_lvt) are the pairs with the bulk of each device on its own source,
which the CCCII loop needs. The ``pockets`` bench runs each device
diode-connected at 1 uA, and the sigma is that of ``pockets.offset_n_mv`` or
``pockets.offset_p_mv`` on the extracted netlist at tt. The estimate is the
square root of two times the kit's threshold mismatch over the square root of
the gate area of one device, with 5.456 mV um for nfet_01v8_lvt as for the
translinear pair and 10.89 mV um for pfet_01v8_lvt.

The 30-sample figures come from ``signoff sim signoff/primitives.toml pockets
--corner tt --samples 30`` and the 300-sample figures from the same command
with ``--samples 300``. Each size was built into a scratch folder and run
through a copy of the configuration that points at that folder, with the same
bench and seeds. The cell area is the bounding box of the GDS, as in
``CELL.area_um2``.

NMOS pair, ``mbalay_pair_n_pockets``:

=== === ======== ======== ========= ========= ========= =======
W   L   Pockets  Gate     Estimate  Sigma of  Sigma of  Cell
um  um  per dev. um2      mV        30, mV    300, mV   um2
=== === ======== ======== ========= ========= ========= =======
4   3   2        24       1.575     1.75      1.70      1229
5   5   4        100      0.772     0.837     0.818     3428
8   4   4        128      0.682     0.625     0.685     3447
16  4   2        128      0.682     0.612     0.728     1975
8   8   2        128      0.682     0.758     0.735     2001
14  14  2        392      0.390     0.350     0.417     3251
10  10  4        400      0.386     0.321     0.382     5474
=== === ======== ======== ========= ========= ========= =======

PMOS pair, ``mbalay_pair_p_wells``:

=== === ======== ======== ========= ========= ========= =======
W   L   Pockets  Gate     Estimate  Sigma of  Sigma of  Cell
um  um  per dev. um2      mV        30, mV    300, mV   um2
=== === ======== ======== ========= ========= ========= =======
4   3   2        24       3.144     2.31      2.80      634
8   8   2        128      1.361     1.28      1.18      1202
8   4   4        128      1.361     1.33      1.34      2169
14  14  2        392      0.778     0.734     0.673     2193
20  10  2        400      0.770     0.748     0.685     2155
10  10  4        400      0.770     0.530     0.633     3789
=== === ======== ======== ========= ========= ========= =======

The 300-sample sigma stays within 8 % of the estimate for the NMOS pair and
falls 2 to 18 % below it for the PMOS pair. The kit models the mismatch of
these flavours as a threshold shift that depends on the gate area alone, so
splitting a device over more pockets changes which samples are drawn but not
the sigma that you can expect. Each pocket carries its own tap ring and well
spacing, and at equal gate area four pockets per device take 1.7 to 1.8
times the area of two.

The test instances are W 8 L 8 for the NMOS pair, with 128 um2 per device as
for ``mbalay_pair_n``, and W 14 L 14 for the PMOS pair, with 392 um2 per
device. Both use the ABBA pattern. Each estimate is 0.8 mV or less, and the
300-sample sigmas are 0.735 mV and 0.673 mV against the 1 mV of
``pockets_offset_n`` and ``pockets_offset_p``. The CI form, ``signoff run
signoff/primitives.toml --only drc,lvs,pex,spec``, gives the same 30-sample
sigmas of 0.758 mV and 0.734 mV, and cell areas of 2 001 um2 and 2 193 um2.
Because the threshold mismatch of pfet_01v8_lvt is twice that of
nfet_01v8_lvt, the PMOS pair would need four times the gate area of the NMOS
pair for the same sigma.

With the bulk on the source, the mean gate-source voltage at 1 uA over the
300 samples is 457 mV for the NMOS pair and 609 mV for the PMOS pair.
