v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x2"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in2 dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=e2 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=c2 dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vcc dir=inout}
B 5 37.5 87.5 42.5 92.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ib2 dir=inout}
L 4 -80 -40 -60 -40 {}
L 4 0 70 0 90 {}
L 4 60 -40 80 -40 {}
L 4 0 -90 0 -70 {}
L 4 40 70 40 90 {}
L 4 -80 40 -60 40 {}
T {in2} -55 -45 0 0 0.15 0.15 {}
T {e2} -8 50 0 0 0.15 0.15 {}
T {c2} 35 -45 0 0 0.15 0.15 {}
T {vcc} -10 -65 0 0 0.15 0.15 {}
T {vss} 28 50 0 0 0.15 0.15 {}
T {ib2} -55 35 0 0 0.15 0.15 {}
T {@name} -60 -85 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.15 0.15 {}
