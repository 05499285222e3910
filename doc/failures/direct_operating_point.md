# Direct operating point of the whole chain

The AC benches reach their operating point only through gmin stepping. Run without noopiter and with
gmin and source stepping turned off, the phase deck's direct Newton iteration ends with NaN node
voltages at tt, and ngspice falls back to its transient operating point, which also fails. Source
stepping alone fails at tt too.

The decoder carried by the AC benches is the first cause. The held decoder alone fails the same way, and
so does a chain of five kit inverters (sg13g2_inv_1) with its input tied low, while chains of up to four
converge. The kit's PSP model, compiled for OSDI, has no voltage limiting, so Newton steps from the zero
start are not held back. Once the decoder is replaced by ideal sources on the control lines, the analog
chain converges by direct iteration at tt and ss_cold, with v(i) - v(vb) of -0.0002 mV and -0.0001 mV.
At ff_cold and ss_hot it diverges as soon as the output buffer is added (at ff_cold already with the VGA
tank), and every bias node moves between the last two iterations, with vdd up to 6 V and the VM gates
near 12 V. No single node stands off with the rest settled, as a floating or high-impedance node would,
and every node of the chain has a DC path.

No circuit change was made. The AC decks keep noopiter with a comment giving this cause, and the DR-1
offsets are read from the gmin-stepped operating point, which ends at the normal gmin of 1e-12 S. The
check without gmin stepping stays in the pending list.
