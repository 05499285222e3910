v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gvs_tank.sch    differential LC load with de-Q resistor
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gvs_tank  differential LC load with de-Q resistor} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=pvss lab=vss}
C {iopin.sym} -400 -260 0 0 {name=pp lab=p}
C {iopin.sym} -400 -240 0 0 {name=pn lab=n}
C {ind_q10.sym} 0 -100 0 0 {name=L1 l=\{l\}}
C {lab_pin.sym} 0 -130 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -70 0 1 {name=p2 sig_type=std_logic lab=p}
T {sets the tank impedance, Q of 10} 70 -110 0 0 0.2 0.2 {}
C {ind_q10.sym} 300 -100 0 0 {name=L2 l=\{l\}}
C {lab_pin.sym} 300 -130 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -70 0 1 {name=p4 sig_type=std_logic lab=n}
T {matched to L1} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=\{cw\} l=\{cw\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=p5 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 230 0 1 {name=p6 sig_type=std_logic lab=n}
T {differential tuning, parasitics take the rest} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1 w=2e-6 l=\{rl/2-0.127e-6\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=p7 sig_type=std_logic lab=p}
C {lab_pin.sym} 300 230 0 1 {name=p8 sig_type=std_logic lab=vdd}
T {de-Q to a loaded Q near 3, split about vdd so that it damps the common mode too} 370 190 0 0 0.2 0.2 {}
T {(the inductors alone left it near 2.47 GHz with a Q near 70, which a code change set ringing)} 370 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R2 w=2e-6 l=\{rl/2-0.127e-6\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 230 0 1 {name=p10 sig_type=std_logic lab=n}
T {matched to R1, each half rl/2 less one 36 ohm end, so p to n stays at one rl} 670 190 0 0 0.2 0.2 {}
