* CCCII Y-to-X transconductance with X and every Z held at VCM, beside Rx from an X drive

.param code = 0
.param unit = 70n

* feed the supply and hold the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vy yd 0 dc 0.75 ac 1
Vx xd 0 dc 0.75 ac 1

* sink code + 1 units of bias, 40 % PTAT, and meter one of them
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vib ib1g ibm 0
Bib1g ibm 0 I = {(code + 1) * unit} * v(ptat)
Bib1r ib1r 0 I = {(code + 1) * unit} * v(ptat)
Bib2g ib2g 0 I = {(code + 1) * unit} * v(ptat)
Bib2r ib2r 0 I = {(code + 1) * unit} * v(ptat)

* Y driven, X held: meter the current into each X
Vx1g cm x1g 0
Vx2g cm x2g 0
Xdut1g yd x1g cm cm cm cm ib1g vdda 0 mbalay_cccii1
Xdut2g yd x2g cm cm cm ib2g vdda 0 mbalay_cccii2

* X driven, Y held: meter the current into each X for Rx
Vx1r xd x1r 0
Vx2r xd x2r 0
Xdut1r cm x1r cm cm cm cm ib1r vdda 0 mbalay_cccii1
Xdut2r cm x2r cm cm cm ib2r vdda 0 mbalay_cccii2

* Start every cell near its operating point at tt, code 8, the nodes under the supply by
* their distance from VDDA. Without nodesets ngspice reaches the operating point of the
* extracted cells only through gmin or source stepping, which takes minutes a run.
.nodeset v(xdut1g.bn)=1.15 v(xdut1g.f)=1.0 v(xdut1g.a)=0.25 v(xdut1g.g)=0.52 v(xdut1g.vgp)=0.54 v(xdut1g.s)=0.27 v(xdut1g.in1)=0.76 v(xdut1g.in4)=0.76 v(xdut1g.nmin)=0.67 v(xdut1g.nvin)=0.67
.nodeset v(xdut1g.in2)={vdd - 0.69} v(xdut1g.in3)={vdd - 0.69} v(xdut1g.vcl)={vdd - 0.75} v(xdut1g.vcp)={vdd - 0.85} v(xdut1g.i0m)={vdd - 0.21} v(xdut1g.nmm)={vdd - 0.235} v(xdut1g.bnm)={vdd - 0.23} v(xdut1g.d2r)={vdd - 0.31} v(xdut1g.d3r)={vdd - 0.31} v(xdut1g.d2o1)={vdd - 0.315} v(xdut1g.d2o2)={vdd - 0.315} v(xdut1g.d2o3)={vdd - 0.315} v(xdut1g.d2o4)={vdd - 0.315} v(xdut1g.d3o1)={vdd - 0.315}
.nodeset v(xdut2g.bn)=1.15 v(xdut2g.f)=1.0 v(xdut2g.a)=0.25 v(xdut2g.g)=0.52 v(xdut2g.vgp)=0.54 v(xdut2g.s)=0.27 v(xdut2g.in1)=0.76 v(xdut2g.in4)=0.76 v(xdut2g.nmin)=0.67 v(xdut2g.nvin)=0.67
.nodeset v(xdut2g.in2)={vdd - 0.69} v(xdut2g.in3)={vdd - 0.69} v(xdut2g.vcl)={vdd - 0.75} v(xdut2g.vcp)={vdd - 0.85} v(xdut2g.i0m)={vdd - 0.21} v(xdut2g.nmm)={vdd - 0.235} v(xdut2g.bnm)={vdd - 0.23} v(xdut2g.d2r)={vdd - 0.31} v(xdut2g.d3r)={vdd - 0.31} v(xdut2g.d2o1)={vdd - 0.315} v(xdut2g.d2o2)={vdd - 0.315} v(xdut2g.d3o1)={vdd - 0.315} v(xdut2g.d3o2)={vdd - 0.315}
.nodeset v(xdut1r.bn)=1.15 v(xdut1r.f)=1.0 v(xdut1r.a)=0.25 v(xdut1r.g)=0.52 v(xdut1r.vgp)=0.54 v(xdut1r.s)=0.27 v(xdut1r.in1)=0.76 v(xdut1r.in4)=0.76 v(xdut1r.nmin)=0.67 v(xdut1r.nvin)=0.67
.nodeset v(xdut1r.in2)={vdd - 0.69} v(xdut1r.in3)={vdd - 0.69} v(xdut1r.vcl)={vdd - 0.75} v(xdut1r.vcp)={vdd - 0.85} v(xdut1r.i0m)={vdd - 0.21} v(xdut1r.nmm)={vdd - 0.235} v(xdut1r.bnm)={vdd - 0.23} v(xdut1r.d2r)={vdd - 0.31} v(xdut1r.d3r)={vdd - 0.31} v(xdut1r.d2o1)={vdd - 0.315} v(xdut1r.d2o2)={vdd - 0.315} v(xdut1r.d2o3)={vdd - 0.315} v(xdut1r.d2o4)={vdd - 0.315} v(xdut1r.d3o1)={vdd - 0.315}
.nodeset v(xdut2r.bn)=1.15 v(xdut2r.f)=1.0 v(xdut2r.a)=0.25 v(xdut2r.g)=0.52 v(xdut2r.vgp)=0.54 v(xdut2r.s)=0.27 v(xdut2r.in1)=0.76 v(xdut2r.in4)=0.76 v(xdut2r.nmin)=0.67 v(xdut2r.nvin)=0.67
.nodeset v(xdut2r.in2)={vdd - 0.69} v(xdut2r.in3)={vdd - 0.69} v(xdut2r.vcl)={vdd - 0.75} v(xdut2r.vcp)={vdd - 0.85} v(xdut2r.i0m)={vdd - 0.21} v(xdut2r.nmm)={vdd - 0.235} v(xdut2r.bnm)={vdd - 0.23} v(xdut2r.d2r)={vdd - 0.31} v(xdut2r.d3r)={vdd - 0.31} v(xdut2r.d2o1)={vdd - 0.315} v(xdut2r.d2o2)={vdd - 0.315} v(xdut2r.d3o1)={vdd - 0.315} v(xdut2r.d3o2)={vdd - 0.315}

