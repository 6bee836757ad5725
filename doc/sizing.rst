Sizing the primitives for matching
==================================

The mirror, the translinear pair and the DAC units are sized by gate area
against their mismatch rows. Each table below lists the sizes that were tried
and the sigma each one gave, so that you can pick a size for a new copy
without repeating the runs. All runs use signoff 1.6c with its fixed seeds.
A sigma from 30 samples is only good to about 13 %, so a size that lands just
under a limit on one draw is not a safe choice.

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
2   4   1         8        2.37          0.924          1.308         189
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

Translinear pair
----------------

``mbalay_pair_n`` is nfet_01v8_lvt, and each device has ``2n`` fingers for
``units=(n, n)``. The sigma is that of ``translinear.offset_mv`` on the
extracted netlist at tt with 30 samples, from ``signoff run
signoff/primitives.toml --only drc,lvs,pex,spec``. The mean Vgs is that of
``translinear.vgs_mv`` at 1 uA.

=== === ========= ======== ========= ======== =======
W   L   Fingers   Gate     Sigma     Mean     Cell
um  um  per dev.  um2      mV        Vgs mV   um2
=== === ========= ======== ========= ======== =======
2   1   4         8        3.02      450      355
4   2   8         64       0.810     395      823
6   2   8         96       0.805     377      984
4   3   8         96       0.695     401      1027
4   2   12        96       0.682     380      1082
4   3.5 8         112      0.499     404      1129
4   4   8         128      0.487     407      1231
=== === ========= ======== ========= ======== =======

The three shapes of 96 um2 give 0.68 to 0.81 mV. The kit's threshold mismatch
for nfet_01v8_lvt, 5.456 mV um over the square root of the finger area,
predicts about 0.79 mV at 96 um2 and 0.68 mV at 128 um2, so the 0.695 mV of
W 4 L 3 is a lucky draw. The test instance is therefore W 4 L 4 with 8
fingers per device. The CCCII copies should be given at least this area.

DAC unit
--------

``mbalay_dac_n4`` is nfet_01v8 with an LSB of two fingers at 35 nA each. The
figure is ``dac.dnl_lsb``, the worst DNL over all 16 codes in each sample.
These runs are ``signoff sim signoff/primitives.toml dac --corner tt
--schematic`` with 30 samples, on the schematic netlist of the gate-switched
DAC.

=== === ======== ============= ==========
W   L   Finger   Worst DNL of  Sigma of
um  um  um2      30, LSB       DNL, LSB
=== === ======== ============= ==========
1   2   2        0.465         0.089
4   2   8        0.203         0.039
2   4   8        0.203         0.039
1   8   8        0.200         0.038
3   3   9        0.190         0.036
2   8   16       0.137         0.026
=== === ======== ============= ==========

Here the sigma follows the square root of the finger area, and the finger's
shape does not matter. The test instance is W 4 L 2, the shortest finger of
8 um2, which keeps the rows short. After extraction (``signoff sim
signoff/primitives.toml dac``) its worst DNL over the 30 samples is
0.222 LSB, against 0.5 LSB for ``dac_dnl_mc``.
