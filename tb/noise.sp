euclna noise at 24.125 GHz
.include fixture.spice
.include ports.spice

* The noise analysis must not run on KLU. The deck's .options comes after any in the header and wins.
.options sparse

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vport1 lin 1 24.125g 24.125g
wrdata noise.txt inoise_spectrum
.endc
.end
