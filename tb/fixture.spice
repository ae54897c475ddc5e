* euclna bench fixture: supply through a bond wire, PTAT references, the amplifier
.include ../netlist/lna.spice

* supply through about a bond wire
* The DC values serve .op, .ac and .noise. A transient starts both supply and
* references from zero, because HBT self-heating can stall at zero current.
Vsupply vdd_pad 0 dc {vdd} pwl(0 0 2n {vdd})
Vramp ramp 0 dc 1 pwl(0 0 2n 1)
Lbond vdd_pad vdd_bond 0.5n
Rbond vdd_bond vcc 0.2

* PTAT references, 0.40 mA at 300.15 K, 100 kohm in parallel
Bref1 vcc ib1 I = 0.4m * (temper + 273.15) / 300.15 * v(ramp)
Rref1 vcc ib1 100k
Bref2 vcc ib2 I = 0.4m * (temper + 273.15) / 300.15 * v(ramp)
Rref2 vcc ib2 100k

xdut rfin rfout vcc 0 ib1 ib2 lna
