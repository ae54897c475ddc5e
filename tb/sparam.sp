euclna S-parameters from 1 to 60 GHz
.include fixture.spice
.include ports.spice

* 473 points in 0.125 GHz steps, so 24.0, 24.125 and 24.25 GHz are grid points
.control
set wr_singlescale
set wr_vecnames

* port 1 driven, 2 V behind 50 ohm, an incident wave of 1 V
alter vport1 acmag = 2
ac lin 473 1g 60g
wrdata sparam_port1.txt v(drive1) v(rfin) v(rfout) v(drive2)

* port 2 driven
alter vport1 acmag = 0
alter vport2 acmag = 2
ac lin 473 1g 60g
wrdata sparam_port2.txt v(drive1) v(rfin) v(rfout) v(drive2)
.endc
.end
