* CCCII X resistance at f0 codes 0, 8 and 15, from the X current of a 1 kHz drive

.param unit = 70n

* feed the supply and the common mode, and drive X
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vx xd 0 dc 0.75 ac 1

* sink code + 1 units of bias, 40 % PTAT
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bib1_0 ib1_0 0 I = {1 * unit} * v(ptat)
Bib1_8 ib1_8 0 I = {9 * unit} * v(ptat)
Bib1_15 ib1_15 0 I = {16 * unit} * v(ptat)
Bib2_0 ib2_0 0 I = {1 * unit} * v(ptat)
Bib2_8 ib2_8 0 I = {9 * unit} * v(ptat)
Bib2_15 ib2_15 0 I = {16 * unit} * v(ptat)

* meter each X
Vx1_0 xd x1_0 0
Vx1_8 xd x1_8 0
Vx1_15 xd x1_15 0
Vx2_0 xd x2_0 0
Vx2_8 xd x2_8 0
Vx2_15 xd x2_15 0

* hold Y and every Z at the common mode
Xdut1_0 cm x1_0 cm cm cm cm ib1_0 vdda 0 mbalay_cccii1
Xdut1_8 cm x1_8 cm cm cm cm ib1_8 vdda 0 mbalay_cccii1
Xdut1_15 cm x1_15 cm cm cm cm ib1_15 vdda 0 mbalay_cccii1
Xdut2_0 cm x2_0 cm cm cm ib2_0 vdda 0 mbalay_cccii2
Xdut2_8 cm x2_8 cm cm cm ib2_8 vdda 0 mbalay_cccii2
Xdut2_15 cm x2_15 cm cm cm ib2_15 vdda 0 mbalay_cccii2

.control
ac lin 1 1k 1k

* take Rx from the real part of the X admittance
let rx_cccii1_code0_kohm = 1e-3 / real(i(Vx1_0))
let rx_cccii1_code8_kohm = 1e-3 / real(i(Vx1_8))
let rx_cccii1_code15_kohm = 1e-3 / real(i(Vx1_15))
let rx_cccii2_code0_kohm = 1e-3 / real(i(Vx2_0))
let rx_cccii2_code8_kohm = 1e-3 / real(i(Vx2_8))
let rx_cccii2_code15_kohm = 1e-3 / real(i(Vx2_15))
echo "rx_cccii1_code0_kohm = $&rx_cccii1_code0_kohm"
echo "rx_cccii1_code8_kohm = $&rx_cccii1_code8_kohm"
echo "rx_cccii1_code15_kohm = $&rx_cccii1_code15_kohm"
echo "rx_cccii2_code0_kohm = $&rx_cccii2_code0_kohm"
echo "rx_cccii2_code8_kohm = $&rx_cccii2_code8_kohm"
echo "rx_cccii2_code15_kohm = $&rx_cccii2_code15_kohm"

* Both cells' mid-code Rx go under one name, so the row judges each.
echo "rx_mid_kohm = $&rx_cccii1_code8_kohm"
echo "rx_mid_kohm = $&rx_cccii2_code8_kohm"

* take the span of each cell, then the smaller
let rx_span_cccii1 = rx_cccii1_code0_kohm / rx_cccii1_code15_kohm
let rx_span_cccii2 = rx_cccii2_code0_kohm / rx_cccii2_code15_kohm
compose spans values ($&rx_span_cccii1) ($&rx_span_cccii2)
let rx_span = vecmin(spans)
echo "rx_span_cccii1 = $&rx_span_cccii1"
echo "rx_span_cccii2 = $&rx_span_cccii2"
echo "rx_span = $&rx_span"

* compare the two cells at mid code, as the biquad pairs them
let rx_match_pct = (rx_cccii1_code8_kohm / rx_cccii2_code8_kohm - 1) * 100
echo "rx_match_pct = $&rx_match_pct"
.endc
.end
