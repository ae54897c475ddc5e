euclna stage 1 bench: coils, input match and a stand-in load for stage 2

* supply and PTAT reference as in the whole-chain benches
.include supply.spice
xref1 vdd_pad ib1 ramp ptat_reference

* 50 ohm source, noiseless so that inoise is the stage's own
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0

* input match and stage 1
XCin rfin in1 cap_cmim w=16e-6 l=16e-6 m=1
XLb1 in1 b1 coil l=420p
XLe1 e1 e1_sense coil l=80p
Vle1 e1_sense 0 0
XLc1 vcc1 c1 coil l=280p
xdut b1 e1 c1 vcc1 0 ib1 lna_stage1

* Stand-in for the input of stage 2 (150 ohm in parallel with 100 fF) until the real
* stage 2 replaces it. It is noiseless, so nf_db is that of stage 1 alone.
Rstage2 c1 stage2_ac 150 noisy=0
Cblock stage2_ac 0 10p
Cstage2 c1 0 100f

.control
set num_threads=1

* bias
op
let ic1_ma = i(vle1) * 1000
let vce1 = v(xdut.mid) - v(e1)
let vce2 = v(c1) - v(xdut.mid)
echo "ic1_ma = $&ic1_ma"
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"

* input match and gain over the band, 24.125 GHz is point 5
ac lin 11 24.0g 24.25g
let zin = 50 * v(rfin) / (v(src) - v(rfin))
let s11 = db((zin - 50) / (zin + 50))
let gain = db(2 * v(c1) / v(src))
let s11_db = s11[5]
let s11_band_db = vecmax(s11)
let gain_db = gain[5]
let zin_re = real(zin[5])
let zin_im = imag(zin[5])
echo "s11_db = $&s11_db"
echo "s11_band_db = $&s11_band_db"
echo "gain_db = $&gain_db"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"

* noise for the post script, which prints nf_db with the 290 K source of the definition
noise v(c1) vsrc lin 1 24.125g 24.125g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
