* CCCII Y-to-X transconductance with X and every Z held at VCM, beside Rx from an X drive,
* and the rooms of the fold nodes with X held at VCM and its current at -2, 0 and +2 IB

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

* X held, Y servoed so that the X current is -2, 0 and +2 IB: the fold rooms F - X and X - G,
* and the floor of the headroom rule, 4 UT + 50 mV
Bfloor floor 0 V = 4 * 8.617e-5 * (temper + 273.15) + 0.05
Vxm1m cm x1m 0
Vxm10 cm x10 0
Vxm1p cm x1p 0
Vxm2m cm x2m 0
Vxm20 cm x20 0
Vxm2p cm x2p 0
By1m y1m 0 V = 0.75 + 1e7 * (i(Vxm1m) + 2 * i(Vib))
By10 y10 0 V = 0.75 + 1e7 * i(Vxm10)
By1p y1p 0 V = 0.75 + 1e7 * (i(Vxm1p) - 2 * i(Vib))
By2m y2m 0 V = 0.75 + 1e7 * (i(Vxm2m) + 2 * i(Vib))
By20 y20 0 V = 0.75 + 1e7 * i(Vxm20)
By2p y2p 0 V = 0.75 + 1e7 * (i(Vxm2p) - 2 * i(Vib))
Bib1m ib1m 0 I = {(code + 1) * unit} * v(ptat)
Bib10 ib10 0 I = {(code + 1) * unit} * v(ptat)
Bib1p ib1p 0 I = {(code + 1) * unit} * v(ptat)
Bib2m ib2m 0 I = {(code + 1) * unit} * v(ptat)
Bib20 ib20 0 I = {(code + 1) * unit} * v(ptat)
Bib2p ib2p 0 I = {(code + 1) * unit} * v(ptat)
Xdut1m y1m x1m cm cm cm cm ib1m vdda 0 mbalay_cccii1
Xdut10 y10 x10 cm cm cm cm ib10 vdda 0 mbalay_cccii1
Xdut1p y1p x1p cm cm cm cm ib1p vdda 0 mbalay_cccii1
Xdut2m y2m x2m cm cm cm ib2m vdda 0 mbalay_cccii2
Xdut20 y20 x20 cm cm cm ib20 vdda 0 mbalay_cccii2
Xdut2p y2p x2p cm cm cm ib2p vdda 0 mbalay_cccii2

.control
op
* the least room of each fold node over the three X currents, and its margin over 4 UT + 50 mV
let floor_mv = v(floor) * 1000
compose f1 values (v(xdut1m.f) - 0.75) (v(xdut10.f) - 0.75) (v(xdut1p.f) - 0.75)
compose f2 values (v(xdut2m.f) - 0.75) (v(xdut20.f) - 0.75) (v(xdut2p.f) - 0.75)
compose g1 values (0.75 - v(xdut1m.g)) (0.75 - v(xdut10.g)) (0.75 - v(xdut1p.g))
compose g2 values (0.75 - v(xdut2m.g)) (0.75 - v(xdut20.g)) (0.75 - v(xdut2p.g))
let fold_f_cccii1_mv = vecmin(f1) * 1000
let fold_f_cccii2_mv = vecmin(f2) * 1000
let fold_f_max_cccii1_mv = vecmax(f1) * 1000
let fold_f_max_cccii2_mv = vecmax(f2) * 1000
let fold_g_cccii1_mv = vecmin(g1) * 1000
let fold_g_cccii2_mv = vecmin(g2) * 1000
echo "fold_f_cccii1_mv = $&fold_f_cccii1_mv"
echo "fold_f_cccii2_mv = $&fold_f_cccii2_mv"
echo "fold_f_max_cccii1_mv = $&fold_f_max_cccii1_mv"
echo "fold_f_max_cccii2_mv = $&fold_f_max_cccii2_mv"
echo "fold_g_cccii1_mv = $&fold_g_cccii1_mv"
echo "fold_g_cccii2_mv = $&fold_g_cccii2_mv"
compose rooms values ($&fold_f_cccii1_mv) ($&fold_f_cccii2_mv) ($&fold_g_cccii1_mv) ($&fold_g_cccii2_mv)
let fold_margin_mv = vecmin(rooms) - floor_mv
echo "fold_margin_mv = $&fold_margin_mv"
* the X currents that the servo reached, in units of IB
let servo_m2_ib = i(Vxm1m) / i(Vib)
let servo_p2_ib = i(Vxm2p) / i(Vib)
echo "servo_m2_cccii1_ib = $&servo_m2_ib"
echo "servo_p2_cccii2_ib = $&servo_p2_ib"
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
