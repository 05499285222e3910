v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_hybrid.sch  RC-CR quadrature hybrid with common-node return
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=h}
C {opin.sym} -400 -260 0 0 {name=p2 lab=i}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=10u l=3.585u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=p6 sig_type=std_logic lab=h}
C {lab_pin.sym} 0 -270 0 1 {name=p7 sig_type=std_logic lab=i}
T {I arm 100.15 ohm with contacts, so w R C is 1.010 at tt with C1} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 1 {name=p8 sig_type=std_logic lab=i}
C {lab_pin.sym} 0 -120 0 1 {name=p9 sig_type=std_logic lab=vss}
T {I arm 729.5 fF, area plus perimeter} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p10 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 30 0 1 {name=p11 sig_type=std_logic lab=h}
T {Q arm 729.5 fF. Bottom plate on h, so i and q see top plates only} 140 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R2 w=10u l=3.585u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=p12 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 180 0 1 {name=p13 sig_type=std_logic lab=vb}
T {Q arm, same geometry as R1} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5u l=19.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=p14 sig_type=std_logic lab=h}
C {lab_pin.sym} 0 330 0 1 {name=p15 sig_type=std_logic lab=vb}
T {10 kohm DC return, sets i and q at vb with no gmin stepping} 140 270 0 0 0.2 0.2 {}
