* euclna cascade model: the whole chain on a steady supply, with a tone behind port 1
.include ../netlist/lna.spice
.include steady_supply.spice

xdut rfin rfout vcc1 vcc2 0 0 ib1 ib2 lna

* noiseless 50 ohm ports
* Port 1's AC source is in series with the tone, whose amplitude is the available power in dBm on node
* level. The tone is zero at the operating point and has no AC part.
.param tone = 24.125e9
Vport1 drive_ac 0 dc 0 ac 0
Btone drive1 drive_ac V = sqrt(0.4 * pow(10, v(level) / 10)) * sin(2 * pi * tone * time)
Rport1 drive1 rfin 50 noisy=0
Vport2 drive2 0 dc 0 ac 0
Rport2 drive2 rfout 50 noisy=0

.options sparse
