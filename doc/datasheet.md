# GenVectorShifter datasheet

## 1 Description

GenVectorShifter is a 2.2 GHz active vector-modulator phase shifter on IHP SG13G2 with sg13_lv devices.
It gives 16 phase states 22.5 deg apart and 8 gain states over at least 18.1 dB (gain bench in the CI run of commit f36b0bd, core extracted), from one 1.2 V supply
(1.08 to 1.32 V) over 0 to 70 C. The phase and gain codes are latched on the rising edge of load. The
decoder registers the 7 code bits and drives each control line from the decode of the registered code
ORed with the decode of a copy delayed by three kept delay cells, so new lines assert on the edge and the
lines they replace release about 1 ns later, whatever load does next. No unit loses its current path
during a change.

An RC-CR hybrid (100.15 ohm, 729.5 fF, w R C of 1.010 at tt) splits the input, which a 3.6 nH series
inductor matches to 50 ohm. Each hybrid output drives an active balun (a common-source stage and a
source follower on one gate), whose outputs are AC-coupled into a differential gain stage. Each balun
runs from a supply node of its own behind about 150 ohm, held by 20 pF of MIM and about 146 pF of MOS
gate capacitance, so that supply ripple reaches its common-source output only in part. The gain
stages drive the I and Q halves of the vector modulator. Each half has 13 unit slices in segments of 5,
4, 3 and 1, each slice a unit pair on its own 0.2 mA tail with plus, minus and dump switches, so that the
weights 0, 5, 9, 12 and 13 are set by counting units. The modulator's inductive tank is AC-coupled to a
VGA of 24 units, whose switches steer each unit's current to a second tank or to vdd. Beside each on
switch sits an always-off copy that goes to the other output, so that a unit that is off couples its
pair drain equally into both outputs. Each gain group also has a PMOS across the VGA tank that conducts
while the group is off, so the tank sees the same loss and capacitance at every gain code. A follower on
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
| vdd_out  | supply    | 1.2 V, drains of the output followers                            |
| vss_out  | supply    | return of the output followers' sinks and the dummy load         |

## 3 Performance

The table below gives the specification's rows at the four corners from the `signoff run` of `.ci/run`
in a fresh clone on 2026-12-23 (commit f36b0bd). The source column says where each figure comes from.
Extracted means the whole circuit with gvs_core simulated from its extraction (fingers merged) and the
other blocks from their schematics with estimated wire loads, without mismatch. Model means the
behavioural model of section 5, fitted to block runs of the same corner. A dash marks a corner that the
row is not judged at.

| Row                               | Limit     | tt       | ss_cold  | ss_hot   | ff_cold  | Source    |
|-----------------------------------|-----------|----------|----------|----------|----------|-----------|
| RMS phase error (deg)             | 5 max     | 0.72     | 3.53     | 3.69     | 4.43     | extracted |
| RMS gain error (dB)               | 1 max     | 0.14     | 0.54     | 0.56     | 0.66     | extracted |
| Lowest S21, 2.0 to 2.3 GHz (dB)   | 4 min     | 8.65     | 7.56     | 5.00     | 10.23    | extracted |
| Highest S11 (dB)                  | -7 max    | -15.2    | -16.6    | -16.5    | -12.8    | extracted |
| Highest S22 (dB)                  | -7 max    | -12.1    | -13.2    | -13.6    | -10.7    | extracted |
| Least mu, 0.1 to 20 GHz           | 1 min     | 1.23     | 1.28     | 1.29     | 1.17     | extracted |
| Gain range (dB)                   | 15 min    | 18.28    | 18.31    | 18.09    | 18.50    | extracted |
| Phase drift across gain (deg)     | 5 max     | 0.77     | 0.50     | 0.15     | 0.72     | extracted |
| Walk, states landed               | 17 min    | 17       | 17       | 17       | 17       | extracted |
| Sideband, worst state (dBc)       | -36 max   | -40.77   | -37.30   | -38.89   | -42.00   | extracted |
| Supply power (mW)                 | 40 max    | 34.7     | -        | -        | -        | extracted |
| Model against transistors (deg)   | 1 max     | 0.0006   | 0.14     | 0.14     | 0.12     | model     |
| Logic bench failures              | 0 max     | 0        | -        | -        | -        | RTL and netlist |
| Code pairs checked                | 128 min   | 128      | -        | -        | -        | RTL and netlist |
| Unknown outputs after reset       | 0 max     | 0        | -        | -        | -        | RTL and netlist |
| Route violations                  | 0 max     | 0        | -        | -        | -        | routed decoder |
| Setup slack, slow and fast (ns)   | 0 min     | 5.91     | -        | -        | -        | routed decoder |
| Hold slack, slow and fast (ns)    | 0 min     | 0.47     | -        | -        | -        | routed decoder |
| Input P1dB, stretch (dBm)         | -20 min   | -21.7    | -23.3    | -21.0    | -23.9    | extracted |
| Noise figure, stretch (dB)        | 12 max    | 14.9     | -        | -        | -        | extracted |

The rows of the project's own configuration from the same run are given below.

| Row                                        | Limit    | tt       | ss_cold  | ss_hot   | ff_cold  |
|--------------------------------------------|----------|----------|----------|----------|----------|
| Largest gain-step error against 20 log(n/24) (dB) | 1 max | 0.22 | 0.26     | 0.03     | 0.44     |
| Least Vds margin (mV)                      | 50 min   | 76.2     | 62.3     | 53.6     | 63.5     |
| Lowest unit tail voltage in a change (V)   | 0.15 min | 0.361    | 0.202    | 0.225    | 0.508    |
| Release ratio, worse step                  | 1.5 min  | 1.76     | 1.63     | 1.72     | 1.82     |
| Phase change, 0.5 ohm to 0 (deg)           | 0.3 max  | 0.33 (1) | 0.34 (1) | 0.33 (1) | 0.34 (1) |
| VM compression at 100 mV (dB)              | 0.3 max  | 0.33 (1) | 0.36 (1) | 0.31 (1) | 0.38 (1) |

(1) Missed, and listed in signoff/pending with the attempts made.

The same run simulated 32 mismatch samples of the phase bench at tt, whose RMS phase error lies between
0.67 and 0.88 deg (mean 0.74 deg). The hybrid's w R C moves by about 20 % over the passive corners, and
that alone accounts for most of the RMS phase error away from tt (the model's hybrid term is 3.76 to
4.14 deg there). The supply power in the walk is 27.6 mW at ss_cold, 28.7 mW at ss_hot and 41.6 mW at
ff_cold (1.32 V), where no row applies.

