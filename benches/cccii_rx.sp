* CCCII X resistance at f0 codes 0, 8 and 15, from the X current of a 1 kHz drive

.param unit = 70n

* feed the supply and the common mode, and drive X
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vx xd 0 dc 0.75 ac 1

* sink code + 1 units of bias, 40 % PTAT
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bib1_0 ib1_0 0 I = {1 * unit} * v(ptat)
Bib1_8 ib1_8 0 I = {9 * unit} * v(ptat)
Bib1_15 ib1_15 0 I = {16 * unit} * v(ptat)
Bib2_0 ib2_0 0 I = {1 * unit} * v(ptat)
Bib2_8 ib2_8 0 I = {9 * unit} * v(ptat)
Bib2_15 ib2_15 0 I = {16 * unit} * v(ptat)

* meter each X
Vx1_0 xd x1_0 0
Vx1_8 xd x1_8 0
Vx1_15 xd x1_15 0
Vx2_0 xd x2_0 0
Vx2_8 xd x2_8 0
Vx2_15 xd x2_15 0

* hold Y and every Z at the common mode
Xdut1_0 cm x1_0 cm cm cm cm ib1_0 vdda 0 mbalay_cccii1
Xdut1_8 cm x1_8 cm cm cm cm ib1_8 vdda 0 mbalay_cccii1
Xdut1_15 cm x1_15 cm cm cm cm ib1_15 vdda 0 mbalay_cccii1
Xdut2_0 cm x2_0 cm cm cm ib2_0 vdda 0 mbalay_cccii2
Xdut2_8 cm x2_8 cm cm cm ib2_8 vdda 0 mbalay_cccii2
Xdut2_15 cm x2_15 cm cm cm ib2_15 vdda 0 mbalay_cccii2

* Start every cell near its operating point at tt, code 8, the nodes under the supply by
* their distance from VDDA. Without nodesets ngspice reaches the operating point of the
* extracted cells only through gmin or source stepping, which takes minutes a run.
.nodeset v(xdut1_0.bn)=1.15 v(xdut1_0.f)=1.0 v(xdut1_0.a)=0.25 v(xdut1_0.g)=0.52 v(xdut1_0.vgp)=0.54 v(xdut1_0.s)=0.27 v(xdut1_0.in1)=0.76 v(xdut1_0.in4)=0.76 v(xdut1_0.nmin)=0.67 v(xdut1_0.nvin)=0.67
.nodeset v(xdut1_0.in2)={vdd - 0.69} v(xdut1_0.in3)={vdd - 0.69} v(xdut1_0.vcl)={vdd - 0.75} v(xdut1_0.vcp)={vdd - 0.85} v(xdut1_0.i0m)={vdd - 0.21} v(xdut1_0.nmm)={vdd - 0.235} v(xdut1_0.bnm)={vdd - 0.23} v(xdut1_0.d2r)={vdd - 0.31} v(xdut1_0.d3r)={vdd - 0.31} v(xdut1_0.d2o1)={vdd - 0.315} v(xdut1_0.d2o2)={vdd - 0.315} v(xdut1_0.d2o3)={vdd - 0.315} v(xdut1_0.d2o4)={vdd - 0.315} v(xdut1_0.d3o1)={vdd - 0.315}
.nodeset v(xdut1_8.bn)=1.15 v(xdut1_8.f)=1.0 v(xdut1_8.a)=0.25 v(xdut1_8.g)=0.52 v(xdut1_8.vgp)=0.54 v(xdut1_8.s)=0.27 v(xdut1_8.in1)=0.76 v(xdut1_8.in4)=0.76 v(xdut1_8.nmin)=0.67 v(xdut1_8.nvin)=0.67
.nodeset v(xdut1_8.in2)={vdd - 0.69} v(xdut1_8.in3)={vdd - 0.69} v(xdut1_8.vcl)={vdd - 0.75} v(xdut1_8.vcp)={vdd - 0.85} v(xdut1_8.i0m)={vdd - 0.21} v(xdut1_8.nmm)={vdd - 0.235} v(xdut1_8.bnm)={vdd - 0.23} v(xdut1_8.d2r)={vdd - 0.31} v(xdut1_8.d3r)={vdd - 0.31} v(xdut1_8.d2o1)={vdd - 0.315} v(xdut1_8.d2o2)={vdd - 0.315} v(xdut1_8.d2o3)={vdd - 0.315} v(xdut1_8.d2o4)={vdd - 0.315} v(xdut1_8.d3o1)={vdd - 0.315}
.nodeset v(xdut1_15.bn)=1.15 v(xdut1_15.f)=1.0 v(xdut1_15.a)=0.25 v(xdut1_15.g)=0.52 v(xdut1_15.vgp)=0.54 v(xdut1_15.s)=0.27 v(xdut1_15.in1)=0.76 v(xdut1_15.in4)=0.76 v(xdut1_15.nmin)=0.67 v(xdut1_15.nvin)=0.67
.nodeset v(xdut1_15.in2)={vdd - 0.69} v(xdut1_15.in3)={vdd - 0.69} v(xdut1_15.vcl)={vdd - 0.75} v(xdut1_15.vcp)={vdd - 0.85} v(xdut1_15.i0m)={vdd - 0.21} v(xdut1_15.nmm)={vdd - 0.235} v(xdut1_15.bnm)={vdd - 0.23} v(xdut1_15.d2r)={vdd - 0.31} v(xdut1_15.d3r)={vdd - 0.31} v(xdut1_15.d2o1)={vdd - 0.315} v(xdut1_15.d2o2)={vdd - 0.315} v(xdut1_15.d2o3)={vdd - 0.315} v(xdut1_15.d2o4)={vdd - 0.315} v(xdut1_15.d3o1)={vdd - 0.315}
.nodeset v(xdut2_0.bn)=1.15 v(xdut2_0.f)=1.0 v(xdut2_0.a)=0.25 v(xdut2_0.g)=0.52 v(xdut2_0.vgp)=0.54 v(xdut2_0.s)=0.27 v(xdut2_0.in1)=0.76 v(xdut2_0.in4)=0.76 v(xdut2_0.nmin)=0.67 v(xdut2_0.nvin)=0.67
.nodeset v(xdut2_0.in2)={vdd - 0.69} v(xdut2_0.in3)={vdd - 0.69} v(xdut2_0.vcl)={vdd - 0.75} v(xdut2_0.vcp)={vdd - 0.85} v(xdut2_0.i0m)={vdd - 0.21} v(xdut2_0.nmm)={vdd - 0.235} v(xdut2_0.bnm)={vdd - 0.23} v(xdut2_0.d2r)={vdd - 0.31} v(xdut2_0.d3r)={vdd - 0.31} v(xdut2_0.d2o1)={vdd - 0.315} v(xdut2_0.d2o2)={vdd - 0.315} v(xdut2_0.d3o1)={vdd - 0.315} v(xdut2_0.d3o2)={vdd - 0.315}
.nodeset v(xdut2_8.bn)=1.15 v(xdut2_8.f)=1.0 v(xdut2_8.a)=0.25 v(xdut2_8.g)=0.52 v(xdut2_8.vgp)=0.54 v(xdut2_8.s)=0.27 v(xdut2_8.in1)=0.76 v(xdut2_8.in4)=0.76 v(xdut2_8.nmin)=0.67 v(xdut2_8.nvin)=0.67
.nodeset v(xdut2_8.in2)={vdd - 0.69} v(xdut2_8.in3)={vdd - 0.69} v(xdut2_8.vcl)={vdd - 0.75} v(xdut2_8.vcp)={vdd - 0.85} v(xdut2_8.i0m)={vdd - 0.21} v(xdut2_8.nmm)={vdd - 0.235} v(xdut2_8.bnm)={vdd - 0.23} v(xdut2_8.d2r)={vdd - 0.31} v(xdut2_8.d3r)={vdd - 0.31} v(xdut2_8.d2o1)={vdd - 0.315} v(xdut2_8.d2o2)={vdd - 0.315} v(xdut2_8.d3o1)={vdd - 0.315} v(xdut2_8.d3o2)={vdd - 0.315}
.nodeset v(xdut2_15.bn)=1.15 v(xdut2_15.f)=1.0 v(xdut2_15.a)=0.25 v(xdut2_15.g)=0.52 v(xdut2_15.vgp)=0.54 v(xdut2_15.s)=0.27 v(xdut2_15.in1)=0.76 v(xdut2_15.in4)=0.76 v(xdut2_15.nmin)=0.67 v(xdut2_15.nvin)=0.67
.nodeset v(xdut2_15.in2)={vdd - 0.69} v(xdut2_15.in3)={vdd - 0.69} v(xdut2_15.vcl)={vdd - 0.75} v(xdut2_15.vcp)={vdd - 0.85} v(xdut2_15.i0m)={vdd - 0.21} v(xdut2_15.nmm)={vdd - 0.235} v(xdut2_15.bnm)={vdd - 0.23} v(xdut2_15.d2r)={vdd - 0.31} v(xdut2_15.d3r)={vdd - 0.31} v(xdut2_15.d2o1)={vdd - 0.315} v(xdut2_15.d2o2)={vdd - 0.315} v(xdut2_15.d3o1)={vdd - 0.315} v(xdut2_15.d3o2)={vdd - 0.315}

