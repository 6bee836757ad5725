* Hand-written flat netlist in the style of Magic's extraction with resistance
.subckt pair Y X VDDA VSSA
X0 X__w1 Y VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R0 X X__w1 0.81
C0 VDDA X 1.5f
C1 X VDDA 2.5f
C2 VDDA__t4 X__w1 0.25f
C3 X__w1 VDDA__t4
+ 0.75f
C4 VDDA Y 4f
C5 X VSSA 10f
Cw6 xd VDDA 8f
Rq q VSSA 1k
.ends pair

* a second cell whose capacitors must not be counted in pair
.subckt other X VDDA
C0 X VDDA 100f
.ends other
