# Cost and step control of the p1db bench

The p1db bench took 60 to 90 core-minutes of the CI run of commit f36b0bd. A run of the bench of commit
5178201, with CPU times added, at ss_cold (signoff sim, gvs_core extracted, 2026-12-24) took 1388 s of CPU
time for its 16 states, 61 to 172 s a state, and read ip1db_dbm = -23.33 dBm. Each state ran in an
ngspice of its own and parsed its deck twice (alterparam and reset). Reruns of states 0 and 3 by hand
spent 10 and 62 s in the default solver's matrix factorisation, which varies with the pivot order of
each state, and KLU gave the same gains in 49 and 44 s in all.

The same runs also read P1dB too high. The kit header sets reltol=1e-4, at which the truncation error
control cuts about a fifth of the 20 ps steps, and P1dB read 0.47 dB (state 0) and 0.44 dB (state 12)
above a run of the same deck at a 5 ps maximum step. The earlier note on tank damping found the 20 ps
figure 0.12 dB below its reference. That comparison was not repeated on this circuit. With every step
held at 20 ps, the two states read 0.11 and 0.09 dB above the 5 ps run.

Three problems were met while the bench was shortened.

- A first ladder of three levels with 8 and 7 settling cycles failed its own drift check in state 8
  (0.053 dB within the window at -25 dBm). State 8 rings for longer after each step than state 12 does,
  and 9 cycles bring its window within 0.01 dB of the gain settled over 18 cycles.
- With KLU and reltol=1e-3, the operating point of state 11 at ss_hot failed in gmin and source
  stepping and fell back to a transient operating point, which the bench treats as a failed run. With
  the default solver at 1e-3, or KLU at the header's 1e-4, it converged.
- Interpolating the gain in dB linearly against the level in dBm read P1dB up to 0.25 dB low between
  levels 3 dB apart, because third-order compression in dB grows with input power and not with its
  logarithm.

The bench now runs the reference at -40 dBm and two levels, -24 and -20 dBm, with 9 settling cycles and
a 2-cycle window each (33 cycles, 15.0 ns). A state whose 1 dB point lies outside the two levels is
rerun with both levels moved 2 dB towards it, at most three times, and the bench fails beyond that.
Its decks set the codes with alter, run several states each, use KLU, and keep reltol=1e-4 with
trtol=70, which holds every step at 20 ps and gives the same gains as reltol=1e-3 to 0.0001 dB in
state 0 at ss_cold. P1dB is interpolated with the gain in dB taken as linear in the input power in mW.
A run of the bench of commit 90de612 at ss_cold (signoff sim, gvs_core extracted, 2026-12-24) took 298 s
of CPU time in all and read -23.66 dBm. At ss_hot six states were rerun 2 dB higher, and the bench took
388 s and read -21.27 dBm.
