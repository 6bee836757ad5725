* MO-CCCA supply: current drawn from VDDA at Q code 7, and VDDA to each output from 10 kHz to 1 MHz at Q codes 0, 3 and 7

.param code = 15
.param unit = {2u / 9}

* feed the supply with the ripple source, and hold every output at the common mode
Vdda vdda 0 dc {vdd} ac 1
Vcm cm 0 0.75

* IA2 follows the f0 code with 40 % PTAT; IA1 = (q + 1) IA2 / 4, with q + 1 carried on node qq
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vqq qq 0 8
Bia2 0 ia2 I = {(code + 1) * unit} * v(ptat)
Bia1 0 ia1 I = {(code + 1) * unit} * v(ptat) * v(qq) / 4

* leave both inputs idle, and meter every output
Iinp 0 inp dc 0
Iinn 0 inn dc 0
Vo1 cm o1 0
Vo2 cm o2 0
Vo3 cm o3 0
Vo4 cm o4 0

Xdut inp inn o1 o2 o3 o4 ia1 ia2 vdda 0 mbalay_mocca

.control
* measure the supply current at Q code 7, where IA1 is largest
op
let idd_ua = -i(Vdda) * 1e6
echo "idd_ua = $&idd_ua"

* Sweep each band with a linear step, so that both ends are points and every
* decade holds more than ten, at each Q code.
set low = ""
set high = ""
foreach q 0 3 7
  let qplus = $q + 1
  alter vqq dc = $&qplus
  ac lin 176 10k 360k
  foreach out 1 2 3 4
    let gm_ns = vecmax(mag(i(vo$out))) * 1e9
    echo "vdda_gm_q{$q}_out{$out}_ns = $&gm_ns"
    set low = "$low ($&gm_ns)"
  end
  ac lin 65 360k 1meg
  foreach out 1 2 3 4
    let gm_ns = vecmax(mag(i(vo$out))) * 1e9
    echo "vdda_gm_hf_q{$q}_out{$out}_ns = $&gm_ns"
    set high = "$high ($&gm_ns)"
  end
end
compose band values $low
let vdda_gm_ns = vecmax(band)
echo "vdda_gm_ns = $&vdda_gm_ns"
compose band values $high
let vdda_gm_hf_ns = vecmax(band)
echo "vdda_gm_hf_ns = $&vdda_gm_hf_ns"
.endc
.end
