v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname rb_l=@rb_l rr_l=@rr_l"
template="name=x1 rb_l=12u rr_l=120u"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=iref dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=rfb dir=out}
B 5 17.5 47.5 22.5 52.5 {name=re dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=vss dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 20 30 20 50 {}
L 4 -20 30 -20 50 {}
T {iref} -35 -5 0 0 0.15 0.15 {}
T {rfb} 15 -5 0 0 0.15 0.15 {}
T {re} 12 15 0 0 0.15 0.15 {}
T {vss} -28 15 0 0 0.15 0.15 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {@symname} -40 35 0 0 0.15 0.15 {}
