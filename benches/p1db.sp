* p1db: input 1-dB compression at maximum gain, circuit of one phase state
* ----------------------------------------------------------------------------
* p1db.sp   compression bench circuit, one phase state a run
* ----------------------------------------------------------------------------

.include spice/gvs_core.spice
.include spice/gvs_top.spice
.include benches/lib/code_lines.spice

* Trapezoidal integration, because gear's numerical damping at 20 ps steps
* reads the small-signal gain 0.6 dB low and moves P1dB by about 2 dB.
.options method=trap

* supply and reference
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg

* ports, the stepped source EMF is added to each run
Rsource source rf_in 50
Rload   rf_out 0 50

XDUT rf_in rf_out ibias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd 0 gvs_rf

.save v(rf_out) v(source)
