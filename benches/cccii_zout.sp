* CCCII Z output resistance over Rx, each Z driven at 1 kHz in turn

.param code = 0
.param unit = 70n

* feed the supply and the common mode, and hold X
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vx xd 0 dc 0.75 ac 0

* sink code + 1 units of bias, 40 % PTAT
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bib1 ib1 0 I = {(code + 1) * unit} * v(ptat)
Bib2 ib2 0 I = {(code + 1) * unit} * v(ptat)

* meter X and every Z, each Z held at the common mode
Vx1 xd x1 0
Vx2 xd x2 0
V1zp1 cm zp1_1 dc 0 ac 0
V1zp2 cm zp2_1 dc 0 ac 0
V1zp3 cm zp3_1 dc 0 ac 0
V1zn1 cm zn1_1 dc 0 ac 0
V2zp1 cm zp1_2 dc 0 ac 0
V2zn1 cm zn1_2 dc 0 ac 0
V2zn2 cm zn2_2 dc 0 ac 0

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
* measure Rx of each cell
alter Vx ac = 1
ac lin 1 1k 1k
let rx1 = 1 / real(i(Vx1))
let rx2 = 1 / real(i(Vx2))
let rx_cccii1_kohm = rx1 / 1000
let rx_cccii2_kohm = rx2 / 1000
echo "rx_cccii1_kohm = $&rx_cccii1_kohm"
echo "rx_cccii2_kohm = $&rx_cccii2_kohm"
set rx1 = "$&rx1"
set rx2 = "$&rx2"
alter Vx ac = 0

* Drive one Z at a time. The meter runs from the hold to the pin, so an ac of
* -1 puts +1 V on the pin, and the current into it is the meter's.
set ratios = ""
foreach pin zp1 zp2 zp3 zn1
  alter v1$pin ac = -1
  ac lin 1 1k 1k
  let rout_mohm = 1e-6 / real(i(v1$pin))
  let ratio = rout_mohm * 1e6 / $rx1
  echo "rout_cccii1_{$pin}_mohm = $&rout_mohm"
  echo "zout_ratio_cccii1_$pin = $&ratio"
  set ratios = "$ratios ($&ratio)"
  alter v1$pin ac = 0
end
foreach pin zp1 zn1 zn2
  alter v2$pin ac = -1
  ac lin 1 1k 1k
  let rout_mohm = 1e-6 / real(i(v2$pin))
  let ratio = rout_mohm * 1e6 / $rx2
  echo "rout_cccii2_{$pin}_mohm = $&rout_mohm"
  echo "zout_ratio_cccii2_$pin = $&ratio"
  set ratios = "$ratios ($&ratio)"
  alter v2$pin ac = 0
end

* take the least of every Z
compose found values $ratios
let zout_ratio = vecmin(found)
echo "zout_ratio = $&zout_ratio"
.endc
.end
