magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1418 -1426 1418 1448
<< nwell >>
rect -194 -162 194 214
<< pmos >>
rect -100 -100 100 100
<< pdiff >>
rect -158 88 -100 100
rect -158 -88 -146 88
rect -112 -88 -100 88
rect -158 -100 -100 -88
rect 100 88 158 100
rect 100 -88 112 88
rect 146 -88 158 88
rect 100 -100 158 -88
<< pdiffc >>
rect -146 -88 -112 88
rect 112 -88 146 88
<< poly >>
rect -100 172 100 188
rect -100 138 -84 172
rect 84 138 100 172
rect -100 100 100 138
rect -100 -126 100 -100
<< polycont >>
rect -84 138 84 172
<< locali >>
rect -100 138 -84 172
rect 84 138 100 172
rect -146 88 -112 104
rect -146 -104 -112 -88
rect 112 88 146 104
rect 112 -104 146 -88
<< viali >>
rect -84 138 84 172
rect -146 -88 -112 88
rect 112 -88 146 88
<< metal1 >>
rect -96 172 96 178
rect -96 138 -84 172
rect 84 138 96 172
rect -96 132 96 138
rect -152 88 -106 100
rect -152 -88 -146 88
rect -112 -88 -106 88
rect -152 -100 -106 -88
rect 106 88 152 100
rect 106 -88 112 88
rect 146 -88 152 88
rect 106 -100 152 -88
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.0 l 1.0 m 1 nf 1
<< end >>
