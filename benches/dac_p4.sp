* 4-bit PMOS mirror DAC fed from the NMOS DAC at code 1, DNL and span over all 16 codes

.param unit = 70n

* Hold the PMOS cascode gate 0.4 V above ground. At VDD - 1.1 V the DNL row fails at ff with a
* 444 nA LSB, and at 0.75 V at ss with 222 nA, both inside the Q DAC's LSB range.
.param cascode_gate = 0.4
.csparam high = {vdd}

Vdd vdd 0 {vdd}
Iref vdd in dc {2 * unit}
Vc vc 0 0.75
Vhigh high 0 {vdd}
Xf0 in qsink high 0 0 0 0 high high high vc 0 0 mbalay_dac_n4

* reference current into the PMOS DAC
Vref qin qsink 0

* PMOS DAC, output held at 0.9 V
Vcp vcp 0 {cascode_gate}
Vout out hold 0
Vterm hold 0 0.9
Xdut qin out d0 d1 d2 d3 d0b d1b d2b d3b vcp vdd vdd 0 mbalay_dac_p4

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
let iref = vector(16)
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
  let const.iref[const.code] = i(vref)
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
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_na = $&lsb_na"
echo "zero_na = $&zero_na"
echo "full_na = $&full_na"

* step from code 0 to code 15 against 15 LSB of the reference, which is two units
let ref_lsb = mean(iref) / 2
let span = (iout[15] - iout[0]) / (15 * ref_lsb)
let ref_na = mean(iref) * 1e9
echo "span = $&span"
echo "ref_na = $&ref_na"
.endc
.end
