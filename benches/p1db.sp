* p1db: input 1-dB compression at maximum gain, circuit of the phase states
* ----------------------------------------------------------------------------
* p1db.sp   compression bench circuit, codes set by alter
* ----------------------------------------------------------------------------

.include spice/gvs_top.spice
.include build/spice/gvs_decoder_held.spice
.include benches/lib/code_pins.spice

* Trapezoidal integration, because gear's numerical damping at 20 ps steps
* reads the small-signal gain 0.6 dB low and moves P1dB by about 2 dB.
* trtol=70 lets every step be 20 ps, where the header's reltol of 1e-4 alone cuts
* steps unevenly and read P1dB 0.4 to 0.5 dB above a 5 ps run at ss_cold. The
* runs then match those at reltol=1e-3 and lie 0.1 dB above the 5 ps run, but
* the operating point keeps reltol=1e-4, because with KLU at 1e-3 it fails for
* state 11 at ss_hot. KLU gives the same result as the default solver in less
* than half the time.
.options method=trap klu trtol=70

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
