* Pocket pair offsets: every device diode-connected at 1 uA with its bulk on its source

Vdd vdd 0 {vdd}

* NMOS pair in deep n-well pockets, sources at ground
Ina vdd gna dc 1u
Inb vdd gnb dc 1u
Xn gna gna 0 gnb gnb 0 vdd 0 mbalay_pair_n_pockets

* PMOS pair in n-wells of their own, sources at the supply
Ipa gpa 0 dc 1u
Ipb gpb 0 dc 1u
Xp gpa gpa vdd gpb gpb vdd 0 mbalay_pair_p_wells

.control
op
let offset_n_mv = (v(gna) - v(gnb)) * 1000
let vgs_n_mv = (v(gna) + v(gnb)) / 2 * 1000
let offset_p_mv = (v(gpb) - v(gpa)) * 1000
let vsg_p_mv = (v(vdd) - (v(gpa) + v(gpb)) / 2) * 1000
echo "offset_n_mv = $&offset_n_mv"
echo "offset_p_mv = $&offset_p_mv"
echo "vgs_n_mv = $&vgs_n_mv"
echo "vsg_p_mv = $&vsg_p_mv"
.endc
.end
