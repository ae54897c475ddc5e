* Series R, L and C from a to b, then a shunt resistor at b
* The port at a and the port at b see different impedances, and both matches change across the band.
.subckt resonant a b r=10 l=5n c=10f rshunt=100
Rseries a m1 {r}
Lseries m1 m2 {l}
Cseries m2 b {c}
Rshunt b 0 {rshunt}
.ends resonant