.control
ac lin 1 1k 1k

* take Rx from the real part of the X admittance
let rx_cccii1_code0_kohm = 1e-3 / real(i(Vx1_0))
let rx_cccii1_code8_kohm = 1e-3 / real(i(Vx1_8))
let rx_cccii1_code15_kohm = 1e-3 / real(i(Vx1_15))
let rx_cccii2_code0_kohm = 1e-3 / real(i(Vx2_0))
let rx_cccii2_code8_kohm = 1e-3 / real(i(Vx2_8))
let rx_cccii2_code15_kohm = 1e-3 / real(i(Vx2_15))
echo "rx_cccii1_code0_kohm = $&rx_cccii1_code0_kohm"
echo "rx_cccii1_code8_kohm = $&rx_cccii1_code8_kohm"
echo "rx_cccii1_code15_kohm = $&rx_cccii1_code15_kohm"
echo "rx_cccii2_code0_kohm = $&rx_cccii2_code0_kohm"
echo "rx_cccii2_code8_kohm = $&rx_cccii2_code8_kohm"
echo "rx_cccii2_code15_kohm = $&rx_cccii2_code15_kohm"

* Both cells' mid-code Rx go under one name, so the row judges each.
echo "rx_mid_kohm = $&rx_cccii1_code8_kohm"
echo "rx_mid_kohm = $&rx_cccii2_code8_kohm"

* take the span of each cell, then the smaller
let rx_span_cccii1 = rx_cccii1_code0_kohm / rx_cccii1_code15_kohm
let rx_span_cccii2 = rx_cccii2_code0_kohm / rx_cccii2_code15_kohm
compose spans values ($&rx_span_cccii1) ($&rx_span_cccii2)
let rx_span = vecmin(spans)
echo "rx_span_cccii1 = $&rx_span_cccii1"
echo "rx_span_cccii2 = $&rx_span_cccii2"
echo "rx_span = $&rx_span"

* compare the two cells at mid code, as the biquad pairs them
let rx_match_pct = (rx_cccii1_code8_kohm / rx_cccii2_code8_kohm - 1) * 100
echo "rx_match_pct = $&rx_match_pct"
.endc
.end
