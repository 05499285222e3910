* ----------------------------------------------------------------------------
* code_lines.spice   control lines held by tied kit inverters
* ----------------------------------------------------------------------------

* The lines follow the mapping of the GenVectorShifter architecture, section 4,
* for the parameters ph (0 to 15) and g (0 to 7). Each inverter input is tied
* to vdd or vss through a DC source, so alterparam and reset step the code.

* weight tables
.param ph=0 g=7
.func wi8(k) {k==0?13:k==1?12:k==2?9:k==3?5:k==4?0:k==5?-5:k==6?-9:-12}
.func wq8(k) {k==0?0:k==1?5:k==2?9:k==3?12:k==4?13:k==5?12:k==6?9:5}

* ngspice expands a .func call inside ?: wrongly, so codes 8 to 15 use arithmetic
.func wi(k) {(1-2*(k>=8))*wi8(k-8*(k>=8))}
.func wq(k) {(1-2*(k>=8))*wq8(k-8*(k>=8))}

* segment thresholds and line values
.func th(s) {s==0?5:s==1?9:s==2?12:13}
.func lplus(w,s) {(w>0)*(abs(w)>=th(s))}
.func lminus(w,s) {(w<0)*(abs(w)>=th(s))}
.func ldump(w,s) {abs(w)<th(s)}

* I half
Vtie_i_plus_0   tie_i_plus_0   0 {vdd*(1-lplus(wi(ph),0))}
Xtie_i_plus_0   i_plus_0   tie_i_plus_0   vdd 0 sg13g2_inv_1
Vtie_i_minus_0  tie_i_minus_0  0 {vdd*(1-lminus(wi(ph),0))}
Xtie_i_minus_0  i_minus_0  tie_i_minus_0  vdd 0 sg13g2_inv_1
Vtie_i_dump_0   tie_i_dump_0   0 {vdd*(1-ldump(wi(ph),0))}
Xtie_i_dump_0   i_dump_0   tie_i_dump_0   vdd 0 sg13g2_inv_1
Vtie_i_plus_1   tie_i_plus_1   0 {vdd*(1-lplus(wi(ph),1))}
Xtie_i_plus_1   i_plus_1   tie_i_plus_1   vdd 0 sg13g2_inv_1
Vtie_i_minus_1  tie_i_minus_1  0 {vdd*(1-lminus(wi(ph),1))}
Xtie_i_minus_1  i_minus_1  tie_i_minus_1  vdd 0 sg13g2_inv_1
Vtie_i_dump_1   tie_i_dump_1   0 {vdd*(1-ldump(wi(ph),1))}
Xtie_i_dump_1   i_dump_1   tie_i_dump_1   vdd 0 sg13g2_inv_1
Vtie_i_plus_2   tie_i_plus_2   0 {vdd*(1-lplus(wi(ph),2))}
Xtie_i_plus_2   i_plus_2   tie_i_plus_2   vdd 0 sg13g2_inv_1
Vtie_i_minus_2  tie_i_minus_2  0 {vdd*(1-lminus(wi(ph),2))}
Xtie_i_minus_2  i_minus_2  tie_i_minus_2  vdd 0 sg13g2_inv_1
Vtie_i_dump_2   tie_i_dump_2   0 {vdd*(1-ldump(wi(ph),2))}
Xtie_i_dump_2   i_dump_2   tie_i_dump_2   vdd 0 sg13g2_inv_1
Vtie_i_plus_3   tie_i_plus_3   0 {vdd*(1-lplus(wi(ph),3))}
Xtie_i_plus_3   i_plus_3   tie_i_plus_3   vdd 0 sg13g2_inv_1
Vtie_i_minus_3  tie_i_minus_3  0 {vdd*(1-lminus(wi(ph),3))}
Xtie_i_minus_3  i_minus_3  tie_i_minus_3  vdd 0 sg13g2_inv_1
Vtie_i_dump_3   tie_i_dump_3   0 {vdd*(1-ldump(wi(ph),3))}
Xtie_i_dump_3   i_dump_3   tie_i_dump_3   vdd 0 sg13g2_inv_1

