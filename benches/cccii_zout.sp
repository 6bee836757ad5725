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
