* euclna bench supply, ramped from zero
* The DC values serve .op, .ac and .noise. A transient starts both supply and
* references from zero, because HBT self-heating can stall at zero current.
Vsupply vdd_pad 0 dc {vdd} pwl(0 0 2n {vdd})
Vramp ramp 0 dc 1 pwl(0 0 2n 1)
.include bonds.spice
