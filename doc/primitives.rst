Primitives
==========

Each primitive is a Python class in ``mbalay.primitives``. One set of
parameters gives both views: ``netlist()`` writes the SPICE subcircuit from the
parameters alone, and the build draws the layout with Magic in two passes. The
device pass calls the sky130A device generators and saves every distinct device
as its own cell. The assembly pass reads those cells back from their ``.mag``
files and writes the Tcl that places them and paints the wiring, taps, rings
and port labels. Because the netlist never reads the layout, LVS compares two
independent views.

You build every test instance with ``make``, or one cell with
``python3 -m mbalay CELL``. Outputs are written to ``build/gds``,
``build/mag/CELL`` and ``build/spice`` only when every step passed, and each
cell has its own Magic run folder in ``build/run/CELL``.

Parameters are checked before Magic runs. A bad value stops the build with one
line that names the parameter, for example::

    error: bad_mirror: ratio = 0: must be a whole number of 1 or more

Sizes are in microns on a 0.01 um grid. The kit's device generators draw a
size that is an odd multiple of 0.005 um 0.005 um too large, which LVS then
refuses, so the primitives reject such sizes. The minimum sizes are those of
the device generators:

============== ======== ========
Flavour        W min    L min
============== ======== ========
nfet_01v8      0.42     0.15
nfet_01v8_lvt  0.42     0.15
pfet_01v8      0.42     0.15
pfet_01v8_lvt  0.42     0.35
============== ======== ========

Every transistor primitive (``Mirror``, ``Ringed``, ``Pockets``, ``Pair``,
``CascodeMirror`` and ``Dac``) is clean in DRC and LVS from the flavour's
minimum length and width upward. Four instances at short lengths are signed
off with the rest in ``signoff/primitives.toml`` to keep it so:

================================ =========================================================
Instance                         Contents
================================ =========================================================
``mbalay_pockets_n_short``       nfet_01v8_lvt pockets, W 2.35 L 0.25, pattern ABBA
``mbalay_pockets_n_short_ab``    nfet_01v8_lvt pockets, W 6.6 L 0.3, pattern AB
``mbalay_mirror_n42_short_ring`` nfet_01v8_lvt mirror 4:2, W 0.5 L 0.15, two dummies, in a ring
``mbalay_mirror_p646_short``     pfet_01v8 mirror 6:4:6, W 0.7 L 0.2, three dummies
================================ =========================================================

Interdigitated mirror
---------------------

``Mirror(name, flavour, w, l, ratios, dummies=1)`` draws one reference and one
or more outputs from identical single-finger devices. ``ratios`` gives the
units of each device, reference first, so ``(1, 4)`` is a 1:4 mirror. The
finger order is a palindrome, so every device has its centroid at the middle
of the row. The first half interleaves the devices in proportion to their
units, and the second half is the first reversed. ``(1, 1)`` gives ABBA and
``(1, 4)`` gives BBABB, where A is the reference. The 1:1 test instance
``mbalay_mirror_n11``, with 8 fingers per device, is ABABABAB BABABABA. When
more than one device has an odd unit count, every count is doubled to keep the
order symmetric.

The row has ``dummies`` dummy fingers at each end, with gate, drain and source
tied to the bulk. Body taps run along both ends and the bottom of the row, so
no finger is more than 15 um from a tap. A PMOS mirror sits in one n-well that
covers the row and its taps.

======= ========================================
Port    Net
======= ========================================
IN      reference drain and every gate
OUTk    drain of output k
S       every source
B       bulk, dummies and body taps
======= ========================================

Ports are labelled on met2 tracks at the left edge: S and the outputs below
the row, IN and B above it.

Guard rings
-----------

``Ringed(name, child, net)`` places a built cell inside a contacted p-tap ring
on tap, li and met1, 0.6 um outside the child's extent. The ring is tied to the
child's port ``net`` by a via on the met1 ring, and every port is carried out
past the ring on met2. Note that the ring must be on the same net as every
other substrate tap in the cell, because Magic joins all substrate taps into
one net when it extracts the layout.

