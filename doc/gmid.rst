Sizing from gm/ID
=================

Device sizes are computed from tables of single devices, never typed. The
tables in ``mbalay/gmid/`` hold what one device of each flavour does at each
gm/ID, and ``mbalay.gmid.lookup`` turns a current and a gm/ID into a width, a
gate voltage and the small-signal figures of that device. When the design
point moves, you rerun the sizing code and every device follows.

The tables
----------

Each table is a CSV file for one flavour and one corner, for example
``nfet_01v8_tt.csv``. Its first line says that it is generated and by which
command, and the comment lines after it give the kit, the flavour, the corner,
the reference width and the model library. The sweep covers these points:

========== =========================================================
Flavours   nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
Lengths    0.15, 0.25, 0.5, 1, 2, 4 and 8 um (pfet_01v8_lvt: 0.35,
           0.5, 1, 1.5, 2, 4 and 8 um)
Corners    tt, ss, ff
Temps      -40, 27 and 85 C
Vds        0.3 and 0.9 V (Vsd for the pfets)
Device     W 4 um, nf 1, source and bulk tied (Vsb 0)
========== =========================================================

The gate voltage of every device is swept from 0 to 1.8 V in 2 mV steps, and
its curve is resampled onto a gm/ID grid in steps of 0.5 /V. The grid starts
at 3 /V and stops where the curve flattens, which is where one unit of gm/ID
moves the current by more than a factor of e squared. On such a flat stretch
gm/ID no longer sets the bias. This cuts the last few units below the
weak-inversion plateau, and it cuts the pfet_01v8 tables at a shoulder of the
model near gm/ID 17, so at 27 C these tables end at 14.5 to 17 /V. Every
tabulated length is an edge of the model's length bins at 4 um, and only the
0.18 um edge is left out.

============ ============================================================
Column       Contents
============ ============================================================
``temp``     temperature, C
``vds``      drain-source voltage magnitude, V
``l``        drawn length, um
``gm_id``    gm/ID, 1/V (the key)
``id_w``     drain current per um of width, A/um
``gds_id``   gds/ID, 1/V
``vgs``      gate-source voltage magnitude, V
``vdsat``    Vdsat magnitude, V
``cgg_w``    gate capacitance per um of width, F/um
============ ============================================================

The current, gm, gds, Vdsat and Cgg are read from the operating point of the
BSIM4 instance inside the kit's subcircuit (for example
``@m.x0.msky130_fd_pr__nfet_01v8[gm]``). Note that this Cgg leaves out the
gate overlap capacitance. For nfet_01v8 at 1 um the AC gate current shows
about 0.49 fF per um of width more than the operating point, which you must
add where it matters, as it does at short lengths.

Looking up a device
-------------------

You call the lookup with the flavour, the length, the drain current and the
gm/ID, for example::

    from mbalay import gmid

    point = gmid.lookup("nfet_01v8_lvt", 1.5, 4e-6, 15.0, corner="ss", temp=85)
    w = gmid.width("nfet_01v8_lvt", 1.5, 4e-6, 15.0, corner="ss", temp=85)

=========== ========== ==================================================
Argument    Default    Meaning
=========== ========== ==================================================
``flavour``            one of the four flavours
``l``                  length in um, from the flavour's minimum to 8 um
``current``            drain current magnitude in A
``gm_id``              gm/ID in 1/V
``corner``  ``"tt"``   tt, ss or ff
``temp``    27         -40, 27 or 85 C
``vds``     0.9        Vds magnitude in V, from 0.3 to 0.9
``kit``     sky130A    the kit, checked with ``kit.check_kit``
=========== ========== ==================================================

``lookup`` returns a ``Point`` with these fields:

=========== ====================================================
Field       Contents
=========== ====================================================
``w``       width in um that carries the current at the gm/ID
``vgs``     gate-source voltage magnitude, V
``vdsat``   Vdsat magnitude, V
``gm``      gm/ID times the current, S
``gds``     gds/ID times the current, S
``cgg``     Cgg/W times the width, F
=========== ====================================================

The point also repeats ``flavour``, ``l``, ``current`` and ``gm_id``.

Between two tabulated lengths the lookup interpolates linearly in log L.
Along gm/ID, and between Vds of 0.3 and 0.9 V, it interpolates linearly. The
current density, gds/ID and Cgg/W are interpolated as logarithms. Temperature
is never interpolated.

``gmid.width`` gives the same width rounded up to the 0.01 um grid of device sizes and
held at or above the flavour's minimum width of 0.42 um. A rounded-up width
runs at a slightly lower current density, so its gm/ID is slightly higher than
asked. A device held at 0.42 um for a very small current sits deeper in weak
inversion than the request.

