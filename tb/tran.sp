euclna transient: power-up, idle power, tone gain and peak Vce
.include fixture.spice

* 50 ohm ports. The two tone sources are in series and start a whole number of
* periods apart at zero phase, so the second raises the first from -40 dBm to
* -25 dBm available power without a phase step.
Rport1 drive1 rfin 50
Vtone1 tone_mid 0 dc 0 sin(0 6.3246m 24.125g 12n)
Vtone2 drive1 tone_mid dc 0 sin(0 29.241m 24.125g 18.0104n)
Rport2 rfout 0 50

.control
set num_threads=1
save v(rfout) v(vdd_pad) i(vsupply) v(xdut.b1) v(xdut.e1) v(xdut.x1.mid) v(xdut.c1) v(xdut.e2) v(xdut.x2.STAGE2MID) v(xdut.c2)
tran 0.5p 22n 0 1p

* windows of the post script, in seconds
echo "idle 9e-9 11e-9" > windows.txt
echo "small 15e-9 18e-9 6.3246e-3" >> windows.txt
echo "large 19.5e-9 22e-9 35.566e-3" >> windows.txt

let vce_q1 = v(xdut.x1.mid) - v(xdut.e1)
let vce_q2 = v(xdut.c1) - v(xdut.x1.mid)
let vce_q3 = v(xdut.x2.STAGE2MID) - v(xdut.e2)
let vce_q4 = v(xdut.c2) - v(xdut.x2.STAGE2MID)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(rfout) v(vdd_pad) i(vsupply) vce_q1 vce_q2 vce_q3 vce_q4
.endc
.end
