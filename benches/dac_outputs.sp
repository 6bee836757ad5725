* 3-output NMOS mirror DAC, match of the outputs at code 8 with each output at 0.9 V

.param unit = 70n

Vdd vdd 0 {vdd}
Iref vdd in dc {2 * unit}
Vc vc 0 0.75
Vhigh high 0 {vdd}
Xdut in out1 out2 out3 0 0 0 high high high high 0 vc 0 0 mbalay_dac_n4x3

* outputs held at 0.9 V
V1 hold out1 0
V2 hold out2 0
V3 hold out3 0
Vterm hold 0 0.9

.control
op
let i1 = i(V1)
let i2 = i(V2)
let i3 = i(V3)
let mean = (i1 + i2 + i3) / 3
let match_12_pct = (i1 / i2 - 1) * 100
let match_32_pct = (i3 / i2 - 1) * 100
let code8_na = mean * 1e9
echo "match_12_pct = $&match_12_pct"
echo "match_32_pct = $&match_32_pct"
echo "code8_na = $&code8_na"
.endc
.end
