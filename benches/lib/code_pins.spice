* ----------------------------------------------------------------------------
* code_pins.spice   code pins of gvs_top held by tied kit inverters
* ----------------------------------------------------------------------------

* The codes ph (0 to 15) and g (0 to 7) are parameters, so alterparam and reset
* step them. Each inverter input is tied to vdd or vss through a DC source. The
* including deck also includes the decoder with its flops held as buffers, so
* the levels pass through gvs_top's own wiring and the decode logic.

.param ph=0 g=7
.func code_bit(code, position) {floor(code/pow(2, position)) - 2*floor(code/pow(2, position + 1))}

* phase code
Vtie_ph3   tie_ph3   0 {vdd*(1-code_bit(ph, 3))}
Xtie_ph3   ph3   tie_ph3   vdd 0 sg13g2_inv_1
Vtie_ph2   tie_ph2   0 {vdd*(1-code_bit(ph, 2))}
Xtie_ph2   ph2   tie_ph2   vdd 0 sg13g2_inv_1
Vtie_ph1   tie_ph1   0 {vdd*(1-code_bit(ph, 1))}
Xtie_ph1   ph1   tie_ph1   vdd 0 sg13g2_inv_1
Vtie_ph0   tie_ph0   0 {vdd*(1-code_bit(ph, 0))}
Xtie_ph0   ph0   tie_ph0   vdd 0 sg13g2_inv_1

* gain code
Vtie_g2    tie_g2    0 {vdd*(1-code_bit(g, 2))}
Xtie_g2    g2    tie_g2    vdd 0 sg13g2_inv_1
Vtie_g1    tie_g1    0 {vdd*(1-code_bit(g, 1))}
Xtie_g1    g1    tie_g1    vdd 0 sg13g2_inv_1
Vtie_g0    tie_g0    0 {vdd*(1-code_bit(g, 0))}
Xtie_g0    g0    tie_g0    vdd 0 sg13g2_inv_1

* strobe low, reset released
Vtie_load  tie_load  0 {vdd}
Xtie_load  load  tie_load  vdd 0 sg13g2_inv_1
Vtie_rst_n tie_rst_n 0 0
Xtie_rst_n rst_n tie_rst_n vdd 0 sg13g2_inv_1
