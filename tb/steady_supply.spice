* euclna bench supply held steady, so a transient starts from the operating point
Vsupply vdd_pad 0 dc {vdd}
Vramp ramp 0 dc 1
.include bonds.spice
xref1 vdd_pad ib1 ramp ptat_reference
xref2 vdd_pad ib2 ramp ptat_reference
