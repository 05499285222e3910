v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_vmslice.sch    one vector-modulator unit with sign switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gvs_vmslice  one vector-modulator unit with sign switches} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=pinn lab=inn}
C {ipin.sym} -400 -260 0 0 {name=pp lab=p}
C {ipin.sym} -400 -240 0 0 {name=pm lab=m}
C {ipin.sym} -400 -220 0 0 {name=pd lab=d}
C {iopin.sym} -400 -200 0 0 {name=ptail lab=tail}
C {opin.sym} -400 -180 0 0 {name=poutp lab=outp}
C {opin.sym} -400 -160 0 0 {name=poutn lab=outn}
C {iopin.sym} -400 -140 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=pvss lab=vss}
T {unit pair} -200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 -200 2 0 {name=p2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=p3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=p4 sig_type=std_logic lab=vss}
T {wide for low Vgs, lifts the unit tail 40 mV at ss_hot} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 0 2 0 {name=p6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 30 0 1 {name=p7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=p8 sig_type=std_logic lab=vss}
T {matched to M1} 70 -10 0 0 0.2 0.2 {}
T {plus, minus and dump switches} 400 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=S1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -200 2 0 {name=p10 sig_type=std_logic lab=p}
C {lab_pin.sym} 420 -170 0 1 {name=p11 sig_type=std_logic lab=da}
C {lab_pin.sym} 420 -200 0 1 {name=p12 sig_type=std_logic lab=vss}
T {wide for low Vgs, keeps pair Vds at 1.08 V} 470 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=S2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 0 2 0 {name=p14 sig_type=std_logic lab=p}
C {lab_pin.sym} 420 30 0 1 {name=p15 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 0 0 1 {name=p16 sig_type=std_logic lab=vss}
T {as S1} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=S3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=p17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -200 2 0 {name=p18 sig_type=std_logic lab=m}
C {lab_pin.sym} 820 -170 0 1 {name=p19 sig_type=std_logic lab=da}
C {lab_pin.sym} 820 -200 0 1 {name=p20 sig_type=std_logic lab=vss}
T {crossed, as S1} 870 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=S4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 0 2 0 {name=p22 sig_type=std_logic lab=m}
C {lab_pin.sym} 820 30 0 1 {name=p23 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 0 0 1 {name=p24 sig_type=std_logic lab=vss}
T {crossed, as S1} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=S5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 2 0 {name=p26 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 -170 0 1 {name=p27 sig_type=std_logic lab=da}
C {lab_pin.sym} 1220 -200 0 1 {name=p28 sig_type=std_logic lab=vss}
T {dump keeps the unit conducting} 1270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=S6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 2 0 {name=p30 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 30 0 1 {name=p31 sig_type=std_logic lab=db}
C {lab_pin.sym} 1220 0 0 1 {name=p32 sig_type=std_logic lab=vss}
T {as S5} 1270 -10 0 0 0.2 0.2 {}
