* ----------------------------------------------------------------------------
* code_pins.spice   code pins of gvs_top held by tied kit inverters
* ----------------------------------------------------------------------------

* Each code bit is a 0 or 1 V source (vbit_ph3 to vbit_g0) that sets its
* inverter's input to vss or vdd, so a deck steps the codes with alter and
* keeps its parse and its mismatch draw. The parameters ph and g give the
* codes at the start. The including deck also includes the decoder with its
* flops held as buffers, so the levels pass through gvs_top's own wiring and
* the decode logic.

.param ph=0 g=7
.func code_bit(code, position) {floor(code/pow(2, position)) - 2*floor(code/pow(2, position + 1))}

* Operating point of every deck that includes this file. Each goes straight to
* gmin stepping, because the direct Newton iteration diverges from its zero start
* at every corner: on the decoder's gate chains (five kit inverters in a row
* already do, and the kit's PSP model has no voltage limiting) and, at ff_cold
* and ss_hot, on the analog chain alone. rshunt puts 1 nS from every node to
* ground, gminfactor=3 takes smaller gmin steps and pivrel=1e-2 picks larger
* pivots: with less, gmin and source stepping failed on some code pairs at
* ss_cold and ff_cold (doc/failures, note on the operating point of the gain bench). The shunts on the
* devices' internal nodes pull the VGA and gain-stage gates about 3 mV down
* through their bias resistors; rshunt enters the matrix as a conductance and
* adds no noise source.
.options noopiter rshunt=1e9 gminfactor=3 pivrel=1e-2

* Every analysis command of ngspice 45 sets the circuit up afresh and starts
* Newton from zero, so a solution never carries over to the next code; only
* nodesets do, and they are read when the circuit is loaded. The AC decks
* therefore solve one operating point as above, copy it into the nodesets of
* build/spice/gvs_top_nodesets.spice (every net below XDUT, with the drawn
* core as extracted, and the deck's nets around it), reload the circuit and
* solve later codes by direct iteration from those nodesets, with node
* damping. A reload costs more than the 40 to 390 iterations in which a code
* turns the decoder from the nodesets' code to its own, so the phase, supply
* and noise decks reload once and the gain and sparam decks at a few gain
* codes (datasheet, section 10). Up to 400 iterations are allowed, hence
* itl1=400. A code that does not converge within them falls back to the gmin
* stepping above, and one that fails that too still fails the run.

* phase code
Vbit_ph3   bit_ph3   0 {code_bit(ph, 3)}
Btie_ph3   tie_ph3   0 v = {vdd}*(1 - v(bit_ph3))
Xtie_ph3   ph3   tie_ph3   vdd 0 sg13g2_inv_1
Vbit_ph2   bit_ph2   0 {code_bit(ph, 2)}
Btie_ph2   tie_ph2   0 v = {vdd}*(1 - v(bit_ph2))
Xtie_ph2   ph2   tie_ph2   vdd 0 sg13g2_inv_1
Vbit_ph1   bit_ph1   0 {code_bit(ph, 1)}
Btie_ph1   tie_ph1   0 v = {vdd}*(1 - v(bit_ph1))
Xtie_ph1   ph1   tie_ph1   vdd 0 sg13g2_inv_1
Vbit_ph0   bit_ph0   0 {code_bit(ph, 0)}
Btie_ph0   tie_ph0   0 v = {vdd}*(1 - v(bit_ph0))
Xtie_ph0   ph0   tie_ph0   vdd 0 sg13g2_inv_1

* gain code
Vbit_g2    bit_g2    0 {code_bit(g, 2)}
Btie_g2    tie_g2    0 v = {vdd}*(1 - v(bit_g2))
Xtie_g2    g2    tie_g2    vdd 0 sg13g2_inv_1
Vbit_g1    bit_g1    0 {code_bit(g, 1)}
Btie_g1    tie_g1    0 v = {vdd}*(1 - v(bit_g1))
Xtie_g1    g1    tie_g1    vdd 0 sg13g2_inv_1
Vbit_g0    bit_g0    0 {code_bit(g, 0)}
Btie_g0    tie_g0    0 v = {vdd}*(1 - v(bit_g0))
Xtie_g0    g0    tie_g0    vdd 0 sg13g2_inv_1

* strobe low, reset released
Vtie_load  tie_load  0 {vdd}
Xtie_load  load  tie_load  vdd 0 sg13g2_inv_1
Vtie_rst_n tie_rst_n 0 0
Xtie_rst_n rst_n tie_rst_n vdd 0 sg13g2_inv_1
