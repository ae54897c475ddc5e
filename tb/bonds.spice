* euclna bench supply network: one bond wire to each supply pin, and the PTAT reference
Lbond1 vdd_pad vdd_bond1 0.5n
Rbond1 vdd_bond1 vcc1 0.2
Lbond2 vdd_pad vdd_bond2 0.5n
Rbond2 vdd_bond2 vcc2 0.2

* 0.40 mA at 300.15 K into the pin, 100 kohm in parallel
.subckt ptat_reference supply pin ramp
Bref supply pin I = 0.4m * (temper + 273.15) / 300.15 * v(ramp)
Rref supply pin 100k
.ends ptat_reference
