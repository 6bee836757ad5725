magic
tech sky130A
magscale 1 2
timestamp 1798080774
<< checkpaint >>
rect -1360 1464 1360 1548
rect -1406 1460 1406 1464
rect -1418 -1491 1418 1460
rect -1406 -1495 1406 -1491
rect -1360 -1517 1360 -