* ----------------------------------------------------------------------------
* gvs_top.spice   GenVectorShifter top level and its RF chain
* ----------------------------------------------------------------------------

* ============================================================================
* RF chain, every analog block, control lines as ports
* ============================================================================
.subckt gvs_rf rf_in rf_out ibias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd vss vss_out vdd_out

* bias and supply
XBIAS  ibias nbias vb vbg vbv vdd vss gvs_bias
XDECAP vdd vss gvs_decap

* input match and hybrid
XCIN   rf_in hin cap_cmim w=81.6e-6 l=81.6e-6
XLIN   hin h ind_q10 l=3.6n
XHYB   h i q vb vss gvs_hybrid

* baluns, couplers and gain stages
XBALI  i bip bin nbias vdd vss gvs_balun
XBALQ  q bqp bqn nbias vdd vss gvs_balun
XACCI  bip bin gip gin vbg vss gvs_acc
XACCQ  bqp bqn gqp gqn vbg vss gvs_acc
XGAINI gip gin vip vin nbias vdd vss gvs_gain
XGAINQ gqp gqn vqp vqn nbias vdd vss gvs_gain

* vector modulator, unit tails and VGA
XCORE  vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd vss gvs_core
* The drawn core adds about 250 fF of wiring on each tank side, so the VM
* tank keeps only a small MIM. At cw=3 um S21 of state 0 at tt reads 10.8,
* 11.7 and 10.6 dB at 2.0, 2.2 and 2.3 GHz with the core extracted.
XTANKV vdd vss t1p t1n gvs_tank l=5n cw=3e-6    rl=4.75e-6
XACCV  t1p t1n vgp vgn vbv vss gvs_acc cw=32e-6
* The VGA tank sits a little low. The switches of the units that are on load t2
* differently from those that are off (6.0 against 4.9 fF for a 6 um switch at tt),
* and the phase that this moves across the gain codes grows as the tank nears
* resonance at 2.2 GHz: at tt, state 8, core extracted, cw=19.6 um centres the
* band (v(rf_out) 4.6 and 4.5 dB at 2.0 and 2.3 GHz) with 5.3 deg of drift, and
* cw=21.6 um tilts it (5.7 and 3.3 dB) with 3.1 deg.
XTANKG vdd vss t2p t2n gvs_tank l=3n cw=21.6e-6 rl=2.8e-6

* The on switches of the VGA load t2 with more loss and capacitance than the
* off ones, about 18 uS and 1.3 fF per unit at ff_hot_wcs, which lifted the low
* gain codes above 20 log(n/24). Each gain group has a PMOS across the tank
* that conducts while its units are off, 0.5 um by 2 um per unit, so the tank
* sees the same load at every gain code.
XDUM0  t2p g_on_0 t2n vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XDUM1  t2p g_on_1 t2n vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XDUM2  t2p g_on_2 t2n vdd sg13_lv_pmos w=1.0u l=2u ng=2 m=1
XDUM3  t2p g_on_3 t2n vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
XDUM4  t2p g_on_4 t2n vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
XDUM5  t2p g_on_5 t2n vdd sg13_lv_pmos w=2.5u l=2u ng=5 m=1
XDUM6  t2p g_on_6 t2n vdd sg13_lv_pmos w=3.0u l=2u ng=6 m=1

* output buffer
* It returns through vss_out, a pin of its own, so that the 10 mA of signal
* current in its sinks and dummy load stays out of the ground that the
* single-ended input is referred to. Its followers' drains take a supply pin
* of their own, vdd_out, because with 1 nH in every pin the follower current
* in vdd moved the whole on-chip vdd and vss, which the decap ties together.
XOUT   t2p t2n nbias rf_out vdd_out vss_out gvs_outbuf

* estimated wire loads outside the drawn core
Cw_in   rf_in vss 50f
Cw_h    h     vss 10f
Cw_i    i     vss 10f
Cw_q    q     vss 10f
Cw_out  rf_out vss 50f
.ends gvs_rf

* ============================================================================
* Top level with the decoder
* ============================================================================
.subckt gvs_top rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd vss vss_out vdd_out
XDEC vdd vss ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0 gvs_decoder
XRF rf_in rf_out ibias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd vss vss_out vdd_out gvs_rf
.ends gvs_top
