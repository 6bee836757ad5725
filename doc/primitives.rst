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
ring, its net, its layers and the region it guards. ``make rings`` runs the
closure check on every such cell. For each ring it confirms with KLayout that
the tap, li1 and met1 shapes form one closed loop around the guarded region,
and it fails on an open, missing or misplaced ring and on a missing or
unreadable GDS or sidecar::

    python3 -m mbalay.checks.rings build/gds/CELL.gds build/spice/CELL.rings.json

The fault ``ring_segment_deleted`` in ``signoff/primitives.toml`` removes one
side of every ring in a copy of the project. The check must report it open.
