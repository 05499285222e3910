# GenVectorShifter datasheet

## 1 Description

GenVectorShifter is a 2.2 GHz active vector-modulator phase shifter on IHP SG13G2 with sg13_lv devices.
It gives 16 phase states 22.5 deg apart and 8 gain states over at least 18.09 dB (gain bench in the CI run of commit 19e76d8, core extracted), from one 1.2 V supply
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
in a fresh clone on 2026-12-24 (commit 19e76d8). The source column says where each figure comes from.
Extracted means the whole circuit with gvs_core simulated from its extraction, each drawn multi-finger
transistor as one device with ng set to its finger count, and the other blocks from their schematics
with estimated wire loads, without mismatch. Simulated finger by finger, as Magic writes the netlist,
the lowest S21 fails the specification's 4 dB at ss_hot and ss_cold (state 8 at 2.3 GHz, in a run of
the whole chain outside CI at gain code 7 with that netlist, not repeated for this table). Model means
the behavioural model of section 5, fitted to block runs of the same corner. A dash marks a corner that
the row is not judged at.

| Row                               | Limit     | tt       | ss_cold  | ss_hot   | ff_cold  | Source    |
|-----------------------------------|-----------|----------|----------|----------|----------|-----------|
| RMS phase error (deg)             | 5 max     | 0.72     | 3.53     | 3.69     | 4.43     | extracted |
| RMS gain error (dB)               | 1 max     | 0.14     | 0.54     | 0.56     | 0.66     | extracted |
| Lowest S21, 2.0 to 2.3 GHz (dB)   | 4 min     | 8.71     | 7.58     | 4.98     | 10.38    | extracted |
| Highest S11 (dB)                  | -7 max    | -15.2    | -16.6    | -16.5    | -12.8    | extracted |
| Highest S22 (dB)                  | -7 max    | -12.1    | -13.3    | -13.8    | -10.8    | extracted |
| Least mu, 0.1 to 20 GHz           | 1 min     | 1.23     | 1.28     | 1.29     | 1.17     | extracted |
| Gain range (dB)                   | 15 min    | 18.28    | 18.31    | 18.09    | 18.50    | extracted |
| Phase drift across gain (deg)     | 5 max     | 0.77     | 0.51     | 0.15     | 0.73     | extracted |
| Walk, states landed               | 17 min    | 17       | 17       | 17       | 17       | extracted |
| Sideband, worst state (dBc)       | -36 max   | -41.13   | -39.05   | -39.83   | -42.00   | extracted |
| Supply power (mW)                 | 40 max    | 35.2     | -        | -        | -        | extracted |
| Model against transistors (deg)   | 1 max     | 0.0012   | 0.14     | 0.14     | 0.12     | model     |
| Logic bench failures              | 0 max     | 0        | -        | -        | -        | RTL and netlist |
| Code pairs checked                | 128 min   | 128      | -        | -        | -        | RTL and netlist |
| Unknown outputs after reset       | 0 max     | 0        | -        | -        | -        | RTL and netlist |
| Route violations                  | 0 max     | 0        | -        | -        | -        | routed decoder |
| Setup slack, slow and fast (ns)   | 0 min     | 5.91     | -        | -        | -        | routed decoder |
| Hold slack, slow and fast (ns)    | 0 min     | 0.47     | -        | -        | -        | routed decoder |
| Input P1dB, stretch (dBm)         | -20 min   | -21.2    | -23.3    | -21.0    | -23.1    | extracted |
| Noise figure, stretch (dB)        | 12 max    | 14.9     | -        | -        | -        | extracted |

The rows of the project's own configuration from the same run are given below.

