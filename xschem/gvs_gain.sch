v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_gain.sch    differential gain stage into the VM gates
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
C {ipin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=4u l=3.419u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=p9 sig_type=std_logic lab=outn}
T {239.4 ohm, drop 0.21 to 0.24 V over the corners} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=4u l=3.419u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -270 0 1 {name=p11 sig_type=std_logic lab=outp}
T {Matched to R1} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p12 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=p13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -120 0 1 {name=p14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -150 0 1 {name=p15 sig_type=std_logic lab=vss}
T {gm/Id near 12.5 at 0.94 mA} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M2 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=p16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -150 0 0 {name=p17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -120 0 1 {name=p18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -150 0 1 {name=p19 sig_type=std_logic lab=vss}
T {Matched to M1} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.5u w=480u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p20 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=p21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p23 sig_type=std_logic lab=vss}
T {Tail, 10 current units (2.0 mA)} 140 -30 0 0 0.2 0.2 {}