``Pockets(name, flavour, w, l, count)`` places ``count`` NMOS devices, each in
its own p-well pocket inside one deep n-well, with bulk tied to source. Each
pocket has a p-tap ring on its device's source net. The deep n-well carries an
n-well ring 0.4 um outside and 1.03 um inside its edge, with an n-tap ring on
VDDA, and n-well strips separate the pockets. A p-tap ring on VSSA encloses
the whole well.

============ ============================================
Port         Net
============ ============================================
Dk, Gk, Sk   drain, gate and source of device k (bulk = Sk)
VDDA         n-tap ring of the deep n-well
VSSA         outer p-tap ring
============ ============================================

Every cell with a ring writes ``build/spice/CELL.rings.json``, which names each
ring, its net, its kind (``ptap`` or ``ntap``), its layers, the region it
guards and its drawn width. ``make rings`` runs the closure check on every such
cell::

    python3 -m mbalay.checks.rings build/gds/CELL.gds build/spice/CELL.rings.json

Each ring is judged on its own band, which is the guarded box grown by the
ring's width, minus the box itself. On each of tap, li1 and met1, the shapes
are clipped to the band and must form a closed loop around the box, so the
loop of a neighbouring or enclosing ring never stands in for an open one. The
tap on the band must also lie under the ring's own implant (psdm for a p-tap
ring, nsdm for an n-tap ring) and clear of the other. The check fails on an
open, missing or misplaced ring, on a wrong implant, and on a missing or
unreadable GDS or sidecar. Shapes that join a ring to the guarded region, such
as the source tie of a pocket, need no special case, because the clip stops
at the box.

Two faults in ``signoff/primitives.toml`` test the check in a copy of the
project. ``ring_segment_deleted`` removes one side of every ring, and
``pocket_ring_opened`` removes one side of the first pocket ring of each
``Pockets`` cell and leaves the deep n-well ring around it closed. The check
must report both open.

``Pockets`` also takes ``pattern``, a string that names the device in each
pocket from left to right. ``pattern="ABBA"`` gives a translinear pair with
each finger in a pocket of its own and both devices centred on the same point,
with ports DA, GA, SA, DB, GB and SB. The tracks of a device that has several
pockets are joined by met1 columns left of the outer ring. With a PMOS flavour
there is no deep n-well and no VDDA port. Each device then sits in an n-well
of its own, 1.27 um from its neighbours, with an n-tap ring on its source, and
the p-tap ring on VSSA encloses all the wells.

Centroid check
--------------

``make centroids`` reads the built GDS of each matched array and checks that
every device is centred on the array. You run it on one cell with::

    python3 -m mbalay.checks.centroid build/gds/CELL.gds KIND

The layout is flattened in memory and its nets are extracted with KLayout, from
diff and poly up through the contacts and metals to met5, and named by the port
labels. A gate is poly over diff. Gates are grouped into devices by their gate
net and the nets of their two diffusions, and MiM units by the net of their top
plate. A gate on B or a unit on BOT is a dummy. An unlabelled net is named
after the ports that a transistor outside the array joins it to, so the gate
line of bit 0 of an NMOS DAC is ``D0:IN+D0B:S`` and the unit drains of its
output are ``VC:OUT``.

====== ========================================== ==============================
Kind   Array                                      Devices grouped by
====== ========================================== ==============================
mirror every row                                  gate net and diffusion nets
pair   every row                                  gate net and diffusion nets
dac    unit rows (no gate on a port but IN or B)  gate net and diffusion nets
mim    every capm unit                            top-plate net
====== ========================================== ==============================

The centroid of a device is the area-weighted mean of its gates or units. The
centre of the array is the middle of the bounding box of every gate of the
array's rows, or of every capm unit, dummies included. Each device must lie
within 5 nm of the centre. The check prints one line for each device with its
offset in nm, and a summary that names the worst device. It also fails on a
missing or unreadable GDS, a net that reaches no port label, a net that
carries two port labels, and a gate without diffusion on both sides.

Common-centroid pair
--------------------

