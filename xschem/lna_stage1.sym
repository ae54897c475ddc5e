v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b1 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=e1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=c1 dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ib1 dir=inout}
L 4 -80 0 -60 0 {}
L 4 0 60 0 80 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 40 60 40 80 {}
L 4 -80 40 -60 40 {}
T {b1} -55 -5 0 0 0.15 0.15 {}
T {e1} -5 45 0 0 0.15 0.15 {}
T {c1} 45 -5 0 0 0.15 0.15 {}
T {vcc} -8 -55 0 0 0.15 0.15 {}
T {vss} 30 45 0 0 0.15 0.15 {}
T {ib1} -55 35 0 0 0.15 0.15 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.15 0.15 {}
