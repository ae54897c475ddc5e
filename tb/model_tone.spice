* euclna cascade model: the whole chain with a 24.125 GHz tone stepped through eleven levels
* The levels, level1 to level11 in dBm, and the step limit tran_step come before this file. The first is small-signal and held for
* first_periods, every other for hold_periods, and each steps at a whole period, where the sine is zero.
* After a step near compression the gain takes about 200 periods to settle within 0.1 dB, so the last
* measure_periods of a level are read, and the window before them shows what settling is left.
.include model_fixture.spice

.param first_periods = 48
.param hold_periods = 160
.param measure_periods = 16
.param levels = 11
.param first = {first_periods / tone}
.param hold = {hold_periods / tone}
.param tstop = {(first_periods + (levels - 1) * hold_periods + 1) / tone}
Vlevel level 0 pwl(0 {level1}
+ {first} {level1} {first + 1f} {level2}
+ {first + hold} {level2} {first + hold + 1f} {level3}
+ {first + 2 * hold} {level3} {first + 2 * hold + 1f} {level4}
+ {first + 3 * hold} {level4} {first + 3 * hold + 1f} {level5}
+ {first + 4 * hold} {level5} {first + 4 * hold + 1f} {level6}
+ {first + 5 * hold} {level6} {first + 5 * hold + 1f} {level7}
+ {first + 6 * hold} {level7} {first + 6 * hold + 1f} {level8}
+ {first + 7 * hold} {level8} {first + 7 * hold + 1f} {level9}
+ {first + 8 * hold} {level9} {first + 8 * hold + 1f} {level10}
+ {first + 9 * hold} {level10} {first + 9 * hold + 1f} {level11})

.csparam first_periods = {first_periods}
.csparam hold_periods = {hold_periods}
.csparam levels = {levels}
.csparam measure_periods = {measure_periods}
.csparam tstop = {tstop}
.csparam tran_step = {tran_step}

.control
set num_threads=1
tran $&tran_step $&tstop

* windows of every level, in periods of the tone from time zero
echo "periods $&measure_periods" > levels.txt
echo "level 0 $&first_periods" >> levels.txt
let index = 1
while index < levels
  let start = first_periods + (index - 1) * hold_periods
  let stop = start + hold_periods
  echo "level $&start $&stop" >> levels.txt
  let index = index + 1
end

set wr_singlescale
set wr_vecnames
wrdata tone.txt v(drive1) v(xdut.c1) v(rfout)
.endc