The records that are too long for transistor runs come from the model and are listed below, from the
model bench of the same run. The band figures are the worst over 7 frequencies from 2.0 to 2.3 GHz and
all 8 gain codes, so over all 128 code pairs. The spread is of 200 mismatch draws at tt, 2.2 GHz and
gain code 7.

| Model record                                   | tt     | ss_cold | ss_hot | ff_cold |
|------------------------------------------------|--------|---------|--------|---------|
| RMS phase error, 2.2 GHz, gain code 7 (deg)    | 0.72   | 3.67    | 3.84   | 4.31    |
| Worst RMS phase error over the band (deg)      | 2.15   | 4.55    | 4.71   | 6.21    |
| Worst RMS gain error over the band (dB)        | 0.32   | 0.69    | 0.71   | 0.93    |
| Mismatch spread, mean / largest (deg)          | 0.78 / 1.10 | - | -      | -       |

The worst band figure lies at 2.0 GHz, where the hybrid's w R C is 1/1.1 of its value at 2.2 GHz. At
ff_cold it exceeds the 5 deg that the specification sets at 2.2 GHz. No row applies to it.

## 4 Design review checks

The operating-point checks at the four corners are given below, from the same CI run. The offsets come
from the phase bench without mismatch, so they show that the DC paths are symmetric. The margins bench
gives the least Vds - Vdsat over the balun, gain-stage, VM, unit-tail, VGA and output devices, both
devices of each pair and both halves, with gvs_core from its schematic, because the extraction adds capacitance only and leaves the operating
point as it is.

| Figure                                | tt       | ss_cold  | ss_hot   | ff_cold  |
|---------------------------------------|----------|----------|----------|----------|
| v(i) - v(vb) (mV)                     | -0.079   | -0.090   | -0.090   | -0.068   |
| v(q) - v(vb) (mV)                     | -0.0004  | -0.0005  | -0.0005  | -0.0003  |
| Least Vds margin (mV), 50 min         | 76.2     | 62.3     | 53.6     | 63.5     |
| Stack with the least margin           | VM pair  | VGA pair | VGA pair | VM pair  |
| Phase change, 0.5 ohm to 0 (deg)      | 0.33 (1) | 0.34 (1) | 0.33 (1) | 0.34 (1) |
| VM compression at 100 mV (dB), 0.3 max | 0.33 (1) | 0.36 (1) | 0.31 (1) | 0.38 (1) |

(1) Missed, and listed in signoff/pending.

The phase change with the supply resistance is almost entirely a shift common to the 16 states, from the
12.5 mV DC drop across the 0.5 ohm, and its spread about that shift was 0.014 deg at ff_cold (a one-state AC deck of the schematic, before the core was drawn). The
first operating point of each AC bench is found by gmin stepping, because direct Newton iteration diverges
on the decoder's gate chains, and the later ones by direct iteration from nodesets (section 10). The noise shares at tt in state 0 are 41 % in the baluns, 33 % in the gain
stages, 10 % in the hybrid, 7 % in the drawn core and 4 % in the source (noise bench of the same run, 14.9 dB).

The phase bench also prints its RMS errors at 2.0, 2.1 and 2.3 GHz beside the 2.2 GHz rows (DR-17),
and the pins bench puts 0.1, 0.3 and 1 nH with 0.1 ohm in series with each of vdd, vdd_out, vss and
vss_out (DR-18), its worst RMS phase error being the row pins_phase_rms. Neither ran in the CI run
above. The table below gives their figures from `signoff sim` runs of the circuits of commit 37188c3
(gvs_core extracted, 2026-12-24), at the two corners that were run.

| Figure                                              | tt                 | ff_cold            |
|-----------------------------------------------------|--------------------|--------------------|
| RMS phase error at 2.0 / 2.1 / 2.3 GHz (deg)        | 2.26 / 1.37 / 0.91 | 6.33 / 5.36 / 3.53 |
| Worst RMS gain error over the band (dB)             | 0.33 at 2.0 GHz    | 0.95 at 2.0 GHz    |
| Pins, RMS phase error at 0.1 / 0.3 / 1 nH (deg)     | 0.74 / 0.78 / 1.04 | 4.44 / 4.44 / 4.49 |

