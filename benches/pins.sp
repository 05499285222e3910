* pins: 16 phase states at 2.2 GHz and maximum gain with inductance in every supply and ground pin
* ----------------------------------------------------------------------------
* pins.sp   six-port S-matrix of gvs_top at every phase state
* ----------------------------------------------------------------------------

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice
.include build/spice/gvs_top_nodesets.spice

* supply, reference and RF ports
* The code pins' tie inverters run from the board side, vdd and 0.
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd_pin ibias 100u
Rref    vdd_pin ibias 1meg
Vport1  rf_in  0 dc 0 ac 1 portnum 1 z0 50
Vport2  rf_out 0 dc 0 ac 0 portnum 2 z0 50

* pin ports
* A port source of ngspice 45 is a Thevenin source with z0 in series, in the
* operating point as well as in sp. Each pin therefore reaches the board through
* a port in series, at 0 V with z0 = 0.1 ohm, which is the pin's 0.1 ohm at DC.
* gvs/post/pins.py terminates these ports in 0.1 ohm plus the pin inductance.
* The supply's 0.5 ohm stays in the deck, inside the six-port.
Vport3  vdd_pin     vdd dc 0 ac 0 portnum 3 z0 0.1
Vport4  vss_pin     0   dc 0 ac 0 portnum 4 z0 0.1
Vport5  vss_out_pin 0   dc 0 ac 0 portnum 5 z0 0.1
Vport6  vdd_out_pin vdd dc 0 ac 0 portnum 6 z0 0.1

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd_pin vss_pin vss_out_pin vdd_out_pin gvs_top

.control
set noaskquit
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* reference impedance of each port
let port_ohm = @vport1[z0]
echo "port_ohm 1 $&port_ohm"
let port_ohm = @vport2[z0]
echo "port_ohm 2 $&port_ohm"
let port_ohm = @vport3[z0]
echo "port_ohm 3 $&port_ohm"
let port_ohm = @vport4[z0]
echo "port_ohm 4 $&port_ohm"
let port_ohm = @vport5[z0]
echo "port_ohm 5 $&port_ohm"
let port_ohm = @vport6[z0]
echo "port_ohm 6 $&port_ohm"

* nodesets from the operating point of state 0, for a warm start of every state
op
let warm_index = 0
foreach warm_node $warm_nodes
  let warm_index = warm_index + 1
  let warm_volts = v($warm_node)
  alterparam ws_$&warm_index = $&warm_volts
end
reset
option noopiter=0
option nodedamping itl1=400

* 16 phase states, one S-matrix each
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
  sp lin 1 2.2g 2.2g
  wrdata pins_p{$k}.txt
+ S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6
+ S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6
+ S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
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
