v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_dac.sch    26 unit tail sinks with dummies
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gvs_dac  26 unit tail sinks with dummies} -200 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=pnbias lab=nbias}
C {iopin.sym} -400 -380 0 0 {name=pvss lab=vss}
C {opin.sym} -400 -360 0 0 {name=pti0 lab=ti0}
C {opin.sym} -400 -340 0 0 {name=pti1 lab=ti1}
C {opin.sym} -400 -320 0 0 {name=pti2 lab=ti2}
C {opin.sym} -400 -300 0 0 {name=pti3 lab=ti3}
C {opin.sym} -400 -280 0 0 {name=pti4 lab=ti4}
C {opin.sym} -400 -260 0 0 {name=pti5 lab=ti5}
C {opin.sym} -400 -240 0 0 {name=pti6 lab=ti6}
C {opin.sym} -400 -220 0 0 {name=pti7 lab=ti7}
C {opin.sym} -400 -200 0 0 {name=pti8 lab=ti8}
C {opin.sym} -400 -180 0 0 {name=pti9 lab=ti9}
C {opin.sym} -400 -160 0 0 {name=pti10 lab=ti10}
C {opin.sym} -400 -140 0 0 {name=pti11 lab=ti11}
C {opin.sym} -400 -120 0 0 {name=pti12 lab=ti12}
C {opin.sym} -400 -100 0 0 {name=ptq0 lab=tq0}
C {opin.sym} -400 -80 0 0 {name=ptq1 lab=tq1}
C {opin.sym} -400 -60 0 0 {name=ptq2 lab=tq2}
C {opin.sym} -400 -40 0 0 {name=ptq3 lab=tq3}
C {opin.sym} -400 -20 0 0 {name=ptq4 lab=tq4}
C {opin.sym} -400 0 0 0 {name=ptq5 lab=tq5}
C {opin.sym} -400 20 0 0 {name=ptq6 lab=tq6}
C {opin.sym} -400 40 0 0 {name=ptq7 lab=tq7}
C {opin.sym} -400 60 0 0 {name=ptq8 lab=tq8}
C {opin.sym} -400 80 0 0 {name=ptq9 lab=tq9}
C {opin.sym} -400 100 0 0 {name=ptq10 lab=tq10}
C {opin.sym} -400 120 0 0 {name=ptq11 lab=tq11}
C {opin.sym} -400 140 0 0 {name=ptq12 lab=tq12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MI0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 sig_type=std_logic lab=ti0}
C {lab_pin.sym} -20 -200 2 0 {name=p2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -170 0 1 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=p4 sig_type=std_logic lab=vss}
T {0.2 mA unit} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MQ0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 sig_type=std_logic lab=tq0}
C {lab_pin.sym} -20 100 2 0 {name=p6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 130 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p8 sig_type=std_logic lab=vss}
T {0.2 mA unit} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MI1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=p9 sig_type=std_logic lab=ti1}
C {lab_pin.sym} 280 -200 2 0 {name=p10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -170 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MQ1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=p13 sig_type=std_logic lab=tq1}
C {lab_pin.sym} 280 100 2 0 {name=p14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 130 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MI2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p17 sig_type=std_logic lab=ti2}
C {lab_pin.sym} 580 -200 2 0 {name=p18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -170 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MQ2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p21 sig_type=std_logic lab=tq2}
C {lab_pin.sym} 580 100 2 0 {name=p22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 130 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MI3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=p25 sig_type=std_logic lab=ti3}
C {lab_pin.sym} 880 -200 2 0 {name=p26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -170 0 1 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=p28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MQ3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=p29 sig_type=std_logic lab=tq3}
C {lab_pin.sym} 880 100 2 0 {name=p30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 130 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MI4 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=p33 sig_type=std_logic lab=ti4}
C {lab_pin.sym} 1180 -200 2 0 {name=p34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -170 0 1 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MQ4 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p37 sig_type=std_logic lab=tq4}
C {lab_pin.sym} 1180 100 2 0 {name=p38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 130 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MI5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=p41 sig_type=std_logic lab=ti5}
C {lab_pin.sym} 1480 -200 2 0 {name=p42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 -170 0 1 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=p44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MQ5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=p45 sig_type=std_logic lab=tq5}
C {lab_pin.sym} 1480 100 2 0 {name=p46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 130 0 1 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MI6 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=p49 sig_type=std_logic lab=ti6}
C {lab_pin.sym} 1780 -200 2 0 {name=p50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 -170 0 1 {name=p51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=p52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MQ6 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p53 sig_type=std_logic lab=tq6}
C {lab_pin.sym} 1780 100 2 0 {name=p54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 130 0 1 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=p56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MI7 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=p57 sig_type=std_logic lab=ti7}
C {lab_pin.sym} 2080 -200 2 0 {name=p58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 -170 0 1 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -200 0 1 {name=p60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MQ7 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=p61 sig_type=std_logic lab=tq7}
C {lab_pin.sym} 2080 100 2 0 {name=p62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 130 0 1 {name=p63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=p64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MI8 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=p65 sig_type=std_logic lab=ti8}
C {lab_pin.sym} 2380 -200 2 0 {name=p66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 -170 0 1 {name=p67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -200 0 1 {name=p68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MQ8 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=p69 sig_type=std_logic lab=tq8}
C {lab_pin.sym} 2380 100 2 0 {name=p70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 130 0 1 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MI9 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=p73 sig_type=std_logic lab=ti9}
C {lab_pin.sym} 2680 -200 2 0 {name=p74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2720 -170 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -200 0 1 {name=p76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MQ9 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=p77 sig_type=std_logic lab=tq9}
C {lab_pin.sym} 2680 100 2 0 {name=p78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2720 130 0 1 {name=p79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=p80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MI10 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=p81 sig_type=std_logic lab=ti10}
C {lab_pin.sym} 2980 -200 2 0 {name=p82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3020 -170 0 1 {name=p83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -200 0 1 {name=p84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MQ10 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=p85 sig_type=std_logic lab=tq10}
C {lab_pin.sym} 2980 100 2 0 {name=p86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3020 130 0 1 {name=p87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=p88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=MI11 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=p89 sig_type=std_logic lab=ti11}
C {lab_pin.sym} 3280 -200 2 0 {name=p90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3320 -170 0 1 {name=p91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -200 0 1 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=MQ11 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=p93 sig_type=std_logic lab=tq11}
C {lab_pin.sym} 3280 100 2 0 {name=p94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3320 130 0 1 {name=p95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 100 0 1 {name=p96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MI12 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=p97 sig_type=std_logic lab=ti12}
C {lab_pin.sym} 3580 -200 2 0 {name=p98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3620 -170 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -200 0 1 {name=p100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MQ12 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=p101 sig_type=std_logic lab=tq12}
C {lab_pin.sym} 3580 100 2 0 {name=p102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3620 130 0 1 {name=p103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 100 0 1 {name=p104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MD0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 2 0 {name=p106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=p107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=p108 sig_type=std_logic lab=vss}
T {array end dummies} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MD1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 2 0 {name=p110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=p111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MD2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 2 0 {name=p114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=p115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=p116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MD3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=p117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 400 2 0 {name=p118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=p119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=p120 sig_type=std_logic lab=vss}
