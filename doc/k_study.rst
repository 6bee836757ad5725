K study
=======

The MO-CCCA is a translinear gain cell in weak inversion. The diode pair
(``xdiodes``) carries IA1 from its common source S into the tail mirror
``xta1``, and each output pair k (``xpair1`` to ``xpair4``) carries IA2 from
its common source Tk into the tail mirror ``xta2``. The side of a pair on INP
is copied to OUTk by a PMOS load mirror of ratio 1 and the side on INN is taken
directly, so each output is n = 2 times the signal of one side. The gain from
INP - INN to every output is then K = n IA2 / (2 IA1) = IA2 / IA1
(*A new current-mode current-controlled SIMO-type universal filter*, section
2, equation (1)).

The study measures K by AC at each of the four outputs and sets beside it the
same formula taken from the cell's own operating point,
K = n I(Tk) / (2 I(S)), where I(S) and I(Tk) are the tail currents that the
mirrors actually deliver. K by AC over the formula must lie within 0.95 to 1.05
at every corner, f0 code, Q code and output. The worst point decides, and the
study exits with 0 only if it passes and every run succeeded.

Running the study
-----------------

You start it with::

    python3 -m mbalay.study.k [NETLIST] [--corners tt ss ff] [--codes 0 8 15] [--jobs 2] [--out build/study/k]

The netlist must be named after its cell. By default the study reads the
hierarchical schematic netlist ``build/spice/mbalay_mocca.spice``, which
``python3 -m mbalay mbalay_mocca`` writes, because the layout is not drawn yet.
The study copies its input into ``inputs/`` of the run folder first.

Each corner and f0 code is one ngspice run with one thread, at most two at
once, in a folder of its own that is emptied first. The run steps through the
eight Q codes with ``alter`` and does an operating point and an AC analysis at
each. The deck loads the model section, mismatch switches, passive corner,
supply and temperature that signoff uses at that corner, and follows the
testbench ``benches/mocca_k.sp``:

- VDDA at the corner's supply, with every output held at 0.75 V through a 0 V meter
- IA2 = (code + 1) x 2/9 uA x (0.6 + 0.4 T / 300.15 K) and IA1 = (q + 1) IA2 / 4,
  pushed into the IA2 and IA1 pins through 0 V meters
- an AC current of 1 into INP, with INN left at its DC point
- K = Re(-i(Vout)) at 1 kHz for each output

The pin currents read through the meters must match the values above within
0.1 %, which guards the deck against a wrong unit or sense.

Finding the devices
-------------------

The study takes the devices from ``Mocca.transistors()``, which gives every
transistor with its nets as the cell sees them, and then checks that the
netlist holds exactly the same fingers in each group. A netlist that is older
than the cell stops the study with a message that names the missing and extra
fingers. The study also stops unless every diode finger has its source on S
and every finger of pair k has its source on Tk.

====== ================================================== ===================
Group  Fingers                                            Quantities read
====== ================================================== ===================
s      ``xta1`` fingers whose drain is S                  ID
t1..t4 ``xta2`` fingers whose drain is Tk                 ID
d      ``xdiodes`` fingers whose gate is INP              gm, ID
p1..p4 ``xpair{k}`` fingers whose gate is INP             gm, ID
====== ================================================== ===================

Each quantity is read from the operating point as
``@m.xdut.<path>.m<model>[id]`` (for example
``@m.xdut.xta1.xm2.msky130_fd_pr__nfet_01v8[id]``) and summed over the
fingers of its group. A missing, empty, short or unreadable file, an ngspice
error, a pin current off the bench, or a tail current, ID or K that is not
positive fails the run.

============== ===============================================================
Quantity       Taken as
============== ===============================================================
IA2/IA1        4 / (q + 1), the bench's ratio
I(S), I(T)     sum of ID over the fingers of group s, or of group tk
K AC           Re(-i(Vout)) at 1 kHz with 1 A AC into INP
K formula      n I(Tk) / (2 I(S)), with n = 2 from ``Mocca.n``
Ratio          K AC / K formula, which must lie within 0.95 to 1.05
K gm           K formula x (gm/ID of group pk) / (gm/ID of group d), in the CSV only
============== ===============================================================

