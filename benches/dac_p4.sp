* 4-bit PMOS mirror DAC fed from the NMOS DAC at code 1, DNL over all 16 codes

.param unit = 70n

Vdd vdd 0 {vdd}
Iref vdd in dc {2 * unit}
Vc vc 0 0.75
Vhigh high 0 {vdd}
Xf0 in qin high 0 0 0 0 high high high vc 0 0 mbalay_dac_n4

* PMOS DAC, output held at 0.9 V
Vcp vcp 0 {vdd - 1.1}
Vout out hold 0
Vterm hold 0 0.9
Xdut qin out d0 d1 d2 d3 d0b d1b d2b d3b vcp vdd vdd mbalay_dac_p4

* code bits and their complements at the supply, decoded from one swept source
Vcode code 0 0
Bd0 d0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Bd1 d1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bd2 d2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bd3 d3 0 V = {vdd} * floor((v(code) + 0.5) / 8)
Bd0b d0b 0 V = {vdd} - v(d0)
Bd1b d1b 0 V = {vdd} - v(d1)
Bd2b d2b 0 V = {vdd} - v(d2)
Bd3b d3b 0 V = {vdd} - v(d3)

.control
dc Vcode 0 15 1
let iout = i(Vout)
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
.endc
.end
