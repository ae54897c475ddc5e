euclna stage 2 in the whole chain: bias, gain from c1 to rfout and the load at c2
.include chain.spice

.control
set num_threads=1

* bias
* The reference's emitters return to e2 as well, so Le2 carries Ic2 plus the whole current into ib2.
op
if v(xdut.xs2.c2) < 0.5
  echo "stage2: the probe at c2 is not on the node (it reads $&v(xdut.xs2.c2) V)"
  quit 1
end
let ic2_ma = (l.xdut.xs2.xle2.la#branch - i(vib2)) * 1000
let vce3_v = v(xdut.xs2.x2.e4) - v(xdut.xs2.e2)
let vce4_v = v(xdut.xs2.c2) - v(xdut.xs2.x2.e4)
echo "ic2_ma = $&ic2_ma"
echo "vce3_v = $&vce3_v"
echo "vce4_v = $&vce4_v"

* gain at 24.125 GHz, with the chain driven from rfin
ac lin 1 24.125g 24.125g
let gain_db = db(v(rfout) / v(xdut.c1))
echo "gain_db = $&gain_db"

* resistance at c2 in parallel form: Q4's own output, the de-Q resistor, Lc2 and lna_outmatch into the port
alter vsrc acmag = 0
alter iprobe2 acmag = 1
ac lin 1 24.125g 24.125g
let rload_ohm = 1 / real(1 / v(xdut.xs2.c2))
echo "rload_ohm = $&rload_ohm"
.endc
.end