The worst of the band lies at 2.0 GHz at both corners. With 1 nH in every pin and the followers'
drains on vdd, the pins bench read 6.42 deg at ff_cold, which is why they have the pin vdd_out
(doc/failures, note on the output stage's supply pin).

The walk checks each code change that the decoder makes before it breaks. The table below gives, for the
2 to 10 step and for the 0 to 8 step with load held high for 50 ns, the time from the load edge to the
last new line reaching 93 % of vdd and to the first replaced line leaving it, the lowest tail voltage of
the changed units, and where the held-load step lands 10 ns after the edge.

| Figure                                   | tt          | ss_cold     | ss_hot      | ff_cold     |
|------------------------------------------|-------------|-------------|-------------|-------------|
| 2 to 10: arrive / release (ns)           | 0.95 / 1.79 | 1.47 / 2.58 | 1.46 / 2.72 | 0.65 / 1.28 |
| 0 to 8, load high: arrive / release (ns) | 1.01 / 1.78 | 1.57 / 2.56 | 1.57 / 2.69 | 0.69 / 1.27 |
| Release ratio, worse step (1.5 min)      | 1.76        | 1.63        | 1.72        | 1.82        |
| Lowest tail voltage (V, 0.15 min)        | 0.361       | 0.202       | 0.225       | 0.508       |
| Held-load step against state 8           | -0.1 deg, 0.02 dB | 2.2 deg, 0.30 dB | 1.2 deg, 0.41 dB | 0.4 deg, -0.12 dB |

The settle bench loads (0, 7), (8, 7) and (5, 0) after reset, each held for 150 ns, with the decoder as
transistors. The carrier is read over windows of 11 carrier periods (5 ns) that follow each other every
period, each resampled onto a uniform grid by a cubic spline before its single-bin DFT. A step settles
at the end of the last window that lies more than 1 deg or 0.1 dB from the final code's steady state,
which comes from an AC run of the same circuit, supply and ports with the codes held on gvs_top's pins.
The lasting step of a bias node is its 5 ns mean furthest from its operating point in the final code,
from 10 ns after the edge to the end of the hold.

The transient is integrated with the trapezoidal rule at a fixed 30 ps step. At a fixed step h it
reaches at 2.2 GHz the steady state that the circuit has at tan(pi f h)/(pi h), 2.2321 GHz, so the AC
reference is read there. Read against 2.2 GHz the reference would be 0.70 dB and 10.9 deg away at
ss_cold. The input is -50 dBm, because at -30 dBm the held code (0, 7) at ss_cold read 0.175 dB below
AC, against 0.002 dB at -50 dBm and 0.0002 dB at -70 dBm (20 ps step). The held deck takes out the 1 nS node shunts that the AC benches use for their operating points, which
moved S21 by 0.22 dB (doc/failures, note on the operating point of the held-code decks). Every run
checks the method on the held code (5, 0) started from its operating point, at -50 and -60 dBm, and
stops if either drive reads more than 0.01 dB or 0.1 deg from AC or the two differ by more than
0.005 dB or 0.05 deg.

The figures below come from single runs of the settle bench (signoff sim, gvs_core extracted, the
other blocks from their schematics), with the VGA replica at eight times its earlier current and the
replicas' mirror fed from the reference diode (DR-19).

| Figure                                   | tt       | ss_cold  | ss_hot   | ff_cold  |
|------------------------------------------|----------|----------|----------|----------|
| Settling, reset to (0, 7) (ns)           | 9.55     | 11.82    | 10.91    | 10.45    |
| Settling, (0, 7) to (8, 7) (ns)          | 28.18    | 32.73    | 26.36    | 26.82    |
| Settling, (8, 7) to (5, 0) (ns)          | 15.45    | 49.09    | 25.45    | 22.27    |
| Lasting step of nbias (mV)               | -0.034   | -0.028   | -0.028   | -0.040   |
| Lasting step of vbv (mV)                 | -0.117   | -0.100   | -0.103   | -0.127   |
| Lasting step of vbg (mV)                 | 0.008    | 0.008    | -0.008   | -0.013   |
| Held code against AC at -50 dBm (dB)     | -0.0014  | -0.0024  | -0.0017  | -0.0020  |
| Held code against AC at -50 dBm (deg)    | 0.004    | -0.002   | 0.000    | -0.001   |
| CPU time (s)                             | 474      | 473      | 491      | 442      |

With the earlier bias cell the same bench at ss_cold read vbv at -0.472 mV and the same settling times
(40 ps step, before the step comparison below), and with the replica alone changed ff_cold still read
vbv at -0.304 mV (doc/failures, note on the bias steps after a code change). The bias cell of DR-19
draws about 0.4 mA more, and the walk at tt then read 35.21 mW of supply power (single run, gvs_core
extracted).

At ss_cold the longest settling is that of the change to gain code 0, where the carrier is 18 dB
smaller. The code change rings a common-mode resonance of the VM tank at 2.47 GHz, whose Q at ss_cold
is about 100 in (5, 0) and 50 in (0, 7) (AC sweep of the held deck), and leaves 0.32 mV rms at rf_out
5 to 25 ns after the edge with no input. Its leakage into the carrier's window does not scale with the
drive, so at the bench's -50 dBm it takes about ten times the share of the carrier that it takes at
-30 dBm.

## 5 Behavioural model

The behavioural model (gvs/model.py) gives S21 of any code pair from block figures, so that the records
too long for transistor runs come from it: every one of the 128 code pairs across 2.0 to 2.3 GHz, and
a 200-draw mismatch spread. For phase state k and gain code g it reads as follows:

    i_h(k) = F_h + sum over the segments on of (s n g_u,h (1 + e_h,seg) + c_h,seg)
    Y(k,g) = Y_0(g) + N(k) Y_u
    v_t    = sum over h of i_h a_h u_h / (Y(k,g) - sum over h of i_h b_h w_h)
    S21    = 2 G(g) v_t

Here h is the I or Q half, u_h the hybrid's output per volt of source EMF with the baluns as load (so
u_Q / u_I is the loaded j w R C), a_h the gain from a balun's gate to the VM gates, b_h what the tank
voltage feeds back to those gates through the pairs, g_u,h the short-circuit tank current of one unit
per gate volt, s the sign and n the units of a segment, e and c a segment's relative error and its
current common to plus and minus, F_h the feedthrough of a half whose segments are all dumped, N(k) the
units switched to the VM tank (13 in states 0, 4, 8 and 12, 17 or 18 in the others), Y_0 the tank's
admittance with none switched, Y_u the admittance that each switched unit adds, w_h the signed weight
and G(g) the VGA's output per tank volt at gain code g. The feedback and tank-loading terms are needed,
because the tank's load follows the number of switched units (doc/failures, note on the model's tank
loading).

The model bench (benches/model.py) runs its block decks through the same header and netlist as every
other bench at each corner, and the figures are fitted afresh at each corner:

