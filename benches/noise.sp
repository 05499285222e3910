* noise: noise figure at 2.2 GHz and maximum gain, 16 phase states
* ----------------------------------------------------------------------------
* noise.sp   noise figure and block shares from .noise
* ----------------------------------------------------------------------------

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice
.include build/spice/gvs_top_nodesets.spice

* supply, reference and ports
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50

* The load is noiseless, because the noise figure counts what the IP adds.
Rload   rf_out 0 50 noisy=0

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd 0 0 vdd gvs_top

* lone rppd into a noiseless load
Vcheck  check_in 0 dc 0 ac 1
XRcheck check_in check 0 rppd w=10u l=3.585u b=0
Rcheck  check 0 100 noisy=0

.control
set noaskquit
set num_threads=1

* operating point at the starting codes
op

* nodesets from this operating point, for a warm start of every later one
* gvs/warm.py writes their alterparam lines from the printout in a fifth of
* the time of a loop over the nets here. The script written first stops the
* run if warm.py does not replace it.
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

* rppd check
ac lin 1 2.2g 2.2g
let check_gain = real(v(check))
echo "rppd_gain $&check_gain"
noise v(check) vcheck lin 1 2.2g 2.2g
echo "rppd_noise $&onoise_spectrum"

* 16 phase states, device noise of state 0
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
  noise v(rf_out) vsource lin 1 2.2g 2.2g 1
  if $k eq 0
    print all > noise_devices.txt
  end
  echo "noise_state $k $&onoise_spectrum $&onoise_rsource"
  destroy all
end

* run time
* gvs/cpu.py is looked up above the run folder, because the model bench runs
* a copy of the phase deck in which signoff has not replaced the root.
shell python3 -c "import pathlib, runpy; root = next(p for p in pathlib.Path.cwd().parents if (p / 'gvs/cpu.py').is_file()); runpy.run_path(str(root / 'gvs/cpu.py'), run_name='__main__')"
load cpu_time.raw
echo "cpu_s = $&cpu_s"
.endc
.end
