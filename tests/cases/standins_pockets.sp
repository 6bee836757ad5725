* Hand-written behavioural stand-ins for the pocket pair and cascode mirror bench tests

* NMOS pocket pair: two diodes of 400 kOhm, B scaled by 1 + err
.subckt mbalay_pair_n_pockets DA GA SA DB GB SB VDDA VSSA err=0
Ra DA SA 400k
Rb DB SB {400k * (1 + err)}
.ends mbalay_pair_n_pockets

* PMOS pair in wells of their own: two diodes of 500 kOhm from the sources, B scaled by 1 + err
.subckt mbalay_pair_p_wells DA GA SA DB GB SB VSSA err=0
Ra SA DA 500k
Rb SB DB {500k * (1 + err)}
.ends mbalay_pair_p_wells

* 1:2 cascode mirror from the supply: a 100 kOhm diode and an output of 2 (1 + err) times the
* input at the input voltage. The output conductance is linear in the output voltage, 1/rlow at
* 0.3 V and 1/rhigh at S - 0.6 V, so the least resistance is at one end of the range.
* The conductances are .param lines because ngspice 45 gave a wrong value for a brace
* expression followed by a division inside the B source.
.subckt mbalay_cascode_p12 IN OUT1 VC S B err=0 rlow=1g rhigh=1g
.param glow = {1 / rlow}
.param gstep = {1 / rhigh - 1 / rlow}
Rin S IN 100k
Bout S OUT1 I = 2 * (1 + err) * v(S, IN) / 100k - glow * (v(OUT1) - v(IN))
+ - gstep / (v(S) - 0.9) * ((v(OUT1) - 0.3)^2 - (v(IN) - 0.3)^2) / 2
.ends mbalay_cascode_p12

* plain 1:2 mirror, the same form without the ratio error
.subckt mbalay_mirror_p12_plain IN OUT1 S B rlow=10meg rhigh=10meg
.param glow = {1 / rlow}
.param gstep = {1 / rhigh - 1 / rlow}
Rin S IN 100k
Bout S OUT1 I = 2 * v(S, IN) / 100k - glow * (v(OUT1) - v(IN))
+ - gstep / (v(S) - 0.9) * ((v(OUT1) - 0.3)^2 - (v(IN) - 0.3)^2) / 2
.ends mbalay_mirror_p12_plain
