* gain: all 128 code pairs at 2.2 GHz
* ----------------------------------------------------------------------------
* gain.sp   gain range and phase drift over the gain codes
* ----------------------------------------------------------------------------

.include spice/gvs_core.spice
.include spice/gvs_top.spice
.include benches/lib/code_lines.spice
.param rsupply=0.5

* The direct Newton operating point does not converge on the whole chain, so each
* operating point goes straight to gmin stepping, which gives the same solution in a
* third of the iterations.
.options noopiter

* supply, reference and ports
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd {rsupply}
Iref    vdd ibias 100u
Rref    vdd ibias 1meg
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload   rf_out 0 50

XDUT rf_in rf_out ibias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd 0 gvs_rf

.control
set noaskquit

* Gain codes step by altering the tie sources, so only the phase code needs a
* reset and a fresh parse of the deck.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ph=$k
  reset
  op
  let vsupply_dc = v(vsupply)
  set vdd_tie = $&vsupply_dc
  foreach code 0 1 2 3 4 5 6 7
    foreach j 0 1 2 3 4 5 6
      let above = $code - $j - 0.5
      let group_on = (above + abs(above))/(2*abs(above))
      let tie_on = $vdd_tie*(1 - group_on)
      let tie_off = $vdd_tie*group_on
      alter vtie_g_on_$j dc = tie_on
      alter vtie_g_off_$j dc = tie_off
    end
    ac lin 1 2.2g 2.2g
    let s21_re = real(2*v(rf_out))
    let s21_im = imag(2*v(rf_out))
    echo "s21 $k $code $&s21_re $&s21_im"
  end
end
.endc
.end
