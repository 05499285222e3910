v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_outbuf.sch    output follower and matched dummy follower
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gvs_outbuf  output follower and matched dummy follower} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=pinn lab=inn}
C {ipin.sym} -400 -260 0 0 {name=pnbias lab=nbias}
C {opin.sym} -400 -240 0 0 {name=pout lab=out}
C {iopin.sym} -400 -220 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=pvss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 2 0 {name=p2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -170 0 1 {name=p3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 -200 0 1 {name=p4 sig_type=std_logic lab=vss}
T {1/(gm+gmb) near 18 ohm at 5 mA} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=p6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 -170 0 1 {name=p7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 -200 0 1 {name=p8 sig_type=std_logic lab=vss}
T {dummy, cancels signal current in vdd} 670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3 l=0.5u w=1200u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p9 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 150 2 0 {name=p10 sig_type=std_logic lab=sink}
C {lab_pin.sym} 20 180 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=p12 sig_type=std_logic lab=vss}
T {5 mA, 25 units of the mirror} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M4 l=0.5u w=1200u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=p13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 150 2 0 {name=p14 sig_type=std_logic lab=sink}
C {lab_pin.sym} 620 180 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=p16 sig_type=std_logic lab=vss}
T {matched to M3} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 300 -70 0 1 {name=p18 sig_type=std_logic lab=op}
T {15 pF, -j5 ohm at 2.2 GHz} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C2 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=p19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 900 -70 0 1 {name=p20 sig_type=std_logic lab=dn}
T {identical DC block} 970 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 150 0 0 {name=R1 w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 120 0 1 {name=p21 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 900 180 0 1 {name=p22 sig_type=std_logic lab=vss}
T {on-chip 50 ohm dummy load} 970 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R2 w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 1 {name=p23 sig_type=std_logic lab=op}
C {lab_pin.sym} 300 180 0 1 {name=p24 sig_type=std_logic lab=out}
T {about 10 ohm, raises Ro for S22 below -9 dB} 370 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=R3 w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 1 {name=p25 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1200 180 0 1 {name=p26 sig_type=std_logic lab=dummy}
T {matched to R2} 1270 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=R4 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -230 0 1 {name=p27 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 -170 0 1 {name=p28 sig_type=std_logic lab=gp}
T {gate stopper, keeps S22 under 0 dB near 6 GHz} -230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R5 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=p29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 -170 0 1 {name=p30 sig_type=std_logic lab=gn}
T {matched to R4} 1270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=R6 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 420 0 1 {name=p31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 480 0 1 {name=p32 sig_type=std_logic lab=sink}
T {20 kohm. The sink gates get their own filtered line, so the drain-gate charge of 2400 um of sink stays off the shared nbias} 370 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 450 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 420 0 1 {name=p33 sig_type=std_logic lab=sink}
C {lab_pin.sym} 900 480 0 1 {name=p34 sig_type=std_logic lab=vss}
T {9.6 pF} 970 440 0 0 0.2 0.2 {}
