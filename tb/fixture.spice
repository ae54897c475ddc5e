* euclna bench fixture: supply, PTAT references, the amplifier
.include ../netlist/lna.spice
.include supply.spice

xref1 vdd_pad ib1 ramp ptat_reference
xref2 vdd_pad ib2 ramp ptat_reference

xdut rfin rfout vcc1 vcc2 0 0 ib1 ib2 lna
