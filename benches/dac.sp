* 4-bit NMOS mirror DAC, DNL over all 16 codes with the output at 0.9 V

.param unit = 70n
.param vc = 0.75
.csparam high = {vdd}

Vdd vdd 0 {vdd}
Iref vdd in dc {2 * unit}
Vc vc 0 {vc}
Vout hold out 0
Vterm hold 0 0.9
Xdut in out d0 d1 d2 d3 d0b d1b d2b d3b vc 0 0 mbalay_dac_n4

* code bits and their complements, set for each code by the control loop
Vbit0 d0 0 0
Vbit1 d1 0 0
Vbit2 d2 0 0
Vbit3 d3 0 0
Vbar0 d0b 0 {vdd}
Vbar1 d1b 0 {vdd}
Vbar2 d2b 0 {vdd}
Vbar3 d3b 0 {vdd}

.control
* one operating point a code
let iout = vector(16)
let code = 0
while code < 16
  let rest = code
  foreach bit 0 1 2 3
    let on = (rest - 2 * floor(rest / 2)) * high
    let off = high - on
    alter vbit$bit dc = $&on
    alter vbar$bit dc = $&off
    let rest = floor(rest / 2)
  end
  op
  let const.iout[const.code] = i(vout)
  destroy
  let code = code + 1
end

* DNL against the end-point line
let lsb = (iout[15] - iout[0]) / 15
let steps = iout[1,15] - iout[0,14]
let dnl = steps / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let lsb_na = lsb * 1e9
let zero_na = iout[0] * 1e9
let full_na = iout[15] * 1e9
let gain_error_pct = (lsb / 70e-9 - 1) * 100
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_na = $&lsb_na"
echo "zero_na = $&zero_na"
echo "full_na = $&full_na"
echo "gain_error_pct = $&gain_error_pct"
print dnl
.endc
.end
