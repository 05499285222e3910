* ----------------------------------------------------------------------------
* top_bench.spice   gvs_top with its supply, ports and input buffers
* ----------------------------------------------------------------------------

* The including deck sets .param ripple (peak volts at 20 MHz), rf_emf (peak
* source EMF) and rf_hz (source frequency, 2.2 GHz unless a bench moves it),
* and drives the nodes *_drive with PWL or B sources.

* supply and reference
Vsupply   supply_dc  0          {vdd}
Vripple   vsupply    supply_dc  sin(0 {ripple} 20meg)
Rsupply   vsupply    vdd        0.5
Iref      vdd        ibias      100u
Rref      vdd        ibias      1meg

* RF ports
Vsource   source     0          sin(0 {rf_emf} {rf_hz})
Rsource   source     rf_in      50
Rload     rf_out     0          50

* input buffers
* They run from their own bench supply, so the Vsupply current is the IP's alone.
Vdigital  vdigital   0          {vdd}
Xbuf_ph3    ph3    ph3_drive    vdigital  0  sg13g2_buf_2
Xbuf_ph2    ph2    ph2_drive    vdigital  0  sg13g2_buf_2
Xbuf_ph1    ph1    ph1_drive    vdigital  0  sg13g2_buf_2
Xbuf_ph0    ph0    ph0_drive    vdigital  0  sg13g2_buf_2
Xbuf_g2     g2     g2_drive     vdigital  0  sg13g2_buf_2
Xbuf_g1     g1     g1_drive     vdigital  0  sg13g2_buf_2
Xbuf_g0     g0     g0_drive     vdigital  0  sg13g2_buf_2
Xbuf_load   load   load_drive   vdigital  0  sg13g2_buf_2
Xbuf_rst_n  rst_n  rst_n_drive  vdigital  0  sg13g2_buf_2

* device under test
XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd 0 0 vdd gvs_top
