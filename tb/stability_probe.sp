euclna stability when probed: both ports return to vss, which reaches the bench's ground through lvss
* make stability sweeps lvss with signoff sim --at
.param lvss = 0
.include ../netlist/lna.spice
.include supply.spice

xref1 vdd_pad ib1 ramp ptat_reference
xref2 vdd_pad ib2 ramp ptat_reference
xdut rfin rfout vcc1 vcc2 vss vss ib1 ib2 lna
Lvss vss 0 {lvss}

* 50 ohm ports on the probe's ground, which is the macro's vss
Vport1 drive1 vss dc 0 ac 0
Rport1 drive1 rfin 50
Vport2 drive2 vss dc 0 ac 0
Rport2 drive2 rfout 50

.control
set wr_singlescale
set wr_vecnames

alter vport1 acmag = 2
ac dec 1000 1g 100g
let drive_1 = v(drive1) - v(vss)
let port_1 = v(rfin) - v(vss)
let port_2 = v(rfout) - v(vss)
let drive_2 = v(drive2) - v(vss)
wrdata stability_port1.txt drive_1 port_1 port_2 drive_2

alter vport1 acmag = 0
alter vport2 acmag = 2
ac dec 1000 1g 100g
let drive_1 = v(drive1) - v(vss)
let port_1 = v(rfin) - v(vss)
let port_2 = v(rfout) - v(vss)
let drive_2 = v(drive2) - v(vss)
wrdata stability_port2.txt drive_1 port_1 port_2 drive_2
.endc
.end
