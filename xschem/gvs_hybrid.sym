v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=h dir=in}
L 4 -80 10 -60 10 {}
T {h} -55 4 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=i dir=out}
L 4 60 10 80 10 {}
T {i} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=q dir=out}
L 4 60 30 80 30 {}
T {q} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vb dir=inout}
L 4 -80 30 -60 30 {}
T {vb} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
L 4 -80 50 -60 50 {}
T {vss} -55 44 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.25 0.25 {}
