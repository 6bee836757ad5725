* MO-CCCA outputs: phase lag at the f0 of the code, gain and output match at 1 kHz, at the Q = 1 setting

.param code = 8
.param unit = {2u / 9}
.param f0 = {code == 0 ? 22k : code == 15 ? 356k : 200k * (code + 1) / 9}

* feed the supply, and hold every output at the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75

* IA2 follows the f0 code with 40 % PTAT, and IA1 = IA2 at Q code 3
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bia2 0 ia2 I = {(code + 1) * unit} * v(ptat)
Bia1 0 ia1 I = {(code + 1) * unit} * v(ptat)

* carry f0 into the control section as a voltage
Vf0 f0 0 {f0}

* drive INP, and meter every output into the common mode
Iinp 0 inp dc 0 ac 1
Iinn 0 inn dc 0 ac 0
Vo1 cm o1 0
Vo2 cm o2 0
Vo3 cm o3 0
Vo4 cm o4 0

Xdut inp inn o1 o2 o3 o4 ia1 ia2 vdda 0 mbalay_mocca

.control
* pick the value farthest from centre, keeping its sign
define farthest(values, centre) ((vecmax(values) - centre ge centre - vecmin(values)) * vecmax(values) + (vecmax(values) - centre lt centre - vecmin(values)) * vecmin(values))
op
let f0 = v(f0)
set f0 = "$&f0"

* K of OUT1 over IA2 / IA1 = 1, and each output over OUT1, at 1 kHz
ac lin 1 1k 1k
let k1 = real(-i(vo1))
let k_mc_pct = (k1 - 1) * 100
echo "k_mc_pct = $&k_mc_pct"
set found = ""
foreach out 2 3 4
  let match = (real(-i(vo$out)) / k1 - 1) * 100
  echo "outputs_match_out{$out}_pct = $&match"
  set found = "$found ($&match)"
end
compose matches values $found
let outputs_match_pct = farthest(matches, 0)
echo "outputs_match_pct = $&outputs_match_pct"

* Phase lag at f0 in degrees, read from -90 to 270 so that a swapped output
* shows 180. An output of less than half of K has no meaningful phase, so it
* counts as 180 too.
ac lin 1 $f0 $f0
define rawlag(ratio) (-180 / pi * ph(ratio))
define lag(ratio) ((mag(ratio) lt 0.5) * 180 + (mag(ratio) ge 0.5) * (rawlag(ratio) + 360 * (rawlag(ratio) lt -90)))
set found = ""
foreach out 1 2 3 4
  let lag_deg = lag(-i(vo$out))
  echo "k_phase_out{$out}_deg = $&lag_deg"
  set found = "$found ($&lag_deg)"
end
compose lags values $found
let k_phase_deg = farthest(lags, 0)
echo "k_phase_deg = $&k_phase_deg"
.endc
.end
