* p1db: input 1-dB compression at maximum gain, circuit of one phase state
* ----------------------------------------------------------------------------
* p1db.sp   compression bench circuit, one phase state a run
* ----------------------------------------------------------------------------

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice

* Trapezoidal integration, because gear's numerical damping at 20 ps steps
* reads the small-signal gain 0.6 dB low and moves P1dB by about 2 dB.
.options method=trap

* supply and reference
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg

* ports, the stepped source EMF is added to each run
Rsource source rf_in 50
Rload   rf_out 0 50

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd 0 0 vdd gvs_top

.save v(rf_out) v(source)
