v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x3"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 30 0 50 {}
T {in} -35 -5 0 0 0.15 0.15 {}
T {out} 15 -5 0 0 0.15 0.15 {}
T {vss} -8 15 0 0 0.15 0.15 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {@symname} -40 35 0 0 0.15 0.15 {}
