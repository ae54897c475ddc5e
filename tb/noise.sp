euclna noise figure from 22 to 26 GHz, 24.125 GHz a grid point
.include fixture.spice
.include ports.spice

* The noise analysis must not run on KLU. The deck's .options comes after any in the header and wins.
.options sparse

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vport1 lin 33 22g 26g

* noise1 holds the spectra, noise2 the integrated noise
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
