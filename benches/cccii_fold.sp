* CCCII fold rooms F - X and X - G with X held at VCM and its current at -2, 0 and +2 IB

.param code = 0
.param unit = 70n

* feed the supply and hold the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75

* a bias of code + 1 units, 40 % PTAT, metered in a loop of its own to scale the servo targets
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vib 0 ibm 0
Bibr ibm 0 I = {(code + 1) * unit} * v(ptat)

* X held, Y servoed so that the X current is -2, 0 and +2 IB, each cell sinking code + 1
* units of bias, and the floor of the headroom rule, 4 UT + 50 mV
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
.endc
.end
