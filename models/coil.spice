* Lumped on-chip coil, Q = 15 at 24.125 GHz
* The series resistance is fixed at its 24.125 GHz value, so it also acts at DC.
.subckt coil p m l=100p
.param rs = {2 * 3.14159265 * 24.125e9 * l / 15}
L1 p mid {l}
R1 mid m {rs}
.ends coil
