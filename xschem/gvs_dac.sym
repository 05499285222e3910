v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 530 {}
B 5 -82.5 7.5 -77.5 12.5 {name=nbias dir=in}
L 4 -80 10 -60 10 {}
T {nbias} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=ti0 dir=inout}
L 4 60 10 80 10 {}
T {ti0} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=ti1 dir=inout}
L 4 60 30 80 30 {}
T {ti1} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=ti2 dir=inout}
L 4 60 50 80 50 {}
T {ti2} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=ti3 dir=inout}
L 4 60 70 80 70 {}
T {ti3} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=ti4 dir=inout}
L 4 60 90 80 90 {}
T {ti4} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=ti5 dir=inout}
L 4 60 110 80 110 {}
T {ti5} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=ti6 dir=inout}
L 4 60 130 80 130 {}
T {ti6} 55 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=ti7 dir=inout}
L 4 60 150 80 150 {}
T {ti7} 55 144 0 1 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=ti8 dir=inout}
L 4 60 170 80 170 {}
T {ti8} 55 164 0 1 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=ti9 dir=inout}
L 4 60 190 80 190 {}
T {ti9} 55 184 0 1 0.2 0.2 {}
B 5 77.5 207.5 82.5 212.5 {name=ti10 dir=inout}
L 4 60 210 80 210 {}
T {ti10} 55 204 0 1 0.2 0.2 {}
B 5 77.5 227.5 82.5 232.5 {name=ti11 dir=inout}
L 4 60 230 80 230 {}
T {ti11} 55 224 0 1 0.2 0.2 {}
B 5 77.5 247.5 82.5 252.5 {name=ti12 dir=inout}
L 4 60 250 80 250 {}
T {ti12} 55 244 0 1 0.2 0.2 {}
B 5 77.5 267.5 82.5 272.5 {name=tq0 dir=inout}
L 4 60 270 80 270 {}
T {tq0} 55 264 0 1 0.2 0.2 {}
B 5 77.5 287.5 82.5 292.5 {name=tq1 dir=inout}
L 4 60 290 80 290 {}
T {tq1} 55 284 0 1 0.2 0.2 {}
B 5 77.5 307.5 82.5 312.5 {name=tq2 dir=inout}
L 4 60 310 80 310 {}
T {tq2} 55 304 0 1 0.2 0.2 {}
B 5 77.5 327.5 82.5 332.5 {name=tq3 dir=inout}
L 4 60 330 80 330 {}
T {tq3} 55 324 0 1 0.2 0.2 {}
B 5 77.5 347.5 82.5 352.5 {name=tq4 dir=inout}
L 4 60 350 80 350 {}
T {tq4} 55 344 0 1 0.2 0.2 {}
B 5 77.5 367.5 82.5 372.5 {name=tq5 dir=inout}
L 4 60 370 80 370 {}
T {tq5} 55 364 0 1 0.2 0.2 {}
B 5 77.5 387.5 82.5 392.5 {name=tq6 dir=inout}
L 4 60 390 80 390 {}
T {tq6} 55 384 0 1 0.2 0.2 {}
B 5 77.5 407.5 82.5 412.5 {name=tq7 dir=inout}
L 4 60 410 80 410 {}
T {tq7} 55 404 0 1 0.2 0.2 {}
B 5 77.5 427.5 82.5 432.5 {name=tq8 dir=inout}
L 4 60 430 80 430 {}
T {tq8} 55 424 0 1 0.2 0.2 {}
B 5 77.5 447.5 82.5 452.5 {name=tq9 dir=inout}
L 4 60 450 80 450 {}
T {tq9} 55 444 0 1 0.2 0.2 {}
B 5 77.5 467.5 82.5 472.5 {name=tq10 dir=inout}
L 4 60 470 80 470 {}
T {tq10} 55 464 0 1 0.2 0.2 {}
B 5 77.5 487.5 82.5 492.5 {name=tq11 dir=inout}
L 4 60 490 80 490 {}
T {tq11} 55 484 0 1 0.2 0.2 {}
B 5 77.5 507.5 82.5 512.5 {name=tq12 dir=inout}
L 4 60 510 80 510 {}
T {tq12} 55 504 0 1 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 535 0 0 0.25 0.25 {}
