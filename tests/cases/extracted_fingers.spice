* two-finger device, a dummy and a capacitor, in the form that Magic writes
.subckt cell a b c vss
X0 a b mid vss sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=5u l=0.13u pre_layout=0
X1 mid b a vss sg13_lv_nmos ad=0.5p pd=2u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=6u l=0.5u pre_layout=0
X3 c b mid vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
Cw0 a c 2f
Cw1 c a 1f
Cw2 a b 0.1f
Cw3 b vss 0.3f
.ends cell
