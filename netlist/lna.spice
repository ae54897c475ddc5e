* euclna top level: both stage cells, every coil, input and output match
.subckt lna rfin rfout vcc1 vcc2 vss ib1 ib2

* input DC block
XCin rfin in1 cap_cmim w=16e-6 l=16e-6 m=1

* stage 1 and its coils
XLb1 in1 b1 coil l=420p
XLe1 e1 vss coil l=80p
XLc1 vcc1 c1 coil l=290p
x1 b1 e1 c1 vcc1 vss ib1 lna_stage1

* stage 2 starts at c1, on its own supply pin
XLe2 e2 vss coil l=450p
XLc2 vcc2 c2 coil l=310p
x2 c1 e2 c2 vcc2 vss ib2 lna_stage2

x3 c2 rfout vss lna_outmatch
.ends lna
