# Load of the drawn core on the VM tank

The first layout of gvs_core ran t1p and t1n on two tracks each, one beside the plus switches and one
beside the minus switches, at the 0.7 um pitch of the control lines. Extracted, each output carried
about 435 fF of wiring against the 40 fF that gvs_top estimates, and the phase bench at tt gave a mean
S21 of 0.7 dB against 10.3 dB on the schematic (the RMS phase error was 1.4 deg).

The minus switches were turned over so that they face the plus switches across one pair of output
tracks, and shifted by one device width so that the straps of the two rows never share an x position.
RF tracks now keep 1.1 um from their neighbours, and the drain and source vias cover 40 % of each
finger. The load fell to about 305 fF on each output, of which about 175 fF couples to the drains of
the unit pairs inside the switches and 97 fF goes to vss. The mean S21 at tt rose to 4.4 dB and the RMS
phase error is 0.38 deg.

A schematic run at tt with Cw_t1p and Cw_t1n raised to 305 fF gave |S21| of 8.0 dB in state 0, and the
extracted core gives 4.7 dB there, so the coupling to the pair drains detunes the tank about as much
again as the capacitance to vss. The tank capacitor of the VM tank has not been resized for this load,
which remains open.