.control
op
* the DC current into each X with Y at X, in units of IB
let ib_a = i(Vib)
let idc_cccii1_ib = i(Vx1g) / ib_a
let idc_cccii2_ib = i(Vx2g) / ib_a
echo "x_dc_cccii1_ib = $&idc_cccii1_ib"
echo "x_dc_cccii2_ib = $&idc_cccii2_ib"

* Vy and Vx both carry the AC drive; each pair of cells sees only its own
ac lin 1 1k 1k

* the current that leaves X per volt on Y, and the admittance of X
let gy_cccii1_us = -real(i(Vx1g)) * 1e6
let gy_cccii2_us = -real(i(Vx2g)) * 1e6
let rx_cccii1_kohm = 1e-3 / real(i(Vx1r))
let rx_cccii2_kohm = 1e-3 / real(i(Vx2r))
let gy_rx_cccii1 = gy_cccii1_us * rx_cccii1_kohm * 1e-3
let gy_rx_cccii2 = gy_cccii2_us * rx_cccii2_kohm * 1e-3
echo "gy_cccii1_us = $&gy_cccii1_us"
echo "gy_cccii2_us = $&gy_cccii2_us"
echo "rx_cccii1_kohm = $&rx_cccii1_kohm"
echo "rx_cccii2_kohm = $&rx_cccii2_kohm"
echo "gy_rx_cccii1 = $&gy_rx_cccii1"
echo "gy_rx_cccii2 = $&gy_rx_cccii2"

* the row reads the smaller transconductance of the two cells
compose both values ($&gy_cccii1_us) ($&gy_cccii2_us)
let gy_us = vecmin(both)
echo "gy_us = $&gy_us"
.endc
.end
