# Tank damping in the transient benches

The first compression runs read the small-signal gain of state 0 at tt as 11.30 dB, against 11.99 dB
from the AC analysis of the same netlist. Gear integration at the 20 ps maximum step damps the Q-of-10
tanks, and the loss moved the compression point by about 2 dB. Gear with a 5 ps step gave 11.95 dB, and
trapezoidal integration at 20 ps gave 11.85 dB.

The transient decks (walk, sideband and p1db) now set trapezoidal integration in their own options, and
keep the 20 ps step. P1dB read with trapezoidal integration at 20 ps lies 0.12 dB below a 5 ps reference,
which errs on the safe side.

Later runs of the p1db bench on the circuit of commit 5178201 at ss_cold (gvs_core extracted) read P1dB
0.44 to 0.47 dB above a 5 ps run, because the kit header's reltol of 1e-4 cuts the 20 ps steps unevenly.
The note on the cost and step control of the p1db bench gives the fix.
