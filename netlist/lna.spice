* euclna top level: the chain and its two halves, cut at c1
* The cascade model simulates each half on its own, so the cut is drawn here once and the chain is
* exactly the two halves joined at c1.
.include coils.spice

* Substrate between the two stage cells' rings (39 by 54 um and 51 by 68 um, centres 164 um apart in
* the drawn core). Each ring spreads into the 50 ohm cm substrate like a disc of its own area (radius 26
* and 33 um), so R = rho / (4 a1) + rho / (4 a2) - rho / (pi D), about 7.6 kohm.
.param rsub = 7.6k

* rfin to c1: input DC block, stage 1 and its coils, on vss1
.subckt lna_front rfin c1 vcc1 vss1 ib1
XCin rfin in1 cap_cmim w=16e-6 l=16e-6 m=1
XLb1 in1 b1 coil l={lb1}
XLe1 e1 vss1 coil l={le1}
XLc1 vcc1 c1 coil l={lc1}
x1 b1 e1 c1 vcc1 vss1 ib1 lna_stage1
.ends lna_front

* c1 to rfout: stage 2 on its own supply and ground pins, its coils and the output match
.subckt lna_back c1 rfout vcc2 vss2 ib2
XLe2 e2 vss2 coil l={le2}
XLc2 vcc2 c2 coil l={lc2}
x2 c1 e2 c2 vcc2 vss2 ib2 lna_stage2
x3 c2 rfout vss2 lna_outmatch
.ends lna_back

.subckt lna rfin rfout vcc1 vcc2 vss1 vss2 ib1 ib2
xs1 rfin c1 vcc1 vss1 ib1 lna_front
xs2 c1 rfout vcc2 vss2 ib2 lna_back
Rsub vss1 vss2 {rsub}

* 500 ohm of rppd between the grounds, placed between the two cells. With each ground on a bond of its own,
* the two bonds and the cells' capacitance leave a mode near 100 GHz that the substrate alone does not
* damp (mu 0.57 with 20 pH on each pin, rfout returned to vss2, fast HBTs with slow passives at 125 C).
* 500 ohm damps it and is a hundred times the bonds' reactance in band, so the grounds stay apart there.
XRgnd vss1 vss2 vss1 rppd w=2e-6 l=3.6e-6 m=1 b=0
.ends lna
