euclna transient: power-up, idle power, tone gain and peak Vce
.include fixture.spice

* 50 ohm ports. The two tone sources are in series and start a whole number of
* periods apart at zero phase, so the second raises the first from -40 dBm to
* -25 dBm available power without a phase step.
Rport1 drive1 rfin 50
Vtone1 tone_mid 0 dc 0 sin(0 6.3246m 24.125g 32n)
Vtone2 drive1 tone_mid dc 0 sin(0 29.241m 24.125g 37.513n)
Rport2 rfout 0 50

.control
set num_threads=1
save v(rfout) v(vdd_pad) i(vsupply) v(ib1) v(ib2) v(xdut.xs1.b1) v(xdut.xs1.e1) v(xdut.xs1.x1.mid) v(xdut.c1) v(xdut.xs2.e2) v(xdut.xs2.x2.e4) v(xdut.xs2.c2)
tran 1p 41n

* windows of the post script, in seconds. The two idle windows must agree, which shows that the bias has settled.
* The self-heating of the first nanoseconds takes until about 24 ns to cool off at the cold corners.
echo "idle_early 24e-9 28e-9" > windows.txt
echo "idle 28e-9 32e-9" >> windows.txt
echo "small 34e-9 37.5e-9 6.3246e-3" >> windows.txt
echo "large 38.5e-9 41e-9 35.566e-3" >> windows.txt

let vce_q1 = v(xdut.xs1.x1.mid) - v(xdut.xs1.e1)
let vce_q2 = v(xdut.c1) - v(xdut.xs1.x1.mid)
let vce_q3 = v(xdut.xs2.x2.e4) - v(xdut.xs2.e2)
let vce_q4 = v(xdut.xs2.c2) - v(xdut.xs2.x2.e4)

* The reference cells' collectors sit on the reference pins and their emitters
* above ground, so the pin voltage bounds their Vce from above.
let vce_ref1 = v(ib1)
let vce_ref2 = v(ib2)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(rfout) v(vdd_pad) i(vsupply) vce_q1 vce_q2 vce_q3 vce_q4 vce_ref1 vce_ref2
.endc
.end
