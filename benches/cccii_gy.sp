* CCCII Y-to-X transconductance with X and every Z held at VCM, beside Rx from an X drive

.param code = 0
.param unit = 70n

* feed the supply and hold the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75
Vy yd 0 dc 0.75 ac 1
Vx xd 0 dc 0.75 ac 1

* sink code + 1 units of bias, 40 % PTAT, and meter one of them
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vib ib1g ibm 0
Bib1g ibm 0 I = {(code + 1) * unit} * v(ptat)
Bib1r ib1r 0 I = {(code + 1) * unit} * v(ptat)
Bib2g ib2g 0 I = {(code + 1) * unit} * v(ptat)
Bib2r ib2r 0 I = {(code + 1) * unit} * v(ptat)

* Y driven, X held: meter the current into each X
Vx1g cm x1g 0
Vx2g cm x2g 0
Xdut1g yd x1g cm cm cm cm ib1g vdda 0 mbalay_cccii1
Xdut2g yd x2g cm cm cm ib2g vdda 0 mbalay_cccii2

* X driven, Y held: meter the current into each X for Rx
Vx1r xd x1r 0
Vx2r xd x2r 0
Xdut1r cm x1r cm cm cm cm ib1r vdda 0 mbalay_cccii1
Xdut2r cm x2r cm cm cm ib2r vdda 0 mbalay_cccii2

.control
op
* the DC current into each X with Y at X, in units of IB
let ib_a = i(Vib)
let idc_cccii1_ib = i(Vx1g) / ib_a
let idc_cccii2_ib = i(Vx2g) / ib_a
echo "x_dc_cccii1_ib = $&idc_cccii1_ib"
echo "x_dc_cccii2_ib = $&idc_cccii2_ib"

* Vy and Vx both carry the AC drive; each pair of cells sees only its own
ac lin 1 1k 1k

* the current that leaves X per volt on Y, and the admittance of X
let gy_cccii1_us = -real(i(Vx1g)) * 1e6
let gy_cccii2_us = -real(i(Vx2g)) * 1e6
let rx_cccii1_kohm = 1e-3 / real(i(Vx1r))
let rx_cccii2_kohm = 1e-3 / real(i(Vx2r))
let gy_rx_cccii1 = gy_cccii1_us * rx_cccii1_kohm * 1e-3
let gy_rx_cccii2 = gy_cccii2_us * rx_cccii2_kohm * 1e-3
echo "gy_cccii1_us = $&gy_cccii1_us"
echo "gy_cccii2_us = $&gy_cccii2_us"
echo "rx_cccii1_kohm = $&rx_cccii1_kohm"
echo "rx_cccii2_kohm = $&rx_cccii2_kohm"
echo "gy_rx_cccii1 = $&gy_rx_cccii1"
echo "gy_rx_cccii2 = $&gy_rx_cccii2"

* the row reads the smaller transconductance of the two cells
compose both values ($&gy_cccii1_us) ($&gy_cccii2_us)
let gy_us = vecmin(both)
echo "gy_us = $&gy_us"
.endc
.end
