* MO-CCCA gain: K at 1 kHz at every Q code over IA2 / IA1, and the input balance at the Q = 1 setting

.param code = 8
.param unit = {2u / 9}

* feed the supply, and hold every output at the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75

* IA2 follows the f0 code with 40 % PTAT; IA1 = (q + 1) IA2 / 4, with q + 1 carried on node qq.
* The cell sinks both, so these sources push them into its pins.
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vqq qq 0 4
Bia2 0 ia2 I = {(code + 1) * unit} * v(ptat)
Bia1 0 ia1 I = {(code + 1) * unit} * v(ptat) * v(qq) / 4

* the signal current enters INP or INN; every output is metered into the common mode
Iinp 0 inp dc 0 ac 1
Iinn 0 inn dc 0 ac 0
Vo1 cm o1 0
Vo2 cm o2 0
Vo3 cm o3 0
Vo4 cm o4 0

Xdut inp inn o1 o2 o3 o4 ia1 ia2 vdda 0 mbalay_mocca

.control
* pick the value farthest from centre, keeping its sign
define farthest(values, centre) ((vecmax(values) - centre ge centre - vecmin(values)) * vecmax(values) + (vecmax(values) - centre lt centre - vecmin(values)) * vecmin(values))

* K of each output at 1 kHz over IA2 / IA1 = 4 / (q + 1), at every Q code
set found = ""
foreach q 0 1 2 3 4 5 6 7
  let qplus = $q + 1
  alter vqq dc = $&qplus
  op
  echo "vinp_q{$q}_v = $&v(inp)"
  echo "vs_q{$q}_v = $&v(xdut.s)"
  echo "vt1_q{$q}_v = $&v(xdut.t1)"
  ac lin 1 1k 1k
  foreach out 1 2 3 4
    let law = real(-i(vo$out)) * qplus / 4
    echo "k_law_q{$q}_out{$out} = $&law"
    set found = "$found ($&law)"
  end
end
compose laws values $found
let k_law = farthest(laws, 1)
echo "k_law = $&k_law"

* input balance at the Q = 1 setting: minus K from INN over K from INP, for each output
alter vqq dc = 4
op
ac lin 1 1k 1k
* keep each K from INP as a variable, since the next analysis opens a plot of its own
let kp1 = real(-i(vo1))
let kp2 = real(-i(vo2))
let kp3 = real(-i(vo3))
let kp4 = real(-i(vo4))
set kp1 = "$&kp1"
set kp2 = "$&kp2"
set kp3 = "$&kp3"
set kp4 = "$&kp4"
alter iinp acmag = 0
alter iinn acmag = 1
ac lin 1 1k 1k
let balance1 = real(i(vo1)) / $kp1
let balance2 = real(i(vo2)) / $kp2
let balance3 = real(i(vo3)) / $kp3
let balance4 = real(i(vo4)) / $kp4
echo "input_balance_out1 = $&balance1"
echo "input_balance_out2 = $&balance2"
echo "input_balance_out3 = $&balance3"
echo "input_balance_out4 = $&balance4"
compose balances values ($&balance1) ($&balance2) ($&balance3) ($&balance4)
let input_balance = farthest(balances, 1)
echo "input_balance = $&input_balance"
.endc
.end
