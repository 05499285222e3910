* vmcomp: vector modulator compression at 100 mV peak differential, state 0
* ----------------------------------------------------------------------------
* vmcomp.sp   VM compression from an ideal differential drive
* ----------------------------------------------------------------------------

.include benches/lib/code_lines.spice
.param ph=0 g=7
.param level=0.01 gate_bias=0.6

* Gear integration damps the Q-of-10 tanks at this step, so the deck uses trap.
.options method=trap

* supply and reference
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg

* bias and decoupling
XBIAS  ibias nbias vb vbg vbv vdd 0 gvs_bias
XDECAP vdd 0 gvs_decap

* A gain stage with idle inputs sets the VM gate bias. The control section
* copies its output level into the drive, so the VM sees the chain's own bias.
XREPLICA vbg vbg replica_p replica_n nbias vdd 0 gvs_gain

* ideal drive, I in phase and Q lagging by 90 deg, level in volts peak differential
Vip vip 0 dc {gate_bias} sin({gate_bias} {level/2} 2.2g 0 0 0)
Vin vin 0 dc {gate_bias} sin({gate_bias} {level/2} 2.2g 0 0 180)
Vqp vqp 0 dc {gate_bias} sin({gate_bias} {level/2} 2.2g 0 0 -90)
Vqn vqn 0 dc {gate_bias} sin({gate_bias} {level/2} 2.2g 0 0 90)

* core, tanks and output buffer as in the top level
XCORE  vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd 0 gvs_core
XTANKV vdd 0 t1p t1n gvs_tank l=5n cw=3e-6 rl=4.75e-6
XACCV  t1p t1n vgp vgn vbv 0 gvs_acc cw=32e-6
XTANKG vdd 0 t2p t2n gvs_tank l=3n cw=21.6e-6 rl=2.8e-6
XDUM0  t2p g_on_0 t2n vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XDUM1  t2p g_on_1 t2n vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XDUM2  t2p g_on_2 t2n vdd sg13_lv_pmos w=1.0u l=2u ng=2 m=1
XDUM3  t2p g_on_3 t2n vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
XDUM4  t2p g_on_4 t2n vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
XDUM5  t2p g_on_5 t2n vdd sg13_lv_pmos w=2.5u l=2u ng=5 m=1
XDUM6  t2p g_on_6 t2n vdd sg13_lv_pmos w=3.0u l=2u ng=6 m=1
XOUT   t2p t2n nbias rf_out vdd 0 gvs_outbuf
Rload  rf_out 0 50

* estimated wire load, as in the top level; the drawn core carries its own wiring
Cw_out  rf_out 0 50f

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save vip vin t1p t1n replica_p replica_n

* gate bias from the replica
op
let bias = v(replica_p)
let offset_mv = 1000*(v(replica_p)-v(replica_n))
echo "vm_gate_bias = $&bias"
echo "replica_offset_mv = $&offset_mv"
alterparam gate_bias=$&bias

* The tank settles within about 3.5 ns, and the post reads the last 10 carrier cycles.
foreach level 0.01 0.1
  alterparam level=$level
  reset
  tran 5p 8n 0 10p
  let drive = v(vip)-v(vin)
  let output = v(t1p)-v(t1n)
  wrdata vmcomp_{$level}.txt drive output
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
