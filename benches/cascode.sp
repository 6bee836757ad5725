* 1:2 PMOS cascode mirror at 1 uA: ratio error and least output resistance against the plain mirror

* VC sits 0.85 V below the supply. Lower, the output cascode leaves saturation at the top of the
* output range, and higher, the lower devices do. With W 12 L 2 in both rows, 0.85 V keeps the
* cascode's output resistance at least 30 times the plain mirror's from 0.3 V to VDD - 0.6 V at tt,
* ss and ff (signoff sim signoff/primitives.toml cascode, extracted netlists).
.param vc_drop = 0.85

Vdd vdd 0 {vdd}
Vc vc 0 {vdd - vc_drop}

* ratio, output held at the input voltage
Iratio ratio_in 0 dc 1u
Xratio ratio_in ratio_out vc vdd vdd mbalay_cascode_p12
Ehold hold 0 ratio_in 0 1
Vsense ratio_out hold 0

* output resistance, the plain mirror's output following the cascode's
Icas cas_in 0 dc 1u
Xcas cas_in cas_out vc vdd vdd mbalay_cascode_p12
Vcas cas_out 0 dc 0.3 ac 1
Iplain plain_in 0 dc 1u
Xplain plain_in plain_out vdd vdd mbalay_mirror_p12_plain
Eplain plain_out 0 cas_out 0 1

.control
op
let ratio_error_pct = abs(i(Vsense) / 2u - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
let top = v(vdd) - 0.6
let step = (top - 0.3) / 20
set top = "$&top"
set step = "$&step"

* check that both outputs carry 2 uA within 20 % over the range
dc Vcas 0.3 $top $step
let carried = vecmin(i(Vcas)) gt 1.6u and vecmax(i(Vcas)) lt 2.4u and vecmin(i(Eplain)) gt 1.6u and vecmax(i(Eplain)) lt 2.4u
set carried = "$&carried"

* keep the least resistance of each output over 21 points
set vout = 0.3
set cascode = 1e30
set plain = 1e30
set cascode_at = 0
set points = 0
repeat 21
  alter Vcas dc = $vout
  ac lin 1 1 1
  let cascode_here = -1 / real(i(Vcas))
  let plain_here = -1 / real(i(Eplain))
  if cascode_here lt $cascode
    set cascode = "$&cascode_here"
    set cascode_at = $vout
  end
  if plain_here lt $plain
    set plain = "$&plain_here"
  end
  let counted = $points + (abs(cascode_here) lt 1e20) * (abs(plain_here) lt 1e20)
  set points = "$&counted"
  let next = $vout + $step
  set vout = "$&next"
end

* A dead output or an unreadable point would leave a huge resistance behind, so the figures
* are printed only when every point was read and both outputs carried their current.
let measured = $carried * ($points eq 21)
if measured
  let rout_cascode_megohm = $cascode / 1e6
  let rout_plain_megohm = $plain / 1e6
  let rout_ratio = $cascode / $plain
  echo "rout_cascode_megohm = $&rout_cascode_megohm"
  echo "rout_plain_megohm = $&rout_plain_megohm"
  echo "rout_ratio = $&rout_ratio"
  echo "rout_cascode_at_v = $cascode_at"
else
  echo "no output resistance: $points of 21 points read, currents within 20 % of 2 uA: $carried"
end
.endc
.end
