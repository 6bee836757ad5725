* Hand-written stand-in margin of mbalay_cccii1 for the headroom bench tests
Bheadroom headroom 0 V = min(v(xdut.xx.near), v(xdut.xx.far))
