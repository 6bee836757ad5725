* Hand-written: the second capacitor's value is unreadable
.subckt garbled X VDDA
C1 VDDA X 1.2f
C2 VDDA X 1.2x5f
.ends garbled
