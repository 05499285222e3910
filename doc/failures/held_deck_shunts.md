# Operating point of the held-code decks

The settle bench compares its transient with an AC run of the same circuit with the codes held, as the
AC benches hold them (benches/lib/code_pins.spice). The first comparison at ss_cold put the bias nodes
of the held deck well away from the transient's own operating point, which starts from the same codes
at reset: vbv 2.86 mV lower, vbg 2.70 mV, vb 1.35 mV and nbias 0.67 mV, and S21 of (0, 7) and of (5, 0)
0.22 dB lower and 0.37 deg earlier.

The cause is the rshunt=1e9 option of code_pins.spice, which puts 1 nS from every node to ground,
device nodes included, so that gmin stepping converges. Without it the held deck's nbias, vb, vbg and
vbv agree with the transient's operating point to 1 uV. The shift is almost the same in every state, so
the RMS errors of the AC benches barely see it, but their absolute gain carries it (not changed here).

The settle bench's held deck sets rshunt=1e30 after including code_pins.spice, which leaves the shunts
without effect. Its operating points then converged by gmin stepping at tt, ss_cold, ss_hot and
ff_cold for the codes (0, 0), (0, 7), (8, 7) and (5, 0) (one-off operating-point decks of the whole
circuit, gvs_core extracted).

The margins bench holds its codes the same way. At ss_hot its least margin (the VGA pair) read
53.62 mV with the shunts and 50.66 mV without them, with the bias cell as it was before DR-19, and
51.38 mV and 50.50 mV with the bias cell of DR-19 (margins runs of the whole circuit, gvs_core from its
schematic). The shunts pulled nbias 0.67 mV below the reference diode through its 20 kohm, and the
replicas' mirror, which took its gate from nbias until DR-19, passed that on.