The printed table has one row for each corner, f0 code and Q code, and shows
the output with the ratio farthest from 1. The same table is written to
``k_study.rst`` in the run folder, so you can paste it into this page after a
new run. The CSV holds every output.

Results
-------

The table below was printed by::

    taskset -c 4-7 python3 -m mbalay.study.k

on 2026-12-24 at 18:53 UTC, on the schematic netlist
``build/spice/mbalay_mocca.spice`` as built at 18:51 UTC from the cell in the
work tree at that time (SHA-1 ``1f606d22f9e97d035bdf41513257504141514b26``).
The nine runs took 16 s on two cores. The run exited with 1, because 76 of
the 288 ratios lie below 0.95. The worst ratio is 0.9115 at ff, f0 code 15,
Q code 0. The four outputs agree with each other within 4e-7 of K, so on the
schematic the output named in each row is picked by numerical noise.

====== ==== ==== ======= ======= ======= ====== ======= ====== ======
Corner f0   Q    IA2/IA1 I(S)    I(T)    K      K       Ratio  Output
       code code         (nA)    (nA)    AC     formula
====== ==== ==== ======= ======= ======= ====== ======= ====== ======
tt     0    0    4.000   54.0    214.7   3.7452 3.9758  0.9420 OUT2
tt     0    1    2.000   108.3   216.2   1.8950 1.9971  0.9489 OUT4
tt     0    2    1.333   162.7   216.9   1.2706 1.3332  0.9531 OUT1
tt     0    3    1.000   217.2   217.3   0.9561 1.0006  0.9556 OUT2
tt     0    4    0.800   271.7   217.6   0.7661 0.8008  0.9567 OUT4
tt     0    5    0.667   326.4   217.9   0.6386 0.6675  0.9566 OUT3
tt     0    6    0.571   381.0   218.1   0.5466 0.5723  0.9552 OUT1
tt     0    7    0.500   435.7   218.2   0.4769 0.5008  0.9523 OUT4
tt     8    0    4.000   490.4   1955.8  3.7042 3.9878  0.9289 OUT1
tt     8    1    2.000   983.7   1966.0  1.8931 1.9986  0.9472 OUT1
tt     8    2    1.333   1477.7  1970.2  1.2789 1.3333  0.9592 OUT1
tt     8    3    1.000   1971.9  1972.7  0.9684 1.0004  0.9680 OUT4
tt     8    4    0.800   2466.2  1974.5  0.7804 0.8006  0.9748 OUT2
tt     8    5    0.667   2960.5  1975.9  0.6542 0.6674  0.9802 OUT4
tt     8    6    0.571   3454.7  1977.0  0.5634 0.5723  0.9846 OUT1
tt     8    7    0.500   3948.8  1978.0  0.4950 0.5009  0.9882 OUT4
tt     15   0    4.000   874.0   3477.9  3.6773 3.9792  0.9241 OUT1
tt     15   1    2.000   1752.2  3499.0  1.8880 1.9969  0.9454 OUT1
tt     15   2    1.333   2630.9  3506.7  1.2783 1.3329  0.9590 OUT2
tt     15   3    1.000   3509.6  3511.2  0.9694 1.0005  0.9690 OUT1
tt     15   4    0.800   4387.9  3514.3  0.7823 0.8009  0.9768 OUT1
tt     15   5    0.667   5265.7  3516.7  0.6567 0.6678  0.9833 OUT1
tt     15   6    0.571   6142.9  3518.5  0.5663 0.5728  0.9887 OUT4
tt     15   7    0.500   7019.3  3520.1  0.4982 0.5015  0.9935 OUT3
ss     0    0    4.000   58.0    224.6   3.6430 3.8751  0.9401 OUT2
ss     0    1    2.000   116.4   231.8   1.8855 1.9909  0.9470 OUT3
ss     0    2    1.333   175.0   233.3   1.2679 1.3328  0.9513 OUT3
ss     0    3    1.000   233.7   234.0   0.9552 1.0012  0.9541 OUT3
ss     0    4    0.800   292.5   234.5   0.7660 0.8016  0.9556 OUT3
ss     0    5    0.667   351.3   234.8   0.6390 0.6684  0.9560 OUT3
ss     0    6    0.571   410.2   235.1   0.5475 0.5731  0.9552 OUT3
ss     0    7    0.500   469.1   235.3   0.4781 0.5017  0.9531 OUT3
ss     8    0    4.000   528.0   2063.1  3.6288 3.9076  0.9286 OUT1
ss     8    1    2.000   1058.7  2107.7  1.8805 1.9908  0.9446 OUT1
ss     8    2    1.333   1589.9  2118.0  1.2721 1.3322  0.9549 OUT1
ss     8    3    1.000   2121.0  2122.9  0.9632 1.0009  0.9623 OUT2
ss     8    4    0.800   2651.7  2126.0  0.7760 0.8017  0.9679 OUT2
ss     8    5    0.667   3182.1  2128.2  0.6502 0.6688  0.9722 OUT1
ss     8    6    0.571   3711.9  2129.8  0.5598 0.5738  0.9757 OUT2
ss     8    7    0.500   4241.0  2131.2  0.4917 0.5025  0.9784 OUT1
ss     15   0    4.000   940.7   3635.8  3.5459 3.8648  0.9175 OUT4
ss     15   1    2.000   1885.0  3741.1  1.8515 1.9847  0.9329 OUT1
ss     15   2    1.333   2828.5  3764.6  1.2550 1.3309  0.9429 OUT1
ss     15   3    1.000   3770.7  3775.0  0.9511 1.0011  0.9500 OUT2
ss     15   4    0.800   4710.7  3781.1  0.7668 0.8027  0.9554 OUT3
ss     15   5    0.667   5648.3  3785.3  0.6431 0.6702  0.9596 OUT2
ss     15   6    0.571   6582.7  3788.4  0.5542 0.5755  0.9630 OUT1
ss     15   7    0.500   7513.5  3790.8  0.4872 0.5045  0.9657 OUT1
ff     0    0    4.000   49.1    195.9   3.7454 3.9896  0.9388 OUT4
ff     0    1    2.000   98.4    196.7   1.8934 1.9986  0.9474 OUT4
ff     0    2    1.333   147.9   197.1   1.2703 1.3333  0.9528 OUT4
ff     0    3    1.000   197.4   197.5   0.9565 1.0002  0.9562 OUT3
ff     0    4    0.800   247.0   197.7   0.7668 0.8003  0.9581 OUT4
ff     0    5    0.667   296.7   197.9   0.6393 0.6670  0.9586 OUT4
ff     0    6    0.571   346.4   198.1   0.5474 0.5717  0.9575 OUT4
ff     0    7    0.500   396.2   198.2   0.4777 0.5003  0.9549 OUT4
ff     8    0    4.000   445.9   1786.4  3.6778 4.0059  0.9181 OUT4
ff     8    1    2.000   894.8   1790.9  1.8869 2.0014  0.9428 OUT1
ff     8    2    1.333   1344.6  1793.4  1.2798 1.3338  0.9595 OUT4
ff     8    3    1.000   1794.7  1795.1  0.9724 1.0002  0.9722 OUT4
ff     8    4    0.800   2245.1  1796.4  0.7859 0.8001  0.9822 OUT4
ff     8    5    0.667   2695.7  1797.4  0.6604 0.6668  0.9904 OUT4
ff     8    6    0.571   3146.3  1798.3  0.5700 0.5716  0.9972 OUT4
ff     8    7    0.500   3597.1  1799.1  0.5016 0.5001  1.0029 OUT1
ff     15   0    4.000   795.0   3182.8  3.6492 4.0037  0.9115 OUT4
ff     15   1    2.000   1594.6  3190.3  1.8826 2.0007  0.9410 OUT4
ff     15   2    1.333   2395.3  3194.3  1.2810 1.3336  0.9605 OUT1
ff     15   3    1.000   3196.4  3197.0  0.9754 1.0002  0.9752 OUT4
ff     15   4    0.800   3997.7  3199.1  0.7897 0.8002  0.9868 OUT4
ff     15   5    0.667   4799.0  3200.7  0.6646 0.6670  0.9965 OUT4
ff     15   6    0.571   5600.4  3202.1  0.5745 0.5718  1.0047 OUT1
ff     15   7    0.500   6401.7  3203.3  0.5063 0.5004  1.0118 OUT1
====== ==== ==== ======= ======= ======= ====== ======= ====== ======

