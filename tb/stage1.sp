euclna stage 1 in the whole chain: bias, input match, gain to c1, resistance at c1 and noise parameters
.include chain.spice

* .noise must not run on KLU. The deck's .options comes after any in the header and wins.
.options sparse

.control
set num_threads=1

* bias
* The reference's emitters return to e1 as well, so Le1 carries Ic1 plus the whole current into ib1.
op
if v(xdut.c1) < 0.5
  echo "stage1: the probe at c1 is not on the node (it reads $&v(xdut.c1) V)"
  quit 1
end
let ic1_ma = (l.xdut.xs1.xle1.la#branch - i(vib1)) * 1000
let vce1_v = v(xdut.xs1.x1.mid) - v(xdut.xs1.e1)
let vce2_v = v(xdut.c1) - v(xdut.xs1.x1.mid)
echo "ic1_ma = $&ic1_ma"
echo "vce1_v = $&vce1_v"
echo "vce2_v = $&vce2_v"

* match and gain over the band, 24.125 GHz is point 5
ac lin 11 24.0g 24.25g
let zin = v(rfin) / -i(vsrc)
let s11 = db((zin - 50) / (zin + 50))
let gain = db(v(xdut.c1) / v(rfin))
let s11_db = vecmax(s11)
let gain_db = gain[5]
let zin_re_ohm = real(zin[5])
let zin_im_ohm = imag(zin[5])
echo "s11_db = $&s11_db"
echo "gain_db = $&gain_db"
echo "zin_re_ohm = $&zin_re_ohm"
echo "zin_im_ohm = $&zin_im_ohm"

* resistance at c1 in parallel form: Lc1, stage 2's input and Q2's own output together
alter vsrc acmag = 0
alter iprobe1 acmag = 1
ac lin 1 24.125g 24.125g
let rc1_ohm = 1 / real(1 / v(xdut.c1))
echo "rc1_ohm = $&rc1_ohm"
alter iprobe1 acmag = 0
alter vsrc acmag = 1

* source pull at 24.125 GHz for the post script: 50, 25, 100, 50 + j50 and 50 - j50 ohm
* Each line of source_pull.txt holds the source's elements as simulated and the input-referred noise.
echo "termination resistance inductance capacitance inoise" > source_pull.txt

noise v(xdut.c1) vsrc lin 1 24.125g 24.125g
let density = inoise_spectrum
echo "0 $&@rsrc[resistance] $&@lsrc[inductance] $&@csrc[capacitance] $&density" >> source_pull.txt

alter rsrc = 25
noise v(xdut.c1) vsrc lin 1 24.125g 24.125g
let density = inoise_spectrum
echo "1 $&@rsrc[resistance] $&@lsrc[inductance] $&@csrc[capacitance] $&density" >> source_pull.txt

alter rsrc = 100
noise v(xdut.c1) vsrc lin 1 24.125g 24.125g
let density = inoise_spectrum
echo "2 $&@rsrc[resistance] $&@lsrc[inductance] $&@csrc[capacitance] $&density" >> source_pull.txt

alter rsrc = 50
alter lsrc = 330p
noise v(xdut.c1) vsrc lin 1 24.125g 24.125g
let density = inoise_spectrum
echo "3 $&@rsrc[resistance] $&@lsrc[inductance] $&@csrc[capacitance] $&density" >> source_pull.txt

alter lsrc = 1f
alter csrc = 132f
noise v(xdut.c1) vsrc lin 1 24.125g 24.125g
let density = inoise_spectrum
echo "4 $&@rsrc[resistance] $&@lsrc[inductance] $&@csrc[capacitance] $&density" >> source_pull.txt
.endc
.end
