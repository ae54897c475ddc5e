* euclna bench supply through a bond wire, and the PTAT reference
* The DC values serve .op, .ac and .noise. A transient starts both supply and
* references from zero, because HBT self-heating can stall at zero current.
Vsupply vdd_pad 0 dc {vdd} pwl(0 0 2n {vdd})
Vramp ramp 0 dc 1 pwl(0 0 2n 1)
Lbond vdd_pad vdd_bond 0.5n
Rbond vdd_bond vcc 0.2

* 0.40 mA at 300.15 K into the pin, 100 kohm in parallel
.subckt ptat_reference vcc pin ramp
Bref vcc pin I = 0.4m * (temper + 273.15) / 300.15 * v(ramp)
Rref vcc pin 100k
.ends ptat_reference
