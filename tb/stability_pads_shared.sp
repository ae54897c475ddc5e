euclna stability at the pads, shared ground: both ports return to the joined vss1 and vss2 on one lvss
* make stability sweeps lvss with signoff sim --at; the supply and the references return to node 0
.param lvss = 0
.include ../netlist/lna.spice
.include supply.spice

xref1 vdd_pad ib1 ramp ptat_reference
xref2 vdd_pad ib2 ramp ptat_reference
xdut rfin rfout vcc1 vcc2 vss vss ib1 ib2 lna
Lvss vss 0 {lvss}

* both ports return to vss, where vss1 and vss2 are joined
Vport1 drive1 vss dc 0 ac 0
Rport1 drive1 rfin 50
Vport2 drive2 vss dc 0 ac 0
Rport2 drive2 rfout 50

* The sweep reaches 200 GHz, because the ground bonds once left a mode near 113 GHz. It ends at 200.8 GHz so
* that 24.125 GHz is one of its points (1382 of 2302 steps).
.control
set wr_singlescale
set wr_vecnames

alter vport1 acmag = 2
ac dec 1000 1g 200.8068g
let drive_1 = v(drive1) - v(vss)
let port_1 = v(rfin) - v(vss)
let port_2 = v(rfout) - v(vss)
let drive_2 = v(drive2) - v(vss)
wrdata stability_port1.txt drive_1 port_1 port_2 drive_2

alter vport1 acmag = 0
alter vport2 acmag = 2
ac dec 1000 1g 200.8068g
let drive_1 = v(drive1) - v(vss)
let port_1 = v(rfin) - v(vss)
let port_2 = v(rfout) - v(vss)
let drive_2 = v(drive2) - v(vss)
wrdata stability_port2.txt drive_1 port_1 port_2 drive_2
.endc
.end
