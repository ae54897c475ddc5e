* euclna whole chain for the stage benches, with current probes at the reference pins, c1 and c2
* The coil model and lna_outmatch are included here because the layout configuration lists only the
* two stage cells. Where they are listed cells too, signoff drops these copies.
.include ../models/coil.spice
.include ../build/netlist/lna_outmatch.spice
.include ../netlist/lna.spice
.include supply.spice

* references, each pin through a current probe
xref1 vdd_pad ib1_feed ramp ptat_reference
Vib1 ib1_feed ib1 0
Vib2 ib2_feed ib2 0
xref2 vdd_pad ib2_feed ramp ptat_reference

xdut rfin rfout vcc1 vcc2 0 0 ib1 ib2 lna

* input port: noiseless 50 ohm and a series L and C that the source pull alters
* The 1 Gohm gives rfin a DC path between Csrc and Cin. It moves the source impedance by about 1e-8 of its value.
Vsrc src 0 dc 0 ac 1
Csrc src src_c 1n
Lsrc src_c src_l 1f
Rsrc src_l rfin 50 noisy=0
Rdc rfin 0 1g noisy=0

* output port
Rload rfout 0 50 noisy=0

* AC current probes at c1 and c2
* ngspice flattens xdut's node c1 to the name xdut.c1, so an element on that name joins the node. A probe
* that missed would sit on a floating node of its own without any error, so each bench checks at the
* operating point that its probe reads the collector's voltage and stops otherwise.
Iprobe1 0 xdut.c1 dc 0 ac 0
Iprobe2 0 xdut.xs2.c2 dc 0 ac 0
