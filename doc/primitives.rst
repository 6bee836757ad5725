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

Sizes are in microns on the 0.005 um grid. The minimum sizes are those of the
device generators:

============== ======== ========
Flavour        W min    L min
============== ======== ========
nfet_01v8      0.42     0.15
nfet_01v8_lvt  0.42     0.15
pfet_01v8      0.42     0.15
pfet_01v8_lvt  0.42     0.35
============== ======== ========

Interdigitated mirror
---------------------

``Mirror(name, flavour, w, l, ratios, dummies=1)`` draws one reference and one
or more outputs from identical single-finger devices. ``ratios`` gives the
units of each device, reference first, so ``(1, 4)`` is a 1:4 mirror. The
finger order is a palindrome, so every device has its centroid at the middle
of the row (ABBA for 1:1, BBABB for 1:4). When more than one device has an odd
unit count, every count is doubled to keep the order symmetric.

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

Common-centroid pair
--------------------

``Pair(name, flavour, w, l, units=(n, n), dummies=1)`` draws devices A and B
in two rows. Each row holds ``n`` fingers of each device, and the upper row is
the lower one with A and B swapped. An even ``n`` gives ABBA order in the
lower row, and an odd ``n`` alternates, so both centroids fall on the middle
of the array in either case. Both rows share one bulk and have dummies at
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
OUTk, VC, S and B. VC must leave the lower devices in saturation, so it is set
at least one saturation voltage above the lower gate voltage plus the cascode's
gate-source voltage.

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
B                       bulk of every row
======================= ====================================================

Both polarities take the same code: a bit is on while Dk is high and DkB is
low. The register must drive both, because the DAC holds no inverters.

VC sets the unit drains. The cascode of an output carries from 1 to 16 LSB,
so its source falls by about 90 mV from code 0 to code 15. With VC = 0.7 V
at tt the output's unit drains sit at 0.253 V at code 0 and 0.167 V at code
15, and the unit current at code 0 is 2.5 % above the mean LSB, a systematic
DNL of 0.015 LSB. The benches use VC = 0.75 V, which keeps every unit drain
at 0.169 V or more at tt, ss and ff (schematic operating points of the
``dac`` bench), above the 4 UT + 50 mV that the headroom rule asks.

The weights must be 1, 2, 4 and so on. A weight list that is not binary, an
empty list, or a reference, output or dummy count below one stops the build.
The 4-bit test DAC with one output is 3 755 um2 and with three outputs
10 371 um2, most of it met2 tracks and their joins.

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

Each unit is 461.4 fF by the kit's figures (2.00 fF/um2 and 0.19 fF/um), so
the 44 units of C1 give 20.30 pF. The remaining 0.93 pF at tt comes from the
met4 columns, risers and bus over the grounded sheet. The array with its ring
and buses is 27 109 um2 (``mbalay_mim_2x20p.area_um2``).
