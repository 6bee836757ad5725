* MO-CCCA linearity: THD of OUT1 at 0.6 IA1 peak into INP, 20 kHz, at the Q = 1 setting

.param code = 8
.param unit = {2u / 9}
.param freq = 20k

* feed the supply, and hold every output at the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75

* IA2 follows the f0 code with 40 % PTAT, and IA1 = IA2 at Q code 3
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Bia2 0 ia2 I = {(code + 1) * unit} * v(ptat)
Bia1 0 ia1 I = {(code + 1) * unit} * v(ptat)

* a sine of 0.6 IA1 peak into INP alone, so the common mode swings too
Binp 0 inp I = 0.6 * {(code + 1) * unit} * v(ptat) * sin(2 * pi * {freq} * time)
Iinn 0 inn dc 0
Vo1 cm o1 0
Vo2 cm o2 0
Vo3 cm o3 0
Vo4 cm o4 0

Xdut inp inn o1 o2 o3 o4 ia1 ia2 vdda 0 mbalay_mocca

.control
* settle two periods, then keep exactly four on a uniform grid of 250 points a period
tran 0.2u 300u 100u
linearize i(vo1)
let period = 50u
let t = time[0,999] - 100u
let out = -i(vo1)[0,999]

* Fourier coefficients of the first nine harmonics over the four periods
let power = 0
let fundamental = 0
foreach h 1 2 3 4 5 6 7 8 9
  let a = 2 * mean(out * cos(2 * pi * $h * t / period))
  let b = 2 * mean(out * sin(2 * pi * $h * t / period))
  let amplitude = sqrt(a * a + b * b)
  if $h = 1
    let fundamental = amplitude
  else
    let power = power + amplitude * amplitude
  end
end
let linear_thd_pct = sqrt(power) / fundamental * 100
echo "linear_fundamental_ua = $&fundamental"
echo "linear_thd_pct = $&linear_thd_pct"
.endc
.end
