magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 100 50
<< labels >>
rlabel metal1 0 0 100 50 0 A
<< end >>
