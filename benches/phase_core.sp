* phase_core: 16 phase states at 2.2 GHz and maximum gain, gvs_core extracted
* ----------------------------------------------------------------------------
* phase_core.sp   RMS phase error with the drawn core
* ----------------------------------------------------------------------------

* The same circuit and states as the phase bench, without its Vds margin
* probes. Those name devices inside gvs_core, which the extracted netlist
* renumbers, and ngspice voids the run on the first missing device.

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice
.param g=7 rsupply=0.5

* Gmin stepping straight away, as in the phase bench
.options noopiter

* supply, reference and ports
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd {rsupply}
Iref    vdd ibias 100u
Rref    vdd ibias 1meg
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload   rf_out 0 50

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd 0 gvs_top

.control
set noaskquit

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
