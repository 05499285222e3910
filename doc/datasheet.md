# GenVectorShifter datasheet

## 1 Description

GenVectorShifter is a 2.2 GHz active vector-modulator phase shifter on IHP SG13G2 with sg13_lv devices.
It gives 16 phase states 22.5 deg apart and 8 gain states over at least 17.2 dB (gain bench in the CI run of commit 806800c, core extracted), from one 1.2 V supply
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
VGA of 24 units, whose switches steer each unit's current to a second tank or to vdd; beside each on
switch sits an always-off copy that goes to the other output, so that a unit that is off couples its
pair drain equally into both outputs. A follower on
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

The table below gives the specification's rows at the four corners from the `signoff run` of `.ci/run`
in a fresh clone on 2026-12-23 (commit 806800c), with gvs_core simulated from its extraction (fingers
merged) and the other blocks from the schematic with estimated wire loads, without mismatch. A dash
marks a corner that the row is not judged at.

| Row                               | Limit        | tt       | ss_cold  | ss_hot   | ff_cold  |
|-----------------------------------|--------------|----------|----------|----------|----------|
| RMS phase error (deg)             | 5 max        | 0.72     | 3.53     | 3.69     | 4.43     |
| RMS gain error (dB)               | 1 max        | 0.14     | 0.54     | 0.56     | 0.66     |
| Lowest S21, 2.0 to 2.3 GHz (dB)   | 4 min        | 8.70     | 7.62     | 5.06     | 10.20    |
| Highest S11 (dB)                  | -7 max       | -15.2    | -16.6    | -16.5    | -12.8    |
| Highest S22 (dB)                  | -7 max       | -12.1    | -13.2    | -13.6    | -10.7    |
| Least mu, 0.1 to 20 GHz           | 1 min        | 1.23     | 1.28     | 1.29     | 1.17     |
| Gain range (dB)                   | 15 min       | 17.22    | 17.32    | 17.21    | 17.40    |
| Phase drift across gain (deg)     | 5 max        | 3.06     | 1.26     | 1.23     | 4.55     |
| Walk, states landed               | 17 min       | 17       | 17       | 17       | 17       |
| Sideband, worst state (dBc)       | -36 max      | -40.78   | -37.53   | -38.92   | -41.98   |
| Supply power (mW)                 | 40 max       | 34.7     | -        | -        | -        |
| Input P1dB, stretch (dBm)         | -20 min      | -21.7    | -23.4    | -21.0    | -24.0    |
| Noise figure, stretch (dB)        | 12 max       | 14.9     | -        | -        | -        |

The rows of the project's own configuration from the same run are given below.

| Row                                        | Limit    | tt       | ss_cold  | ss_hot   | ff_cold  |
|--------------------------------------------|----------|----------|----------|----------|----------|
| Largest gain-step error against 20 log(n/24) (dB) | 1 max | 0.84 | 0.74     | 0.85     | 0.67     |
| Least Vds margin (mV)                      | 50 min   | 76.2     | 62.3     | 53.6     | 63.5     |
| Lowest unit tail voltage in a change (V)   | 0.15 min | 0.361    | 0.202    | 0.225    | 0.508    |
| Release ratio, worse step                  | 1.5 min  | 1.76     | 1.63     | 1.72     | 1.82     |
| Phase change, 0.5 ohm to 0 (deg)           | 0.3 max  | 0.33 (1) | 0.34 (1) | 0.33 (1) | 0.34 (1) |
| VM compression at 100 mV (dB)              | 0.3 max  | 0.52 (1) | 0.66 (1) | 0.53 (1) | 0.52 (1) |

(1) Missed, and listed in signoff/pending with the attempts made.

The same run simulated 32 mismatch samples of the phase bench at tt, whose RMS phase error lies between
0.67 and 0.88 deg. The hybrid's w R C moves by about 20 % over the passive corners, and that alone
accounts for most of the RMS phase error away from tt. The supply power in the walk is 27.6 mW at
ss_cold, 28.7 mW at ss_hot and 41.6 mW at ff_cold (1.32 V), where no row applies.

The sideband was -35.91 dBc at ss_cold before the balun supply filter (CI run of 2026-12-23 on commit
9d82038, 4 um VGA switches); the filter lowered it by about 3 dB at every corner, which made room for
6 um VGA switches and the 50 mV of headroom (doc/failures, notes on the supply sideband and on VGA unit
headroom).

## 4 Design review checks

The operating-point checks at the four corners are given below, from the same CI run. The offsets come
from the phase bench without mismatch, so they show that the DC paths are symmetric. The margins bench
gives the least Vds - Vdsat over the balun, gain-stage, VM, unit-tail, VGA and output devices, with
gvs_core from its schematic, because the extraction adds capacitance only and leaves the operating
point as it is.