| Row                                        | Limit    | tt       | ss_cold  | ss_hot   | ff_cold  |
|--------------------------------------------|----------|----------|----------|----------|----------|
| Largest gain-step error against 20 log(n/24) (dB) | 1 max | 0.22 | 0.26     | 0.03     | 0.44     |
| Least Vds margin (mV)                      | 50 min   | 76.5     | 59.6     | 51.4     | 63.8     |
| Lowest unit tail voltage in a change (V)   | 0.15 min | 0.363    | 0.205    | 0.224    | 0.511    |
| Release ratio, worse step                  | 1.5 min  | 1.76     | 1.63     | 1.72     | 1.82     |
| Held-load step lands on state 8            | 1 min    | 1        | 1        | 1        | 1        |
| Settling after a load edge (ns)            | 100 max  | 9.09     | 10.00    | 10.45    | 8.64     |
| Sideband, change between two windows (dB)  | 0.5 max  | 0.12     | 0.10     | 0.09     | 0.06     |
| RMS phase error, 0.1 to 1 nH in each pin (deg) | 5 max | 1.02    | 3.59     | 3.80     | 4.49     |
| Phase change, 0.5 ohm to 0 (deg)           | 0.3 max  | 0.33 (1) | 0.34 (1) | 0.34 (1) | 0.34 (1) |
| VM compression at 100 mV (dB)              | 0.3 max  | 0.33 (1) | 0.35 (1) | 0.31 (1) | 0.37 (1) |

(1) Missed, and listed in signoff/pending with the attempts made.

The phase bench prints its RMS errors at 2.0, 2.1 and 2.3 GHz beside the 2.2 GHz rows (DR-17), as
figures without a row. From the same run:

| RMS phase error (deg) / RMS gain error (dB) | tt          | ss_cold     | ss_hot      | ff_cold     |
|---------------------------------------------|-------------|-------------|-------------|-------------|
| 2.0 GHz                                     | 2.26 / 0.33 | 1.68 / 0.25 | 1.85 / 0.27 | 6.33 / 0.95 |
| 2.1 GHz                                     | 1.37 / 0.20 | 2.62 / 0.40 | 2.79 / 0.42 | 5.36 / 0.80 |
| 2.2 GHz (the rows)                          | 0.72 / 0.14 | 3.53 / 0.54 | 3.69 / 0.56 | 4.43 / 0.66 |
| 2.3 GHz                                     | 0.91 / 0.18 | 4.41 / 0.67 | 4.56 / 0.69 | 3.53 / 0.54 |

The specification's 5 deg therefore holds at every frequency of the band at tt, ss_cold and ss_hot,
and at ff_cold only at 2.2 and 2.3 GHz: at 2.0 and 2.1 GHz it reads 6.33 and 5.36 deg, because the
hybrid's w R C is lowest there at the fast passives. The corrector that would hold it is not built
(signoff/pending, dr17_quadrature_corrector).

The same run simulated 32 mismatch samples of the phase bench at tt, whose RMS phase error lies between
0.67 and 0.88 deg (mean 0.74 deg). The hybrid's w R C moves by about 20 % over the passive corners, and
that alone accounts for most of the RMS phase error away from tt (the model's hybrid term is 3.76 to
4.14 deg there). The supply power in the walk is 27.97 mW at ss_cold, 29.12 mW at ss_hot and 42.25 mW
at ff_cold (1.32 V), where no row applies; the bias cell of DR-19 draws about 0.4 mA more than the one
of the earlier runs.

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

The model's worst band figure lies at 2.0 GHz at tt and ff_cold, where the hybrid's w R C is 1/1.1 of
its value at 2.2 GHz. At ff_cold it exceeds the 5 deg that the specification sets at 2.2 GHz, as the
transistors' 6.33 deg at 2.0 GHz does in the table above. No row applies to it.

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
| Least Vds margin (mV), 50 min         | 76.5     | 59.6     | 51.4     | 63.8     |
| Stack with the least margin           | VM pair  | VGA pair | VGA pair | VM pair  |
| Phase change, 0.5 ohm to 0 (deg)      | 0.33 (1) | 0.34 (1) | 0.34 (1) | 0.34 (1) |
| VM compression at 100 mV (dB), 0.3 max | 0.33 (1) | 0.35 (1) | 0.31 (1) | 0.37 (1) |

(1) Missed, and listed in signoff/pending.

The margins bench runs with the 1 nS node shunts of the AC decks, which raise its least margin at ss_hot
by about 3 mV, so without them the margin there is about 0.5 mV above the 50 mV (signoff/pending,
held_deck_shunts).

