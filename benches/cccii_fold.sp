* CCCII fold rooms F - X and X - G with X held at VCM and its current at -2, 0 and +2 IB

.param code = 0
.param unit = 70n

* feed the supply, hold X at the common mode and sweep Y
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vy y 0 0.75

* sink code + 1 units of bias, 40 % PTAT, and meter one of them
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vib ib1 ibm 0
Bib1 ibm 0 I = {(code + 1) * unit} * v(ptat)
Bib2 ib2 0 I = {(code + 1) * unit} * v(ptat)

* the floor of the headroom rule, 4 UT + 50 mV
Bfloor floor 0 V = 4 * 8.617e-5 * (temper + 273.15) + 0.05

* meter the current into each X
Vx1 cm x1 0
Vx2 cm x2 0
Xdut1 y x1 cm cm cm cm ib1 vdda 0 mbalay_cccii1
Xdut2 y x2 cm cm cm ib2 vdda 0 mbalay_cccii2

* Start every cell near its operating point at tt, code 8, the nodes under the supply by
* their distance from VDDA. Without nodesets ngspice reaches the operating point of the
* extracted cells only through gmin or source stepping, which takes minutes a run.
.nodeset v(xdut1.bn)=1.15 v(xdut1.f)=1.0 v(xdut1.a)=0.25 v(xdut1.g)=0.52 v(xdut1.vgp)=0.54 v(xdut1.s)=0.27 v(xdut1.in1)=0.76 v(xdut1.in4)=0.76 v(xdut1.nmin)=0.67 v(xdut1.nvin)=0.67
.nodeset v(xdut1.in2)={vdd - 0.69} v(xdut1.in3)={vdd - 0.69} v(xdut1.vcl)={vdd - 0.75} v(xdut1.vcp)={vdd - 0.85} v(xdut1.i0m)={vdd - 0.21} v(xdut1.nmm)={vdd - 0.235} v(xdut1.bnm)={vdd - 0.23} v(xdut1.d2r)={vdd - 0.31} v(xdut1.d3r)={vdd - 0.31} v(xdut1.d2o1)={vdd - 0.315} v(xdut1.d2o2)={vdd - 0.315} v(xdut1.d2o3)={vdd - 0.315} v(xdut1.d2o4)={vdd - 0.315} v(xdut1.d3o1)={vdd - 0.315}
.nodeset v(xdut2.bn)=1.15 v(xdut2.f)=1.0 v(xdut2.a)=0.25 v(xdut2.g)=0.52 v(xdut2.vgp)=0.54 v(xdut2.s)=0.27 v(xdut2.in1)=0.76 v(xdut2.in4)=0.76 v(xdut2.nmin)=0.67 v(xdut2.nvin)=0.67
.nodeset v(xdut2.in2)={vdd - 0.69} v(xdut2.in3)={vdd - 0.69} v(xdut2.vcl)={vdd - 0.75} v(xdut2.vcp)={vdd - 0.85} v(xdut2.i0m)={vdd - 0.21} v(xdut2.nmm)={vdd - 0.235} v(xdut2.bnm)={vdd - 0.23} v(xdut2.d2r)={vdd - 0.31} v(xdut2.d3r)={vdd - 0.31} v(xdut2.d2o1)={vdd - 0.315} v(xdut2.d2o2)={vdd - 0.315} v(xdut2.d3o1)={vdd - 0.315} v(xdut2.d3o2)={vdd - 0.315}

.control
op
let ib = i(Vib)
let floor_mv = v(floor) * 1000
let m2 = -2 * ib
let p2 = 2 * ib
* keep the targets and the floor as strings, for the dc plot does not hold these vectors
set m2s = "$&m2"
set p2s = "$&p2"
set floors = "$&floor_mv"
* the X current falls as Y rises; read F and G where it crosses -2, 0 and +2 IB
dc Vy 0.6 0.9 0.004
meas dc f1m find v(xdut1.f) when i(Vx1)=$m2s
meas dc f10 find v(xdut1.f) when i(Vx1)=0
meas dc f1p find v(xdut1.f) when i(Vx1)=$p2s
meas dc g1m find v(xdut1.g) when i(Vx1)=$m2s
meas dc g10 find v(xdut1.g) when i(Vx1)=0
meas dc g1p find v(xdut1.g) when i(Vx1)=$p2s
meas dc f2m find v(xdut2.f) when i(Vx2)=$m2s
meas dc f20 find v(xdut2.f) when i(Vx2)=0
meas dc f2p find v(xdut2.f) when i(Vx2)=$p2s
meas dc g2m find v(xdut2.g) when i(Vx2)=$m2s
meas dc g20 find v(xdut2.g) when i(Vx2)=0
meas dc g2p find v(xdut2.g) when i(Vx2)=$p2s
* the least and greatest room of each fold node over the three X currents
compose f1 values ($&f1m - 0.75) ($&f10 - 0.75) ($&f1p - 0.75)
compose f2 values ($&f2m - 0.75) ($&f20 - 0.75) ($&f2p - 0.75)
compose g1 values (0.75 - $&g1m) (0.75 - $&g10) (0.75 - $&g1p)
compose g2 values (0.75 - $&g2m) (0.75 - $&g20) (0.75 - $&g2p)
let fold_f_cccii1_mv = vecmin(f1) * 1000
let fold_f_cccii2_mv = vecmin(f2) * 1000
let fold_f_max_cccii1_mv = vecmax(f1) * 1000
let fold_f_max_cccii2_mv = vecmax(f2) * 1000
let fold_g_cccii1_mv = vecmin(g1) * 1000
let fold_g_cccii2_mv = vecmin(g2) * 1000
echo "fold_f_cccii1_mv = $&fold_f_cccii1_mv"
echo "fold_f_cccii2_mv = $&fold_f_cccii2_mv"
echo "fold_f_max_cccii1_mv = $&fold_f_max_cccii1_mv"
echo "fold_f_max_cccii2_mv = $&fold_f_max_cccii2_mv"
echo "fold_g_cccii1_mv = $&fold_g_cccii1_mv"
echo "fold_g_cccii2_mv = $&fold_g_cccii2_mv"
* the least room of all over the floor
compose rooms values ($&fold_f_cccii1_mv) ($&fold_f_cccii2_mv) ($&fold_g_cccii1_mv) ($&fold_g_cccii2_mv)
let fold_margin_mv = vecmin(rooms) - $floors
echo "fold_margin_mv = $&fold_margin_mv"
.endc
.end