* Q half
Vtie_q_plus_0   tie_q_plus_0   0 {vdd*(1-lplus(wq(ph),0))}
Xtie_q_plus_0   q_plus_0   tie_q_plus_0   vdd 0 sg13g2_inv_1
Vtie_q_minus_0  tie_q_minus_0  0 {vdd*(1-lminus(wq(ph),0))}
Xtie_q_minus_0  q_minus_0  tie_q_minus_0  vdd 0 sg13g2_inv_1
Vtie_q_dump_0   tie_q_dump_0   0 {vdd*(1-ldump(wq(ph),0))}
Xtie_q_dump_0   q_dump_0   tie_q_dump_0   vdd 0 sg13g2_inv_1
Vtie_q_plus_1   tie_q_plus_1   0 {vdd*(1-lplus(wq(ph),1))}
Xtie_q_plus_1   q_plus_1   tie_q_plus_1   vdd 0 sg13g2_inv_1
Vtie_q_minus_1  tie_q_minus_1  0 {vdd*(1-lminus(wq(ph),1))}
Xtie_q_minus_1  q_minus_1  tie_q_minus_1  vdd 0 sg13g2_inv_1
Vtie_q_dump_1   tie_q_dump_1   0 {vdd*(1-ldump(wq(ph),1))}
Xtie_q_dump_1   q_dump_1   tie_q_dump_1   vdd 0 sg13g2_inv_1
Vtie_q_plus_2   tie_q_plus_2   0 {vdd*(1-lplus(wq(ph),2))}
Xtie_q_plus_2   q_plus_2   tie_q_plus_2   vdd 0 sg13g2_inv_1
Vtie_q_minus_2  tie_q_minus_2  0 {vdd*(1-lminus(wq(ph),2))}
Xtie_q_minus_2  q_minus_2  tie_q_minus_2  vdd 0 sg13g2_inv_1
Vtie_q_dump_2   tie_q_dump_2   0 {vdd*(1-ldump(wq(ph),2))}
Xtie_q_dump_2   q_dump_2   tie_q_dump_2   vdd 0 sg13g2_inv_1
Vtie_q_plus_3   tie_q_plus_3   0 {vdd*(1-lplus(wq(ph),3))}
Xtie_q_plus_3   q_plus_3   tie_q_plus_3   vdd 0 sg13g2_inv_1
Vtie_q_minus_3  tie_q_minus_3  0 {vdd*(1-lminus(wq(ph),3))}
Xtie_q_minus_3  q_minus_3  tie_q_minus_3  vdd 0 sg13g2_inv_1
Vtie_q_dump_3   tie_q_dump_3   0 {vdd*(1-ldump(wq(ph),3))}
Xtie_q_dump_3   q_dump_3   tie_q_dump_3   vdd 0 sg13g2_inv_1

* VGA groups
Vtie_g_on_0  tie_g_on_0  0 {vdd*(g<1)}
Xtie_g_on_0  g_on_0  tie_g_on_0  vdd 0 sg13g2_inv_1
Vtie_g_off_0 tie_g_off_0 0 {vdd*(g>=1)}
Xtie_g_off_0 g_off_0 tie_g_off_0 vdd 0 sg13g2_inv_1
Vtie_g_on_1  tie_g_on_1  0 {vdd*(g<2)}
Xtie_g_on_1  g_on_1  tie_g_on_1  vdd 0 sg13g2_inv_1
Vtie_g_off_1 tie_g_off_1 0 {vdd*(g>=2)}
Xtie_g_off_1 g_off_1 tie_g_off_1 vdd 0 sg13g2_inv_1
Vtie_g_on_2  tie_g_on_2  0 {vdd*(g<3)}
Xtie_g_on_2  g_on_2  tie_g_on_2  vdd 0 sg13g2_inv_1
Vtie_g_off_2 tie_g_off_2 0 {vdd*(g>=3)}
Xtie_g_off_2 g_off_2 tie_g_off_2 vdd 0 sg13g2_inv_1
Vtie_g_on_3  tie_g_on_3  0 {vdd*(g<4)}
Xtie_g_on_3  g_on_3  tie_g_on_3  vdd 0 sg13g2_inv_1
Vtie_g_off_3 tie_g_off_3 0 {vdd*(g>=4)}
Xtie_g_off_3 g_off_3 tie_g_off_3 vdd 0 sg13g2_inv_1
Vtie_g_on_4  tie_g_on_4  0 {vdd*(g<5)}
Xtie_g_on_4  g_on_4  tie_g_on_4  vdd 0 sg13g2_inv_1
Vtie_g_off_4 tie_g_off_4 0 {vdd*(g>=5)}
Xtie_g_off_4 g_off_4 tie_g_off_4 vdd 0 sg13g2_inv_1
Vtie_g_on_5  tie_g_on_5  0 {vdd*(g<6)}
Xtie_g_on_5  g_on_5  tie_g_on_5  vdd 0 sg13g2_inv_1
Vtie_g_off_5 tie_g_off_5 0 {vdd*(g>=6)}
Xtie_g_off_5 g_off_5 tie_g_off_5 vdd 0 sg13g2_inv_1
Vtie_g_on_6  tie_g_on_6  0 {vdd*(g<7)}
Xtie_g_on_6  g_on_6  tie_g_on_6  vdd 0 sg13g2_inv_1
Vtie_g_off_6 tie_g_off_6 0 {vdd*(g>=7)}
Xtie_g_off_6 g_off_6 tie_g_off_6 vdd 0 sg13g2_inv_1
