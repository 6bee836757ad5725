Design review table
===================

This table is the mbalay project's record of the design review findings
raised against the architecture, and of how each one is closed. Rows R1 to R11
restate the findings of *Design review of the mbalay plan* (sections R1 to
R11), which were worked by hand and with short ngspice runs on the SKY130
models at schematic level, with ideal bias sources. Rows S1 to S4 are a second
set of findings, cases 1 to 4 of issue 7, found by reading *mbalay
architecture* and the locked specification without simulation; each may still
turn out wrong when its part runs the shortest simulation that would show it.
Every row gives the failing case, the fix (for the R rows, the change now in
*mbalay architecture*, section named; for the S rows, the proposed one), and
the test or run that covers it. No limit of the specification was eased to
close any row. Rows C1 to C9 restate *Design review of the mbalay plan*,
sections Review of the cell plan and Review of the copy mirrors. Rows D1 to D8,
E1 to E4 and G1 to G5 restate sections Review of the first cells, Review of the
changed plan and Review of the tracking zero and the ripple budgets of the same
document. The project
holds the primitives of ``signoff/primitives.toml``, the CCCII(±) with its
layout (``signoff/cccii.toml``, every row on the extracted netlists) and the
MO-CCCA on its schematic (``signoff/mocca.toml``).

