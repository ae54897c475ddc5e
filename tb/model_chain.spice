* euclna cascade model: S-parameters and noise figure of the whole chain, the reference of the cut
.include model_fixture.spice
Vlevel level 0 dc -100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* port 1 driven, then port 2, 1 to 60 GHz in 0.125 GHz steps as for the stages
alter vport1 acmag = 2
ac lin 473 1g 60g
wrdata chain_port1.txt v(drive1) v(rfin) v(rfout) v(drive2)
alter vport1 acmag = 0
alter vport2 acmag = 2
ac lin 473 1g 60g
wrdata chain_port2.txt v(drive1) v(rfin) v(rfout) v(drive2)
alter vport2 acmag = 0

* noise figure from 50 ohm; setplot previous goes from the integrated noise back to the spectra
alter vport1 acmag = 1
noise v(rfout) vport1 lin 33 22g 26g
setplot previous
wrdata noise_chain.txt inoise_spectrum

* every device's share of the output noise at 24.125 GHz, for the noise budget
noise v(rfout) vport1 lin 1 24.125g 24.125g 1
print all > noise_budget.txt
.endc
