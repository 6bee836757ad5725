* CCCII Z copies: Iz/Ix at 10 kHz and phase lag at the f0 of the code

.param code = 8
.param unit = 70n
.param f0 = {code == 0 ? 22k : code == 15 ? 356k : 200k * (code + 1) / 9}

* feed the supply and the common mode, and drive X
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vx xd 0 dc 0.75 ac 1

* carry f0 into the control section as a voltage
Vf0 f0 0 {f0}

* sink code + 1 units of bias, 40 % PTAT
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bib1 ib1 0 I = {(code + 1) * unit} * v(ptat)
Bib2 ib2 0 I = {(code + 1) * unit} * v(ptat)

* meter X and every Z, each Z held at the common mode
Vx1 xd x1 0
Vx2 xd x2 0
V1zp1 cm zp1_1 0
V1zp2 cm zp2_1 0
V1zp3 cm zp3_1 0
V1zn1 cm zn1_1 0
V2zp1 cm zp1_2 0
V2zn1 cm zn1_2 0
V2zn2 cm zn2_2 0

Xdut1 cm x1 zp1_1 zp2_1 zp3_1 zn1_1 ib1 vdda 0 mbalay_cccii1
Xdut2 cm x2 zp1_2 zn1_2 zn2_2 ib2 vdda 0 mbalay_cccii2

* Start every cell near its operating point at tt, code 8, the nodes under the supply by
* their distance from VDDA. Without nodesets ngspice reaches the operating point of the
* extracted cells only through gmin or source stepping, which takes minutes a run.
.nodeset v(xdut1.bn)=1.15 v(xdut1.f)=1.0 v(xdut1.a)=0.25 v(xdut1.g)=0.52 v(xdut1.vgp)=0.54 v(xdut1.s)=0.27 v(xdut1.in1)=0.76 v(xdut1.in4)=0.76 v(xdut1.nmin)=0.67 v(xdut1.nvin)=0.67
.nodeset v(xdut1.in2)={vdd - 0.69} v(xdut1.in3)={vdd - 0.69} v(xdut1.vcl)={vdd - 0.75} v(xdut1.vcp)={vdd - 0.85} v(xdut1.i0m)={vdd - 0.21} v(xdut1.nmm)={vdd - 0.235} v(xdut1.bnm)={vdd - 0.23} v(xdut1.d2r)={vdd - 0.31} v(xdut1.d3r)={vdd - 0.31} v(xdut1.d2o1)={vdd - 0.315} v(xdut1.d2o2)={vdd - 0.315} v(xdut1.d2o3)={vdd - 0.315} v(xdut1.d2o4)={vdd - 0.315} v(xdut1.d3o1)={vdd - 0.315}
.nodeset v(xdut2.bn)=1.15 v(xdut2.f)=1.0 v(xdut2.a)=0.25 v(xdut2.g)=0.52 v(xdut2.vgp)=0.54 v(xdut2.s)=0.27 v(xdut2.in1)=0.76 v(xdut2.in4)=0.76 v(xdut2.nmin)=0.67 v(xdut2.nvin)=0.67
.nodeset v(xdut2.in2)={vdd - 0.69} v(xdut2.in3)={vdd - 0.69} v(xdut2.vcl)={vdd - 0.75} v(xdut2.vcp)={vdd - 0.85} v(xdut2.i0m)={vdd - 0.21} v(xdut2.nmm)={vdd - 0.235} v(xdut2.bnm)={vdd - 0.23} v(xdut2.d2r)={vdd - 0.31} v(xdut2.d3r)={vdd - 0.31} v(xdut2.d2o1)={vdd - 0.315} v(xdut2.d2o2)={vdd - 0.315} v(xdut2.d3o1)={vdd - 0.315} v(xdut2.d3o2)={vdd - 0.315}

.control
* pick the value farthest from centre, keeping its sign
define farthest(values, centre) ((vecmax(values) - centre ge centre - vecmin(values)) * vecmax(values) + (vecmax(values) - centre lt centre - vecmin(values)) * vecmin(values))
op
let f0 = v(f0)
let f0_khz = f0 / 1000
set f0 = "$&f0"
echo "f0_khz = $&f0_khz"

