* small hierarchy for the nodeset reader
.subckt top in out vdd vss
XA in mid vdd vss cell_a w=1u
XB mid out
+ vdd vss cell_b
XC1 mid vss cap_dev w=2u l=2u
R1 out tap 1k
C1 tap 0 1p
.ends top

.subckt cell_a p n vdd vss
XM1 n p inner vss nmos_dev w=1u l=0.13u
XI1 inner n vdd vss cell_c
L1 inner vdd 1n
.ends

.subckt cell_b p n vdd vss
R1 p hidden 10
R2 hidden n 10
.ends

.subckt cell_c a y vdd vss
R1 a deep 1
R2 deep y 1 $ trailing comment
.ends

.subckt cell_a p n vdd vss
R9 p second_definition 1
.ends
