* Hand-written: one capacitor from A to each B net, in each way of writing a value
.subckt suffixes A B1 B2 B3 B4 B5 B6
C1 A B1 1.2f
C2 A B2 3e-15
C3 A B3 0.5fF
C4 A B4 2p
C5 B5 A 1.5F
C6 A B6 c=0.25f m=2
.ends suffixes
