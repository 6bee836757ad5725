* MiM arrays, capacitance of each top plate from an AC measurement at 200 kHz

Vdd vdd 0 {vdd}

* biquad pair, 2 x 44 units
V1 c1 0 dc 0 ac 1
V2 c2 0 dc 0 ac 0
Xbig c1 c2 0 mbalay_mim_2x20p

* 1:1 pair of 8 units each
V3 c3 0 dc 0 ac 1
V4 c4 0 dc 0 ac 0
Xsmall c3 c4 0 mbalay_mim_4p

.control
* drive the first plate of each array, then the second; values cross plots as variables
ac lin 1 200k 200k
let c1_pf = abs(i(V1)) / (2 * pi * 200e3) * 1e12
let c3_pf = abs(i(V3)) / (2 * pi * 200e3) * 1e12
set first = "$&c1_pf"
set first_4p = "$&c3_pf"
alter V1 ac = 0
alter V2 ac = 1
alter V3 ac = 0
alter V4 ac = 1
ac lin 1 200k 200k
let c1_pf = $first
let c3_pf = $first_4p
let c2_pf = abs(i(V2)) / (2 * pi * 200e3) * 1e12
let c4_pf = abs(i(V4)) / (2 * pi * 200e3) * 1e12
let ratio_error_pct = abs(c1_pf / c2_pf - 1) * 100
let ratio_error_4p_pct = abs(c3_pf / c4_pf - 1) * 100
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ratio_error_pct = $&ratio_error_pct"
echo "c1_4p_pf = $&c3_pf"
echo "c2_4p_pf = $&c4_pf"
echo "ratio_error_4p_pct = $&ratio_error_4p_pct"
.endc
.end
