* 1:4 PMOS mirror ratio error with the output held at the input voltage

Vdd vdd 0 {vdd}
Iin in 0 dc 1u
Xdut in out vdd vdd mbalay_mirror_p14

* hold the output at the diode voltage
Eout hold 0 in 0 1
Vsense out hold 0

.control
dc Iin 1u 10u 9u
compose iin values 1u 10u
let error = (i(Vsense) / (4 * iin) - 1) * 100
let ratio_error_1u_pct = error[0]
let ratio_error_10u_pct = error[1]
let ratio_error_pct = vecmax(abs(error))
let vsg_10u_mv = (v(vdd)[1] - v(in)[1]) * 1000
echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio_error_1u_pct = $&ratio_error_1u_pct"
echo "ratio_error_10u_pct = $&ratio_error_10u_pct"
echo "vsg_10u_mv = $&vsg_10u_mv"
.endc
.end
