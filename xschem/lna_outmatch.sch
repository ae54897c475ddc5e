v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output L-section, Lc2 at c2 is its shunt arm} 0 -260 0 0 0.3 0.3 {}
T {Series cmim 64 fF (6.5 x 6.5 um): blocks DC and
lifts 50 ohm to the output resistance at c2,
so S22 is matched} -60 60 0 0 0.2 0.2 {}
T {Shunt coil 900 pH: DC path from rfout to ground,
and part of the match} 220 60 0 0 0.2 0.2 {}
T {High-frequency load, 50 ohm behind 38 fF. Above 60 GHz
the output is almost reactive, and the cascode bases' wiring
(which Magic does not extract) took mu under 1 near 80 GHz.
At 24 GHz it costs about 0.3 dB} 820 160 0 0 0.2 0.2 {}
T {Return damped by 20 ohm of rppd with 3 pF across it.
The coil alone has almost no loss below 15 GHz, which
would hold mu near 1 there} 520 60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CO model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out}
C {coil.sym} 300 0 0 0 {name=LO spiceprefix=X l=900p}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=ret}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RDAMP w=10e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=ret}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CDAMP model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=ret}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CHF model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=hf}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RHF w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l11 lab=hf}
C {lab_pin.sym} 1000 130 0 0 {name=l12 lab=vss}