The phase change with the supply resistance is almost entirely a shift common to the 16 states, from the
12.5 mV DC drop across the 0.5 ohm, and its spread about that shift was 0.014 deg at ff_cold (a one-state AC deck of the schematic, before the core was drawn). The
first operating point of each AC bench is found by gmin stepping, because direct Newton iteration diverges
on the decoder's gate chains, and the later ones by direct iteration from nodesets (section 10). The noise shares at tt in state 0 are 41 % in the baluns, 33 % in the gain
stages, 10 % in the hybrid, 7 % in the drawn core and 4 % in the source (noise bench of the same run, 14.9 dB).

The pins bench puts 0.1, 0.3 and 1 nH with 0.1 ohm in series with each of vdd, vdd_out, vss and
vss_out (DR-18), and its worst RMS phase error is the row pins_phase_rms. From the same run:

| Pins, RMS phase error (deg) | tt   | ss_cold | ss_hot | ff_cold |
|-----------------------------|------|---------|--------|---------|
| 0.1 nH                      | 0.74 | 3.53    | 3.69   | 4.44    |
| 0.3 nH                      | 0.77 | 3.54    | 3.71   | 4.44    |
| 1 nH                        | 1.02 | 3.59    | 3.80   | 4.49    |

With 1 nH in every pin and the followers' drains on vdd, the pins bench read 6.42 deg at ff_cold, which
is why they have the pin vdd_out (doc/failures, note on the output stage's supply pin), and with the
output stage returned to vss (the planted fault of section 9) 4.55, 5.80 and 15.11 deg at ff_cold.

The walk checks each code change that the decoder makes before it breaks. The table below gives, for the
2 to 10 step and for the 0 to 8 step with load held high for 50 ns, the time from the load edge to the
last new line reaching 93 % of vdd and to the first replaced line leaving it, the lowest tail voltage of
the changed units, and where the held-load step lands 10 ns after the edge.

| Figure                                   | tt          | ss_cold     | ss_hot      | ff_cold     |
|------------------------------------------|-------------|-------------|-------------|-------------|
| 2 to 10: arrive / release (ns)           | 0.95 / 1.80 | 1.47 / 2.60 | 1.47 / 2.72 | 0.66 / 1.29 |
| 0 to 8, load high: arrive / release (ns) | 1.01 / 1.78 | 1.58 / 2.57 | 1.57 / 2.70 | 0.70 / 1.28 |
| Release ratio, worse step (1.5 min)      | 1.76        | 1.63        | 1.72        | 1.82        |
| Lowest tail voltage (V, 0.15 min)        | 0.363       | 0.205       | 0.224       | 0.511       |
| Held-load step against state 8           | 0.2 deg, 0.06 dB | 1.6 deg, 0.27 dB | 2.0 deg, 0.30 dB | 0.1 deg, 0.01 dB |

These come from the same CI run, whose walk runs at a 30 ps step with its drive moved so that the
step's frequency warping lands on 2.2 GHz (section 10).

The settle bench loads (0, 7), (8, 7) and (5, 0) after reset, each held for 150 ns, with the decoder as
transistors. The carrier is read over windows of 11 carrier periods (5 ns) that follow each other every
period, each resampled onto a uniform grid by a cubic spline before its single-bin DFT. A step settles
at the end of the last window that lies more than 1 deg or 0.1 dB from the final code's steady state,
which comes from an AC run of the same circuit, supply and ports with the codes held on gvs_top's pins.
The lasting step of a bias node is its 5 ns mean furthest from its operating point in the final code,
from 10 ns after the edge to the end of the hold.

The transient is integrated with the trapezoidal rule at a fixed 50 ps step. At a fixed step h it
reaches at 2.2 GHz the steady state that the circuit has at tan(pi f h)/(pi h), 2.2920 GHz, so the AC
reference is read there. Read against 2.2 GHz the reference would be well over 1 deg away (0.70 dB and
10.9 deg at ss_cold at 30 ps). The input is -50 dBm, because at -30 dBm the held code (0, 7) at ss_cold
read 0.175 dB below AC, against 0.002 dB at -50 dBm and 0.0002 dB at -70 dBm (20 ps step). The held deck
takes out the 1 nS node shunts that the AC benches use for their operating points, which moved S21 by
0.22 dB (doc/failures, note on the operating point of the held-code decks). Every run checks the method
on the held code (5, 0) started from its operating point, at -50 and -60 dBm, and stops if either drive
reads more than 0.01 dB or 0.1 deg from AC or the two differ by more than 0.005 dB or 0.05 deg.

The figures below come from the same CI run (gvs_core extracted, the other blocks from their
schematics), with the VGA replica at eight times its earlier current, the replicas' mirror fed from the
reference diode and the VM tank's de-Q resistor split about vdd (DR-19).

| Figure                                   | tt       | ss_cold  | ss_hot   | ff_cold  |
|------------------------------------------|----------|----------|----------|----------|
| Settling, reset to (0, 7) (ns)           | 6.82     | 7.73     | 8.18     | 6.82     |
| Settling, (0, 7) to (8, 7) (ns)          | 9.09     | 10.00    | 9.55     | 8.18     |
| Settling, (8, 7) to (5, 0) (ns)          | 9.09     | 10.00    | 10.45    | 8.64     |
| Lasting step of nbias (mV)               | -0.034   | -0.030   | -0.030   | -0.042   |
| Lasting step of vbv (mV)                 | -0.118   | -0.099   | -0.103   | -0.128   |
| Lasting step of vbg (mV)                 | -0.009   | -0.008   | -0.008   | -0.013   |
| Held code against AC at -50 dBm (dB)     | -0.0042  | -0.0049  | -0.0041  | -0.0044  |
| Held code against AC at -50 dBm (deg)    | 0.001    | 0.001    | 0.001    | 0.001    |
| CPU time (s)                             | 331      | 329      | 333      | 322      |

Before the de-Q resistor was split, the same bench (30 ps step, single runs) read the three changes
settled in up to 11.82, 32.73 and 49.09 ns (ss_cold), because each code change rang a common-mode
resonance of the VM tank at 2.47 GHz with a Q near 100 (doc/failures, note on the common mode of the VM
tank). With the earlier bias cell the bench at ss_cold read vbv at -0.472 mV, and with the replica alone
changed ff_cold still read -0.304 mV (doc/failures, note on the bias steps after a code change).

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
commit 19e76d8, with gvs_core extracted, at tt. Each figure names that run.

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
against the row it must fail, at every corner that row is judged at. Each was caught in the CI run of
commit 19e76d8; the worst value of the failed row with the fault is given beside it.

| Fault                                                     | Part        | Row that fails      | With the fault, worst corner |
|-----------------------------------------------------------|-------------|---------------------|------------------------------|
| Q-arm resistor of the hybrid ten times too long           | circuit     | phase_rms           | 15.55 deg (ff_cold)          |
| Gain-stage load R2 ten times too long                     | circuit     | vds_margin          | -159.3 mV (ss_hot)           |
| A plus drain of the core drawn onto t1p's other side      | layout      | LVS (core)          | LVS mismatch                 |
| One VGA group of the decoder one gain code late           | logic       | logic_failures      | 322584 mismatches            |
| Output stage returned to vss instead of vss_out           | circuit     | pins_phase_rms      | 15.11 deg (ff_cold, 1 nH)    |

The ground fault reads 9.74 to 15.11 deg over the four corners, against 4.49 deg at most without it.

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

CI is held to 240 core-minutes (the user and system time of the whole of `.ci/run`) and 30 minutes of
wall time on 8 cores, so that a 2-core machine finishes it well within the 120 minutes at which a landing
is refused. The CI run of commit 19e76d8 (fresh clone, 8 cores, empty HOME, 2026-12-24) took 192.7
core-minutes and 26.4 minutes. Every bench prints its CPU time as cpu_s, the user and system time of
its ngspice runs (gvs/usage.py, or gvs/cpu.py inside a deck). The table below gives them from that run.

| Bench    | Kind                                              | tt     | ss_cold | ss_hot | ff_cold | Core-minutes |
|----------|---------------------------------------------------|--------|---------|--------|---------|--------------|
| sideband | 16 transient states in 4 sessions, and the worst again over two windows | 1054.9 | 1075.8 | 1059.0 | 1065.0 | 70.9 |
| p1db     | 16 transient states, one run each                 | 444.1  | 467.9   | 730.3  | 430.4   | 34.5         |
| settle   | one 451.5 ns transient and the held-code deck     | 331.2  | 329.1   | 332.9  | 322.3   | 21.9         |
| walk     | 4 transient chunks and the held-load step         | 234.0  | 239.8   | 227.1  | 227.6   | 15.5         |
| gain     | AC, 16 states by 8 gain codes                     | 146.9  | 129.9   | 136.9  | 208.2   | 10.4         |
| phase    | AC, 16 states; 32 mismatch samples at tt (598.7 s in all) | 17.7 | 19.5 | 19.3 | 26.2   | 11.4         |
| sparam   | AC, 16 states at 2 gain codes, band and wide      | 63.9   | 63.0    | 64.3   | 77.2    | 4.5          |
| pins     | one six-port sp per state                         | 38.6   | 39.0    | 37.0   | 43.8    | 2.6          |
| supply   | AC, 16 states with and without 0.5 ohm            | 34.4   | 40.2    | 34.3   | 44.0    | 2.5          |
| model    | block decks and the model's records               | 20.2   | 21.3    | 22.3   | 31.2    | 1.6          |
| vmcomp   | VM transient at 10 and 100 mV                     | 24.6   | 18.2    | 16.7   | 19.7    | 1.3          |
| margins  | operating point                                   | 11.8   | 6.7     | 6.5    | 8.7     | 0.6          |
| noise    | noise, 16 states                                  | 31.7   | -       | -      | -       | 0.5          |
| flow     | OpenROAD flow and two timing corners              | 59.4   | -       | -      | -       | 1.0          |
| logic, reset | Icarus                                        | 11.3   | -       | -      | -       | 0.2          |

The benches add up to 179.4 core-minutes. The rest, 13.3, is the build, the tests, signoff/core.toml
(DRC, LVS, extraction, the core's phase bench and its fault) and the four planted faults, which took
98 s of wall time after the benches. At ss_hot ten p1db states lay above the levels and were run again
2 dB higher, and at two corners one state's operating point took the second gmin ratio (doc/failures,
note on the p1db operating point). The transient benches set up to four single-thread ngspice runs
going at once, so wall time follows the whole run's CPU time over the 8 cores.

The decoder carries 1050 transistors (200 kit cells) in the transient benches, because only the 7 code
bits are registered, and the extracted core 450 transistors. The AC benches carry the decoder with its 7
flops held as kit buffers (854 transistors) and step their codes with alter, so each deck is parsed once
and keeps one mismatch draw for all its states. In a transient, about nine tenths of the CPU time is the
load of the matrix, most of it the PSP model of the 1500 transistors, at about 3.5 Newton iterations a
step (ngspice's rusage on an 8 ns copy of the sideband deck at ss_cold); tighter or looser vntol and
abstol and device bypass changed neither. The transients therefore save time only by taking fewer steps.

### 10.1 Steps of the transient benches

Each transient bench takes the largest fixed maximum step that a recorded comparison with a 5 ps run
allows, all with trapezoidal integration, because gear damps the tanks (doc/failures, note on tank
damping in the transient benches). The comparisons are one-off `signoff sim` runs or copies of their
decks, gvs_core extracted, 2026-12-24.

| Bench    | Step   | Compared with 5 ps                                                              | CPU time, 5 ps and chosen |
|----------|--------|---------------------------------------------------------------------------------|---------------------------|
| sideband | 60 ps, xmu=0.45 | states 3, 6, 7 and 0 at ss_cold and 6 at ff_cold read 0.5 to 1.0 dB high, on the safe side; two windows within 0.16 dB | 17 to 21 min of wall time (CPU not printed) and 129 to 136 s for a 220 ns state in CI |
| settle   | 50 ps  | settling 7.73, 8.64, 10.00 ns at 5 ps against 7.73, 10.00, 10.00 ns at ss_cold; bias steps within 0.003 mV | 1957 s and 303 s (transient) |
| walk     | 30 ps, drive prewarped | least tail voltage 0.2049 and 0.2050 V, release ratio 1.633 and 1.630, 17 states landed, at ss_cold | 1094 s and 248 s |
| p1db     | 20 ps, trtol=70 | 0.09 to 0.11 dB above the 5 ps run at ss_cold (states 0 and 12)          | -                         |

The sideband's load and reset inputs have tanh edges, because the corners of a PWL source are
breakpoints, at each of which ngspice cuts the step to a first-order one, and that disturbance, repeated
by the 10 MHz strobe, read as sideband (-38.83 dBc with PWL edges at 50 ps against -39.94 with tanh
edges, state 6 at ss_cold). At 60 ps plain trapezoidal integration left the two windows of state 3 at
ss_cold 1.90 dB apart, which failed the window row in CI, so the sideband mixes in a little backward
Euler (xmu=0.45); at 70 ps the windows of state 7 were 0.43 dB apart (doc/failures, note on the sideband
windows at a 60 ps step). Its 16 states run in four ngspice sessions of four, each state from its own
operating point with its phase bits set by alter, and its window opens 12 ns after the first load
(section 4). The settle bench reads its AC reference at the bilinear image of 2.2 GHz, and the walk
drives its source at the frequency whose image is 2.2 GHz, tan^-1(pi f h)/(pi h), so that its phasors
stand for 2.2 GHz whatever the step; plain xmu would break that map, so neither uses it. At 40 ps the
walk cut more steps at its edges and took 276 s. At 30 ps the p1db bench read the source amplitude
1.5 % low over its 2-cycle windows and stopped, so p1db keeps 20 ps. At 60 ps the settle bench's own
check stopped it, the held code reading 0.067 dB and 0.82 deg from its AC reference, so settle keeps
50 ps. A 70 ps sideband step with xmu=0.4 read states 7 and 3 at ss_cold at -39.18 and -39.87 dBc with
their windows 0.11 and 0.28 dB apart, and state 6 at ff_cold at -41.99 dBc, 0.7 to 1.4 dB above the
5 ps runs; the 0.28 dB leaves too little of the 0.5 dB row for the 14 % of CPU time that it would
save, so the sideband keeps 60 ps.

The CI run of commit c3e01d5, whose decks differ from these only in how the source frequency is set,
took 230.4 core-minutes and 31.4 minutes, every bench 20 to 25 % more CPU time than above (sideband
86.5, p1db 36.8, settle 25.4 and walk 19.6 core-minutes), with the same figures.
The CI run of commit a902a1b, with the decks of c3e01d5, took 310.3 core-minutes and 42.6 minutes,
with the same figures; its transient benches printed 30 to 75 % more CPU time a corner than above
(sideband 1734.1 to 1769.0 s, p1db 583.8 to 960.2 s, settle 490.6 to 538.5 s and walk 384.3 to 404.9 s;
sideband 116.6, p1db 47.5, settle 34.1 and walk 26.3 core-minutes).

The p1db bench now holds a -40 dBm reference and two levels, -24 and -20 dBm, for 9 settling cycles and
a 2-cycle window each (15.0 ns). A state whose compression point lies outside the two levels is rerun
with both moved 2 dB towards it, at most three times. Each state has a run of its own, sets its codes with alter and prints its CPU time, and the bench prints the total as cpu_s. Every step is held at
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

### 10.2 Operating points of the AC benches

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
at state 0 of gain code 0. The decks other than noise use KLU, which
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

### 10.3 The pins bench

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
1 nH and tt differs from the 1.04 deg read on the circuits of commit c2ab315, because the tanks and the
bias have changed since, and the deck with inductors reads 1.02 deg on them too.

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
