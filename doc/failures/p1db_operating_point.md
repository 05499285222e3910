# p1db operating point lost at one state

In the same CI run the p1db bench gave no value at two corners: at tt the run of states 2, 6, 10 and
14 stopped with "Transient op" and "Timestep too small; initial timepoint", because the operating point
of state 2 did not converge. Dynamic gmin stepping, true gmin stepping and source stepping each failed,
with a singular matrix at the noise node of a decoder PMOS. The row is a stretch row, but a bench that
gives no value fails, whatever its row.

Cause: the gmin stepping's path. Run alone with the same netlist, state 2 at tt converged with a gmin
ratio (gminfactor) of 2 or 10, with reltol=1e-3, with the default sparse solver or with pivrel=1e-3,
and failed at the ratio of 3 that code_pins.spice sets, with gminsteps=100, srcsteps=100 or
gminsteps=1. At a ratio of 2 the operating points of all 64 states and corners converged except
state 15 at ss_cold. Each of these only changes how the solver reaches the operating point; the
circuit and its solution are the same.

Fix: each state runs in an ngspice run of its own at a gmin ratio of 3, and a state whose operating
point fails is run again at 2 and then at 5; only a state that fails at all three fails the bench.
The bench prints the ratio that each state used. At tt state 2 took the ratio of 2, and the bench read
-21.23 dBm in 399 s of CPU (one-off run); four states to a run took 426 s for the same figures, so the
separate runs cost nothing.

In the CI run of commit 19e76d8 state 2 at tt and state 6 at ss_cold failed at the ratio of 3 and
converged at 2, and the bench read -21.23, -23.31, -20.97 and -23.10 dBm at tt, ss_cold, ss_hot and
ff_cold.