``Pair(name, flavour, w, l, units=(n, n), dummies=1)`` draws devices A and B
in two rows. Each row holds ``n`` fingers of each device, and the upper row is
the lower one with A and B swapped. An even ``n`` gives the mirror's
palindrome in the lower row (ABBA for ``n = 2``, ABABBABA for ``n = 4``), and
an odd ``n`` alternates (ABABAB for ``n = 3``), so both centroids fall on the
middle of the array in either case. The test instance ``mbalay_pair_n`` has
``n = 4``, so its lower row is ABABBABA and its upper row BABAABAB. Both rows share one bulk and have dummies at
their ends. When you need the bulk of each device on its source, use
``Pockets`` with a pattern instead.

======================= ==========================================
Port                    Net
======================= ==========================================
DA, GA, SA, DB, GB, SB  drain, gate and source of devices A and B
B                       bulk, dummies and body taps
======================= ==========================================

Cascode mirror
--------------

``CascodeMirror(name, flavour, w, l, ratios, cascode_w, cascode_l)`` is an
interdigitated mirror with a second row of cascode fingers above it, in the
same order. Every gate of the lower row sits on IN, which is the drain of the
reference's cascode, and every cascode gate sits on VC. The ports are IN,
OUTk, VC, S and B. VC must keep both the lower devices and the reference's
cascode in saturation. Counted from S, it must exceed the cascode's
gate-source voltage by the lower devices' saturation voltage, and stay below
the sum of both gate-source voltages less the cascode's saturation voltage.

``cascode_flavour`` gives the cascode row a flavour of its own, of the same
polarity (for example nfet_01v8 below and nfet_01v8_lvt above).

The ``cascode`` bench runs ``mbalay_cascode_p12`` (pfet_01v8_lvt, W 12 L 2 in
both rows, 1:2) at 1 uA with VC 0.85 V below VDD, against
``mbalay_mirror_p12_plain``, a plain mirror of the same lower devices. On the
extracted netlists (``signoff sim signoff/primitives.toml cascode``), the
ratio error with the output held at the input voltage is at most 6.5e-4 % at
tt, ss and ff. Over outputs from 0.3 V to VDD - 0.6 V, the least output
resistance is 248 MOhm at tt, 245 MOhm at ss and 229 MOhm at ff, which is
57.6, 52.3 and 59.7 times that of the plain mirror, against the 30 of
``cascode_rout_ratio``. The first size tried, W 2 L 2 with W 2 L 1 cascodes,
gave only 4.0 to 7.1 times, because the short cascodes had too little gain
at 1 uA.

Binary-weighted mirror DAC
--------------------------

``Dac(name, flavour, w, l, weights=(1, 2, 4, 8), reference=2, outputs=1)``
draws a current DAC whose output is (code + 1) LSB. Each weight, the
always-on unit and the reference are mirror devices of identical fingers. An
LSB is two fingers, one in each of the two unit rows, and the upper unit row
is the lower one reversed, so every device is centred on the middle of the
array in both directions. The reference has ``reference`` fingers in each unit
row.

The code switches act on the gates. While a bit is on, a pass device connects
its units' gates to IN, and while it is off a second device holds them at S,
so the units carry no current. All units of one output therefore share one
drain node and one row of cascode fingers, in the same order as the units.
The reference has its own cascode, and IN is the drain of that cascode. The
switch row sits between the two unit rows. Set the sizes with ``switch_w``,
``switch_l``, ``cascode_w`` and ``cascode_l``.

In a PMOS DAC, IN sits one source-gate voltage below VDD, at 0.56 V at ss, -40
C and 1.62 V (schematic operating point of the ``dac_p4`` bench, 2026-12-25).
A PMOS pass device with its bulk on VDD cannot pass so low a voltage, so each
bit of a PMOS DAC also has an NMOS pass device (gate on Dk, bulk on VSS) in
parallel with the PMOS one. The NMOS pass devices take a row of their own
above the upper cascode row. The PMOS device passes IN where IN is high (fast,
hot, 1.98 V), and the NMOS device where it is low.

