* euclna stage 2 and output match testbench
* Stage 1's cascode output is stood in for by a current source with 2 kohm in parallel
* and the stand-in Lc1 to vcc at in2. rfout is loaded by the 50 ohm port.

.param lc1 = 290p
.param le2 = 300p
.param lc2 = 225p
.param ftone = 24.125e9
.param itone = 0

* supply and PTAT reference as in the whole-chain benches
.include supply.spice
xref2 vdd_pad ib2 ramp ptat_reference

* stage 1 stand-in at in2
XLc1 vcc2 lc1m coil l={lc1}
Vlc1 in2 lc1m dc 0
Rsrc in2 vcc2 2k
Iin vcc2 in2 dc 0 ac 1 sin(0 {itone} {ftone} 2.5n)
Vin2 in2 in2s dc 0

* stage 2 with its coils and the output match
x2 in2s e2 c2s vcc2 0 ib2 lna_stage2
Vc2 c2s c2 dc 0
XLe2 e2 e2m coil l={le2}
Vle2 e2m 0 dc 0

XLc2 vcc2 c2 coil l={lc2}
x3 c2 rfout 0 lna_outmatch

* output port, 50 ohm
Rport rfout port 50
Vport port 0 dc 0 ac 0

.control
set num_threads=1

* bias
op
* Q3's collector current is read as its emitter current in Le2, high by the
* base current (about 0.2 percent), because ngspice can't address the arrayed cells.
let ic2_ma = i(vle2) * 1000
let vce3 = v(x2.e4) - v(e2)
let vce4 = v(c2) - v(x2.e4)
let supply_ma = -i(vsupply) * 1000
echo "ic2_ma = $&ic2_ma"
echo "vce3_dc_v = $&vce3"
echo "vce4_dc_v = $&vce4"
echo "vb4_v = $&v(x2.b4)"
echo "supply_ma = $&supply_ma"

* input drive: input impedance, gain, c1 node, collector load
* rc1_ohm is in2 in parallel with the loss of Lc1, rload_c2 the load that Q4's collector sees.
ac lin 11 24e9 24.25e9
let zin2 = v(in2s) / i(vin2)
let zin2_re_band = real(zin2)
let zin2_im_band = imag(zin2)
let gain2 = v(rfout) / v(in2)
let gain2_db_band = db(gain2)
meas ac zin2_re find zin2_re_band at=24.125e9
meas ac zin2_im find zin2_im_band at=24.125e9
meas ac gain2_db find gain2_db_band at=24.125e9
let znode = v(in2)
let znode_mag = mag(znode)
meas ac znode_ohm find znode_mag at=24.125e9
let yc1 = 1 / zin2 + i(vlc1) / (v(in2) - v(vcc2))
let rc1_band = 1 / real(yc1)
meas ac rc1_ohm find rc1_band at=24.125e9
let rin2_par_band = 1 / real(1 / zin2)
meas ac rin2_par find rin2_par_band at=24.125e9
let yload = i(vc2) / v(c2)
let rload_band = 1 / real(yload)
meas ac rload_c2 find rload_band at=24.125e9
let tone_amp = 0.15 / znode_ohm
set tone_amp = "$&tone_amp"
echo "zin2_re = $&zin2_re"
echo "zin2_im = $&zin2_im"
echo "gain2_db = $&gain2_db"
echo "rc1_ohm = $&rc1_ohm"
echo "rin2_par = $&rin2_par"
echo "rload_c2 = $&rload_c2"

* output drive: S22
alter @iin[acmag] = 0
alter @vport[acmag] = 1
ac lin 11 24e9 24.25e9
let s22 = 2 * v(rfout) / v(port) - 1
let s22_db_band = db(s22)
meas ac s22_db max s22_db_band from=24e9 to=24.25e9
echo "s22_db = $&s22_db"

* stability: lowest input resistance from 1 to 60 GHz
alter @iin[acmag] = 1
alter @vport[acmag] = 0
ac dec 100 1e9 60e9
let zin2_wide = real(v(in2s) / i(vin2))
meas ac zin2_re_min min zin2_wide from=1e9 to=60e9
meas ac zin2_re_min_at when zin2_wide=zin2_re_min
echo "zin2_re_min = $&zin2_re_min"

* large signal: tone of 0.15 V peak at in2, after the supply ramp
* A second run rescales the tone, because the input impedance moves with level.
repeat 2
  alter @iin[sin] = [ 0 $tone_amp 24.125e9 2.5n ]
  tran 0.5p 5n 0 1p
  meas tran vin2_max max v(in2) from=4n to=5n
  meas tran vin2_min min v(in2) from=4n to=5n
  let tone_in2_v = (vin2_max - vin2_min) / 2
  let tone_amp = $tone_amp * 0.15 / tone_in2_v
  set tone_amp = "$&tone_amp"
end
let vce3_t = v(x2.e4) - v(e2)
let vce4_t = v(c2) - v(x2.e4)
meas tran vc2_max max v(c2) from=4n to=5n
meas tran vc2_min min v(c2) from=4n to=5n
meas tran vce3_max max vce3_t from=3n to=5n
meas tran vce4_max max vce4_t from=3n to=5n
let swing2_v = (vc2_max - vc2_min) / 2
* The reference cells sit near one Vbe and are left out.
let vce_max_v = max(vce3_max, vce4_max)
echo "tone_in2_v = $&tone_in2_v"
echo "swing2_v = $&swing2_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
