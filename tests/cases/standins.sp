* Behavioural stand-ins for the bench tests, with known errors

* 1:1 mirror: a 100 kOhm diode and an output of (1 + err) times the input
.subckt mbalay_mirror_n11 IN OUT1 S B err=0
Rin IN S 100k
Bout OUT1 S I = (1 + err) * v(IN, S) / 100k
.ends mbalay_mirror_n11

* 1:4 PMOS mirror from the supply
.subckt mbalay_mirror_p14 IN OUT1 S B err=0
Rin S IN 100k
Bout S OUT1 I = 4 * (1 + err) * v(S, IN) / 100k
.ends mbalay_mirror_p14

* pair: two diodes of 400 kOhm, B scaled by 1 + err
.subckt mbalay_pair_n DA GA SA DB GB SB B err=0
Ra DA SA 400k
Rb DB SB {400k * (1 + err)}
.ends mbalay_pair_n

* 4-bit DAC of 70 nA steps, the MSB scaled to 8 + err steps
.subckt mbalay_dac_n4 IN OUT D0 D1 D2 D3 ON VC S B err=0 lsb=70n
Rin IN S 1meg
Bout OUT S I = {lsb} * (1 + (v(D0) > 0.9) + 2 * (v(D1) > 0.9) + 4 * (v(D2) > 0.9) + (8 + err) * (v(D3) > 0.9))
.ends mbalay_dac_n4

* PMOS DAC sourcing from S, bits active low
.subckt mbalay_dac_p4 IN OUT D0B D1B D2B D3B ON VC S B err=0 lsb=70n
Rin S IN 1meg
Bout S OUT I = {lsb} * (1 + (v(D0B) < 0.9) + 2 * (v(D1B) < 0.9) + 4 * (v(D2B) < 0.9) + (8 + err) * (v(D3B) < 0.9))
.ends mbalay_dac_p4
