# Front end sizing failures

These failures were met while sizing the hybrid, baluns, couplers and gain stages with a front end block
bench at the four corners.

- With a diode-connected NMOS as the level shift of the gain-stage bias, the bias reached 0.995 V at
  ss_cold and the PMOS feeding it went into triode, so its replica carried 29 uA instead of 50 uA. The
  shift is now an rppd (5.2 kohm), which rises less at the slow corner, and the gain pair was widened
  from 64 um to 96 um to lower its Vgs.
- With a 30 um follower in the balun, vb had to sit at 0.835 V, which left the follower sink 57 mV of
  margin at ss_cold. A 100 um follower lowered vb to 0.78 V and raised the margin to about 100 mV.
- The first coupler (500 fF) lost 2.8 dB, because the gain-stage input is about 187 fF once the Miller
  capacitance is counted, against about 30 fF of gate capacitance at the operating point. The coupler
  capacitors were sized from the measured loss (912 fF, -1.6 dB).
- The balun CS stage first ran at 1.77 mA instead of 1.4 mA, because its replica sits at a lower Vds. The
  replica was resized for the simulated current ratio.
- A 3.75 pF input DC block gave S11 of -9.3 dB at ff_cold. The 10 pF block gives -13.4 dB there.