The unit order within a row spreads each device evenly along it, so a
device is not centred in one row on its own. The upper unit row is the lower
one reversed, which puts each device's fingers in mirrored positions, and so
every device's centroid is the centre of the array. A gradient that is linear
in x or y cancels, but a curved gradient does not, and the larger the
offset of a device within one row, the more such a gradient moves it. The
offsets of the centroids within one row (finger pitch 3.18 um) are:

=================== ================================ ===================================
Instance            Device                           Offset in one row, um
=================== ================================ ===================================
``mbalay_dac_n4``   reference, always-on unit        -3.18, -1.59
``mbalay_dac_n4``   bits 0 to 3                      +1.59, +3.18, 0, 0
``mbalay_dac_n4x3`` reference                        -9.54
``mbalay_dac_n4x3`` OUT1 always-on unit, bits 0 to 3 -36.57, -14.31, -6.36, -2.39, -1.19
``mbalay_dac_n4x3`` OUT2 always-on unit, bits 0 to 3 -1.59, +1.59, +1.59, +0.80, +1.99
``mbalay_dac_n4x3`` OUT3 always-on unit, bits 0 to 3 +4.77, +7.95, +4.77, +3.98, +5.17
=================== ================================ ===================================

These come from the finger order of ``Dac.rows()`` and the pitch of the built
unit cell. ``make centroids`` checks the centroids of the whole array on the
built GDS.

With ``outputs`` greater than one, each output gets its own set of weighted
devices, all interleaved in the same array and switched by the same gate
lines. This is how one DAC gives IB1, IB2 and IA2. A PMOS DAC
(``flavour="pfet_01v8"``) can take its reference from the output of an NMOS
DAC, as the Q DAC does from the f0 DAC.

======================= ====================================================
Port                    Net
======================= ====================================================
IN                      reference input, drain of the reference cascode
OUT or OUTk             output, drain of the output's cascodes
D0 to D3                code bits, high to switch a bit on
D0B to D3B              their complements
VC                      cascode gate bias
S                       unit sources
B                       bulk of every unit, cascode and switch row
VSS                     bulk of the NMOS pass devices (PMOS DAC only)
======================= ====================================================

Both polarities take the same code: a bit is on while Dk is high and DkB is
low. The register must drive both, because the DAC holds no inverters.

VC sets the unit drains. The cascode of an output carries from 1 to 16 LSB,
so its source falls by about 90 mV from code 0 to code 15. With VC = 0.7 V
at tt the output's unit drains sit at 0.253 V at code 0 and 0.167 V at code
15, and the unit current at code 0 is 2.5 % above the mean LSB, a systematic
DNL of 0.015 LSB. The ``dac`` bench biases the NMOS DAC at VC = 0.75 V with a
70 nA LSB, which keeps every unit drain at 0.169 V or more at tt, ss and ff
(schematic operating points of the ``dac`` bench at that LSB), above the 4 UT
+ 50 mV that the headroom rule asks.

The PMOS DAC, the primitive of the Q DAC, needs a cascode bias of its own. The
``dac_p4`` bench holds its VC at 0.4 V above ground with a 70 nA LSB. The Q
DAC's LSB is IA2 / 8, from 25 nA (code 0, -40 C) to 479 nA (code 15, 85 C)
with the 40 % PTAT mix of the benches. At VC = 0.4 V the PMOS DAC meets the
DNL and span rows with LSBs of 23, 28, 70, 222 and 444 nA at all seven corners
of ``signoff/primitives_crossings.toml``, the worst DNL 0.070 LSB at ss, -40 C
and 444 nA. With an 890 nA LSB it misses at ss, -40 C (0.59 LSB). At VDD - 1.1
V the PMOS DAC fails the DNL row at ff with a 444 nA LSB (2.44 LSB) and at ss,
-40 C with 222 nA (1.65 LSB), and at VC = 0.75 V it fails at ss with 222 nA
(1.69 LSB). These are extracted runs of the ``dac_p4`` bench on 2026-12-25
(``signoff sim`` with ``--at`` on the LSB and the cascode gate).

The DAC rows on the extracted layouts, with a 70 nA LSB and the bench biases
above, are below (``signoff run signoff/primitives_crossings.toml``,
2026-12-25). The worst of the four crossings is at ss, -40 C, 1.62 V for every
row. The worst sample of the 30 at tt is 0.22 LSB for ``dac_dnl_mc`` and 0.18
LSB for ``dac_p4_dnl_mc``.

