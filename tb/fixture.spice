* euclna bench fixture: supply, PTAT references, the amplifier
.include ../netlist/lna.spice
.include supply.spice

xref1 vcc ib1 ramp ptat_reference
xref2 vcc ib2 ramp ptat_reference

xdut rfin rfout vcc 0 ib1 ib2 lna
