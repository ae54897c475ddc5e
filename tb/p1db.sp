euclna input P1dB: a 24.125 GHz tone stepped from -40 dBm, then from -30 to -10 dBm in 1 dB steps
.include fixture.spice

* The tone starts at 32 ns, a whole number of periods, as in the tran bench.
* Every level is held for hold_periods, and the post script measures the last measure_periods of each.
.param tone = 24.125e9
.param tone_start = 32n
.param hold_periods = 96
.param measure_periods = 24
.param levels = 22
.param hold = {hold_periods / tone}
* One period past the last level, because ngspice prints the stop time to six digits only
.param tstop = {tone_start + (levels * hold_periods + 1) / tone}

* level in dBm, and the EMF of that available power, sqrt(8 x 50 ohm x P). The level steps at whole
* periods, where the sine is zero, so the drive itself never steps.
Blevel level 0 V = time < tone_start + hold ? -40 : -30 + floor((time - tone_start - hold) / hold)
Bdrive drive1 0 V = time < tone_start ? 0 : sqrt(0.4 * pow(10, v(level) / 10)) * sin(2 * pi * tone * time)
Rport1 drive1 rfin 50
Rport2 rfout 0 50

.csparam start_periods = {tone_start * tone}
.csparam hold_periods = {hold_periods}
.csparam levels = {levels}
.csparam measure_periods = {measure_periods}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(rfout) v(drive1) v(ib1) v(ib2) v(xdut.xs1.e1) v(xdut.xs1.x1.mid) v(xdut.c1) v(xdut.xs2.e2) v(xdut.xs2.x2.e4) v(xdut.xs2.c2)
tran 1p $&tstop

* windows of the post script, in periods of the tone from time zero
echo "periods $&measure_periods" > levels.txt
let index = 0
while index < levels
  let start = start_periods + index * hold_periods
  let stop = start + hold_periods
  echo "level $&start $&stop" >> levels.txt
  let index = index + 1
end

let vce_q1 = v(xdut.xs1.x1.mid) - v(xdut.xs1.e1)
let vce_q2 = v(xdut.c1) - v(xdut.xs1.x1.mid)
let vce_q3 = v(xdut.xs2.x2.e4) - v(xdut.xs2.e2)
let vce_q4 = v(xdut.xs2.c2) - v(xdut.xs2.x2.e4)
let vce_ref1 = v(ib1)
let vce_ref2 = v(ib2)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(rfout) v(drive1) vce_q1 vce_q2 vce_q3 vce_q4 vce_ref1 vce_ref2
.endc
.end
