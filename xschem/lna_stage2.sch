v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Second stage, degenerated cascode with an LC load (coils at the top level)} 0 -560 0 0 0.3 0.3 {}
T {Cc 0.49 pF (18 x 18 um): -13 ohm at 24 GHz,
small beside the input reactance, so it only blocks DC} -120 60 0 0 0.2 0.2 {}
T {38 cells at 0.2 mA, 7.5 mA from the 0.40 mA reference.
Le2 (450 pH, at the top level) degenerates the stage, so it
stays linear at c1's swing and its input resistance, not
the de-Q alone, sets how much of Q1's current it takes} 340 40 0 0 0.2 0.2 {}
T {Cascode of 19 cells, half of Q3. Its output
loss at 24 GHz scales with the cell count
(5.3 mS for 38 cells, 3.0 mS for 19), and it
limits the load that c2 can present} 340 -300 0 0 0.2 0.2 {}
T {Divider at 0.95 vcc, about 0.1 mA,
puts Q3 near 0.57 V and Q4 near 0.91 V at tt} 560 -460 0 0 0.2 0.2 {}
T {Eight 0.125 pF bypass cmims around the
cascode rows. With about 8.5 pH of drawn
path each loop resonates near 150 GHz.
Four of 0.25 pF resonated at 87 GHz and
took mu under 1 near 100 GHz} 760 -300 0 0 0.2 0.2 {}
T {De-Q trim across Lc2, no DC, 1.5 kohm.
It holds S22 over the corners and takes
a fifth of Q4's current at most, so the
output compresses late} 980 -460 0 0 0.2 0.2 {}
T {Supply decoupling, 1.95 pF} 1180 -460 0 0 0.2 0.2 {}
T {Snubber, 4 pF in series with 12 ohm
of rsil, damps the bond resonance} 1380 -460 0 0 0.2 0.2 {}
T {Rb2 = 3.2 kohm (rb_l 6 um) costs under 0.01 dB of NF at tt.
Rr = 19 Rb2 = 60.6 kohm (rr_l 119 um) for N2 / 2 = 19} 160 300 0 0 0.2 0.2 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=in2}
C {iopin.sym} -200 -490 0 0 {name=p2 lab=e2}
C {iopin.sym} -200 -460 0 0 {name=p3 lab=c2}
C {iopin.sym} -200 -430 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=vss}
C {iopin.sym} -200 -370 0 0 {name=p6 lab=ib2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in2}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b3}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q3[37:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=b3}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=e4}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=e2}
C {sg13g2_pr/npn13G2.sym} 300 -250 0 0 {name=Q4[18:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -250 0 0 {name=l7 lab=b4}
C {lab_pin.sym} 320 -280 0 1 {name=l8 lab=c2}
C {lab_pin.sym} 320 -250 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 -220 0 1 {name=l10 lab=e4}
C {sg13g2_pr/rppd.sym} 600 -380 0 0 {name=RD1 w=0.5e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -410 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 600 -350 0 0 {name=l12 lab=b4}
C {sg13g2_pr/rppd.sym} 600 -220 0 0 {name=RD2 w=0.5e-6 l=27.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -250 0 0 {name=l13 lab=b4}
C {lab_pin.sym} 600 -190 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -220 0 0 {name=CB[7:0] model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -250 0 0 {name=l15 lab=b4}
C {lab_pin.sym} 800 -190 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -380 0 0 {name=RQ w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -410 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1000 -350 0 0 {name=l18 lab=c2}
C {sg13g2_pr/cap_cmim.sym} 1200 -380 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -410 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1200 -350 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -380 0 0 {name=CS model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -410 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 1400 -350 0 0 {name=l32 lab=snub}
C {sg13g2_pr/rsil.sym} 1400 -280 0 0 {name=RS w=2e-6 l=2.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -310 0 0 {name=l33 lab=snub}
C {lab_pin.sym} 1400 -250 0 0 {name=l34 lab=vss}
C {lna_bias.sym} 300 250 0 0 {name=xbias rb_l=6u rr_l=119u}
C {lab_pin.sym} 240 250 0 0 {name=l21 lab=ib2}
C {lab_pin.sym} 360 250 0 1 {name=l22 lab=b3}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l30 lab=e2}