* take Iz/Ix at 10 kHz, with the sign of each Z- turned
ac lin 1 10k 10k
let transfer_cccii1_zp1 = real(i(V1zp1) / i(Vx1))
let transfer_cccii1_zp2 = real(i(V1zp2) / i(Vx1))
let transfer_cccii1_zp3 = real(i(V1zp3) / i(Vx1))
let transfer_cccii1_zn1 = real(-i(V1zn1) / i(Vx1))
let transfer_cccii2_zp1 = real(i(V2zp1) / i(Vx2))
let transfer_cccii2_zn1 = real(-i(V2zn1) / i(Vx2))
let transfer_cccii2_zn2 = real(-i(V2zn2) / i(Vx2))
compose transfers values ($&transfer_cccii1_zp1) ($&transfer_cccii1_zp2) ($&transfer_cccii1_zp3) ($&transfer_cccii1_zn1) ($&transfer_cccii2_zp1) ($&transfer_cccii2_zn1) ($&transfer_cccii2_zn2)
let transfer = farthest(transfers, 1)
echo "transfer_cccii1_zp1 = $&transfer_cccii1_zp1"
echo "transfer_cccii1_zp2 = $&transfer_cccii1_zp2"
echo "transfer_cccii1_zp3 = $&transfer_cccii1_zp3"
echo "transfer_cccii1_zn1 = $&transfer_cccii1_zn1"
echo "transfer_cccii2_zp1 = $&transfer_cccii2_zp1"
echo "transfer_cccii2_zn1 = $&transfer_cccii2_zn1"
echo "transfer_cccii2_zn2 = $&transfer_cccii2_zn2"
echo "transfer = $&transfer"

* print the copy error of each Z, ZP1 of CCCII1 for the mismatch row
let zcopy_mc_pct = (transfer_cccii1_zp1 - 1) * 100
let zcopy_cccii1_zp2_pct = (transfer_cccii1_zp2 - 1) * 100
let zcopy_cccii1_zp3_pct = (transfer_cccii1_zp3 - 1) * 100
let zcopy_cccii1_zn1_pct = (transfer_cccii1_zn1 - 1) * 100
let zcopy_cccii2_zp1_pct = (transfer_cccii2_zp1 - 1) * 100
let zcopy_cccii2_zn1_pct = (transfer_cccii2_zn1 - 1) * 100
let zcopy_cccii2_zn2_pct = (transfer_cccii2_zn2 - 1) * 100
echo "zcopy_mc_pct = $&zcopy_mc_pct"
echo "zcopy_cccii1_zp2_pct = $&zcopy_cccii1_zp2_pct"
echo "zcopy_cccii1_zp3_pct = $&zcopy_cccii1_zp3_pct"
echo "zcopy_cccii1_zn1_pct = $&zcopy_cccii1_zn1_pct"
echo "zcopy_cccii2_zp1_pct = $&zcopy_cccii2_zp1_pct"
echo "zcopy_cccii2_zn1_pct = $&zcopy_cccii2_zn1_pct"
echo "zcopy_cccii2_zn2_pct = $&zcopy_cccii2_zn2_pct"

* Phase lag at f0 in degrees, read from -90 to 270 so that a swapped copy
* shows 180. A copy of less than half the X current has no meaningful phase,
* so it counts as 180 too.
ac lin 1 $f0 $f0
define rawlag(ratio) (-180 / pi * ph(ratio))
define lag(ratio) ((mag(ratio) lt 0.5) * 180 + (mag(ratio) ge 0.5) * (rawlag(ratio) + 360 * (rawlag(ratio) lt -90)))
let lag_cccii1_zp1_deg = lag(i(V1zp1) / i(Vx1))
let lag_cccii1_zp2_deg = lag(i(V1zp2) / i(Vx1))
let lag_cccii1_zp3_deg = lag(i(V1zp3) / i(Vx1))
let lag_cccii1_zn1_deg = lag(-i(V1zn1) / i(Vx1))
let lag_cccii2_zp1_deg = lag(i(V2zp1) / i(Vx2))
let lag_cccii2_zn1_deg = lag(-i(V2zn1) / i(Vx2))
let lag_cccii2_zn2_deg = lag(-i(V2zn2) / i(Vx2))
echo "lag_cccii1_zp1_deg = $&lag_cccii1_zp1_deg"
echo "lag_cccii1_zp2_deg = $&lag_cccii1_zp2_deg"
echo "lag_cccii1_zp3_deg = $&lag_cccii1_zp3_deg"
echo "lag_cccii1_zn1_deg = $&lag_cccii1_zn1_deg"
echo "lag_cccii2_zp1_deg = $&lag_cccii2_zp1_deg"
echo "lag_cccii2_zn1_deg = $&lag_cccii2_zn1_deg"
echo "lag_cccii2_zn2_deg = $&lag_cccii2_zn2_deg"

* pick the worst Z+ and the worst Z-, a lead kept as a negative lag
compose lags values ($&lag_cccii1_zp1_deg) ($&lag_cccii1_zp2_deg) ($&lag_cccii1_zp3_deg) ($&lag_cccii2_zp1_deg)
let zcopy_phase_deg = farthest(lags, 0)
compose lags_inv values ($&lag_cccii1_zn1_deg) ($&lag_cccii2_zn1_deg) ($&lag_cccii2_zn2_deg)
let zcopy_phase_inv_deg = farthest(lags_inv, 0)
echo "zcopy_phase_deg = $&zcopy_phase_deg"
echo "zcopy_phase_inv_deg = $&zcopy_phase_inv_deg"
.endc
.end
