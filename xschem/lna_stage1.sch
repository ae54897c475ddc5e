v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stage 1: common emitter with cascode, inductive emitter degeneration} 0 -560 0 0 0.3 0.3 {}
T {20 cells at 0.2 mA each put Re[Zopt] at 50 ohm
for Ic1 = 4 mA (zopt sweep, tt, 24.125 GHz)} 460 140 0 0 0.2 0.2 {}
T {Same count as Q1, so both run at 0.2 mA a cell
and Q1 sees the Cbc Miller of the zopt sweep} 460 -100 0 0 0.2 0.2 {}
T {0.95 vcc at 0.1 mA: 750 ohm over 14.3 kohm,
Q1 gets about 0.6 V of Vce at tt} -120 -300 0 0 0.2 0.2 {}
T {Eight 0.15 pF cmims around the cascode rows. The
drawn paths to them average 7.6 um (about 7.6 pH), and
a cap this small keeps each loop resonating near
150 GHz, above the stability bench's 100 GHz} 60 -400 0 0 0.2 0.2 {}
T {Decoupling at the cell, 2 x 0.94 pF} 760 -400 0 0 0.2 0.2 {}
T {Snubber, 4 pF in series with 12 ohm of rsil.
The supply bond (0.5 nH) and the decoupling resonate
near 5 GHz, and without damping that resonance turns
the input negative once vss has a few pH to ground} 960 -400 0 0 0.2 0.2 {}
T {De-Q at c1, 400 ohm of rsil. Stage 2 is a current
amplifier of about fT / f, so c1 decides how hard Q3 is
driven and where the output compresses. rsil rises 30%
at 125 C, which offsets the fall of fT there and halves
the S21 spread over temperature} 460 -300 0 0 0.2 0.2 {}
T {Rb1 = 6.2 kohm (rb_l 12 um) costs about 0.05 dB of NF at tt.
Rr = 10 Rb1 = 62.3 kohm (rr_l 122.5 um) for N1 / 2 = 10} -120 330 0 0 0.2 0.2 {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=b1}
C {iopin.sym} 0 -470 0 0 {name=p2 lab=e1}
C {iopin.sym} 0 -440 0 0 {name=p3 lab=c1}
C {iopin.sym} 120 -500 0 0 {name=p4 lab=vcc}
C {iopin.sym} 120 -470 0 0 {name=p5 lab=vss}
C {iopin.sym} 120 -440 0 0 {name=p6 lab=ib1}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1[19:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 380 200 0 0 {name=l2 lab=b1}
C {lab_pin.sym} 420 230 0 1 {name=l3 lab=e1}
C {lab_pin.sym} 420 200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2[19:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=b2}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RT w=0.5e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=b2}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RB2 w=0.5e-6 l=27.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=b2}
C {lab_pin.sym} 0 -70 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CB2[7:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 200 -170 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CV[1:0] model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 800 -270 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CS model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 1000 -270 0 0 {name=l28 lab=snub}
C {sg13g2_pr/rsil.sym} 1000 -200 0 0 {name=RS w=2e-6 l=2.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l29 lab=snub}
C {lab_pin.sym} 1000 -170 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rsil.sym} 600 -200 0 0 {name=RDQ w=1e-6 l=55.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 600 -170 0 0 {name=l32 lab=c1}
C {lna_bias.sym} 100 250 0 0 {name=xbias rb_l=12u rr_l=122.5u}
C {lab_pin.sym} 40 250 0 0 {name=l17 lab=ib1}
C {lab_pin.sym} 160 250 0 1 {name=l18 lab=b1}
C {lab_pin.sym} 80 300 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l26 lab=e1}
