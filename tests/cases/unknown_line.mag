magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 100 50
polygon 0 0 10 10 20 0
<< end >>