At tt, f0 code 8, K by AC over IA2/IA1 (``k_ac_over_nominal`` in the CSV)
equals the ``k_law`` figures of ``benches/mocca_k.sp`` to the five decimals of
the CSV at every Q code, in a run of that testbench by hand on the same
netlist with the study's tt model header.

What the ratios show
--------------------

K by AC lies below the formula at low Q codes everywhere, by 6 to 9 % at Q code
0 and 5 to 7 % at Q code 1. The ratio rises with the Q code and passes from
Q code 2 on at every corner and code except ss, f0 code 15, where it is 0.9429
at Q code 2 and only 0.9500 at Q code 3. Two effects that the formula leaves out
account for the shortfall:

- The formula assumes that the diodes and the output pairs have the same gm/ID,
  which holds only deep in weak inversion. At Q code 0 each output device
  carries four times the current of a diode, so its gm/ID is lower. At tt,
  f0 code 8 the diodes have 25.0 /V and the pairs 24.2 /V, which takes 3.5 %
  off K. At Q code 7 the diodes carry twice the pair current and the sense
  reverses, which is why the ratio exceeds 1 at ff.
- The input current does not all enter the diodes. The diode's own gds and the
  gds of the common-mode sink on the same node take part of it. In a probe run
  by hand at tt, f0 code 8, Q code 0 on the same netlist, V(INP) - V(INN) was
  158.2 kOhm against 162.8 kOhm for 1/gm of the diode, and the two gds terms
  (86 nS and 90 nS) are 2.9 % of its gm of 6.14 uS.

