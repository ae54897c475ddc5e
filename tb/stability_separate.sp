euclna stability, separate grounds: vss1 and vss2 each reach the bench's ground through its own lvss
* make stability sweeps lvss with signoff sim --at; the supply and the references return to node 0
.param lvss = 0
.include ../netlist/lna.spice
.include supply.spice
.include ports.spice

xref1 vdd_pad ib1 ramp ptat_reference
xref2 vdd_pad ib2 ramp ptat_reference
xdut rfin rfout vcc1 vcc2 vss1 vss2 ib1 ib2 lna
Lvss1 vss1 0 {lvss}
Lvss2 vss2 0 {lvss}

* The sweep reaches 200 GHz, because the ground bonds once left a mode near 113 GHz. It ends at 200.8 GHz so
* that 24.125 GHz is one of its points (1382 of 2302 steps).
.control
set wr_singlescale
set wr_vecnames

alter vport1 acmag = 2
ac dec 1000 1g 200.8068g
let drive_1 = v(drive1)
let port_1 = v(rfin)
let port_2 = v(rfout)
let drive_2 = v(drive2)
wrdata stability_port1.txt drive_1 port_1 port_2 drive_2

alter vport1 acmag = 0
alter vport2 acmag = 2
ac dec 1000 1g 200.8068g
let drive_1 = v(drive1)
let port_1 = v(rfin)
let port_2 = v(rfout)
let drive_2 = v(drive2)
wrdata stability_port2.txt drive_1 port_1 port_2 drive_2
.endc
.end
