* phase: 16 phase states at 2.2 GHz and maximum gain, with operating-point checks
* ----------------------------------------------------------------------------
* phase.sp   RMS phase and gain error over the 16 phase states
* ----------------------------------------------------------------------------

.include spice/gvs_core.spice
.include spice/gvs_top.spice
.include benches/lib/code_lines.spice
.param g=7 rsupply=0.5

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

* operating point, state 0
op
let vi_vb_mv   = 1000*(v(xdut.i)-v(xdut.vb))
let vq_vb_mv   = 1000*(v(xdut.q)-v(xdut.vb))
let gate_offset_gain_i_mv = 1000*(v(xdut.gip)-v(xdut.gin))
let gate_offset_gain_q_mv = 1000*(v(xdut.gqp)-v(xdut.gqn))
let gate_offset_vm_i_mv   = 1000*(v(xdut.vip)-v(xdut.vin))
let gate_offset_vm_q_mv   = 1000*(v(xdut.vqp)-v(xdut.vqn))
echo "vi_vb_mv = $&vi_vb_mv"
echo "vq_vb_mv = $&vq_vb_mv"
echo "gate_offset_gain_i_mv = $&gate_offset_gain_i_mv"
echo "gate_offset_gain_q_mv = $&gate_offset_gain_q_mv"
echo "gate_offset_vm_i_mv = $&gate_offset_vm_i_mv"
echo "gate_offset_vm_q_mv = $&gate_offset_vm_q_mv"

* least Vds margin of every stack (vds - vdss), in mV
let m_bal_cs   = @n.xdut.xbali.xm1.nsg13_lv_nmos[vds]-@n.xdut.xbali.xm1.nsg13_lv_nmos[vdss]
let m_bal_sf   = @n.xdut.xbali.xm2.nsg13_lv_nmos[vds]-@n.xdut.xbali.xm2.nsg13_lv_nmos[vdss]
let m_bal_sink = @n.xdut.xbali.xm3.nsg13_lv_nmos[vds]-@n.xdut.xbali.xm3.nsg13_lv_nmos[vdss]
let m_gain_p   = @n.xdut.xgaini.xm1.nsg13_lv_nmos[vds]-@n.xdut.xgaini.xm1.nsg13_lv_nmos[vdss]
let m_gain_t   = @n.xdut.xgaini.xm3.nsg13_lv_nmos[vds]-@n.xdut.xgaini.xm3.nsg13_lv_nmos[vdss]
let m_vm_pair  = @n.xdut.xcore.xi0.xm1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xi0.xm1.nsg13_lv_nmos[vdss]
let m_vm_sw    = @n.xdut.xcore.xi0.xs1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xi0.xs1.nsg13_lv_nmos[vdss]
let m_vm_dump  = @n.xdut.xcore.xq0.xs5.nsg13_lv_nmos[vds]-@n.xdut.xcore.xq0.xs5.nsg13_lv_nmos[vdss]
let m_vm_tail  = @n.xdut.xcore.xdac.xmi0.nsg13_lv_nmos[vds]-@n.xdut.xcore.xdac.xmi0.nsg13_lv_nmos[vdss]
let m_vga_pair = @n.xdut.xcore.xv0.xm1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xv0.xm1.nsg13_lv_nmos[vdss]
let m_vga_tail = @n.xdut.xcore.xv0.xm3.nsg13_lv_nmos[vds]-@n.xdut.xcore.xv0.xm3.nsg13_lv_nmos[vdss]
let m_vga_sw   = @n.xdut.xcore.xv0.xs1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xv0.xs1.nsg13_lv_nmos[vdss]
let m_out_sf   = @n.xdut.xout.xm1.nsg13_lv_nmos[vds]-@n.xdut.xout.xm1.nsg13_lv_nmos[vdss]
let m_out_sink = @n.xdut.xout.xm3.nsg13_lv_nmos[vds]-@n.xdut.xout.xm3.nsg13_lv_nmos[vdss]
compose margins values m_bal_cs m_bal_sf m_bal_sink m_gain_p m_gain_t m_vm_pair m_vm_sw m_vm_dump m_vm_tail m_vga_pair m_vga_tail m_vga_sw m_out_sf m_out_sink
let least_vds_margin_mv = 1000*vecmin(margins)
echo "least_vds_margin_mv = $&least_vds_margin_mv"
print margins

* 16 phase states, then again with no supply resistance
foreach rs 0.5 1e-6
  alterparam rsupply=$rs
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam ph=$k
    reset
    ac lin 1 2.2g 2.2g
    let s21_re = real(2*v(rf_out))
    let s21_im = imag(2*v(rf_out))
    echo "s21 $rs $k $&s21_re $&s21_im"
  end
end
.endc
.end
