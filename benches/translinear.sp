* Common-centroid translinear pair offset: both devices diode-connected at 1 uA each

Vdd vdd 0 {vdd}
Ia vdd ga dc 1u
Ib vdd gb dc 1u
Xdut ga ga 0 gb gb 0 0 mbalay_pair_n

.control
op
let offset_mv = (v(ga) - v(gb)) * 1000
let vgs_mv = v(ga) * 1000
echo "offset_mv = $&offset_mv"
echo "vgs_mv = $&vgs_mv"
.endc
.end
