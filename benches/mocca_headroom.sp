* MO-CCCA headroom: least Vds margin with 0 and +-0.6 IA1 into INP, at Q codes 0, 3 and 7

.param code = 8
.param unit = {2u / 9}

* Wrap the cell with its margin expression, which the generator writes for an
* instance named Xdut whose pins sit on nets of their own names.
.subckt probe_mocca headroom inp inn out1 out2 out3 out4 ia1 ia2 vdda vssa
Xdut inp inn out1 out2 out3 out4 ia1 ia2 vdda vssa mbalay_mocca
.include $ROOT/build/spice/mbalay_mocca.headroom.inc
.ends probe_mocca

* feed the supply and the common mode
Vdda vdda 0 {vdd}
Vcm cm 0 0.75

* IA2 follows the f0 code with 40 % PTAT; IA1 = (q + 1) IA2 / 4, with q + 1 carried on node qq
Bptat ptat 0 V = 0.6 + 0.4 * (temper + 273.15) / 300.15
Vqq qq 0 4
Bia2 0 ia2 I = {(code + 1) * unit} * v(ptat)
Bia1 0 ia1 I = {(code + 1) * unit} * v(ptat) * v(qq) / 4

* push drive times IA1 into INP, and hold every output at the common mode
Vdrive drive 0 0
Binp 0 inp I = v(drive) * {(code + 1) * unit} * v(ptat) * v(qq) / 4
Xprobe h inp inn cm cm cm cm ia1 ia2 vdda 0 probe_mocca

.control
* sweep the input over -0.6, 0 and +0.6 IA1 at each Q code, and keep the least margin
set found = ""
foreach q 0 3 7
  let qplus = $q + 1
  alter vqq dc = $&qplus
  dc Vdrive -0.6 0.6 0.6
  let margin = vecmin(v(h)) * 1000
  echo "headroom_q{$q}_mv = $&margin"
  set found = "$found ($&margin)"
end
compose margins values $found
let headroom_mv = vecmin(margins)
echo "headroom_mv = $&headroom_mv"
.endc
.end
