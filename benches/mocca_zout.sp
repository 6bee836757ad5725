* MO-CCCA output resistance over the Rx of CCCII1, both at f0 code 0 and the Q = 1 setting

.param code = 0
.param unit = {2u / 9}
.param unit_ib = 70n

* feed the supply and the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15

* MO-CCCA at IA1 = IA2, every output metered into the common mode
Bia2 0 ia2 I = {(code + 1) * unit} * v(ptat)
Bia1 0 ia1 I = {(code + 1) * unit} * v(ptat)
Iinp 0 inp dc 0
Iinn 0 inn dc 0
Vo1 cm o1 dc 0 ac 0
Vo2 cm o2 dc 0 ac 0
Vo3 cm o3 dc 0 ac 0
Vo4 cm o4 dc 0 ac 0
Xdut inp inn o1 o2 o3 o4 ia1 ia2 vdda 0 mbalay_mocca

* CCCII1 with its own bias, X driven through a meter, Y and every Z at the common mode
Vx xd 0 dc 0.75 ac 0
Vx1 xd x1 0
Bib1 ib1 0 I = {(code + 1) * unit_ib} * v(ptat)
Xcccii cm x1 cm cm cm cm ib1 vdda 0 mbalay_cccii1

.control
* Rx of CCCII1 at 1 kHz
alter Vx ac = 1
ac lin 1 1k 1k
let rx = 1 / real(i(Vx1))
let rx_kohm = rx / 1000
echo "rx_cccii1_kohm = $&rx_kohm"
set rx = "$&rx"
alter Vx ac = 0

* output resistance of each output at 1 kHz, over Rx
set ratios = ""
foreach out 1 2 3 4
  alter vo$out ac = -1
  ac lin 1 1k 1k
  let rout_mohm = 1e-6 / real(i(vo$out))
  let ratio = rout_mohm * 1e6 / $rx
  echo "rout_out{$out}_mohm = $&rout_mohm"
  echo "zout_ratio_out$out = $&ratio"
  set ratios = "$ratios ($&ratio)"
  alter vo$out ac = 0
end
compose found values $ratios
let zout_ratio = vecmin(found)
echo "zout_ratio = $&zout_ratio"
.endc
.end
