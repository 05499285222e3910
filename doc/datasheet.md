# GenVectorShifter datasheet

## 1 Description

GenVectorShifter is a 2.2 GHz active vector-modulator phase shifter on IHP SG13G2 with sg13_lv devices.
It gives 16 phase states 22.5 deg apart and 8 gain states over 17.6 to 17.9 dB, from one 1.2 V supply
(1.08 to 1.32 V) over 0 to 70 C. The phase and gain codes are latched on the rising edge of load. The
decoder registers the 7 code bits and drives each control line from the decode of the registered code
ORed with the decode of a copy delayed by three kept delay cells, so new lines assert on the edge and the
lines they replace release about 1 ns later, whatever load does next. No unit loses its current path
during a change.

An RC-CR hybrid (100.15 ohm, 729.5 fF, w R C of 1.010 at tt) splits the input, which a 3.6 nH series
inductor matches to 50 ohm. Each hybrid output drives an active balun (a common-source stage and a
source follower on one gate), whose outputs are AC-coupled into a differential gain stage. The gain
stages drive the I and Q halves of the vector modulator. Each half has 13 unit slices in segments of 5,
4, 3 and 1, each slice a unit pair on its own 0.2 mA tail with plus, minus and dump switches, so that the
weights 0, 5, 9, 12 and 13 are set by counting units. The modulator's inductive tank is AC-coupled to a
VGA of 24 units, whose four switches steer each unit's current to a second tank or to vdd. A follower on
one side of that tank drives rf_out through a DC block and a 10 ohm series rppd, and a matched follower
drives an on-chip 50 ohm load, so the two signal currents cancel in vdd.

## 2 Ports

The top cell gvs_top has the pins listed below.

| Pin      | Direction | Function                                                         |
|----------|-----------|------------------------------------------------------------------|
| rf_in    | analog    | 50 ohm input, AC-coupled inside the cell                         |
| rf_out   | analog    | 50 ohm output, AC-coupled inside the cell                        |
| ph3..ph0 | input     | phase code k, S21 phase relative to state 0 is +22.5 deg times k |
| g2..g0   | input     | gain code, 7 is maximum gain                                     |
| load     | input     | rising edge latches both codes                                   |
| rst_n    | input     | asynchronous reset to phase 0 and gain code 0, active low        |
| ibias    | input     | 100 uA reference current into an NMOS diode                      |
| vdd, vss | supply    | 1.2 V, shared by the RF blocks and the decoder                   |

## 3 Performance

The table below gives the specification's rows at the four corners, from the schematic with estimated
wire loads and without mismatch. The phase, sparam and gain figures come from `signoff sim` runs of each
bench at all four corners on 2026-12-22. The walk, p1db, noise and vgacap figures come from `signoff sim`
runs of those benches on the same day, at the corners given. A dash marks a corner that the bench was not
run at outside CI. The P1dB figure at tt may come from a run made before the VM unit pair was widened to
12 um. The other three P1dB corners were run after that change.

| Row                               | Limit        | tt       | ss_cold  | ss_hot   | ff_cold  |
|-----------------------------------|--------------|----------|----------|----------|----------|
| RMS phase error (deg)             | 5 max        | 0.73     | 3.77     | 3.93     | 4.24     |
| RMS gain error (dB)               | 1 max        | 0.13     | 0.57     | 0.60     | 0.63     |
| Lowest S21, 2.0 to 2.3 GHz (dB)   | 4 min        | 8.03     | 8.00     | 5.68     | 7.05     |
| Highest S11 (dB)                  | -7 max       | -15.1    | -16.6    | -16.5    | -12.8    |
| Highest S22 (dB)                  | -7 max       | -11.1    | -11.8    | -12.5    | -10.0    |
| Least mu, 0.1 to 20 GHz           | 1 min        | 1.23     | 1.28     | 1.29     | 1.18     |
| Gain range (dB)                   | 15 min       | 17.79    | 17.71    | 17.64    | 17.90    |
| Phase drift across gain (deg)     | 5 max        | 3.17     | 2.36     | 2.61     | 3.23     |
| Walk, states landed               | 17 min       | 17       | 17       | 17       | 17       |
| Sideband, worst state (dBc)       | -36 max      | -36.49   | -34.57   | -35.55   | -36.87   |
| Supply power (mW)                 | 40 max       | 34.8     | -        | 28.7     | -        |
| Input P1dB, stretch (dBm)         | -20 min      | -19.8    | -21.3    | -19.4    | -21.2    |
| Noise figure, stretch (dB)        | 12 max       | 14.7     | -        | -        | -        |

