* euclna cascade model: each half of the chain on its own, S-parameters and noise from 22 to 26 GHz
.include ../netlist/lna.spice
.include steady_supply.spice

* Every termination is noiseless, so .noise sees only the stage's own noise, and each is 50 ohm behind
* a 1 F DC block. Rsrc, Lsrc and Csrc of each input are altered for the noise runs. The 1 Gohm gives a DC path
* to a node that only the block would touch.

* stage 1, rfin to c1, with Lc1 at c1
xfront rfin1 c1 vcc1 0 ib1 lna_front
Vport1 drive1 0 dc 0 ac 0
Csrc1 drive1 src1_c 1
Lsrc1 src1_c src1_l 1f
Rsrc1 src1_l rfin1 50 noisy=0
Rdc1 rfin1 0 1g noisy=0
Vport2 drive2 0 dc 0 ac 0
Rload1 drive2 load1 50 noisy=0
Cload1 load1 c1 1

* stage 2 and the output match, c1 to rfout, its input held at DC near the supply as c1 is in the chain
xback in2 rfout vcc2 0 ib2 lna_back
Vport3 drive3 0 dc 0 ac 0
Csrc2 drive3 src2_c 1
Lsrc2 src2_c src2_l 1f
Rsrc2 src2_l in2 50 noisy=0
Rdc2 in2 vcc2 1g noisy=0
Vport4 drive4 0 dc 0 ac 0
Rload2 drive4 rfout 50 noisy=0

* .noise must not run on KLU. The deck's .options comes after any in the header and wins.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both stages' input ports driven, then both output ports, 1 to 60 GHz in 0.125 GHz steps
alter vport1 acmag = 2
alter vport3 acmag = 2
ac lin 473 1g 60g
wrdata stages_port1.txt v(drive1) v(rfin1) v(c1) v(drive2) v(drive3) v(in2) v(rfout) v(drive4)
alter vport1 acmag = 0
alter vport3 acmag = 0
alter vport2 acmag = 2
alter vport4 acmag = 2
ac lin 473 1g 60g
wrdata stages_port2.txt v(drive1) v(rfin1) v(c1) v(drive2) v(drive3) v(in2) v(rfout) v(drive4)
alter vport2 acmag = 0
alter vport4 acmag = 0

* source pull of both stages, 22 to 26 GHz: 50, 25, 100, 50 + j50 and 50 - j50 ohm near the band
* Each line of terminations.txt holds both sources' elements as simulated. After .noise the current plot
* holds the integrated noise, so setplot previous goes back to the spectra.
alter vport1 acmag = 1
alter vport3 acmag = 1
echo "termination resistance1 inductance1 capacitance1 resistance2 inductance2 capacitance2" > terminations.txt

echo "0 $&@rsrc1[resistance] $&@lsrc1[inductance] $&@csrc1[capacitance] $&@rsrc2[resistance] $&@lsrc2[inductance] $&@csrc2[capacitance]" >> terminations.txt
noise v(c1) vport1 lin 33 22g 26g
setplot previous
wrdata noise_front_0.txt inoise_spectrum
noise v(rfout) vport3 lin 33 22g 26g
setplot previous
wrdata noise_back_0.txt inoise_spectrum

alter rsrc1 = 25
alter rsrc2 = 25
echo "1 $&@rsrc1[resistance] $&@lsrc1[inductance] $&@csrc1[capacitance] $&@rsrc2[resistance] $&@lsrc2[inductance] $&@csrc2[capacitance]" >> terminations.txt
noise v(c1) vport1 lin 33 22g 26g
setplot previous
wrdata noise_front_1.txt inoise_spectrum
noise v(rfout) vport3 lin 33 22g 26g
setplot previous
wrdata noise_back_1.txt inoise_spectrum

alter rsrc1 = 100
alter rsrc2 = 100
echo "2 $&@rsrc1[resistance] $&@lsrc1[inductance] $&@csrc1[capacitance] $&@rsrc2[resistance] $&@lsrc2[inductance] $&@csrc2[capacitance]" >> terminations.txt
noise v(c1) vport1 lin 33 22g 26g
setplot previous
wrdata noise_front_2.txt inoise_spectrum
noise v(rfout) vport3 lin 33 22g 26g
setplot previous
wrdata noise_back_2.txt inoise_spectrum

alter rsrc1 = 50
alter rsrc2 = 50
alter lsrc1 = 330p
alter lsrc2 = 330p
echo "3 $&@rsrc1[resistance] $&@lsrc1[inductance] $&@csrc1[capacitance] $&@rsrc2[resistance] $&@lsrc2[inductance] $&@csrc2[capacitance]" >> terminations.txt
noise v(c1) vport1 lin 33 22g 26g
setplot previous
wrdata noise_front_3.txt inoise_spectrum
noise v(rfout) vport3 lin 33 22g 26g
setplot previous
wrdata noise_back_3.txt inoise_spectrum

alter lsrc1 = 1f
alter lsrc2 = 1f
alter csrc1 = 132f
alter csrc2 = 132f
echo "4 $&@rsrc1[resistance] $&@lsrc1[inductance] $&@csrc1[capacitance] $&@rsrc2[resistance] $&@lsrc2[inductance] $&@csrc2[capacitance]" >> terminations.txt
noise v(c1) vport1 lin 33 22g 26g
setplot previous
wrdata noise_front_4.txt inoise_spectrum
noise v(rfout) vport3 lin 33 22g 26g
setplot previous
wrdata noise_back_4.txt inoise_spectrum
.endc
