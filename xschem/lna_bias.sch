v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference of a stage mirror, Ic = (N / 2) x Iref} 0 -300 0 0 0.3 0.3 {}
T {Two cells, so the reference sits at the RF density
(0.2 mA per emitter from a 0.40 mA reference)} 60 -200 0 0 0.2 0.2 {}
T {Emitters return to the stage's own emitter pin, so the
drop of the emitter coil is common to both sides of the
mirror and its DC resistance does not set the current} 60 120 0 0 0.2 0.2 {}
T {Rr = (N / 2) x Rb, so both base-current drops
are equal and the ratio does not follow beta} 260 -200 0 0 0.2 0.2 {}
T {Rb: its noise current sees the impedance at the RF base.
Stage 1 keeps it at 6 kohm or more (6.2 kohm, rb_l 12 um),
because b1 sees the whole source there. Stage 2 takes
3.2 kohm (rb_l 6 um), because c1 is only about 110 ohm} 460 -200 0 0 0.2 0.2 {}
T {Filters the reference node} 660 -120 0 0 0.2 0.2 {}
T {Holds the reference Vbe still at RF. Without it the
cells rectify the swing on re, their Vbe falls and the
mirror starves the RF device: input P1dB at fast_cold
went from -18.6 to -27.6 dBm} 860 -120 0 0 0.2 0.2 {}
T {Start-up diode. Rr and CN charge nb in about 8 ns,
while iref and the RF base rise in about 3 ns, so the
RF device turned on before its reference and drew up
to 170 mA. QD conducts only then (40 mV across it in
operation) and lets nb follow iref} 860 40 0 0 0.2 0.2 {}
C {iopin.sym} 0 -250 0 0 {name=p1 lab=iref}
C {opin.sym} 100 -250 0 0 {name=p2 lab=rfb}
C {iopin.sym} 200 -250 0 0 {name=p3 lab=re}
C {iopin.sym} 300 -250 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QR[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=re}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RR w=0.5e-6 l='rr_l' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 300 -70 0 0 {name=l8 lab=nb}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RB w=0.5e-6 l='rb_l' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 500 -70 0 0 {name=l10 lab=rfb}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CF model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 700 -70 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 900 -70 0 0 {name=l14 lab=re}
C {sg13g2_pr/npn13G2.sym} 900 150 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 120 0 1 {name=l15 lab=iref}
C {lab_pin.sym} 880 150 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 920 180 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 920 150 0 1 {name=l18 lab=vss}
