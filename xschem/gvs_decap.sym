v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 50 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 55 0 0 0.25 0.25 {}
