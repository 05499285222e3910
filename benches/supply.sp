* supply: 16 phase states at 2.2 GHz, with 0.5 ohm and with no supply resistance
* ----------------------------------------------------------------------------
* supply.sp   phase shift of each state from the supply resistance (DR-4)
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

* 16 phase states, then again with no supply resistance
* State 0 at 0.5 ohm is solved by gmin stepping from zero, and its operating
* point, which keepopinfo keeps, gives the nodesets of the other 31 runs.
* gvs/warm.py writes the nodesets' alterparam lines from the printout in a
* fifth of the time of a loop over the nets here. The script written first
* stops the run if warm.py does not replace it.
foreach rs 0.5 1e-6
  alter rsupply = $rs
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let code_now = $k
    let fresh = (code_now = 0) * ($rs = 0.5)
    let bit_3 = floor(code_now/8)
    let bit_2 = floor(code_now/4) - 2*floor(code_now/8)
    let bit_1 = floor(code_now/2) - 2*floor(code_now/4)
    let bit_0 = code_now - 2*floor(code_now/2)
    alter vbit_ph3 dc = bit_3
    alter vbit_ph2 dc = bit_2
    alter vbit_ph1 dc = bit_1
    alter vbit_ph0 dc = bit_0
    ac lin 1 2.2g 2.2g
    let s21_re = real(2*v(rf_out))
    let s21_im = imag(2*v(rf_out))
    echo "s21 $rs $k $&s21_re $&s21_im"

    * nodesets from the operating point of the first run
    if fresh
      setplot previous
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
