* euclna bench fixture: supply through a bond wire, PTAT references, the amplifier
.include ../netlist/lna.spice

* supply through about a bond wire
Vsupply vdd_pad 0 {vdd}
Lbond vdd_pad vdd_bond 0.5n
Rbond vdd_bond vcc 0.2

* PTAT references, 0.40 mA at 300.15 K, 100 kohm in parallel
Bref1 vcc ib1 I = 0.4m * (temper + 273.15) / 300.15
Rref1 vcc ib1 100k
Bref2 vcc ib2 I = 0.4m * (temper + 273.15) / 300.15
Rref2 vcc ib2 100k

xdut rfin rfout vcc 0 ib1 ib2 lna
