# Sideband windows apart at a 60 ps step

The CI run that followed the 60 ps sideband step (tanh edges, trapezoidal integration) failed the row
on the two windows: at ss_cold the worst state, state 3, read -37.97 dBc in its first window and
-39.87 dBc in its second (1.90 dB against 0.5 dB), and one more corner was outside. The other 15 states
at ss_cold read -41.10 to -39.10 dBc.

Cause: the step, not the circuit. The same state over 220 ns read -40.88 and -40.89 dBc at 40 ps and
-40.74 and -40.74 dBc at 50 ps, so both windows agree once the step is short enough. Trapezoidal
integration does not damp a mode near half the step rate, and at 60 ps such a mode of state 3 decayed
too slowly for the first window. The comparison of state 6 and state 0 that chose 60 ps had not met it.

Fix: the sideband's transient sets xmu=0.45, which mixes a little backward-Euler damping into the
trapezoidal rule. One-off 220 ns runs at 60 ps (gvs_core extracted, window at 20 ns) read:

| State, corner  | 5 ps, trap   | 60 ps, trap    | 60 ps, xmu=0.45 | 70 ps, xmu=0.45 |
|----------------|--------------|----------------|-----------------|-----------------|
| 3, ss_cold     | -41.02, -41.02 | -37.97, -39.87 | -40.28, -40.28  |                 |
| 6, ss_cold     | -40.28, -40.39 | -39.74         | -39.29, -39.41  | -39.99, -40.10  |
| 0, ss_cold     | -40.99       | -40.43         | -40.47, -40.32  |                 |
| 6, ff_cold     | -42.67       | -42.12         | -41.95, -42.09  |                 |
| 7, ss_cold     | -40.01, -40.11 |              | -39.05, -39.17  | -38.85, -39.28  |

(first and second window in dBc; one figure where only one window was run). With xmu=0.45 the
figure lies 0.5 to 1.0 dB above the 5 ps run (0.74 dB for state 3 and 0.96 dB for state 7), on the safe side, and the windows agree within 0.16 dB.
At 70 ps the windows of state 7 differed by 0.43 dB, too near the 0.5 dB limit, so 60 ps is kept.
The whole bench at ss_cold then read -39.05 dBc (state 7) with the windows 0.117 dB apart, in 1122 s
of CPU against 1156 s before (one-off run).

The window now opens at 13.5 ns, 12 ns after the first load: the longest settling in the settle bench
is 10.45 ns (ss_hot, CI run of commit 19e76d8), and in the 220 ns runs of the table windows opened at 10, 12, 14, 16 and 20 ns
read within 0.25 dB of each other (the 5 ps runs of states 3 and 7 within 0.05 dB).

A 70 ps step with xmu=0.4 was tried as well (220 ns runs, window at 13.5 ns): state 7 at ss_cold read
-39.18 and -39.29 dBc, state 3 at ss_cold -39.87 and -39.60 dBc (0.28 dB apart) and state 6 at ff_cold
-41.99 and -42.06 dBc. It would save about 14 % of the bench's CPU time but leaves less of the 0.5 dB
row, so it is not taken.
