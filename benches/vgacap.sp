* vgacap: VGA input capacitance at gain codes 0 and 7
* ----------------------------------------------------------------------------
* vgacap.sp   VGA input capacitance across the gain codes
* ----------------------------------------------------------------------------

.include benches/lib/code_lines.spice
.param vga_bias=0.8

* supply and reference
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg

* The drive carries the VGA gate bias, which the control section sets to vbv,
* so the admittance is read at the gates with no coupler in the way.
Vdrivep drivep 0 dc {vga_bias} ac 0.5
Vdriven driven 0 dc {vga_bias} ac 0.5 180
Rdrivep drivep vgp 25
Rdriven driven vgn 25

* bias and decoupling
XBIAS  ibias nbias vb vbg vbv vdd 0 gvs_bias
XDECAP vdd 0 gvs_decap

* vector modulator fed by idle gain stages
XGAINI vbg vbg vip vin nbias vdd 0 gvs_gain
XGAINQ vbg vbg vqp vqn nbias vdd 0 gvs_gain

* core, tanks and output buffer as in the top level
XCORE  vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd 0 gvs_core
XTANKV vdd 0 t1p t1n gvs_tank l=5n cw=3e-6 rl=4.75e-6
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

* gain codes 0 and 7
foreach code 0 7
  alterparam g=$code
  reset
  op
  let bias = v(vbv)
  alter vdrivep dc = $&bias
  alter vdriven dc = $&bias
  echo "vga_bias $code $&bias"
  ac lin 1 2.2g 2.2g
  let admittance = (v(drivep)-v(vgp))/(25*v(vgp))
  let cin = 1e15*imag(admittance)/(2*pi*2.2e9)
  let gin = 1e6*real(admittance)
  let balance = abs(v(vgn)/v(vgp)+1)
  echo "vga_input $code $&cin $&gin $&balance"
  set cin_$code = "$&cin"
end

* difference against the VM tank capacitance, 1/(w^2 5 nH)
let delta = 100*abs($cin_7 - $cin_0)*1e-15*(2*pi*2.2e9)^2*5e-9
echo "vga_cin_code0_ff = $cin_0"
echo "vga_cin_code7_ff = $cin_7"
echo "vga_cin_delta_pct = $&delta"

* run time
* gvs/cpu.py is looked up above the run folder, because the model bench runs
* a copy of the phase deck in which signoff has not replaced the root.
shell python3 -c "import pathlib, runpy; root = next(p for p in pathlib.Path.cwd().parents if (p / 'gvs/cpu.py').is_file()); runpy.run_path(str(root / 'gvs/cpu.py'), run_name='__main__')"
load cpu_time.raw
echo "cpu_s = $&cpu_s"
.endc
.end
