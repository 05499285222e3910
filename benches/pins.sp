* pins: 16 phase states at 2.2 GHz and maximum gain with inductance in every supply and ground pin
* ----------------------------------------------------------------------------
* pins.sp   RMS phase error with 0.1, 0.3 and 1 nH in the supply pins
* ----------------------------------------------------------------------------

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice
.include build/spice/gvs_top_nodesets.spice
.param lpin=0.1n

* supply, reference and ports
* The code pins' tie inverters run from the board side, vdd and 0, and so do
* the source and load. Each pin of gvs_top reaches the board through its own
* inductor and 0.1 ohm.
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd_pin ibias 100u
Rref    vdd_pin ibias 1meg
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload   rf_out 0 50

* pins
Lvdd      vdd          vdd_lead      {lpin}
Rvdd      vdd_lead     vdd_pin       0.1
Lvdd_out  vdd          vdd_out_lead  {lpin}
Rvdd_out  vdd_out_lead vdd_out_pin   0.1
Lvss      0            vss_lead      {lpin}
Rvss      vss_lead     vss_pin       0.1
Lvss_out  0            vss_out_lead  {lpin}
Rvss_out  vss_out_lead vss_out_pin   0.1

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd_pin vss_pin vss_out_pin vdd_out_pin gvs_top

.control
set noaskquit
set num_threads=1
option keepopinfo

* 16 phase states, three pin inductances each
* The inductors carry no DC, so a state has one operating point for all three.
* Every ac run solves it again, so the first run of a state copies it into the
* nodesets, and the other two and the next state start from them.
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
  alter lvdd = 0.1e-9
  alter lvdd_out = 0.1e-9
  alter lvss = 0.1e-9
  alter lvss_out = 0.1e-9
  ac lin 1 2.2g 2.2g
  let s21_re = real(2*v(rf_out))
  let s21_im = imag(2*v(rf_out))
  echo "s21 0.1 $k $&s21_re $&s21_im"

  * nodesets from this state's operating point
  setplot previous
  let warm_index = 0
  foreach warm_node $warm_nodes
    let warm_index = warm_index + 1
    let warm_volts = v($warm_node)
    alterparam ws_$&warm_index = $&warm_volts
  end
  reset
  option noopiter=0
  option nodedamping itl1=400 keepopinfo
  destroy all

  let code_now = $k
  let bit_3 = floor(code_now/8)
  let bit_2 = floor(code_now/4) - 2*floor(code_now/8)
  let bit_1 = floor(code_now/2) - 2*floor(code_now/4)
  let bit_0 = code_now - 2*floor(code_now/2)
  alter vbit_ph3 dc = bit_3
  alter vbit_ph2 dc = bit_2
  alter vbit_ph1 dc = bit_1
  alter vbit_ph0 dc = bit_0
  foreach henry 0.3e-9 1e-9
    alter lvdd = $henry
    alter lvdd_out = $henry
    alter lvss = $henry
    alter lvss_out = $henry
    ac lin 1 2.2g 2.2g
    let lpin_nh = 1e9*$henry
    let s21_re = real(2*v(rf_out))
    let s21_im = imag(2*v(rf_out))
    echo "s21 $&lpin_nh $k $&s21_re $&s21_im"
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
