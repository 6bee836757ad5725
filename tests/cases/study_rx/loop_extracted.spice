* mbalay_cccii1, extracted by Magic (hand-written stand-in for the Rx study's device finder)
.subckt mbalay_cccii1 Y X ZP1 ZP2 ZP3 ZN1 IB VDDA VSSA
X0 bn__a_5768_10181t2 bn__a_5768_10181t1 Y__label0xt7 Y__label0xt6 sky130_fd_pr__nfet_01v8_lvt ad=2.6825 pd=19.08 as=2.6825 ps=19.08 w=9.25 l=3.16
X1 f__w_3562_20489t4 bn X__label1xt1 X__label1xt0 sky130_fd_pr__nfet_01v8_lvt ad=2.6825 pd=19.08 as=2.6825 ps=19.08 w=9.25 l=3.16
X2 f bn__a_5768_10181t5 X__label1xt3 X__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=2.6825 pd=19.08 as=2.6825 ps=19.08 w=9.25 l=3.16
X3 bn__a_5768_10181t4 bn__a_5768_10181t3 Y__label0xt3 Y__label0xt2 sky130_fd_pr__nfet_01v8_lvt ad=2.6825 pd=19.08 as=2.6825 ps=19.08 w=9.25 l=3.16
X4 a__a_5014_15795t1 a__a_5014_15795t0 Y__label0xt1 Y__label0xt0 sky130_fd_pr__pfet_01v8_lvt ad=3.4365 pd=24.28 as=3.4365 ps=24.28 w=11.85 l=4.92
X5 g__w_32292_9431t2 a X__label1xt7 X__label1xt6 sky130_fd_pr__pfet_01v8_lvt ad=3.4365 pd=24.28 as=3.4365 ps=24.28 w=11.85 l=4.92
X6 g__w_32292_9431t3 a__a_5014_15795t6 X__label1xt5 X__label1xt4 sky130_fd_pr__pfet_01v8_lvt ad=3.4365 pd=24.28
+ as=3.4365 ps=24.28 w=11.85 l=4.92
X7 a__a_5014_15795t3 a__a_5014_15795t2 Y__label0xt5 Y__label0xt4 sky130_fd_pr__pfet_01v8_lvt ad=3.4365 pd=24.28 as=3.4365 ps=24.28 w=11.85 l=4.92
X8 VDDA__label7xt91 VDDA__label7xt88 VDDA__label7xt90 VDDA__label7xt89 sky130_fd_pr__pfet_01v8_lvt ad=3.4365 pd=24.28 as=0 ps=0 w=11.85 l=4.92
X9 bn__a_5768_10181t0 vcl__a_8530_422t4 bnm__w_37538_12843t1 bnm__w_37538_12843t0 sky130_fd_pr__pfet_01v8_lvt ad=1.9894 pd=14.3 as=1.9894 ps=14.3 w=6.86 l=2
X10 in1__a_4094_20789t4 in1__a_4094_20789t3 xd1_x0 VSSA__label8xt126 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X11 a__a_5014_15795t4 nmin__a_5450_2038t11 VSSA__label8xt17 VSSA__label8xt16 sky130_fd_pr__nfet_01v8 ad=0.3277 pd=2.84 as=0.3277 ps=2.84 w=9.25 l=3.16
R0 X__label1xt1 X__label1xt3 0.81
Cw0 bn__a_5768_10181t1 VSSA 2.1e-15
Cw1 X__label1xt7 f__w_3562_20489t4 3.4e-16
.ends mbalay_cccii1