Severity has the meaning given in *Design review of the mbalay plan*: **H**
fails a binding row at a CI corner (tt, ss hot, ff cold) or breaks the block;
**M** fails a row only at a crossing, or leaves a claim untested; **L** moves a
figure but keeps it within its window. The S rows are graded on the same scale.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 4 26 24 6

   * - Id
     - Finding
     - Failing case
     - Sev
     - Fix
     - Covered by
     - Status
   * - R1
     - The X-branch mirror diodes of the CCCII run out of headroom.
     - With only the loop devices in ``_lvt``, a ``pfet_01v8`` X-branch diode needs 0.87 V at 0.75 uA at ss, 85 C, 1.62 V, so the upper X device keeps 22 to 27 mV; Rx rises from 41 kOhm to as much as 93 kOhm and f0 drops to 91 to 129 kHz against the 150 kHz minimum. At ss, -40 C, 1.62 V the stack asks 0.18 V more than the supply and the integrator ends on a rail.
     - H
     - The X-branch mirror diodes, Z copies and VCM stages are ``_lvt`` as well; a 10/1 ``_lvt`` diode leaves 0.44 V (Rx 35 kOhm) at ss 85 C and 0.23 V (Rx 50 kOhm) at ss -40 C. A headroom rule applies at every corner and crossing: each device of the stack keeps Vds of at least 4 UT plus 50 mV, and X sources and sinks 2 IB within 60 mV (*mbalay architecture*, The CCCII(±)).
     - The ``headroom`` row of ``signoff/cccii.toml`` (``cccii_headroom`` bench, codes 0, 8 and 15, X driven at 0 and +-2 IB, tt, ss and ff, on the extracted layout), which runs but is not met (-196 mV at ss code 0 on the row layout, -195 mV on the first layout, pending row ``cccii:spec:headroom``), and the same row at the four crossings in ``signoff/cccii_crossings.toml`` (CCCII datasheet, Crossings).
     - open
   * - R2
     - The paper's Rx expression describes a different loop.
     - This loop obeys Rx = 1/(gm,n + gm,p): at code 8, tt, the operating point gives 35.5 kOhm, whereas (2 sqrt(2 Keff IB))^-1 with K taken from gm^2/(2 ID) gives 72.5 kOhm, the value of a series loop. The overdrives are -95 mV (NMOS) and -112 mV (PMOS), so a Keff drawn from Vov has no meaning.
     - M
     - The architecture states this loop's own law; the study prints the paper's expression beside it and reports it out of range wherever the overdrive is not positive (*mbalay architecture*, The CCCII(±) and Studies).
     - The Rx study (``python3 -m mbalay.study.rx`` on the extracted netlists, Rx study page): the loop's law is within 0.4 % of Rx by AC at codes 8 and 15 at tt, ss and ff and at code 0 at ff, but 1.141 at tt and 1.693 at ss at code 0, where the NMOS output has 28 mV and -5 mV of Vds (pending row ``study:rx_k``). ``tests/test_study_rx.py`` requires the paper's expression to be reported out of range at code 8. The K half comes with the MO-CCCA.
     - open
   * - R3
     - A shared VCM buffer sits in series with Rx.
     - A single class-AB follower of 4.2 kOhm output resistance returning both X currents pulled f0 from 200 to 182 kHz at code 8 and from 356 to 304 kHz at code 15 in a sympy model of the loop; at 9 kOhm, code 8 fell to 166 kHz.
     - L
     - Each X terminal has its own flipped voltage follower, with output resistance below Rx at code 15 divided by 100, about 0.2 kOhm (*mbalay architecture*, Bias and reference).
     - The biquad ac bench and tuning bench, run once with the real VCM stages and once with an ideal source at codes 8 and 15; f0 must agree within 2 %.
     - open
   * - R4
     - The aggressor has no path to the biquad in the ripple bench.
     - Every supply pin met its own ideal source and the substrate was not modelled, so by superposition the running aggressor added exactly nothing to the LP current; only a fault sharing a bond wire could ever couple, and the shared 1.8 V supply was missing.
     - M
     - One board source feeds both domains through a shared, named package and board impedance; a lumped substrate resistance joins the aggressor's taps to the p-tap ring; the aggressor runs in bursts at 100 kHz; ``aggressor_pct`` is the figure with the aggressor running minus the figure with it idle (*mbalay architecture*, Testbenches).
     - The ripple bench: a project test that reads the signoff report and requires ``ripple.aggressor_pct`` non-zero at tt, the unfaulted ``ripple`` row met, and the aggressor fault failing it.
     - open
   * - R5
     - The NMOS drains of the CCCII carry the supply ripple.
     - With every PMOS cascoded but not the NMOS, the loop's NMOS output device drains into a VDDA-referenced diode; its gds of about 0.2 uS passes 10 nA per 50 mV per CCCII, both CCCIIs add at f0 (2.24 times at LP), and the 1:8 output turns this into 110 to 172 nA at the LP pin (tt and ss 85 C) against 100 nA.
     - H
     - Cascodes both ways: a drain on a VDDA diode gets a VSSA-referenced cascode and the reverse. Ripple budget of 12.5 nA at core scale, at most 30 nS from VDDA to the Z outputs of each CCCII and of the MO-CCCA (*mbalay architecture*, The CCCII(±) and Budgets).
     - The ``vdda_gm`` and ``vdda_gm_hf`` rows of ``signoff/cccii.toml`` (``cccii_supply`` bench, code 15, tt, ss and ff, on the schematic), not met yet at 42.2 and 42.1 nS (ff code 15, pending rows ``cccii:spec:vdda_gm/schematic`` and ``cccii:spec:vdda_gm_hf/schematic``); the MO-CCCA rows and the biquad ripple bench are not built. The primitive ``cascode_rout_ratio`` row is met (52 to 60 times the plain mirror).
     - open
   * - R6
     - Q falls below its window at f0 code 0.
     - The MO-CCCA output driving C1 had a fixed 2 uA bias. At code 0 Rx is about 190 kOhm, and the 1.6 MOhm of an uncascoded sink plus 40 nA of DC imbalance (2 IB is 140 nA) gave Q of 0.78, 0.81 and 0.73 at tt, ss and ff against the 0.85 minimum; the CCCIIs alone reached only 0.88.
     - H
     - IA1 and IA2 come from the f0 DAC, so they scale with IB and K keeps its ratio at every f0 code; both halves of every output driving C1 or C2 are cascoded (*mbalay architecture*, Bias and reference).
     - The biquad ac bench at f0 codes 0, 8 and 15 at tt, ss and ff, on the schematic with both cells at transistor level (row ``q_unity`` with its ``at`` list), not built yet. The DAC primitive draws several matched, cascoded outputs from one array (``mbalay_dac_n4x3``, row ``dac_outputs_match``) and a PMOS DAC fed from another DAC's output (row ``dac_p4_dnl``). In the MO-CCCA, IA1 and IA2 both follow the f0 code and every output is cascoded both ways: ``zout_ratio`` of ``signoff/mocca.toml`` is 2044 at f0 code 0 (limit 100), and ``k_law`` runs every Q code at codes 0, 8 and 15 but is not met (0.893 at ss code 15, Q code 0, on the schematic, pending).
     - open
   * - R7
     - A PTAT bias over-corrects Rx.
     - Near gm/ID 20 the ``_lvt`` pair does not follow gm = IB/(n UT): with a PTAT IB, Rx is 1.12 to 1.20 times its 27 C value at -40 C and 0.90 to 0.94 at 85 C, so f0 centred at 200 kHz at tt lands at 136 to 148 kHz at ss, -40 C, 1.62 V, cap high and at 248 to 258 kHz at ff, 85 C, 1.62 V, cap low. A constant IB fails the ff CI corner instead (254 to 260 kHz); another model kept the crossings at 0.80 to 1.21 times nominal, so the margin is thin either way.
     - M
     - Two reference inputs, IPTAT and ICONST, mixed into IB, starting at 30 to 50 % PTAT; the ratio is chosen from Rx simulated at -40, 27 and 85 C and recorded with its run (*mbalay architecture*, Bias and reference).
     - The crossings study, its ac and tuning results kept as rows of a configuration that CI does not run, together with the biquad ac and tuning benches at the CI corners.
     - open
   * - R8
     - Z-copy mismatch pushes Q out in Monte Carlo.
     - Thirty tt_mm samples (seeds 1 to 30) at code 8, with only the CCCIIs mismatched: loop 4/1 and copies 16/1 gave mean Q 0.943, sigma 0.074 and minimum 0.805; 8/2 and 25/2 gave a maximum of 1.172; copies of 16/4 and 50/4 doubled nominal Q through excess phase. A copy at gm/ID 22 with sigma(Vt) of 3.9 mV is off by about 9 %.
     - H
     - Only the loop devices run near gm/ID 20; copies and mirrors are sized for matching by area, each copy's sigma below 1.5 %, within the headroom rule; sigma(Q) budget of 4 % for both cells together (*mbalay architecture*, The CCCII(±)).
     - The ``zcopy_mc`` row of ``signoff/cccii.toml``: 1.43 % with 30 samples for ZP1 of CCCII1 at tt, code 8, on the extracted row layout (1.23 % with 300 samples, page Mismatch figures at 300 samples; 1.17 and 1.16 % on the first layout; 1.31 % with 30 and 1.33 % with 300 samples on the schematic), with every other copy printed by the bench; the biquad rows ``q_unity_mc`` are not built.
     - open
   * - R9
     - Full scale overdrives the low codes, and class-A bias sags when cold.
     - 10 uA in is 1.25 uA at the core; LP and HP peak at 1.155 times that, 1.44 uA in the X of CCCII2, against 2 IB of 1.26 uA at code 8 (0.98 uA at -40 C) and 140 nA at code 0; at Q code 0, K = 4 and LP needs 40 uA. Class-A stages of 12 uA at 27 C fall to 9.3 uA at ff -40 C under PTAT bias, below the 11.5 uA LP peak. No binding row applies full scale, so CI would stay green.
     - H
     - Class-AB input and output stages; the datasheet gives the linear input range for each code, about 8 x 2 IB / max(K, 1), with full scale of 10 uA only at f0 codes 8 to 15 and the Q = 1 setting (*mbalay architecture*, Design point).
     - The full-scale study: THD at 10 uA peak at f0 codes 0, 8 and 15 and at Q code 0 and the Q = 1 code, ff -40 C, listing each case that fails.
     - open
   * - R10
     - The MiM array is larger than its area budget.
     - 20 pF takes 44 units of 15 x 15 um per capacitor, 88 in all; Magic's generator draws each at 18.06 x 17.0 um, so with a ring of full dummy units the array is 179 x 219 um (39 400 um2) and the block about 61 400 um2, over the 60 000 um2 row. Halving the unit count to fit would move f0 to 394 kHz.
     - M
     - 88 units stated outright; circuits go under the array from the start, routed in li, met1 and met2 beneath the grounded met3 bottom plate; a narrow dummy ring (*mbalay architecture*, Budgets).
     - The MiM array primitive: its 2 x 20 pF test instance ``mbalay_mim_2x20p`` is 27 109 um2 with its dummy ring and buses, at a unit pitch of 16.895 x 15.89 um (``signoff run signoff/primitives.toml``); then the biquad ``area`` row on the first layout of the array, before any transistor layout.
     - open
   * - R11
     - The paper sweep runs outside the range of the cells.
     - At 15, 20 and 30 uA the node under Y that feeds the IB sink of an ``_lvt`` 8/1 loop sits at +28, -12 and -76 mV (tt), so the loop collapses from 15 uA up; the block's own DACs stop at 1.12 uA.
     - M
     - The sweep uses CCCII instances sized for 5 to 30 uA, with bias pins and a VCM that leaves 0.15 V of headroom (*mbalay architecture*, Studies).
     - The paper sweep study: an operating-point check at 30 uA in its test.
     - open
   * - S1
     - The crossings run only the shortest bench, so slow and cold is almost untested.
     - For the biquad the shortest bench is ``power``, one operating point against a 200 uA maximum. At ss, -40 C, 1.62 V, where headroom is least, a MO-CCCA, DAC cascode or output stage leaving saturation lowers the supply current and the row passes, while f0, Q, span and ripple go unmeasured; the slow CI corner is hot, so nothing else covers this case.
     - M
     - Proposed: run every non-stretch row of each block's limits and the derived cell rows at all four crossings on the extracted block before release 3 (*mbalay architecture*, Studies).
     - The crossings study, by the rule in *Biquad benches and studies* (Crossings); pending row ``study:crossings``.
     - open
   * - S1a
     - The PMOS DAC's bits do not switch when slow and cold.
     - Span 0.0099 of 15 LSB at ss, -40 C, 1.62 V: PMOS pass devices cannot pass IN at 0.55 V.
     - M
     - An NMOS pass device beside each PMOS one.
     - ``dac_p4_span`` in ``primitives_crossings``.
     - closed
   * - S2
     - The aggressor has no stated strength, so a feeble one passes.
     - The only check on the aggressor is a non-zero ``aggressor_pct``. A hundred small inverters of 2 fF each at 1.8 V and 10 MHz draw 3.6 uA on average, under 1 uV across the 0.2 Ohm bond wire: non-zero, so ``ripple`` passes whatever the ground, substrate and ring design, while a busy microcontroller draws about a thousand times more.
     - M
     - Proposed: state the mean current, peak current and edge time the aggressor must draw from VDDD, taken from a named microcontroller figure; the bench measures them and fails when they fall short (*mbalay architecture*, Testbenches).
     - The ripple bench with the aggressor cell, by the rule in *Biquad benches and studies* (Aggressor strength); pending row ``biquad:aggressor_strength``.
     - open
   * - S3
     - The ripple bench names no codes, so it can pass at mid code and fail elsewhere.
     - The ``ripple`` row is not limited to any code and the bench sets none, so it runs at f0 code 8 and Q = 1. Bias currents at code 15 are 16/9 of those at code 8 and output conductances follow, so 0.6 % at code 8 becomes about 1.07 % at code 15, over 1 %; at low Q codes an error at the MO-CCCA input reaches LP with gain K, four times larger at K = 4.
     - H
     - Proposed: the AC ripple sweep at f0 codes 0, 8 and 15 with every Q code, the transient at the worst combination, and ``lp_pct`` the largest figure (*mbalay architecture*, Testbenches and Budgets).
     - The ripple bench, by the rule in *Biquad benches and studies* (Ripple codes); pending row ``biquad:ripple_codes``.
     - open
   * - S4
     - No row checks the gain of any output, and HP and BS appear in no row.
     - If the HP or BS output stage loses headroom at ss, 1.62 V and its gain halves, sign-off still passes, since the rows read only BP f0 and Q, LP ripple, supply current and area. An LP stage at half gain also halves its ripple current, and ``lp_pct`` divides by a fixed 10 uA, so the faulty block scores better. The transfer-function study compares all five outputs but has no limit, no corners and no extracted netlist.
     - M
     - Proposed: derived biquad rows for the passband gain and sign of all five outputs and for the BS notch depth, on the extracted block at every corner and crossing (*mbalay architecture*, Testbenches and Studies).
     - The biquad ac bench, with gain rows in ``signoff/biquad.toml``, run also in the crossings study, by the rule in *Biquad benches and studies* (Output gains); pending row ``biquad:output_gain``.
     - open
   * - C1
     - The phase lag of the copy mirrors sets Q, and no row looked at it.
     - A copy mirror sized for 1.5 % with 60 um2 devices and three copies has its pole at 1.26 MHz at code 8, 6.3 times f0, which is about 9 degrees at f0. The 10 kHz transfer still reads 0.9999, but the loop then puts Q near 1.9 to 2.4 and f0 near 244 kHz at tt, and the pole ratio is the same at every code.
     - H
     - A phase row for every copy at the f0 of its code, copies at low gm/ID with little node capacitance, copy sigma of 2 % from the Q budget, the nominal excess phase taken out in the Q code mapping (*mbalay architecture*, The CCCII(±) and Budgets).
     - ``zcopy_phase`` and ``zcopy_phase_inv`` of ``signoff/cccii.toml`` on the extracted layout: not met (4.85 and 5.70 degrees at ss code 15 on the row layout, 4.94 and 5.89 on the first layout, against 3.79 and 4.44 on the schematic; six layouts in the CCCII datasheet, pending). ``k_phase`` of ``signoff/mocca.toml`` is not met on the schematic either (3.44 degrees at ss code 15, 2.59 at tt code 8, pending); ``q_unity`` is not built.
     - open
   * - C2
     - A flat 30 nS for each copy does not protect the ripple row.
     - At Q code 0 (K = 4), code 15 and 10 kHz, five copies at 1.5 nA each reach LP with gains of 4, 4, 1, 1 and 1, which is 16.5 nA against the 12.5 nA core budget.
     - M
     - At most 6 nS for each copy up to 360 kHz and 30 nS above, where the paths to LP fall off (*mbalay architecture*, Budgets).
     - ``vdda_gm`` and ``vdda_gm_hf`` of ``signoff/cccii.toml`` on the extracted layout, not met (57.9 nS at ff and 155 nS at ss, code 15, on the row layout, 81.9 and 228 nS at ff on the first layout, against 42.2 and 42.1 nS on the schematic; six layouts in the CCCII datasheet, pending), and of ``signoff/mocca.toml`` on the schematic, not met (30.5 and 57.5 nS at ss code 15, each output at Q codes 0, 3 and 7, pending); the biquad ripple bench is not built.
     - open
   * - C3
     - The Rx window was wider than the f0 row allows.
     - A window of 28 to 56 kOhm on 20 pF maps to 127 kHz at ss and 319 kHz at ff with the MiM corners, and a fixed IB in the bench hides the PTAT share.
     - M
     - A window for each corner from f0 of 150 to 250 kHz, with IB following the reference mix with temperature (*mbalay architecture*, The CCCII(±)).
     - ``rx_mid_tt``, ``rx_mid_ss`` and ``rx_mid_ff`` of ``signoff/cccii.toml`` with the 40 % PTAT bias of the benches: 43.06, 43.74 and 42.43 kOhm on the extracted layout, all met. The f0 rows of the biquad are not built.
     - open (met in the cell; the biquad rows are not built)
   * - C4
     - The MO-CCCA current row ran where the cell draws least.
     - At code 15, IA1 is 0.89 uA at Q code 0 and 7.1 uA at Q code 7, so a cell that meets 28 uA at Q code 0 draws 34 uA or more at Q code 7.
     - M
     - The row and the power bench at Q code 7, with a budget of 40 uA (*mbalay architecture*, The MO-CCCA).
     - ``idd`` of ``signoff/mocca.toml`` at f0 code 15 and Q code 7, on the schematic: 34.3 uA at ss (limit 40). The power bench of the biquad is not built.
     - open (met in the cell on the schematic; the layout and the biquad power bench are not built)
   * - C5
     - No row bounded Rx1/Rx2.
     - Loop devices sized only for gm/ID 20 (nfet_01v8_lvt 1.2/1 um, pfet_01v8_lvt 10/1 um) give threshold sigmas of 5.9 and 3.4 mV and a sigma of Rx1/Rx2 near 14 %, so sigma(Q) and sigma(f0) near 7 %, and the 30-sample rows pass or fail by seed.
     - M
     - ``rx_match`` at most 4 %, with the loop devices sized by area as well (*mbalay architecture*, The CCCII(±)).
     - ``rx_match`` of ``signoff/cccii.toml`` (CCCII1 against CCCII2 at code 8): 3.73 % with 30 samples and 3.42 % with 300 on the extracted row layout (2.84 and 3.55 % on the first layout, 3.27 % and 3.71 % on the schematic). With 300 samples the sigma sits 15 % under its row, so a 30-sample draw can fall over 4 % when an extraction changes the draw; one such draw gave 4.06 % (CCCII datasheet, What extraction moved). The first sizing gave 8.9 %, because the bias mirrors that feed the translinear loop were too small, and 4.37 % at 300 samples before their area was raised. ``q_unity_mc`` and ``f0_mid_mc`` are not built.
     - open (met in the cell; the biquad rows are not built)
   * - C6
     - A Z- passes two mirrors in each half.
     - A Z- must source the NMOS half and sink the PMOS half, so its phase is the sum of two poles. A search of 60 sizes for each flavour at code 15, tt, found at best 3.9 degrees at 2.0 % against the 3 degree row, while a Z+ reached 1.3 degrees at 1.9 %.
     - H
     - The damping path takes its sign from a differential MO-CCCA input, so the one Z- left in the loop is CCCII2's -L into C1. Z- has its own row at 5 degrees, and the fold runs at 3 IB (*mbalay architecture*, The CCCII(±)).
     - ``zcopy_phase_inv`` of ``signoff/cccii.toml``: met on the schematic (4.44 degrees at ss code 15) but not on the extracted layout (5.70 degrees on the row layout, 5.89 on the first, pending); ``input_balance`` of ``signoff/mocca.toml`` is met on the schematic (0.9996 at ff code 8; a swapped input fails it).
     - open
   * - C7
     - Body effect carried VDDA into F.
     - With the n-well of the PMOS common-gate device on VDDA, F moved by 0.14 of the ripple and every Z saw 15 to 44 nS from VDDA at code 15, against 6 nS.
     - H
     - That device, and every PMOS whose drain or source is a signal node, sits in an n-well tied to its own source (*mbalay architecture*, The CCCII(±)). In the cell each is in an n-well island of its source net, drawn by the row placer.
     - ``vdda_gm`` of ``signoff/cccii.toml``, not met (57.9 nS at ff code 15 on the extracted row layout, pending). The wells are drawn: ``cgp``, ``loopp``, ``pcasc`` and ``bcasc`` sit in n-well islands of their source nets with bulk on source, and LVS with device sizes passes on both cells.
     - open
   * - C8
     - The fold diodes had no room at ss and 85 C.
     - F must stay below about 1.27 V at 1.62 V, and an nfet_01v8 0.5/8 um diode needs 1.31 V at 2.5 uA. The 4 UT + 50 mV rule also ignored the saturation voltage of copies in strong inversion.
     - M
     - The fold diodes are sized at ss, 85 C and the largest half-current, and the headroom rule takes the larger of 4 UT + 50 mV and Vdsat + 50 mV (*mbalay architecture*, The CCCII(±)). ``sizing.diode_for_headroom`` sizes them so, against a gate voltage of 0.9 V at 3 IB.
     - ``headroom`` of ``signoff/cccii.toml`` on the extracted layout, with Vdsat from the gm/ID tables at each corner and code; not met (-196 mV at ss code 0 on the row layout, pending).
     - open
   * - C9
     - The DC offset of the fold reaches the outputs.
     - The loop gives L = K (e2 + e3) + e1 for offsets at the three summing nodes, so at Q code 0 and code 15 one sigma is about 3.5 uA at the LP pin, and the worst of 30 samples starved a fold of 2.5 IB inside the linear range.
     - M
     - I0 and I1 at 3 IB, and the output offset and linear range given for each code in the datasheet (*mbalay architecture*, The CCCII(±)). The cell folds at 3 IB.
     - The full-scale study and the datasheet tables, not built yet (pending row ``biquad:*``).
     - open
   * - D1
     - The fold room scales with IB.
     - VGP came from a diode on a share of IB, so F - X was 28 mV at tt and -5 mV at ss at code 0. The X-side NMOS left saturation, the Rx law missed by 14 % (tt) and 69 % (ss), the Z- output resistance fell to 34.6 Rx at ff, 85 C, 1.62 V, and a biquad of the cells latched at ss, code 0.
     - H
     - F is regulated above X: a follower of X (nfet_01v8_lvt) and an amplifier on F (nfet_01v8) share a source and drive VGP, so F - X is the difference of the two flavours' Vgs; the common-gate device at G takes its gate from BN. On the extracted cells F - X is 0.22 to 0.27 V and X - G 0.18 to 0.21 V at tt over codes 0 to 15 and Ix = -2, 0 and +2 IB (``cccii_fold``, 2026-12-25; the datasheet's Crossings gives every corner).
     - ``cccii_fold`` and ``gy`` at every corner and crossing, ``zout_ratio`` (1 145 to 1 213 at tt, ss and ff); ``headroom`` still misses at the NMOS copy mirrors and under E1; the Rx study at code 0 and a start-up run of the biquad at ss, code 0 are not run yet.
     - open
   * - D1a
     - The conveyor inverts at ff, 85 C, low codes.
     - F below X at codes 0 and 1: Y-to-X transconductance -2.65 and -1.32 uS at 1.62 V (schematic).
     - H
     - As D1.
     - ``gy``; ``cccii_fold`` prints F - X and X - G.
     - open
   * - D2
     - Excess phase of the copies lifts Q.
     - A biquad of the cells gave Q = 1.137 at the Q = 1 code with the schematic cells and 1.177 to 1.181 with the extracted CCCIIs, about 6 to 7 degrees of lag at f0. The extracted copies miss their rows (4.94 and 5.89 degrees).
     - H
     - The copy poles are raised until both phase rows hold after extraction, and the IA1 of the Q = 1 code takes out the rest at tt.
     - ``zcopy_phase`` and ``zcopy_phase_inv`` (pending), and the biquad's ``q_unity`` at every corner and over 30 samples, not built yet.
     - open
   * - D3
     - No copy meets its 6 nS supply row.
     - VDDA to ZN1 is 42.2 nS on the schematic and 81.9 nS extracted (ff, code 15), and the MO-CCCA is at 30.5 nS on its schematic. The biquad of schematic cells still gave 7.6 nA of the 12.5 nA core budget, because the paths do not add in phase.
     - M
     - Separate cascode gate bias for the PMOS mirror diodes and the NMOS copies, cascode gates on the rail of their source, and the block row judged on the block. The copy rows stay and are attempted.
     - ``vdda_gm`` and ``vdda_gm_hf`` of both cells (pending), and the biquad's ripple row, not built yet.
     - open
   * - D4
     - Deep n-well on VDDA under the X and Y pockets.
     - Extraction gives 27.8 fF (X) and 29.3 fF (Y) from VDDA, and the biquad's LP ripple with the extracted CCCIIs is 18.3 nA at tt, code 15, Q code 7 against 12.5 nA. Magic extracts only an area coefficient there, while the kit's junction model gives 59 to 95 fF.
     - H
     - Each deep n-well is tied to its own pocket's net, and a ``vdda_y`` row is run with Y held. The row placer puts each source net's devices in one island whose deep n-well and pocket rings are both on that net (CCCII datasheet, Layout).
     - The extracted row layout has 0.00 fF from VDDA to X and to Y in both cells (``python3 -m mbalay.study.coupling`` on the netlists of ``signoff run signoff/cccii.toml``, 2026-12-25), and ``vdda_y`` fell from 92.6 to 41.5 nS (``vdda_y_hf`` from 264 to 94.3 nS) at ss, code 15. Both rows are still unmet (pending rows ``cccii:spec:vdda_y`` and ``cccii:spec:vdda_y_hf``): the schematic alone gives 15.1 nS at ss, so an active path remains. The biquad's ripple row is not built yet.
     - open
   * - D5
     - The cells are 25 times their gate area.
     - The two CCCIIs are 30 341 and 28 995 um2 with 4 % of gate, so two cells alone take 59 000 of the block's 60 000 um2.
     - H
     - Cells drawn as rows grouped by well by the row placer, one pocket per source net, shared-diffusion fingers, routing over the rows and one outer ring. Area rows of 6 000 um2 (CCCII) and 6 500 um2 (MO-CCCA).
     - The ``area`` and ``area_cccii2`` rows of ``signoff/cccii.toml`` are met at 5 930 and 5 897 um2, with 18.7 and 18.6 % of gate (CCCII datasheet, Layout), DRC and LVS clean, every ring closed in ``make rings``. The MO-CCCA's area row comes with its layout, and the block's area row is not built yet.
     - closed for the CCCII
   * - D6
     - K falls at low Q codes.
     - The diodes' current density follows IA1 and the output pairs' follows IA2, so K was 0.893 at ss, code 15, Q code 0 against 0.95.
     - H
     - Diode and sink arrays switched with the Q code, at equal current density.
     - ``k_law`` at every Q code (pending on the schematic) and the K study.
     - open
   * - D7
     - The MO-CCCA inputs are not at VCM.
     - The inputs sit from 0.58 V (ss, code 0) to 0.96 V (ff, code 15) with switched arrays, while the Z+ of CCCII1 that drives the inverting input was characterised only at 0.75 V.
     - M
     - The ``transfer`` row also runs with that Z at 0.55 V and 1.05 V.
     - ``transfer`` of the CCCII at those voltages; not built yet (CCCII(±) revision B).
     - open
   * - D8
     - Checkouts share one editable install.
     - ``make`` installed ``mbalay`` in editable mode into the interpreter's own site-packages. After ``make`` in a second clone in another folder, ``python3 -c "import mbalay; print(mbalay.__file__)"`` run in the first working tree printed the second clone's path, so a change under test in one tree could run the other tree's code.
     - M
     - ``make`` creates ``.venv`` inside the checkout and installs the package and its test extras there, and every Makefile target that runs Python uses ``.venv/bin/python``. ``.venv/`` is ignored by git.
     - ``tests/test_install.py``: the ``mbalay`` of the test run and of an interpreter started from another folder lies inside the checkout, and an interpreter without site-packages finds none. For issue 17 a second clone was installed beside this checkout, and the import in this working tree still named this tree afterwards.
     - closed
   * - E1
     - The fold-room ceiling leaves the common-gate device no room at ss.
     - With F - X held at 0.25 V or less, F is at most 1.00 V. The built fold diode needs 0.897 V at ss, 85 C, 2.41 uA (code 15) and 0.950 V at 3.12 uA (Ix = -2 IB), so the common-gate device keeps 73 mV and 20 mV against 173 mV.
     - H
     - Fold diodes sized for at most 0.82 V at ss, 85 C and 2.59 IB, with their gate capacitance paid in the phase rows, and the common-gate devices in the ``headroom`` row.
     - ``headroom`` at ss and at the crossings; not built yet (CCCII(±) revision B).
     - open
   * - E2
     - K from units of IA2 / 4 cannot realise the Q-code mapping.
     - With Q = 1.18 at K = 1 the Q = 1 code can take only IA1 = 0.75 IA2 (Q 0.847) or IA2 (Q 1.18), both outside 0.85 to 1.15.
     - H
     - Units of IA2 / 8 and a table from Q code to a unit count m of 2 to 16. G2 sets m for the Q = 1 code.
     - ``k_law`` at every unit count used, and the block's ``q_unity`` at every corner and over 30 samples; not built yet.
     - open
   * - E3
     - The mapping restores Q but not the BP gain, the BS notch or the AP gain.
     - A loop model with 3 degrees on a Z+ and 5 on a Z- mapped to Q = 1 gives a BP gain of 1.147 at f0, a BS notch of 16.8 dB and an AP gain near -1.31, against 10 %, 20 dB and 10 %.
     - H
     - A triode ``nfet_01v8`` under each integrating capacitor, its gate from a replica fed by one more IB output of the f0 DAC, so its resistance tracks Rx (the cell ``mbalay_lead``).
     - The rows of the triode cell for its tracking, the block's output gain, notch and all-pass rows (S4), and the full-scale study; not built yet.
     - open
   * - E4
     - A plain virtual environment cannot import KLayout.
     - The machine's KLayout 0.30 module reaches the interpreter through a path file in the interpreter's own site-packages. In an environment made by ``python3 -m venv`` both ``import klayout.db`` and ``import pytest`` failed, so the ring and centroid checks would crash and pip would fetch pytest.
     - M
     - The environment is made with ``--system-site-packages``, and the editable install in its own site-packages still comes first. ``make`` stops with a message unless ``klayout.db`` 0.30 imports from the environment.
     - ``tests/test_install.py`` (``klayout.db`` 0.30 imports in the test run), and the ring and centroid checks of ``make test``, which import ``klayout.db`` from the environment.
     - closed
   * - G1
     - The bottom plate stops shielding.
     - With the triode under the bottom plate, current into C2's plate reaches LP with a gain of R/Rx, 0.14 nA at the LP pin per fF of VDDA-following conductor under the plate at 50 mV and 1 MHz. 1 200 um2 of such met2 is 100 fF and 14 nA, with no budget line.
     - H
     - The triode on the top plate's side with its replica referenced to VCM, or a VSSA met2 sheet under the plates with at most 10 fF of VDDA-following conductor facing a plate. A probe of both decides.
     - The block's ripple row on the extracted layout; not built yet.
     - open
   * - G2
     - The Q = 1 code kept the unit count of the untrimmed loop.
     - m = 7 assumed Q = 1.18 at K = 1. With the triode, Q at K = 1 is 1.016 to 1.042, so m = 7 gives 0.89 to 0.91, and the worst of 30 samples (8.4 % low) gives 0.81 to 0.83 against 0.85.
     - H
     - m = 8, trimmed by the triode's unit count (one unit in 15 moves Q by about 0.009).
     - ``q_unity`` and its 30 samples; not built yet.
     - open
   * - G3
     - The all-pass row fails at code 8 as well.
     - ``|AP + 1|`` was 0.103, 0.107 and 0.101 at code 8 (tt, ss, ff) and up to 0.161 at code 15 with ideal trims. The AP path keeps 4.0 degrees in the ZN1 of CCCII1 and 2.8 degrees in the MO-CCCA.
     - H
     - A lead of its own in the AP path that tracks the code. The row stays open until it holds.
     - The block's all-pass row; not built yet.
     - open
   * - G4
     - The ripple budget did not close.
     - The extracted CCCIIs without the deep n-well path gave 74 nA at the pin against 61 nA budgeted. The VCM stages peak at 1 MHz, and the f0 DAC's devices put 14 fF on each IB pin against 3 fF.
     - H
     - The extracted cells held to 55 nA, a 1 MHz line in the budget for the VCM stages and one narrow cascode per IB pin.
     - The block's ripple row and the supply row of each part; not built yet.
     - open
   * - G5
     - Start-up with the capacitors floating.
     - At code 0 the replica needs about 40 us to charge 7.2 pF to 0.40 V at 70 nA. Meanwhile the loop lifts a lightly loaded capacitor node to about 0.7 V, and the triode then drags it to about 0.05 V, from which the fold needs about 70 us. Releasing PD repeats it.
     - M
     - The triode's gate held at VDDA during PD, and a start-up delay.
     - Start-up benches from a VDDA ramp and from PD release at codes 0, 8 and 15, ss and cold; not built yet.
     - open

Each later part that builds a finding's test adds it and updates that row:
*Covered by* then names the test or signoff row itself, and *Status* becomes
closed once the test passes, or stays open with its figure and reason while the
row is listed as pending in signoff. An S row whose shortest simulation shows
that the case does not hold is marked wrong, with the run that showed it.
