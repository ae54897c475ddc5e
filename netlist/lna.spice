* euclna top level: both stage cells, every coil, input and output match
.include coils.spice

.subckt lna rfin rfout vcc1 vcc2 vss ib1 ib2

* input DC block
XCin rfin in1 cap_cmim w=16e-6 l=16e-6 m=1

* stage 1 and its coils
XLb1 in1 b1 coil l={lb1}
XLe1 e1 vss coil l={le1}
XLc1 vcc1 c1 coil l={lc1}
x1 b1 e1 c1 vcc1 vss ib1 lna_stage1

* stage 2 starts at c1, on its own supply pin
XLe2 e2 vss coil l={le2}
XLc2 vcc2 c2 coil l={lc2}
x2 c1 e2 c2 vcc2 vss ib2 lna_stage2

x3 c2 rfout vss lna_outmatch
.ends lna
