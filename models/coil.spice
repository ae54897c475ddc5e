* Lumped on-chip coil: L and Q = 15 exactly at f0 = 24.125 GHz
*
* R0 = 2 pi f0 L / 15 is the series loss at f0. A fraction coil_rdc of it is the
* DC resistance, and the rest comes from Lb in parallel with Rb = 2 pi f0 Lb,
* which is resistive only at high frequency, as skin and proximity loss are.
* With coil_rdc = 0.3, Q is about 2 at 1 GHz, 13 at 10 GHz and 24 at 60 GHz.
* Both resistances follow coil_tc from 27 C (0 by default, 3530e-6 for aluminium).
.param coil_rdc = 0.3
.param coil_tc = 0

.subckt coil p m l=100p
.param w0 = {2 * 3.14159265358979 * 24.125e9}
.param r0 = {w0 * l / 15}
.param lb = {max(2 * (1 - coil_rdc) * l / 15, 1e-16)}
.param la = {l - lb / 2}
La p mid {la}
Rdc mid tail {coil_rdc * r0} tc1={coil_tc}
Lb tail m {lb}
Rb tail m {w0 * lb} tc1={coil_tc}
.ends coil
