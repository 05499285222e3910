* phase: 16 phase states at maximum gain, 2.0 to 2.3 GHz, with operating-point checks
* ----------------------------------------------------------------------------
* phase.sp   RMS phase and gain error over the 16 phase states
* ----------------------------------------------------------------------------

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice
.include build/spice/gvs_top_nodesets.spice
.param rsupply=0.5

* KLU takes about a third less time for each operating point than the default
* solver (datasheet, section 10). The noise deck keeps the default solver.
.options klu keepopinfo

* supply, reference and ports
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd {rsupply}
Iref    vdd ibias 100u
Rref    vdd ibias 1meg
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload   rf_out 0 50

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd 0 0 vdd gvs_top

.control
set noaskquit
set num_threads=1

* 16 phase states
* State 0 is solved by gmin stepping from zero, and its operating point, which
* keepopinfo keeps, gives the bias figures and the nodesets of the other 15.
* gvs/warm.py writes the nodesets' alterparam lines from the printout in a
* fifth of the time of a loop over the nets here. The script written first
* stops the run if warm.py does not replace it.
foreach rs 0.5
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let code_now = $k
    let bit_3 = floor(code_now/8)
    let bit_2 = floor(code_now/4) - 2*floor(code_now/8)
    let bit_1 = floor(code_now/2) - 2*floor(code_now/4)
    let bit_0 = code_now - 2*floor(code_now/2)
    alter vbit_ph3 dc = bit_3
    alter vbit_ph2 dc = bit_2
    alter vbit_ph1 dc = bit_1
    alter vbit_ph0 dc = bit_0
    ac lin 4 2.0g 2.3g
    let s21 = 2*v(rf_out)
    let s21_re = real(s21[2])
    let s21_im = imag(s21[2])
    echo "s21 $rs $k $&s21_re $&s21_im"
    foreach point 0 1 2 3
      let band_mhz = frequency[$point]/1e6
      let band_re = real(s21[$point])
      let band_im = imag(s21[$point])
      echo "s21_band $rs $k $&band_mhz $&band_re $&band_im"
    end

    * bias figures and nodesets from the operating point of state 0
    if $k eq 0
      setplot previous
      let vi_vb_mv   = 1000*(v(xdut.xrf.i)-v(xdut.xrf.vb))
      let vq_vb_mv   = 1000*(v(xdut.xrf.q)-v(xdut.xrf.vb))
      let gate_offset_gain_i_mv = 1000*(v(xdut.xrf.gip)-v(xdut.xrf.gin))
      let gate_offset_gain_q_mv = 1000*(v(xdut.xrf.gqp)-v(xdut.xrf.gqn))
      let gate_offset_vm_i_mv   = 1000*(v(xdut.xrf.vip)-v(xdut.xrf.vin))
      let gate_offset_vm_q_mv   = 1000*(v(xdut.xrf.vqp)-v(xdut.xrf.vqn))
      echo "vi_vb_mv = $&vi_vb_mv"
      echo "vq_vb_mv = $&vq_vb_mv"
      echo "gate_offset_gain_i_mv = $&gate_offset_gain_i_mv"
      echo "gate_offset_gain_q_mv = $&gate_offset_gain_q_mv"
      echo "gate_offset_vm_i_mv = $&gate_offset_vm_i_mv"
      echo "gate_offset_vm_q_mv = $&gate_offset_vm_q_mv"
      echo "*ng_script" > warm_nodesets.script
      echo "echo nodesets were not copied" >> warm_nodesets.script
      echo "quit 1" >> warm_nodesets.script
      print all > warm_op.txt
      echo $warm_nodes > warm_nets.txt
      shell python3 -c "import pathlib, runpy; root = next(p for p in pathlib.Path.cwd().parents if (p / 'gvs/warm.py').is_file()); runpy.run_path(str(root / 'gvs/warm.py'), run_name='__main__')"
      source warm_nodesets.script
      reset
      option noopiter=0
      option nodedamping itl1=400
    end
    destroy all
  end
end

* run time
* gvs/cpu.py is looked up above the run folder, because the model bench runs
* a copy of the phase deck in which signoff has not replaced the root.
shell python3 -c "import pathlib, runpy; root = next(p for p in pathlib.Path.cwd().parents if (p / 'gvs/cpu.py').is_file()); runpy.run_path(str(root / 'gvs/cpu.py'), run_name='__main__')"
load cpu_time.raw
echo "cpu_s = $&cpu_s"
.endc
.end