The hybrid's w R C moves by about 20 % over the passive corners, and that alone accounts for most of the
RMS phase error away from tt. The walk and sideband rows at every corner come from the `signoff run` of
`.ci/run` in a fresh clone on 2026-12-22, which also ran 32 mismatch samples of the phase bench at tt
(RMS phase error 0.70 to 0.96 deg). The sideband misses the limit at ss_cold and ss_hot.

## 4 Design review checks

The operating-point checks of the phase bench at the four corners are given below. The offsets are taken
without mismatch, so they show that the DC paths are symmetric. The least Vds margin is the smallest
Vds - Vdsat of the balun, gain-stage, VM, unit-tail, VGA and output devices.

| Figure                            | tt       | ss_cold  | ss_hot   | ff_cold  |
|-----------------------------------|----------|----------|----------|----------|
| v(i) - v(vb) (mV)                 | -0.0002  | -0.0001  | -0.0001  | -0.0004  |
| v(q) - v(vb) (mV)                 | 0.0000   | 0.0000   | 0.0000   | 0.0000   |
| Least Vds margin (mV)             | 66       | 32       | 25       | 65       |
| Phase change, 0.5 ohm to 0 (deg)  | 0.50     | 0.50     | 0.48     | 0.57     |

The least margin at the slow corners belongs to the VGA unit pairs and tails. The VGA input capacitance
per side (vgacap bench) is 273.9 fF at code 0 and 284.1 fF at code 7 at tt, a change of 0.97 % of the VM
tank capacitance, and at most 0.95 % at the other corners. The noise shares at tt in state 0 are 41 % in
the baluns, 31 % in the gain stages, 11 % in the hybrid, 6 % in the vector modulator and its tails and
4 % in the source.

The vector modulator's compression at 100 mV peak differential on its gates (vmcomp bench, state 0,
against 10 mV) is 0.48 dB at tt, 0.59 dB at ss_cold, 0.48 dB at ss_hot and 0.54 dB at ff_cold. It misses
the 0.3 dB budget of the design review and is listed in signoff/pending. The operating points of the AC
benches are found by gmin stepping, because direct Newton iteration does not converge on the chain with
its decoder.

## 5 Simulation time

The transient benches were timed with `signoff sim` at tt on 2026-12-22, on 8 cores shared with other
runs. The walk runs in four chunks, each from reset, and the sideband and p1db benches run one ngspice
per phase state.

| Bench    | Runs       | Longest run             | Bench wall time |
|----------|------------|-------------------------|-----------------|
| walk     | 4 chunks   | 272 s (tt), 342 s (ss_hot) | 481 s (tt)   |
| sideband | 16 states  | 600 to 725 s (tt)       | 3967 s (tt)     |
| p1db     | 16 states  | 57 s alone (tt)         | 401 s (tt)      |

A sideband state runs over the 8 minutes allowed for one run, because the decoder carries about 2500
transistors against about 1400 planned. This is listed in signoff/pending.

## 6 Changes from the published design

The published design (A Variable High Gain and High Dynamic Range CMOS Phase Shifter for Phased Array
Antenna Applications, sections 5 and 6) sets the vector modulator's weights and the VGA's gain with
analog voltages on tail transistors. GenVectorShifter changes it as listed below.

- The four analog tail controls became a thermometer DAC of 13 unit tails per half, steered by sign and
  dump switches, because analog tail voltages do not track at the slow corner and a shared pair's gm goes
  as the square root of its current.
- The VGA's tail-bias control became 24 units whose currents are steered after their pairs to the tank
  or to vdd, so every pair always conducts and the modulator's tank sees the same load at every gain
  code.
- The hybrid uses 100 ohm and 729.5 fF per arm with a 3.6 nH series match, instead of 71.18 ohm and
  1.02 pF, and its common node is returned to the balun bias through 10 kohm.
- Every balun output is AC-coupled into the gain stage, and the output is a follower with a matched dummy
  into an on-chip 50 ohm load.