| Figure                                | tt       | ss_cold  | ss_hot   | ff_cold  |
|---------------------------------------|----------|----------|----------|----------|
| v(i) - v(vb) (mV)                     | -0.079   | -0.090   | -0.090   | -0.068   |
| v(q) - v(vb) (mV)                     | -0.0004  | -0.0005  | -0.0005  | -0.0003  |
| Least Vds margin (mV), 50 min         | 76.2     | 62.3     | 53.6     | 63.5     |
| Stack with the least margin           | VM pair  | VGA pair | VGA pair | VM pair  |
| Phase change, 0.5 ohm to 0 (deg)      | 0.33 (1) | 0.34 (1) | 0.33 (1) | 0.34 (1) |
| VM compression at 100 mV (dB), 0.3 max | 0.52 (1) | 0.66 (1) | 0.53 (1) | 0.52 (1) |

(1) Missed, and listed in signoff/pending.

The phase change with the supply resistance is almost entirely a shift common to the 16 states, from the
12.5 mV DC drop across the 0.5 ohm, and its spread about that shift was 0.014 deg at ff_cold (a one-state AC deck of the schematic, before the core was drawn). The
operating points of the AC benches are found by gmin stepping, because direct Newton iteration diverges
on the decoder's gate chains. The noise shares at tt in state 0 are 41 % in the baluns, 33 % in the gain
stages, 10 % in the hybrid, 7 % in the drawn core and 4 % in the source (noise bench of the same run).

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

## 5 Drawn core

The core (gvs_core) holds the 26 VM slices, their 26 unit tails and the 24 VGA units. It is drawn by
layout/gvs_core.tcl from the PDK's Magic device generators, and every size is a variable at the top of
the script. The layout is shown below (doc/gvs_core_layout.png, written by doc/gvs_core_layout.py).

![gvs_core layout](gvs_core_layout.png)

The slices are placed in the order I Q Q I, each directly above its tail. The 26 tails sit in one row in
the middle of three rows of tail devices, so the active row has a dummy row above and below it and
dummies at both ends (58 dummies in all). The I and Q centroids differ by 1/13 of a pitch, the least
that 13 units in a row allow, and the single-unit segments sit on the centre line. The VGA units are
spread by group, with the a side on t1p and t2p and the b side on t1n and t2n. Every port is labelled on
Metal3, and the tail nets ti0 to ti12 and tq0 to tq12 are labelled so that the walk can probe them.

The figures of the drawn core are listed below. They come from the `signoff run` of signoff/core.toml in
CI (commit 806800c), except the wiring capacitance per net, which was summed from the merged extraction
of the same run.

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

## 6 Simulation time

The transient benches run their states as single-thread ngspice runs, up to four at once, and print the
wall and CPU time of every run (run_s lines in their command.log). The decoder carries 1050 transistors
(200 kit cells), because only the 7 code bits are registered. The AC benches carry the decoder with its
7 flops held as kit buffers (854 transistors) and step their codes with alter, so each deck is parsed
once and keeps one mismatch draw for all its states.

The CPU time per run below comes from the `signoff run` of `.ci/run` in a fresh clone on 2026-12-23
(commit 806800c), with the core extracted. That CI run took 2640 s of wall time on 8 cores.

| Bench    | Runs a corner         | CPU time per run, tt / ss_cold / ss_hot / ff_cold (mean) | Longest run (wall) |
|----------|-----------------------|-----------------------------------------------------------|--------------------|
| walk     | 5 (4 chunks and hold) | 58 / 61 / 60 / 59 s                                       | 244 s              |
| sideband | 16 states             | 99 / 101 / 101 / 100 s                                    | 344 s              |
| p1db     | 16 states             | 78 s at tt alone (schematic core); 830 to 1023 s of wall time a corner in CI, 3 at once | - |

The wall time of a run is up to three times its CPU time, because the configurations and benches share
the 8 cores.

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

## 7 Changes from the published design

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
- Each balun runs from its own supply node behind about 150 ohm with 20 pF of MIM and about 146 pF of
  MOS gate capacitance. The common-source output follows that node and the follower output does not, so
  supply ripple on it enters the gain stage as a differential signal, which moves the gain at the
  ripple's frequency (doc/failures, note on the supply sideband).
- Each VGA unit has two always-off switches, copies of its on switches that go to the opposite output,
  because the drawn wiring coupled each pair drain into its own output only, and units that were off
  fed through and moved the phase across the gain codes (doc/failures, note on the phase drift with the
  core extracted).
