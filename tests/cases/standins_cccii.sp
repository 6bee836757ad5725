* Hand-written behavioural stand-ins of the CCCII(+-) cells for the bench tests

* One Z output: gain times the X current (negative for a Z-) behind a pole,
* an output resistance to VSSA, and a conductance and a capacitance from VDDA.
* SENSE carries the X current at 1 V per uA.
.subckt standin_copy Z SENSE VDDA VSSA gain=1 pole=1e15 rout=1e15 gm=0 cvdda=0
Rlag SENSE lag 1
Clag lag VSSA {1 / (6.283185307179586 * pole)}
Bout Z VSSA I = 1u * {gain} * v(lag)
Rout Z VSSA {rout}
Gvdda Z VSSA VDDA VSSA {gm}
Cvdda VDDA Z {cvdda}
.ends standin_copy

* The X stage of both cells. IB is drawn from VDDA, Rx is rs + rxib / IB,
* alive = 0 opens X, and X follows ky times the excursion of Y from 0.75 V, so
* that the transconductance from Y is ky / Rx. The margins near and far start at room, lose squeeze at
* 1.12 uA of IB, and move by swing for each IB of X current, in opposite ways.
.subckt standin_x Y X SENSE IB VDDA VSSA rxib=26.46m rs=0 iq=10u alive=1 room=0.3 squeeze=0 swing=0.05 ky=1
Vbias VDDA IB 0
Iq VDDA VSSA {iq}
Vsense X xin 0
Bx xin VSSA I = {alive} * (v(xin) - 0.75 - {ky} * (v(Y) - 0.75)) * i(Vbias) / ({rxib} + {rs} * i(Vbias))
Bsense SENSE VSSA V = 1e6 * i(Vsense)
Bnear near VSSA V = {room} - {squeeze} * i(Vbias) / 1.12u - {swing} * i(Vsense) / i(Vbias)
Bfar far VSSA V = {room} - {squeeze} * i(Vbias) / 1.12u + {swing} * i(Vsense) / i(Vbias)
.ends standin_x

* CCCII1: three Z+ and one Z-
.subckt mbalay_cccii1 Y X ZP1 ZP2 ZP3 ZN1 IB VDDA VSSA rxib=26.46m rs=0 iq=10u alive=1 room=0.3 squeeze=0 swing=0.05
+ gain_zp1=1 gain_zp2=1 gain_zp3=1 gain_zn1=-1
+ pole_zp1=1e15 pole_zp2=1e15 pole_zp3=1e15 pole_zn1=1e15
+ rout_zp1=1e15 rout_zp2=1e15 rout_zp3=1e15 rout_zn1=1e15
+ gm_zp1=0 gm_zp2=0 gm_zp3=0 gm_zn1=0
+ cvdda_zp1=0 cvdda_zp2=0 cvdda_zp3=0 cvdda_zn1=0
+ gm_y=0 cvdda_y=0 ky=1 froom=0.25 groom=0.2
Xx Y X sense IB VDDA VSSA standin_x rxib={rxib} rs={rs} iq={iq} alive={alive} room={room} squeeze={squeeze} swing={swing} ky={ky}
* the fold nodes, froom above X and groom below it
Bf F VSSA V = v(X) + {froom}
Bg G VSSA V = v(X) - {groom}
Xzp1 ZP1 sense VDDA VSSA standin_copy gain={gain_zp1} pole={pole_zp1} rout={rout_zp1} gm={gm_zp1} cvdda={cvdda_zp1}
Xzp2 ZP2 sense VDDA VSSA standin_copy gain={gain_zp2} pole={pole_zp2} rout={rout_zp2} gm={gm_zp2} cvdda={cvdda_zp2}
Xzp3 ZP3 sense VDDA VSSA standin_copy gain={gain_zp3} pole={pole_zp3} rout={rout_zp3} gm={gm_zp3} cvdda={cvdda_zp3}
Xzn1 ZN1 sense VDDA VSSA standin_copy gain={gain_zn1} pole={pole_zn1} rout={rout_zn1} gm={gm_zn1} cvdda={cvdda_zn1}
Gvdday Y VSSA VDDA VSSA {gm_y}
Cvdday VDDA Y {cvdda_y}
.ends mbalay_cccii1

* CCCII2: one Z+ and two Z-
.subckt mbalay_cccii2 Y X ZP1 ZN1 ZN2 IB VDDA VSSA rxib=26.46m rs=0 iq=10u alive=1 room=0.3 squeeze=0 swing=0.05
+ gain_zp1=1 gain_zn1=-1 gain_zn2=-1
+ pole_zp1=1e15 pole_zn1=1e15 pole_zn2=1e15
+ rout_zp1=1e15 rout_zn1=1e15 rout_zn2=1e15
+ gm_zp1=0 gm_zn1=0 gm_zn2=0
+ cvdda_zp1=0 cvdda_zn1=0 cvdda_zn2=0
+ gm_y=0 cvdda_y=0 ky=1 froom=0.25 groom=0.2
Xx Y X sense IB VDDA VSSA standin_x rxib={rxib} rs={rs} iq={iq} alive={alive} room={room} squeeze={squeeze} swing={swing} ky={ky}
* the fold nodes, froom above X and groom below it
Bf F VSSA V = v(X) + {froom}
Bg G VSSA V = v(X) - {groom}
Xzp1 ZP1 sense VDDA VSSA standin_copy gain={gain_zp1} pole={pole_zp1} rout={rout_zp1} gm={gm_zp1} cvdda={cvdda_zp1}
Xzn1 ZN1 sense VDDA VSSA standin_copy gain={gain_zn1} pole={pole_zn1} rout={rout_zn1} gm={gm_zn1} cvdda={cvdda_zn1}
Xzn2 ZN2 sense VDDA VSSA standin_copy gain={gain_zn2} pole={pole_zn2} rout={rout_zn2} gm={gm_zn2} cvdda={cvdda_zn2}
Gvdday Y VSSA VDDA VSSA {gm_y}
Cvdday VDDA Y {cvdda_y}
.ends mbalay_cccii2
