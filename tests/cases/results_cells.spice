* The cells of bench sparam
.include "/work/euclna/build/paths/lna_stage1.spice"
.include "/work/euclna/build/paths/lna_stage2.spice"
* coil
.subckt coil p m l=100p
La p m {l}
.ends coil

* lna_outmatch
.subckt lna_outmatch in out vss
XCO in out cap_cmim w=6.5e-6 l=6.5e-6 m=1
.ends lna_outmatch