With the gm/ID correction (K gm in the CSV), K by AC is 0.93 to 0.97 of it at
every point, so the second effect and the smaller losses at the outputs stay
after the first is removed. Both effects belong to the cell. Meeting 5 % at
Q code 0 needs the diodes and pairs closer to weak inversion, or a smaller
shunt at INP and INN, and that is a sizing change in the cell.

The tail currents
-----------------

The formula from the tail currents agrees with the bench's IA2/IA1 within
0.6 % at tt and 0.3 % at ff. At ss it is up to 3.4 % low, because the mirrors
deliver less than they are given: I(T) is 0.938 of IA2 at ss, f0 code 0,
Q code 0, where V(T) is 100 mV and V(S) 149 mV. At every corner I(S) is 0.969
to 0.988 of IA1 and I(T) 0.938 to 0.990 of IA2. The study judges K against the
tail currents that flow, so these losses do not enter its ratio, but they do
enter the bench's ``k_law``, which is K by AC over IA2/IA1. In the same run
that figure lies between 0.886 (ss, f0 code 15, Q code 0) and 1.013, and it
is below 0.95 at the same 19 rows as the ratio.

Files
-----

The run folder ``build/study/k/`` contains:

=============================== ===============================================
Path                            Contents
=============================== ===============================================
``inputs/``                     the copy of the netlist behind the results
``runs/<corner>_code<code>/``   ``k.sp``, ``.spiceinit``, ``ngspice.log``,
                                ``op_q<q>.txt`` and ``ac_q<q>.txt`` for each
                                Q code
``k_study.csv``                 one row per corner, f0 code, Q code and output,
                                with the pin currents, V(S), V(Tk), gm/ID of the
                                diodes and pairs and K gm
``k_study.rst``                 the printed table
``study.log``                   the output of the run above, copied there
                                after the run
=============================== ===============================================

``tests/test_study_k.py`` checks the verdict just past each edge of 0.95 to
1.05, the choice of the worst Q code with unequal ratios in both orders, the
reading of the operating-point and AC files (missing and garbled ones fail),
the formula against hand figures in ``tests/cases/study_k/``, and the finder on
the schematic, on a netlist older than the cell and on a pair wired to the
wrong tail. Its one ngspice test, marked ``simulation``, runs tt, f0 code 8
and compares the formula at Q code 3 with IA2/IA1 = 4 / (3 + 1) = 1.0, and at
Q codes 0 and 7 with 4.0 and 0.5, which a swapped sense would miss at Q code 3
alone.
