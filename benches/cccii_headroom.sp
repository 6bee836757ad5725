* CCCII headroom: least Vds margin with X driven at 0 and +-2 IB

.param code = 8
.param unit = 70n

* Wrap each cell with its margin expression. The generator writes that
* expression for an instance named Xdut whose pins sit on nets of their own
* names, so each cell needs a wrapper of its own.
.subckt probe_cccii1 headroom y x zp1 zp2 zp3 zn1 ib vdda vssa
Xdut y x zp1 zp2 zp3 zn1 ib vdda vssa mbalay_cccii1
.include $ROOT/build/spice/mbalay_cccii1.headroom.inc
.ends probe_cccii1

.subckt probe_cccii2 headroom y x zp1 zn1 zn2 ib vdda vssa
Xdut y x zp1 zn1 zn2 ib vdda vssa mbalay_cccii2
.include $ROOT/build/spice/mbalay_cccii2.headroom.inc
.ends probe_cccii2

* feed the supply, the common mode and a bias of code + 1 units, 40 % PTAT
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bib1 ib1 0 I = {(code + 1) * unit} * v(ptat)
Bib2 ib2 0 I = {(code + 1) * unit} * v(ptat)

* push drive times IB into each X
Vdrive drive 0 0
Bx1 0 x1 I = v(drive) * {(code + 1) * unit} * v(ptat)
Bx2 0 x2 I = v(drive) * {(code + 1) * unit} * v(ptat)

* hold Y and every Z at the common mode
Xprobe1 h1 cm x1 cm cm cm cm ib1 vdda 0 probe_cccii1
Xprobe2 h2 cm x2 cm cm cm ib2 vdda 0 probe_cccii2

.control
* sweep the X current over -2, 0 and +2 IB
dc Vdrive -2 2 2
let headroom_cccii1_mv = vecmin(v(h1)) * 1000
let headroom_cccii2_mv = vecmin(v(h2)) * 1000
* take the least margin of each cell, then of both
compose both values ($&headroom_cccii1_mv) ($&headroom_cccii2_mv)
let headroom_mv = vecmin(both)
echo "headroom_cccii1_mv = $&headroom_cccii1_mv"
echo "headroom_cccii2_mv = $&headroom_cccii2_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