=============== ===== ======= ======= ======= ===============
Row             Unit  tt      ss      ff      Worst crossing
=============== ===== ======= ======= ======= ===============
``dac_dnl``     LSB   0.013   0.012   0.015   0.018
``dac_p4_dnl``  LSB   0.003   0.003   0.002   0.007
``dac_p4_span`` A/A   1.000   0.999   1.000   0.999
=============== ===== ======= ======= ======= ===============

The weights must be 1, 2, 4 and so on. A weight list that is not binary, an
empty list, or a reference, output or dummy count below one stops the build.
The 4-bit test DAC with one output is 3 755 um2 and with three outputs
10 371 um2, most of it met2 tracks and their joins. The PMOS test DAC, with
its row of NMOS pass devices, is 4 694 um2.

MiM capacitor array
-------------------

``MimArray(name, units=(n1, n2, ...), rows, w=15, l=15, ring=2)`` draws two or
more capacitors from units of ``sky130_fd_pr__cap_mim_m3_1``, each unit made by
Magic's generator at ``w`` x ``l`` um. Each capacitor fills whole columns of
``rows`` units, and the columns are ordered as a palindrome, so every
capacitor is centred on the middle of the array (ABBA for two capacitors of
two columns each). At most one capacitor may have an odd number of columns.
The biquad's pair is ``units=(44, 44), rows=11``, eight columns of eleven
units. A planted fault that draws C1 at half size uses ``units=(22, 44)``.

Units sit 16.895 um apart in x and 15.89 um in y, the closest that the
capacitor, via3 and wide-met4 spacing rules allow with 0.05 um to spare. The
generator's own array pitch is 18.06 x 17.0 um. A ring of narrow dummy
capacitors, ``ring`` um wide (2 um by default), surrounds the array. At the
sides the dummies keep the column spacing, and at the ends they sit 1.4 um
from the array, where each column's riser via lands. Every dummy has its top
plate tied to the bottom plate.

All bottom plates sit on one met3 sheet, the port BOT, which covers the whole
array and its ring. The top plates of a column are joined on met4. Each
column rises on met5 to its capacitor's met4 bus. The bus of C1 runs above the
array and the bus of C2 below it, so the two capacitors see the same routing.
Further capacitors take further buses outward, alternating top and bottom.

========= =========================================
Port      Net
========= =========================================
Ck        top plate of capacitor k (met4 bus)
BOT       bottom plates and dummies (met3 sheet)
========= =========================================

The space under the met3 sheet is free. You may place devices there and route
on li, met1 and met2, because the sheet is grounded and shields them from the
top plates. Via2 up to the sheet may only carry BOT, and it must stay 0.1 um
from the edge of every capacitor (rule capm.8). Nothing may use met3, met4 or
met5 inside the array outline.

The extracted test instances give these values (``signoff sim
signoff/primitives.toml mimcap``, extracted netlists):

================== ========== ========== ========== ============
Instance           Corner     C1, pF     C2, pF     C1/C2 - 1
================== ========== ========== ========== ============
mbalay_mim_2x20p   tt         21.236     21.234     0.011 %
mbalay_mim_2x20p   ss         23.842     23.840     0.009 %
mbalay_mim_2x20p   ff         18.789     18.787     0.012 %
mbalay_mim_4p      tt         3.869      3.867      0.053 %
================== ========== ========== ========== ============

Each unit is 459.9 fF by the kit's figures (2.00 fF/um2 and 0.19 fF/um on a
side of 14.975 um, because the model takes the kit's ``m3_dw`` of -0.025 um
off each side), so the 44 units of C1 give 20.24 pF. The remaining 1.00 pF at
tt comes from the met4 columns, risers and bus over the grounded sheet.
``tests/test_mimcap.py`` extracts one unit and measures it in ngspice, and it
must agree with the hand figure within 0.2 %. The array with its ring
and buses is 27 109 um2 (``mbalay_mim_2x20p.area_um2``).
