* 1:1 NMOS mirror inside its p-tap ring, error with the output held at the input voltage

Vdd vdd 0 {vdd}
Iin vdd in dc 1u
Xdut in out 0 0 mbalay_mirror_n11_ring

* hold the output at the diode voltage
Eout hold 0 in 0 1
Vsense hold out 0

.control
dc Iin 1u 10u 9u
compose iin values 1u 10u
let ratio = i(Vsense) / iin
let error = (ratio - 1) * 100
let error_1u_pct = error[0]
let error_10u_pct = error[1]
let error_pct = vecmax(abs(error))
let vgs_10u_mv = v(in)[1] * 1000
echo "error_pct = $&error_pct"
echo "error_1u_pct = $&error_1u_pct"
echo "error_10u_pct = $&error_10u_pct"
echo "vgs_10u_mv = $&vgs_10u_mv"
.endc
.end
