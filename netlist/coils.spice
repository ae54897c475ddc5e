* euclna coil values, read by the top level and the stage benches
* Lb1 cancels the input reactance left by Cin and Q1
.param lb1 = 390p
* Le1 brings the real part of the input impedance near 50 ohm
.param le1 = 80p
* Lc1 puts the c1 tank a little above the band, where its slope offsets fT over the corners
.param lc1 = 230p
* Le2 degenerates stage 2
.param le2 = 450p
* Lc2 tunes c2 with the output L-section
.param lc2 = 310p
