# The drawn core's row on the whole circuit

signoff/core.toml first judged the row phase_rms with the phase bench of the whole circuit. The sign-off
refused to measure it, because the hybrid, baluns, gain stages, tanks, bias and output buffer in that
bench have no layout, and it still refused with their layout set empty. A row of an analog configuration
is judged on drawn cells alone.

The row now has a bench of its own (benches/core_phase.py). It drives gvs_core in ideal quadrature at
2.2 GHz into 5 nH in parallel with 300 ohm per side, sets the 24 VM control lines of each state from
the mapping, and sets nbias by secant steps for 5.2 mA of VM tail current. A first version held nbias
with a behavioural servo loop, whose operating point ran away to over 1 kV, and was replaced by the
secant steps. The whole circuit's rows are still measured on the extracted core through
signoff/gvs.toml.
