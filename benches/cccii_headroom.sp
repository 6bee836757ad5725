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

* Start every cell near its operating point at tt, code 8, the nodes under the supply by
* their distance from VDDA. Without nodesets ngspice reaches the operating point of the
* extracted cells only through gmin or source stepping, which takes minutes a run.
.nodeset v(xprobe1.xdut.bn)=1.15 v(xprobe1.xdut.f)=1.0 v(xprobe1.xdut.a)=0.25 v(xprobe1.xdut.g)=0.52 v(xprobe1.xdut.vgp)=0.54 v(xprobe1.xdut.s)=0.27 v(xprobe1.xdut.in1)=0.76 v(xprobe1.xdut.in4)=0.76 v(xprobe1.xdut.nmin)=0.67 v(xprobe1.xdut.nvin)=0.67
.nodeset v(xprobe1.xdut.in2)={vdd - 0.69} v(xprobe1.xdut.in3)={vdd - 0.69} v(xprobe1.xdut.vcl)={vdd - 0.75} v(xprobe1.xdut.vcp)={vdd - 0.85} v(xprobe1.xdut.i0m)={vdd - 0.21} v(xprobe1.xdut.nmm)={vdd - 0.235} v(xprobe1.xdut.bnm)={vdd - 0.23} v(xprobe1.xdut.d2r)={vdd - 0.31} v(xprobe1.xdut.d3r)={vdd - 0.31} v(xprobe1.xdut.d2o1)={vdd - 0.315} v(xprobe1.xdut.d2o2)={vdd - 0.315} v(xprobe1.xdut.d2o3)={vdd - 0.315} v(xprobe1.xdut.d2o4)={vdd - 0.315} v(xprobe1.xdut.d3o1)={vdd - 0.315}
.nodeset v(xprobe2.xdut.bn)=1.15 v(xprobe2.xdut.f)=1.0 v(xprobe2.xdut.a)=0.25 v(xprobe2.xdut.g)=0.52 v(xprobe2.xdut.vgp)=0.54 v(xprobe2.xdut.s)=0.27 v(xprobe2.xdut.in1)=0.76 v(xprobe2.xdut.in4)=0.76 v(xprobe2.xdut.nmin)=0.67 v(xprobe2.xdut.nvin)=0.67
.nodeset v(xprobe2.xdut.in2)={vdd - 0.69} v(xprobe2.xdut.in3)={vdd - 0.69} v(xprobe2.xdut.vcl)={vdd - 0.75} v(xprobe2.xdut.vcp)={vdd - 0.85} v(xprobe2.xdut.i0m)={vdd - 0.21} v(xprobe2.xdut.nmm)={vdd - 0.235} v(xprobe2.xdut.bnm)={vdd - 0.23} v(xprobe2.xdut.d2r)={vdd - 0.31} v(xprobe2.xdut.d3r)={vdd - 0.31} v(xprobe2.xdut.d2o1)={vdd - 0.315} v(xprobe2.xdut.d2o2)={vdd - 0.315} v(xprobe2.xdut.d3o1)={vdd - 0.315} v(xprobe2.xdut.d3o2)={vdd - 0.315}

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
