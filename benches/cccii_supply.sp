* CCCII supply: current drawn from VDDA, and VDDA to Z and Y transadmittance from 10 kHz to 1 MHz

.param code = 15
.param unit = 70n

* feed each cell from its own supply source, and hold the common mode
Vdda1 vdda1 0 dc {vdd} ac 1
Vdda2 vdda2 0 dc {vdd} ac 1
Vcm cm 0 0.75

* sink code + 1 units of bias, 40 % PTAT
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bib1 ib1 0 I = {(code + 1) * unit} * v(ptat)
Bib2 ib2 0 I = {(code + 1) * unit} * v(ptat)

* meter every Z, each Z held at the common mode
V1zp1 cm zp1_1 0
V1zp2 cm zp2_1 0
V1zp3 cm zp3_1 0
V1zn1 cm zn1_1 0
V2zp1 cm zp1_2 0
V2zn1 cm zn1_2 0
V2zn2 cm zn2_2 0

* meter each Y, held at the common mode
V1y cm y_1 0
V2y cm y_2 0

Xdut1 y_1 cm zp1_1 zp2_1 zp3_1 zn1_1 ib1 vdda1 0 mbalay_cccii1
Xdut2 y_2 cm zp1_2 zn1_2 zn2_2 ib2 vdda2 0 mbalay_cccii2

* Start every cell near its operating point at tt, code 8, the nodes under the supply by
* their distance from VDDA. Without nodesets ngspice reaches the operating point of the
* extracted cells only through gmin or source stepping, which takes minutes a run.
.nodeset v(xdut1.bn)=1.15 v(xdut1.f)=1.0 v(xdut1.a)=0.25 v(xdut1.g)=0.52 v(xdut1.vgp)=0.54 v(xdut1.s)=0.27 v(xdut1.in1)=0.76 v(xdut1.in4)=0.76 v(xdut1.nmin)=0.67 v(xdut1.nvin)=0.67
.nodeset v(xdut1.in2)={vdd - 0.69} v(xdut1.in3)={vdd - 0.69} v(xdut1.vcl)={vdd - 0.75} v(xdut1.vcp)={vdd - 0.85} v(xdut1.i0m)={vdd - 0.21} v(xdut1.nmm)={vdd - 0.235} v(xdut1.bnm)={vdd - 0.23} v(xdut1.d2r)={vdd - 0.31} v(xdut1.d3r)={vdd - 0.31} v(xdut1.d2o1)={vdd - 0.315} v(xdut1.d2o2)={vdd - 0.315} v(xdut1.d2o3)={vdd - 0.315} v(xdut1.d2o4)={vdd - 0.315} v(xdut1.d3o1)={vdd - 0.315}
.nodeset v(xdut2.bn)=1.15 v(xdut2.f)=1.0 v(xdut2.a)=0.25 v(xdut2.g)=0.52 v(xdut2.vgp)=0.54 v(xdut2.s)=0.27 v(xdut2.in1)=0.76 v(xdut2.in4)=0.76 v(xdut2.nmin)=0.67 v(xdut2.nvin)=0.67
.nodeset v(xdut2.in2)={vdd - 0.69} v(xdut2.in3)={vdd - 0.69} v(xdut2.vcl)={vdd - 0.75} v(xdut2.vcp)={vdd - 0.85} v(xdut2.i0m)={vdd - 0.21} v(xdut2.nmm)={vdd - 0.235} v(xdut2.bnm)={vdd - 0.23} v(xdut2.d2r)={vdd - 0.31} v(xdut2.d3r)={vdd - 0.31} v(xdut2.d2o1)={vdd - 0.315} v(xdut2.d2o2)={vdd - 0.315} v(xdut2.d3o1)={vdd - 0.315} v(xdut2.d3o2)={vdd - 0.315}

.control
* measure the supply current of each cell, then take the larger
op
let idd_cccii1_ua = -i(Vdda1) * 1e6
let idd_cccii2_ua = -i(Vdda2) * 1e6
compose supplies values ($&idd_cccii1_ua) ($&idd_cccii2_ua)
let idd_ua = vecmax(supplies)
echo "idd_cccii1_ua = $&idd_cccii1_ua"
echo "idd_cccii2_ua = $&idd_cccii2_ua"
echo "idd_ua = $&idd_ua"

* Sweep each band with a linear step, so that both ends are points and every
* decade holds more than ten.
ac lin 176 10k 360k
set found = ""
foreach pin zp1 zp2 zp3 zn1
  let gm_ns = vecmax(mag(i(v1$pin))) * 1e9
  echo "vdda_gm_cccii1_{$pin}_ns = $&gm_ns"
  set found = "$found ($&gm_ns)"
end
foreach pin zp1 zn1 zn2
  let gm_ns = vecmax(mag(i(v2$pin))) * 1e9
  echo "vdda_gm_cccii2_{$pin}_ns = $&gm_ns"
  set found = "$found ($&gm_ns)"
end
compose band values $found
let vdda_gm_ns = vecmax(band)
echo "vdda_gm_ns = $&vdda_gm_ns"

* take the Y current of each cell in the same band
let y_cccii1_ns = vecmax(mag(i(V1y))) * 1e9
let y_cccii2_ns = vecmax(mag(i(V2y))) * 1e9
echo "vdda_y_cccii1_ns = $&y_cccii1_ns"
echo "vdda_y_cccii2_ns = $&y_cccii2_ns"
compose ypins values ($&y_cccii1_ns) ($&y_cccii2_ns)
let vdda_y_ns = vecmax(ypins)
echo "vdda_y_ns = $&vdda_y_ns"

ac lin 65 360k 1meg
set found = ""
foreach pin zp1 zp2 zp3 zn1
  let gm_ns = vecmax(mag(i(v1$pin))) * 1e9
  echo "vdda_gm_hf_cccii1_{$pin}_ns = $&gm_ns"
  set found = "$found ($&gm_ns)"
end
foreach pin zp1 zn1 zn2
  let gm_ns = vecmax(mag(i(v2$pin))) * 1e9
  echo "vdda_gm_hf_cccii2_{$pin}_ns = $&gm_ns"
  set found = "$found ($&gm_ns)"
end
compose band values $found
let vdda_gm_hf_ns = vecmax(band)
echo "vdda_gm_hf_ns = $&vdda_gm_hf_ns"

let y_cccii1_ns = vecmax(mag(i(V1y))) * 1e9
let y_cccii2_ns = vecmax(mag(i(V2y))) * 1e9
echo "vdda_y_hf_cccii1_ns = $&y_cccii1_ns"
echo "vdda_y_hf_cccii2_ns = $&y_cccii2_ns"
compose ypins values ($&y_cccii1_ns) ($&y_cccii2_ns)
let vdda_y_hf_ns = vecmax(ypins)
echo "vdda_y_hf_ns = $&vdda_y_hf_ns"
.endc
.end