``gmid.gm_id_range`` returns the gm/ID span that a lookup accepts at a given
flavour, length, corner, temperature and Vds. Near the top of that span the
current changes fast with gm/ID, so the errors below grow there.

Errors
------

A request outside the tables raises ``gmid.RangeError``, a subclass of
``kit.ParameterError``. The message starts with the argument and gives the
table's range, for example::

    gm_id = 26.51 /V: outside the table's 3 to 26.5 /V for nfet_01v8 at tt, 27 C, l = 1 um, vds = 0.9 V
    l = 0.145 um: outside the table's 0.15 to 8 um for nfet_01v8
    temp = 28 C: not tabulated (the tables hold -40, 27, 85 C, and temperature is not interpolated)

The lookup never extrapolates. An unknown flavour or kit raises
``kit.ParameterError`` from the kit checks. A table file that is missing, or
whose generated line, header, column line or rows do not read as the sweep
wrote them, raises ``gmid.TableError`` with the file and line number.
``gmid.load(folder)`` reads the tables of another folder, which is how the
tests damage a copy.

Accuracy
--------

``tests/test_gmid.py`` sizes one nfet_01v8_lvt at 1.5 um and one
pfet_01v8_lvt at 3 um from the tables and runs each in ngspice. Where the
device reaches the requested gm/ID, its current must be within 2 % of the
request, and at the requested current its gm and Cgg must be within 2 % and
its Vgs within 5 mV of the lookup.

The check mode of the sweep compares the tables with devices that are not in
them, at every corner and temperature, for gm/ID from 5 to 20 /V in steps of
0.25 /V. The width errors below are the ranges over the four flavours.

============================================== ============ ============ ========
Request                                        Within 2 %   Median       Worst
============================================== ============ ============ ========
length between tabulated ones, 0.5 um and up   84 to 98 %   0.2 to 0.4 % 16 %
length between tabulated ones, below 0.5 um    31 to 88 %   1.2 to 3.3 % 52 %
Vds of 0.6 V, 0.5 um and up                    50 to 77 %   0.9 to 2.0 % 18 %
W 8 um in one finger                           1 to 44 %    2.3 to 14 %  215 %
W 2 um                                         9 to 31 %    3.1 to 5.2 % 71 %
W 1 um                                         1 to 15 %    6.2 to 14 %  127 %
W 0.42 um                                      3 to 29 %    5.3 to 20 %  215 %
============================================== ============ ============ ========

Between tabulated lengths of 0.5 um and up, Vgs is good to 0.8 to 1.5 mV
(median) and 15 mV (worst), and Cgg to 2 %. Because 1 mV of Vgs is 2 % of
current at gm/ID 20, you should bias a device from a current, not from the
looked-up Vgs. Below 0.5 um, use a tabulated length where you can. At a Vds
between the two tabulated ones, gds is only a rough figure (a median error of
20 to 54 %).

Narrow and wide devices
-----------------------

The sky130 models are binned in width, with bin edges at 1, 3, 5 and 7 um
(and at 0.55 um for all but nfet_01v8_lvt), and the tables describe the 3 to
5 um bin only. The rows for W other
than 4 um in the table above show how far other widths stray. The bins apply
to the width of one finger (W/nf), and a W 8 um device with nf 2 carries
twice the current of the 4 um reference to within 0.001 %. You should therefore build
a wide device from fingers of 3 to 5 um. A device narrower than 3 um does not
follow the tables, so check it in ngspice with its own width, or choose a
longer length that pushes its width up.

Regenerating the tables
-----------------------

You regenerate the tables from the project's root with::

    python3 -m mbalay.gmid.sweep --jobs 3

The sweep makes 36 ngspice runs, one for each flavour, corner and
temperature, with every length at both Vds in one deck. Each run is one
thread, ``--jobs`` of them run at once, and each worker has its own folder in
``build/gmid/`` (``--work`` moves it). The models are loaded by corner name
from ``libs.tech/combined/sky130.lib.spice`` of the kit, or from
``libs.tech/ngspice/sky130.lib.spice`` where the combined library is missing.
A run that fails or passes the 600 s timeout stops the sweep with its message,
and no table is written unless every run passed.

The committed tables were made with ``--jobs 3`` in 143 s on a shared
machine. They hold 22 918 lines and 1 238 120 bytes in all. You run the accuracy check
with ``python3 -m mbalay.gmid.sweep --jobs 3 --check``, which takes about
3 minutes and writes nothing.

The tables ship with the package through ``[tool.setuptools.package-data]``
in ``pyproject.toml``.