| Deck   | Blocks                                                      | Runs                                                        |
|--------|-------------------------------------------------------------|-------------------------------------------------------------|
| hybrid | match and hybrid, loaded by both baluns, couplers and gain stages | AC, 2.0 to 2.3 GHz in 7 points                       |
| chain  | baluns, couplers and gain stages, with the core as load     | states 0 and 4, a drive at both balun gates, then a current into the VM tank |
| core   | VM, unit tails, VGA and output, from an ideal drive at the VM gates | each segment plus and minus alone, every half dumped, gain codes 0 to 7, each with a current into the VM tank |
| states | the whole chain (the phase bench's deck)                     | the 16 states at 2.2 GHz and gain code 7                    |

At tt it also runs the hybrid, chain and core decks with the PDK's mismatch sections at 8 fixed seeds
(1001 to 1008). The spread of the hybrid's and the chain's I/Q ratio and of each segment's current
about the nominal run gives the deviations from which the model draws 200 samples with a fixed seed
(2026).

The figures of the fit from the model bench of the same CI run are listed below. The hybrid's ratio is
u_Q / u_I at 2.2 GHz, the chain gain that of the I half, and the unit gm that of one I unit.

| Figure                                    | tt      | ss_cold | ss_hot  | ff_cold |
|-------------------------------------------|---------|---------|---------|---------|
| Transistors, RMS phase error (deg)        | 0.719   | 3.532   | 3.691   | 4.431   |
| Model, RMS phase error (deg)              | 0.718   | 3.672   | 3.836   | 4.309   |
| Agreement (deg), 1 max                    | 0.0006  | 0.140   | 0.145   | 0.122   |
| Hybrid ratio (dB / deg)                   | 0.02 / 89.61 | 1.61 / 89.72 | 1.67 / 89.73 | -1.77 / 89.43 |
| Hybrid alone, RMS phase error (deg)       | 0.17    | 3.76    | 3.91    | 4.14    |
| Chain gain (dB)                           | 7.59    | 8.15    | 7.23    | 7.78    |
| Unit gm (mS)                              | 0.586   | 0.559   | 0.519   | 0.660   |
| VGA range, code 0 to 7 (dB)               | 18.52   | 18.52   | 18.31   | 18.70   |

The mismatch deviations at tt, from the 8 seeded runs, are 0.031 dB and 0.14 deg for the hybrid's
ratio, 0.13 dB and 0.22 deg for the chain's Q/I gain, and 0.73 % and 0.14 deg for one unit's current.
The 200 draws give an RMS phase error of 0.78 deg on average (standard deviation 0.080 deg, largest
1.10 deg), against 0.74 deg on average (0.67 to 0.88 deg) for the transistors' 32 samples of the phase
bench. The model's deviations come from 8 seeded runs of each block, so they carry the uncertainty of 8
samples. The two spreads are compared in section 8.

The model is tested by known answers: with an unloaded RC-CR hybrid at w R C = 1 and ideal units every
state lands on the angle of its weights, which leaves only the 0.085 deg RMS error of the weight table
itself, and a 10 % error in w R C gives the closed-form 1.94 deg. A missing or garbled parameter file
fails.

## 6 Decoder

The decoder is judged by three benches that no analog corner bears on, from the same CI run.

| Figure                                             | Value    | Bench |
|----------------------------------------------------|----------|-------|
| Mismatches against the reference mapping            | 0        | logic |
| Code pairs loaded and checked                       | 128      | logic |
| Loads, each ordered transition and reload once      | 16,386   | logic |
| Unknown outputs after reset, before and after the first load | 0 | reset |
| Detailed-route violations                           | 0        | flow  |
| Worst setup slack, slow / fast (ns)                 | 5.91 / 8.24 | flow |
| Worst hold slack, slow / fast (ns)                  | 1.05 / 0.47 | flow |
| Kept delay cells / line drivers in the routed netlist | 21 / 38 | flow |

The logic bench (tests/decoder/gvs_decoder_tb.sv) drives the RTL and the synthesised netlist in Icarus
through an order-2 de Bruijn sequence of the 128 code pairs, so every transition and every reload of a
held pair is loaded once, with a reset halfway and strobe widths shorter and longer than the release
delay. After each load it checks every line against its reference mapping, that every segment and group
keeps a line high through the change, that each changed line moves exactly once and that a reload moves
none. The PDK's Verilog model of the delay cell has no delay, so the runs with the PDK's cells cannot see
the release overlap. Runs with stand-in delay cells of 0.45 ns check that it is there, and its length
on transistors is judged by the walk's rows (step_tail_min, release_ratio, hold_landed) at every corner.

The flow (flow/run.sh) takes the decoder through the PDK's stock OpenROAD flow with the slow and fast
Liberty corners, then times the routed design at each corner with a 5 % derate. The load strobe has a
100 ns period from the 10 MHz reload, the codes arrive 20 % of the period ahead of its edge and hold for
5 %, and each line drives 0.18 pF. The delay cells, line drivers and the gates ahead of them are kept
(dont_touch), because placement removes buffers.

## 7 Drawn core

The core (gvs_core) holds the 26 VM slices, their 26 unit tails and the 24 VGA units. It is drawn by
layout/gvs_core.tcl from the PDK's Magic device generators, and every size is a variable at the top of
the script. The layout is shown below (drawn by doc/plots/gvs_core_layout.py from build/layout/gvs_core.gds
with `make plots`).

![gvs_core layout](plots/gvs_core_layout.png)

The slices are placed in the order I Q Q I, each directly above its tail. The 26 tails sit in one row in
the middle of three rows of tail devices, so the active row has a dummy row above and below it and
dummies at both ends (58 dummies in all). The I and Q centroids differ by 1/13 of a pitch, the least
that 13 units in a row allow, and the single-unit segments sit on the centre line. The VGA units are
spread by group, with the a side on t1p and t2p and the b side on t1n and t2n. Every port is labelled on
Metal3, and the tail nets ti0 to ti12 and tq0 to tq12 are labelled so that the walk can probe them.

The figures of the drawn core are listed below. They come from the `signoff run` of signoff/core.toml in
CI (commit f36b0bd), except the wiring capacitance per net, which was summed from the merged
extraction of the CI run of commit 806800c, whose layout is the same.

| Figure                                   | Value                                   |
|------------------------------------------|-----------------------------------------|
| Area                                     | 48,902 um2 (316.7 um x 154.4 um)        |
| KLayout DRC errors                       | 0                                       |
| LVS                                      | match, 454 devices and 51 ports         |
| Extracted wiring capacitance             | 5552 fF                                 |
| Wiring on t1p, t1n                       | 248 fF each                             |
| Wiring on t2p, t2n / vgp, vgn / vip..vqn | 155 fF / 87 to 89 fF / 53 to 59 fF      |

The wiring on t1p and t1n is about six times the estimate that the schematic carried, so the VM tank
keeps only a 3 um MIM (cw = 3 um), which centres S21 of state 0 at tt at 10.8, 11.7 and 10.6 dB at 2.0,
2.2 and 2.3 GHz with the core extracted (a run made when the core was first extracted, before the VGA
changes). The estimated wire loads that the core now covers were
removed from gvs_top, and the loads between the other blocks stay.

The locked row phase_rms of the drawn core is judged by signoff/core.toml on gvs_core alone, because
every block of a bench in that configuration must be drawn. Its bench (benches/core_phase.py) drives the
VM inputs in ideal quadrature, loads each output with 5 nH in parallel with 300 ohm, and sets nbias by
secant steps for 5.2 mA of VM tail current. The whole circuit's benches in signoff/gvs.toml simulate the
same extracted core, so every row of section 3 is measured with it. The row's figures in the CI run
are listed below.

| Figure                                  | tt     | ss_cold | ss_hot | ff_cold |
|-----------------------------------------|--------|---------|--------|---------|
| RMS phase error, gvs_core alone (deg)   | 0.59   | 0.48    | 0.58   | 0.58    |
| RMS gain error, gvs_core alone (dB)     | 0.070  | 0.069   | 0.070  | 0.071   |
| nbias for 5.2 mA of VM tail current (V) | 0.365  | 0.436   | 0.403  | 0.324   |

## 8 Typical curves

The curves below are drawn by doc/plots/plots.py (`make plots`) from the run folders of the CI run of
commit f36b0bd, with gvs_core extracted, at tt. Each figure names that run.

S21 of the 16 phase states at gain code 7 is shown below, magnitude and phase against state 0.

![S21 of the 16 phase states](plots/s21_states.png)

The 8 gain states at 2.2 GHz (state 0) are shown below against 20 log(n/24).

![Gain states](plots/gain_states.png)

The output spectrum of the worst state of the sideband bench, with the 20 MHz supply ripple, is shown
below.

![Sideband spectrum](plots/sideband_spectrum.png)

The model's 200-draw spread of the RMS phase error is shown below against the transistors' 32 mismatch
samples.

![Model spread against transistor samples](plots/model_spread.png)

## 9 Planted faults

Each fault below is a patch that `signoff run` applies to a copy of the project, rebuilds and reruns
against the row it must fail, at every corner that row is judged at. Each passed in the CI run of
commit f36b0bd.

| Fault                                                     | Part        | Row that fails      |
|-----------------------------------------------------------|-------------|---------------------|
| Q-arm resistor of the hybrid ten times too long           | circuit     | phase_rms           |
| Gain-stage load R2 ten times too long                     | circuit     | vds_margin          |
| A plus drain of the core drawn onto t1p's other side      | layout      | LVS (core)          |
| One VGA group of the decoder one gain code late           | logic       | logic_failures      |
| Output stage returned to vss instead of vss_out (1)       | circuit     | pins_phase_rms      |

(1) Added after that run. On a patched copy, `signoff sim` of the pins bench at ff_cold reads 4.55,
5.79 and 14.93 deg at 0.1, 0.3 and 1 nH (gvs_core extracted, 2026-12-24), against 4.49 deg at most
without the fault. The bench from the six-port S-matrix reads 4.55, 5.80 and 15.11 deg on the circuits
of commit e2feb0f (section 10).

The gain-stage fault moves the model's figures, as the table below shows for tt. The faulted figures
come from `signoff sim` of the model and margins benches on a patched copy (2026-12-23, gvs_core
extracted), the others from the CI run.

| Figure                                   | Design   | With the fault |
|------------------------------------------|----------|----------------|
| Model, chain gain (dB)                   | 7.59     | 4.87           |
| Model, unit gm (mS)                      | 0.586    | 0.0046         |
| Model, chain Q/I gain deviation (deg)    | 0.22     | 1.19           |
| Transistors, RMS phase error (deg)       | 0.72     | 4.67           |
| Least Vds margin (mV), 50 min            | 76.2     | -143.6 (gain_pair_m2) |

The fault is aimed at the margins row, because that bench takes about 20 s a corner.

## 10 Simulation time

The table below gives the wall time in minutes of each bench at each corner in the CI run of commit
f36b0bd, from the times of its run folders. The configurations and benches share the 8 cores, so wall time is
up to three times CPU time. The transient benches run their states as single-thread ngspice runs, up
to four at once, and print the wall and CPU time of every run in their command.log.

| Bench    | Kind                                  | tt   | ss_cold | ss_hot | ff_cold |
|----------|---------------------------------------|------|---------|--------|---------|
| sideband | 16 transient states, 4 at once        | 20.1 | 20.1    | 20.1   | 19.8    |
| gain     | AC, 16 states by 8 gain codes         | 18.0 | 14.8    | 18.6   | 20.9    |
| p1db     | 16 transient states, 3 at once        | 12.0 | 12.0    | 11.1   | 10.5    |
| model    | block decks and 16 states; at tt also 8 seeded block runs | 7.8 | 1.9 | 1.9 | 1.9 |
| walk     | 4 transient chunks and the held-load step, 4 at once | 5.0 | 5.8 | 5.4 | 4.7 |
| sparam   | AC, 16 states at 2 gain codes, band and wide | 5.5 | 4.1 | 4.1 | 4.4 |
| supply   | AC, 16 states with and without 0.5 ohm | 3.6 | 3.6     | 4.1    | 3.5     |
| noise    | noise, 16 states                      | 2.8  | -       | -      | -       |
| phase    | AC, 16 states; 32 mismatch samples at tt, 1.1 min each | 1.3 | 1.2 | 1.3 | 1.1 |
| vmcomp   | VM transient at 10 and 100 mV         | 0.9  | 0.6     | 0.6    | 0.6     |
| margins  | operating point                       | 0.2  | 0.2     | 0.4    | 0.3     |
| flow     | OpenROAD flow and two timing corners  | 1.7  | -       | -      | -       |
| logic    | Icarus, three runs                    | 0.2  | -       | -      | -       |
| reset    | Icarus, two runs                      | 0.0  | -       | -      | -       |

signoff/core.toml ran beside them and took under 2 minutes in all (DRC 15 s, LVS 12 s, extraction 11 s,
the core's own phase bench 18 s). The three planted faults of signoff/gvs.toml took 150 s after the
benches, and the whole run 2695 s.

The CPU time of each transient run, which the benches print beside its wall time, is given below from
the same run (mean over the runs of a corner). The p1db bench of that run printed only its total wall time.

| Bench    | Runs a corner         | CPU time per run, tt / ss_cold / ss_hot / ff_cold | Longest run (wall) |
|----------|-----------------------|---------------------------------------------------|--------------------|
| walk     | 5 (4 chunks and hold) | 62 / 65 / 64 / 63 s                               | 265 s              |
| sideband | 16 states             | 110 / 111 / 110 / 109 s                           | 369 s              |
| model    | states, core, chain, hybrid | 77, 19, 2.6, 0.3 s at tt; 62 to 68, 15 to 16, 2.4, 0.2 s elsewhere | 198 s |
| p1db     | 16 states, 3 at once  | not printed; 627 to 721 s of wall time a corner   | -                  |

The decoder carries 1050 transistors (200 kit cells) in the transient benches, because only the 7 code
bits are registered. The AC benches carry the decoder with its 7 flops held as kit buffers (854
transistors) and step their codes with alter, so each deck is parsed once and keeps one mismatch draw for
all its states. The p1db bench of that run stepped the input from -40 dBm through -26 to -18.8 dBm in
one 22.7 ns transient per state.

The p1db bench now holds a -40 dBm reference and two levels, -24 and -20 dBm, for 9 settling cycles and
a 2-cycle window each (15.0 ns). A state whose compression point lies outside the two levels is rerun
with both moved 2 dB towards it, at most three times. Its runs set the codes with alter, carry several
states each and print their CPU time, and the bench prints the total as cpu_s. Every step is held at
20 ps (trtol=70 with the header's reltol of 1e-4), and P1dB is interpolated with the gain in dB taken as
linear in the input power. The table below compares it at ss_cold (signoff sim, gvs_core extracted,
2026-12-24, two runs at once) with the ladder of the CI run, both as it ran and with the new step
control and interpolation, and with a settled run of the same four levels (12 settling cycles and a
10-cycle window each). Those two runs were made at reltol=1e-3, which holds the steps at 20 ps and
gave the same gains as trtol=70 to 0.0001 dB in state 0.

| Run                                   | Cycles | CPU time | P1dB, worst state  | Against the settled run |
|---------------------------------------|--------|----------|--------------------|-------------------------|
| Ladder of commit 5178201, as it ran   | 50     | 1388 s   | -23.33 dBm (12)    | +0.18 to +0.43 dB       |
| Same ladder, new step control         | 50     | 402 s    | -23.61 dBm (4, 12) | -0.07 to +0.19 dB       |
| Settled ladder                        | 110    | 842 s    | -23.68 dBm (12)    | -                       |
| Reference and two levels              | 33     | 298 s    | -23.66 dBm (12)    | -0.06 to +0.11 dB       |

Against the same ladder with the new step control, the two levels read each state within -0.21 to
+0.12 dB. The larger differences (states 6 to 9) come from that ladder's 7 settling cycles, which
leave the slower states 0.1 to 0.2 dB high against the settled run. At ss_hot six states lay above
-20 dBm and were rerun 2 dB higher, so the bench took 388 s of CPU time and read -21.27 dBm. For states 0
and 12 at ss_cold, P1dB at a 5 ps maximum step was -22.27 and -23.70 dBm on the CI run's ladder. At
20 ps the bench of the CI run read 0.47 and 0.44 dB above that, and the new step control 0.11 and
0.09 dB above.

Each ngspice analysis sets the circuit up again and starts Newton from zero, so an operating point
does not carry over to the next code, and the gmin stepping from zero (doc/failures, note on the direct
operating point) takes 320 to 440 iterations at every code. Only nodesets outlast a new analysis, and
ngspice reads them when it loads the circuit. make therefore writes build/spice/gvs_top_nodesets.spice
with a nodeset on each of the 625 nets below gvs_top (the drawn core as extracted) and on the 13 nets of
the decks around it (vdd, ibias, rf_in, rf_out and the nine code and control pins). The first code of an
AC deck is solved by gmin stepping. Its operating point, which the option keepopinfo keeps beside the AC
results, is printed, gvs/warm.py writes it into the parameters of the nodesets, and the circuit is
reloaded. The later codes are solved by direct iteration from the nodesets with node damping and at most
400 iterations. A code that does not converge that way falls back to gmin stepping, and one that fails
that too fails the run. The gain deck reloads again at state 0 of gain codes 5, 3 and 1, the sparam deck
at state 0 of gain code 0, and the pins deck at every state. The decks other than noise use KLU, which
cannot run .noise.

The matrix of these decks holds 4933 equations, for the 722 nets and three inner nodes (GP, SI and NOI)
of each PSP device. The CPU time of each analysis was traced with ngspice's own statistics (rusage)
around it, in copies of the phase deck at ss_cold (gvs_core extracted, 2026-12-24) that ran the 16
states from the nodesets of state 0. The parts of one analysis are listed below. The two columns come
from single runs under different loads of the machine, so their times compare only roughly.

| Part of one analysis                              | Deck of commit e2feb0f   | Deck now                |
|---------------------------------------------------|--------------------------|-------------------------|
| Solver and nodesets                               | default solver, 625      | KLU, 638                |
| Set-up, reordering and AC solution                | about 0.2 s              | about 0.1 s             |
| Load of one iteration with the nodesets held      | about 90 ms              | about 90 ms             |
| Load of one free iteration                        | about 9 ms               | about 9 ms              |
| A code from its own nodesets                      | 12 iterations, 1.55 s    | 5 iterations, 0.28 s    |
| States 1 to 15                                    | 55 to 125 iterations, 1.9 to 3.2 s | 49 to 188 iterations, 0.57 to 1.85 s |
| Reload (copy of the nodesets and reset)           | 2.3 s and 3.9 s          | 0.4 s and 2.2 s         |

KLU alone, with the 625 nodesets, took 26.1 s for the 16 operating points where the default solver took
36.1 s in a run beside it. A held iteration costs ten times a free one, which fits the way the load of
ngspice clears the row of each nodeset against every column of the matrix while the nodesets are held
(ZeroNoncurRow in the ngspice source). With no nodesets on the 13 nets around gvs_top, those nets and
the inner nodes start from zero and hold the nodesets for about ten iterations, and with them for two or
three (judged by the load time). After the nodesets are released, a code other than theirs spends 40 to
390 iterations turning the decoder over, because a code bit passes about 20 inverting stages from its
pin to a line (input buffer, three delay cells of four stages each, decode, NOR driver and line
inverter). The copy of the nodesets took 1.9 s as a loop over the nets in the deck, 1.7 ms for each
lookup of a net's voltage, and takes 0.4 s as a printout of the operating point that gvs/warm.py turns
into a script of alterparam lines.

The trials below, in the same copies of the phase deck, were not adopted.

| Trial                                                             | Result                                          |
|-------------------------------------------------------------------|-------------------------------------------------|
| Nodesets with the decoder levels of state 10 and the other levels of state 0 | state 10 in 5 iterations and 0.23 s instead of 160 and 1.76 s |
| A reload before every code                                        | 2.2 to 3.0 s for the reset alone                |
| Nodesets on the decoder only (default solver)                     | state 0 in 38 iterations and 4.0 s              |
| No nodesets on the 229 inner nets of the decoder's cells (default solver) | state 0 in 100 iterations and 9.5 s     |
| .ic in place of .nodeset                                          | every state fell back to gmin stepping          |
| Decoder nets that change with the state set to mid-supply, to their mean or to their level in most states | 4 of 6 states fell back to gmin stepping |
| Node damping off                                                  | 4 of 5 states fell back to gmin stepping        |
| Nodesets from state 5 or state 10 in place of state 0             | 28.2 s with 3 fallbacks and 16.9 s with none, against 24.3 s with one, for the 16 states |

A code's own decoder levels would save most of its iterations, but only a reload sets nodesets, and a
reload costs more than the iterations that it saves. A Gray order of the codes with nodesets refreshed
from the code before, or with the decoder's levels from a logic evaluator, was therefore not built. In a
copy of the gain deck at tt with one reload at (0, 7), gain codes 7 and 6 took 72 and 68 iterations on
average and gain codes 5 to 0 between 132 and 156, because a change of gain bit 1 or 2 turns over more of
the decoder than one of bit 0 or of the phase code. The gain deck therefore reloads at gain codes 5, 3
and 1. The fallbacks decide much of the time: one costs the 400 iterations and a gmin stepping, 4.6 to
7.5 s, and which codes fall back changes with the solver and the nodesets. That copy of the gain deck
converged in up to 386 iterations, so the limit of 400 stays.

Every deck prints its CPU time as cpu_s, the user plus system time of its ngspice run, which gvs/cpu.py
reads from /proc. The table below compares the decks of commit e2feb0f with those now, each the deck
that signoff wrote, run again by hand at ss_cold with the two runs side by side (gvs_core extracted,
2026-12-24). Beside them are the fallbacks to gmin stepping, and the largest change of any S21 between
the `signoff sim` runs of the two decks that `python3 -m gvs.compare` found, over the 2.2 GHz and band
records, and for sparam over all 54 frequencies of both sweeps.

| Bench  | CPU before (s) | CPU after (s) | After against before | Fallbacks before, after | Largest S21 change   |
|--------|----------------|---------------|----------------------|-------------------------|----------------------|
| gain   | 322.0          | 160.9         | 0.50                 | 0, 1                    | 0.0007 dB, 0.003 deg |
| sparam | 173.8          | 92.4          | 0.53                 | 2, 0                    | 0.0007 dB, 0.006 deg |
| supply | 81.2           | 42.8          | 0.53                 | 0, 0                    | 0.0004 dB, 0.003 deg |
| phase  | 42.6           | 26.6          | 0.62                 | 0, 0                    | 0.0001 dB, 0.002 deg |

The `signoff sim` runs themselves, made at other times, took 345.1 and 132.4 s (gain), 169.4 and 78.3 s
(sparam), 75.9 and 32.7 s (supply) and 45.5 and 26.6 s (phase). Their figures moved by at most
0.0002 deg (the RMS phase error, 3.5324 deg before and 3.5326 deg after) and 0.0001 dB. The phase deck
keeps a fixed part of about 9 s (loading, the first gmin stepping and the reload), so it gains least.
Single runs of the decks now at other corners took 187.4 s for gain at tt, with 2 fallbacks where the
deck of commit e2feb0f fell back at 21 of its 128 codes and took 446.9 s (table below), 30.8 s for
phase at ff_cold with 1 fallback (5 of 15 and 75.9 s before), and 31.9 s for noise at tt (46.6 s
before), which read a noise figure of 14.93 dB. The pins deck, which is not changed but takes the 13
new nodesets, took 145.9 s at tt (179.6 s before).

The table below compares the decks before and after the nodesets were introduced, from `signoff sim`
runs on this machine with up to two ngspice runs at once (gvs_core extracted, 2026-12-24). The largest
change of any S21 between the two runs is given beside them.

| Bench  | Corner  | CPU before (s) | CPU after (s) | Largest S21 change      |
|--------|---------|----------------|---------------|-------------------------|
| gain   | ss_cold | 426.3          | 295.9         | 0.0002 dB, 0.003 deg    |
| gain   | tt      | 578.3 (3)      | 446.9         | 0.0003 dB, 0.004 deg    |
| sparam | tt      | 277.8          | 158.4 (1)     | 0.0002 dB, 0.0004 deg   |
| phase  | tt      | 68.3 (2)       | 55.2          | 0.0002 dB, 0.004 deg    |
| supply | tt      | 98.4           | 80.0          | 0.0003 dB, 0.004 deg    |
| noise  | tt      | 72.7           | 46.6          | 0.002 % of output noise |
| phase  | ff_cold | -              | 75.9          | -                       |
| pins   | tt      | -              | 179.6         | -                       |
| pins   | ff_cold | -              | 200.1         | -                       |

(1) With nodesets on the nets outside the drawn core only, as first written.
(2) The deck that signoff wrote, run again by hand under /usr/bin/time.
(3) From the raw file that gvs/cpu.py wrote at the end of the run.

The figures of those benches moved by at most 0.0007 deg (the supply coupling at tt, 0.3295 deg before
and 0.3302 deg after) and 0.0001 dB. At tt the gain bench fell back to gmin stepping at 21 of its 128
codes, and at ss_cold at 2.

The pins bench takes one S-parameter analysis per state. Its deck makes rf_in, rf_out and each of the
four supply and ground pins a port, so that one operating point and one `sp` run at 2.2 GHz give the
state's six-port S-matrix, and gvs/post/pins.py terminates that matrix for each pin inductance. A port
source of ngspice 45 keeps its z0 in series in every analysis, the operating point included. In a test
deck, 1 V behind a 50 ohm port into 50 ohm read 0.5 V in the operating point, and a port of 0.1 ohm in
series with 0.5 and 1 ohm from 1 V carried 0.625 A. Each pin of the deck therefore reaches the board
through a port in series at 0 V with z0 = 0.1 ohm, which stands for the pin's 0.1 ohm at DC, and the
supply's 0.5 ohm stays in the deck, so the operating point is that of the bench with inductors. The RF
ports put 50 ohm to ground at DC, as the source and load resistors did. ngspice writes S_i_j in power
waves on each port's own z0, and a port may float between two nets. The post script terminates port k
in Z_k through its reflection (Z_k - z0_k)/(Z_k + z0_k): rf_in is driven by 1 V behind 50 ohm, rf_out is
loaded by 50 ohm and every pin is terminated in 0.1 ohm plus jwL. S21 is 2 v(rf_out), as in the deck
with inductors. On a four-port RC test deck with a floating port, this matched an `ac` run of the same
network with its terminations in place to seven digits.

The table below compares the two decks on the circuits of commit e2feb0f (`signoff sim`, gvs_core
extracted, 2026-12-24, two runs at once), the fault on a patched copy. The deck with inductors is that
of commit c2ab315, which solved three operating points and reloaded the circuit once per state. The
largest change of any state's S21 is taken over the three inductances.

| Run          | Corner  | CPU before (s) | CPU after (s) | RMS phase error, 0.1 / 0.3 / 1 nH | Largest S21 change     |
|--------------|---------|----------------|---------------|-----------------------------------|------------------------|
| pins         | tt      | 199.0          | 63.4          | 0.74 / 0.77 / 1.02 deg            | 0.0001 dB, 0.0011 deg  |
| pins         | ff_cold | 192.7          | 84.6          | 4.44 / 4.44 / 4.49 deg            | 0.0003 dB, 0.0013 deg  |
| pins, fault  | ff_cold | 202.5          | 62.8          | 4.55 / 5.80 / 15.11 deg           | 0.00002 dB, 0.0001 deg |

The new deck solves state 0 by gmin stepping, copies it into the nodesets once and solves the 16 states
from them, as the phase bench does. At ff_cold two states fell back to gmin stepping. Taking each
state's nodesets from the state before, with a reload per state, cost 130.7 s at tt. The 1.02 deg at
1 nH and tt differs from the 1.04 deg of section 3 because the tanks and the bias have changed since
commit c2ab315, and the deck with inductors reads 1.02 deg on them too.

The sideband bench uses a 30 ps maximum step, chosen by the comparison below of phase state 0 at
ss_cold (schematic core, 2026-12-23) against a 5 ps reference. The walk and p1db keep 20 ps.

| Maximum step | Sideband, state 0 | Difference to 5 ps | CPU time of the run |
|--------------|-------------------|--------------------|---------------------|
| 5 ps         | -35.81 dBc        | -                  | 431 s               |
| 20 ps        | -35.66 dBc        | 0.15 dB            | 127 s               |
| 30 ps        | -35.57 dBc        | 0.24 dB            | 85 s                |
| 40 ps        | -35.45 dBc        | 0.36 dB            | 69 s                |

A 40 ps step misses the 0.3 dB allowed against the reference, so it is not used. The coarser steps read
the sideband higher, which errs on the safe side.

The settle bench runs one transient of 451.5 ns and one held-code deck (three operating points and AC
runs, and two 15 ns transients) side by side. Its step was chosen by the comparison below, a shorter
deck of the (8, 7) to (5, 0) change at ss_cold (load to (8, 7) at 1.5 ns, (5, 0) at 31.5 ns, 80 ns
after it, with the VGA replica already at eight times its current and the mirror still on nbias),
each against AC at its own warped frequency (gvs_core extracted).

| Maximum step | Settling of (5, 0) | vbv lasting step | CPU time of the run |
|--------------|--------------------|------------------|---------------------|
| 5 ps         | 50.00 ns           | -0.092 mV        | 391 s               |
| 10 ps        | 50.45 ns           | -0.094 mV        | 219 s               |
| 20 ps        | 50.91 ns           | -0.113 mV        | -                   |
| 30 ps        | 49.09 ns           | -0.126 mV        | 96 s                |
| 40 ps        | 37.27 ns           | -0.128 mV        | -                   |

A 40 ps step misreads the ringing of the tank's common mode and reads 13 ns short, so 30 ps is used.
The whole bench took 424 to 473 s of CPU time at ss_cold with it, and 550 s with a 20 ps step.

## 11 Changes from the published design

GenVectorShifter starts from the phase shifter of A Variable High Gain and High Dynamic Range CMOS Phase
Shifter for Phased Array Antenna Applications (sections 5 and 6). Its changes are given below in the
order of that design's blocks, with the reason for each.

### 11.1 Quadrature hybrid (section 5, Fig. 15)

The published RC-CR hybrid uses 71.18 ohm and 1.02 pF per arm, with both arms matched to 100 ohm. Here
each arm has 100 ohm and 729.5 fF of the PDK's rppd and MIM, and a 3.6 nH series inductor matches the
hybrid and its balun loads to 50 ohm. The values put w R C at 1.010 at 2.2 GHz at tt, and they matter, because a 10 % error in w R C alone
gives about 1.9 deg of RMS phase error with this weight table (a known answer of the behavioural
model's tests). The
common node returns to the balun bias through 10 kohm, so the hybrid also carries the balun gates' DC.

### 11.2 Active baluns (section 5, Fig. 16)

The common-source and follower balun is kept, but its outputs are AC-coupled into a differential gain
stage that the published design does not have, because the VM's gates need a bias of their own and more
drive than the balun gives. Each balun runs from its own supply node behind about 150 ohm with 20 pF of
MIM and about 146 pF of MOS gate capacitance. The common-source output follows that node and the
follower output does not, so without the filter supply ripple entered the gain stage as a differential
signal and moved the gain at the ripple's frequency (doc/failures, note on the supply sideband).

### 11.3 Vector modulator and its control (section 5, Figs. 13 and 14)

The published modulator sets its I and Q weights with four analog tail voltages. Here each half is 13
unit slices in segments of 5, 4, 3 and 1, each slice a unit pair on its own unit tail source, and plus,
minus and dump switches set the signed weights 0, 5, 9, 12 and 13 by counting units. Analog tail
voltages do not track over the corners, and a shared pair's gm goes as the square root of its current,
so the weights would bend. Every unit conducts in every state, which keeps the supply current and the
gain stages' load the same for all 128 code pairs. A decoder registers the codes on the rising edge of
load and asserts the new lines before it releases the old ones, so no unit loses its current path during
a change.

### 11.4 VGA and output (section 5, Fig. 13)

The published VGA varies the bias of its tail transistor. Here 24 units steer their currents after
their pairs to the tank or to vdd, in groups of 3, 1, 1, 2, 3, 3, 5 and 6, so every pair always
conducts and the modulator's tank sees the same load at every gain code. Each unit also has two
always-off copies of its on switches that go to the opposite output, because the drawn wiring coupled
each pair drain into its own output only (doc/failures, note on the phase drift with the core
extracted). A PMOS across the VGA tank for each gain group conducts while the group is off, because
each unit that turns on adds loss and capacitance to the tank and lifted the low gain codes above
20 log(n/24) (doc/failures, note on the gain-step error at the ff_hot_wcs crossing). The output is a
source follower with a matched dummy follower into an on-chip 50 ohm load, so the two signal currents
cancel in vdd.

### 11.5 Device sizes (section 5, Table 3)

The published sizes are for a 0.18 um process and are not reused. Every size here is given beside its
device in the xschem cells and in the script that draws gvs_core, with its reason.

### 11.6 Results (section 6, Table 4)

The published results are a single typical simulation in a commercial simulator, with an RMS phase
error of 2 deg at 2.2 GHz, 14.2 dB of gain, a 20 dB gain range, -20 dBm input P1dB and 98.65 mW. The
figures of section 3 come from ngspice at four corners and from 32 mismatch samples, with gvs_core
extracted. They trade gain, gain range and compression for a supply power under 40 mW from 1.2 V.
