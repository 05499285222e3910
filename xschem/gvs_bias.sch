v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_bias.sch    reference, mirrors and replica gate biases
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gvs_bias  reference, mirrors and replica gate biases} -200 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=pibias lab=ibias}
C {opin.sym} -400 -380 0 0 {name=pnbias lab=nbias}
C {opin.sym} -400 -360 0 0 {name=pvb lab=vb}
C {opin.sym} -400 -340 0 0 {name=pvbg lab=vbg}
C {opin.sym} -400 -320 0 0 {name=pvbv lab=vbv}
C {iopin.sym} -400 -300 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=pvss lab=vss}
T {reference} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M0 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -200 2 0 {name=p2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=p4 sig_type=std_logic lab=vss}
T {100 uA diode, half a 0.2 mA tail unit} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R0 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=p5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 -170 0 1 {name=p6 sig_type=std_logic lab=nbias}
T {20 kohm, filters reference noise off every tail} 370 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C0 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=p7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 -170 0 1 {name=p8 sig_type=std_logic lab=vss}
T {9.6 pF, one of eight} 670 -210 0 0 0.2 0.2 {}
T {PMOS mirror} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p9 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 200 2 0 {name=p10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=p12 sig_type=std_logic lab=vss}
T {50 uA from the mirror} 70 190 0 0 0.2 0.2 {}
T {gate on the reference diode, not on nbias: a code change leaves charge on nbias for its 2 us, and the replicas took it up about four times} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 2 0 {name=p14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=p15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=p16 sig_type=std_logic lab=vdd}
T {PMOS diode, low Vdsat} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=p18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 30 0 1 {name=p19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 0 0 1 {name=p20 sig_type=std_logic lab=vdd}
T {feeds the vb replica} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=p22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 30 0 1 {name=p23 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 820 0 0 1 {name=p24 sig_type=std_logic lab=vdd}
T {feeds the gain-stage replica} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 2 0 {name=p26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 30 0 1 {name=p27 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 1220 0 0 1 {name=p28 sig_type=std_logic lab=vdd}
T {feeds the VGA replica, eight times M4, so that vbv is stiff against the charge that the VGA coupler returns on a code change} 1270 -10 0 0 0.2 0.2 {}
T {replicas} 400 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M6 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=p29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 400 2 0 {name=p30 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 430 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=p32 sig_type=std_logic lab=vss}
T {0.72 um against the 16 um balun CS device, about 1/25 of its current at this lower Vds} 470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 650 0 0 {name=C1 model=cap_cmim w=182.5e-6 l=182.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 620 0 1 {name=p33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 680 0 1 {name=p34 sig_type=std_logic lab=vss}
T {50 pF, vb is the hybrid's RF ground} 470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=p35 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 780 400 2 0 {name=p36 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 820 430 0 1 {name=p37 sig_type=std_logic lab=sg}
C {lab_pin.sym} 820 400 0 1 {name=p38 sig_type=std_logic lab=vss}
T {one gain-pair finger} 870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 650 0 0 {name=R1 w=1e-6 l=19.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 620 0 1 {name=p39 sig_type=std_logic lab=sg}
C {lab_pin.sym} 800 680 0 1 {name=p40 sig_type=std_logic lab=vss}
T {5.2 kohm, tail headroom of the gain stage} 870 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C2 model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=p41 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 800 930 0 1 {name=p42 sig_type=std_logic lab=vss}
T {5 pF} 870 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=p43 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 1180 400 2 0 {name=p44 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 1220 430 0 1 {name=p45 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1220 400 0 1 {name=p46 sig_type=std_logic lab=vss}
T {eight 6 um fingers at the current density of one, with R2 sets the VGA input common mode and so splits the VGA headroom between pair and tail} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 650 0 0 {name=R2 w=8e-6 l=16.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 620 0 1 {name=p47 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1200 680 0 1 {name=p48 sig_type=std_logic lab=vss}
T {about 540 ohm, an eighth of the 1 um by 16.4 um resistor that set the VGA tail (pair and tail kept 54 mV over Vdsat at ss_hot and with slow transistors and fast passives); 16.23 um holds vbv within 0.01 mV of that replica at every corner (gvs_bias alone, schematic)} 1270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C3 model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=p49 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 1200 930 0 1 {name=p50 sig_type=std_logic lab=vss}
T {5 pF} 1270 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=C4 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=p51 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 -170 0 1 {name=p52 sig_type=std_logic lab=vss}
T {Holds nbias against the drain-gate charge of the tails, whose drains ride vdd ripple} 970 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -50 0 0 {name=C5 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -80 0 1 {name=p53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 -20 0 1 {name=p54 sig_type=std_logic lab=vss}
T {as C4} 970 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C6 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=p55 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 -170 0 1 {name=p56 sig_type=std_logic lab=vss}
T {as C4} 1270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -50 0 0 {name=C7 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -80 0 1 {name=p57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 -20 0 1 {name=p58 sig_type=std_logic lab=vss}
T {as C4} 1270 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C8 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=p59 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 -170 0 1 {name=p60 sig_type=std_logic lab=vss}
T {as C4} 1570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -50 0 0 {name=C9 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -80 0 1 {name=p61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 -20 0 1 {name=p62 sig_type=std_logic lab=vss}
T {as C4} 1570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C10 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=p63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1800 -170 0 1 {name=p64 sig_type=std_logic lab=vss}
T {as C4} 1870 -210 0 0 0.2 0.2 {}
