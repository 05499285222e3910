v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_decap.sch    supply decoupling
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gvs_decap  supply decoupling} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=pvss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=p2 sig_type=std_logic lab=vss}
T {9.6 pF each, 77 pF in all} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 0 1 {name=p6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C4 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C5 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 30 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C6 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 30 0 1 {name=p14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C7 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 30 0 1 {name=p16 sig_type=std_logic lab=vss}
