* Behavioural stand-ins for the bench tests, with known errors

* 1:1 mirror: a 100 kOhm diode and an output of (1 + error) times the input,
* the error going from err at 1 uA to err10 at 10 uA and the output growing by
* gout per volt of drain voltage above the diode's
.subckt mbalay_mirror_n11 IN OUT1 S B err=0 err10=0 gout=0.05
Rin IN S 100k
Bout OUT1 S I = (1 + err + (err10 - err) * (v(IN, S) / 100k - 1u) / 9u) * v(IN, S) / 100k * (1 + gout * v(OUT1, IN))
.ends mbalay_mirror_n11

* the same mirror inside its ring, which adds no device
.subckt mbalay_mirror_n11_ring IN OUT1 S B err=0 err10=0 gout=0.05
Xmirror IN OUT1 S B mbalay_mirror_n11 err={err} err10={err10} gout={gout}
.ends mbalay_mirror_n11_ring

* 1:4 PMOS mirror from the supply, ratio error from err at 1 uA to err10 at 10 uA,
* the output growing by gout per volt of source-drain voltage above the diode's
.subckt mbalay_mirror_p14 IN OUT1 S B err=0 err10=0 gout=0.05
Rin S IN 100k
Bout S OUT1 I = 4 * (1 + err + (err10 - err) * (v(S, IN) / 100k - 1u) / 9u) * v(S, IN) / 100k * (1 + gout * v(IN, OUT1))
.ends mbalay_mirror_p14

* pair: two diodes of 400 kOhm, B scaled by 1 + err
.subckt mbalay_pair_n DA GA SA DB GB SB B err=0
Ra DA SA 400k
Rb DB SB {400k * (1 + err)}
.ends mbalay_pair_n

* 4-bit DAC of 70 nA steps, the LSB scaled to 1 + err0 and the MSB to 8 + err steps,
* the output growing by gout per volt of drain-source voltage above 0.9 V
.subckt mbalay_dac_n4 IN OUT D0 D1 D2 D3 D0B D1B D2B D3B VC S B err=0 err0=0 lsb=70n gout=0.05
Rin IN S 1meg
Bout OUT S I = {lsb} * (1 + (1 + err0) * (v(D0, D0B) > 0) + 2 * (v(D1, D1B) > 0) + 4 * (v(D2, D2B) > 0) + (8 + err) * (v(D3, D3B) > 0)) * (1 + gout * (v(OUT, S) - 0.9))
.ends mbalay_dac_n4

* PMOS DAC sourcing from S, each bit on while D is high and DB low, the output
* growing by gout per volt of source-drain voltage above 0.9 V
.subckt mbalay_dac_p4 IN OUT D0 D1 D2 D3 D0B D1B D2B D3B VC S B VSS err=0 lsb=70n gout=0.05
Rin S IN 1meg
Bout S OUT I = {lsb} * (1 + (v(D0, D0B) > 0) + 2 * (v(D1, D1B) > 0) + 4 * (v(D2, D2B) > 0) + (8 + err) * (v(D3, D3B) > 0)) * (1 + gout * (v(S, OUT) - 0.9))
.ends mbalay_dac_p4

* 3-output DAC, output 1 scaled by 1 + err and output 3 by 1 - err, each output
* growing by gout per volt above 0.9 V
.subckt mbalay_dac_n4x3 IN OUT1 OUT2 OUT3 D0 D1 D2 D3 D0B D1B D2B D3B VC S B err=0 lsb=70n gout=0.05
Rin IN S 1meg
Bout1 OUT1 S I = (1 + err) * {lsb} * (1 + (v(D0, D0B) > 0) + 2 * (v(D1, D1B) > 0) + 4 * (v(D2, D2B) > 0) + 8 * (v(D3, D3B) > 0)) * (1 + gout * (v(OUT1, S) - 0.9))
Bout2 OUT2 S I = {lsb} * (1 + (v(D0, D0B) > 0) + 2 * (v(D1, D1B) > 0) + 4 * (v(D2, D2B) > 0) + 8 * (v(D3, D3B) > 0)) * (1 + gout * (v(OUT2, S) - 0.9))
Bout3 OUT3 S I = (1 - err) * {lsb} * (1 + (v(D0, D0B) > 0) + 2 * (v(D1, D1B) > 0) + 4 * (v(D2, D2B) > 0) + 8 * (v(D3, D3B) > 0)) * (1 + gout * (v(OUT3, S) - 0.9))
.ends mbalay_dac_n4x3

* MiM arrays as two ideal capacitors to the bottom plate
.subckt mbalay_mim_2x20p C1 C2 BOT c1=20p c2=20p
Ca C1 BOT {c1}
Cb C2 BOT {c2}
.ends mbalay_mim_2x20p

.subckt mbalay_mim_4p C1 C2 BOT c1=4p c2=4p
Ca C1 BOT {c1}
Cb C2 BOT {c2}
.ends mbalay_mim_4p
