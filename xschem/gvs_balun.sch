v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_balun.sch   active balun, CS stage and source follower
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=4u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=p7 sig_type=std_logic lab=local}
C {lab_pin.sym} 0 -270 0 1 {name=p8 sig_type=std_logic lab=outn}
T {115 ohm, CS gain matches the follower} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p9 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=p12 sig_type=std_logic lab=vss}
T {CS, 1.5 mA from the vb replica, Vgs near 0.78 V} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p13 sig_type=std_logic lab=local}
C {lab_pin.sym} -20 0 0 0 {name=p14 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=p16 sig_type=std_logic lab=vss}
T {Wide follower near weak inversion, lifts outp for the sink} 140 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3 l=0.5u w=144u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p17 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 150 0 0 {name=p18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 180 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=p20 sig_type=std_logic lab=vss}
T {Sink, 3 current units (0.6 mA)} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R2 w=10e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 1 {name=p22 sig_type=std_logic lab=local}
T {About 150 ohm (0.3 V at 2 mA): with C1 and M4 a low pass near 7 MHz, so local keeps
about a third of the 20 MHz supply ripple; outn rides local and outp does not} 540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=p23 sig_type=std_logic lab=local}
C {lab_pin.sym} 400 -70 0 1 {name=p24 sig_type=std_logic lab=vss}
T {20 pF, the balun's single-ended RF current closes here instead of vdd} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=10u w=1200u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=p26 sig_type=std_logic lab=local}
C {lab_pin.sym} 420 130 0 1 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=p28 sig_type=std_logic lab=vss}
T {Gate capacitor, about 146 pF in inversion at 0.8 V, 12000 um2 to fit under C1 when drawn: holds local at 20 MHz} 540 70 0 0 0.2 0.2 {}
