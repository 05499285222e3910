# Operating point of the gain bench at ss_cold

In the CI run of 2026-12-23 the gain bench gave no value at ss_cold: at phase state 5, gain code 4, the
operating point failed dynamic gmin stepping, true gmin stepping and source stepping with gvs_core
extracted, and the transient operating point that ngspice falls back to (100 ns steps over 10 us by
default) had not finished when the bench's 30-minute time-out came. The three rows of the gain bench
were left unmeasured at that corner.

The failure is not tied to that code. Rerun alone (state 5, codes 3 to 5), code 3 converged and code 4
failed; with a 1e12 ohm shunt at every node, code 3 failed instead. At tt, adding 48 capacitors to the
extraction, which change nothing at DC, was enough to make the gmin stepping of code 0 fail. So the
stepping ends close to the edge of convergence on every run, and any change of the matrix can tip it.

## Fix

The decks that carry the held decoder (phase, supply, sparam, gain, noise and p1db) take from
benches/lib/code_pins.spice rshunt=1e9, 1 nS from every node to
ground, and gminfactor=3, which makes the dynamic gmin stepping take steps of 3 in place of 10. With
rshunt=1e9 alone, the gain bench at ss_cold still failed, at state 5, code 2, and so did a scratch run
of states 4 and 5 in sequence; gminfactor=3 alone failed there too. Both together converged at all 16
code pairs of that run, in 2.8 s each. rshunt=1e8 converged as well but moved S21 by about 2 dB: the
shunts on the internal nodes of the 48 VGA pair devices draw current through the bias resistors of the
VGA coupler and pulled vgp and vgn down by 27 mV, and the gain-stage gates by 25 mV. At 1e9 the shift is
about 3 mV, and S21 moved in the fifth digit. The decks keep noopiter (see the note on the direct
operating point).
