v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist ind_q10 l=@l"
template="name=L1
l=1n
spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 22.5 0 30 {}
L 4 0 -30 0 -22.5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 12.5 -27.5 0 0 0.2 0.2 {}
T {L=@l Q=10} 12.5 -10 0 0 0.2 0.2 {}
