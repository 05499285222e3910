v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_acc.sch     differential AC coupling to a replica bias
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=bias}
C {iopin.sym} -400 -100 0 0 {name=p14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=\{cw\} l=\{cw\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -270 0 1 {name=p7 sig_type=std_logic lab=inp}
T {cw=24.6u gives 912 fF, 5 times the gain-stage input. Bottom plate on the driven side} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C2 model=cap_cmim w=\{cw\} l=\{cw\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 1 {name=p8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -120 0 1 {name=p9 sig_type=std_logic lab=inn}
T {Matched to C1} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=p11 sig_type=std_logic lab=bias}
T {20 kohm, corner near 7 MHz} 140 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R2 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=p12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 180 0 1 {name=p13 sig_type=std_logic lab=bias}
T {Matched to R1} 140 120 0 0 0.2 0.2 {}
