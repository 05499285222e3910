# Gain-step error at the ff_hot_wcs crossing

At the crossing of fast transistors, 70 C and 1.08 V with slow passives (ff_hot_wcs), the gain bench
read a largest gain-step error of 1.02 dB against the 1 dB of the row, at code 0 and the same in every
state. Every code below 7 lay above 20 log(n/24), by 0.33 dB at code 6 and by more as fewer units were
on. The sign-off corners read 0.67 to 0.85 dB (CI run of commit 806800c).

## 1 Cause

A scratch ngspice deck built from the gain bench's deck at ff_hot_wcs (state 0, gvs_core extracted,
2026-12-23) drove a differential AC current into t2p and t2n with the input source off. The admittance that it gave across
the VGA tank is listed below.

| Code | Units on | Admittance at 2.2 GHz | Impedance at 2.2 GHz | Resonance  |
|------|----------|-----------------------|----------------------|------------|
| 0    | 3        | 3.650 + j2.065 mS     | 238.4 ohm            | 2.029 GHz  |
| 3    | 7        | 3.704 + j2.131 mS     | 234.0 ohm            | 2.024 GHz  |
| 7    | 24       | 4.035 + j2.439 mS     | 212.1 ohm            | 1.998 GHz  |

The tank impedance falls by 1.01 dB from code 0 to code 7, which accounts for the whole error. The 21
units that turn on add 0.385 mS of conductance and 0.374 mS of susceptance (27 fF) across the tank,
about 18 uS and 1.3 fF for each unit. Applied alone to code 0, the conductance lowers the impedance by
0.67 dB and the susceptance by 0.40 dB. The detuning of the tank is therefore the smaller part, and the
loss that an on unit adds to the tank the larger. Retuning cannot remove both, because the added conductance
lowers the impedance at any tuning, and the added capacitance raises it only with the tank above
2.2 GHz, where the phase drift across the gain codes grows.

## 2 Attempts

Each attempt changed an instance of gvs_top. It and the as-built design were run with `signoff sim`
of the gain bench on 2026-12-23, at ff_hot_wcs in the crossing configuration and at tt in the sign-off
configuration, with gvs_core extracted (the extraction was not edited), the other blocks from their
schematics and no mismatch. The figures are listed below, those of the as-built design at tt being
from the CI run of commit 806800c.

| Design                                | Step, ff_hot_wcs | Range    | Drift    | Step, tt | Range    | Drift    | Kept     |
|---------------------------------------|------------------|----------|----------|----------|----------|----------|----------|
| As built                              | 1.02 dB          | 17.04 dB | 1.63 deg | 0.84 dB  | 17.22 dB | 3.06 deg | -        |
| 1 VGA tank rl 2.8 to 2.3 um           | 0.92 dB          | 17.14 dB | 1.79 deg | 0.74 dB  | 17.32 dB | 2.91 deg | no       |
| 2 PMOS load across the tank per group | 0.09 dB          | 18.01 dB | 0.49 deg | 0.22 dB  | 18.28 dB | 0.77 deg | proposed |
| 3 VGA tank cw 21.6 to 20.4 um         | 1.03 dB          | 17.03 dB | 3.63 deg | 0.73 dB  | 17.33 dB | 4.55 deg | no       |

Attempt 1 lowers the tank's Q, so the units' loss is a smaller part of the tank's. It met the row, but
the gain at code 7 fell by 0.70 dB at ff_hot_wcs and 0.83 dB at tt, which would leave the lowest S21
at ss_hot (5.06 dB) close to its 4 dB limit.

Attempt 2 places one sg13_lv_pmos across the tank (t2p to t2n, bulk at vdd) for each gain group, with
its gate on the group's g_on line, so that it conducts while the group is off. Each is 0.5 um wide and
2 um long, with m equal to the group's unit count (1, 1, 2, 3, 3, 5 and 6). Its triode channel gives the
conductance of the units it stands for, and its gate capacitance the susceptance. In the scratch deck
at ff_hot_wcs, 0.3 um by 0.5 um left the impedance 0.60 dB too low at code 0, and 0.3 um by 1 um left
0.10 dB but 3.6 deg of phase between codes 0 and 7, because its channel added too little capacitance.
At 0.5 um by 2 um the impedance of code 0 and code 7 differs by 0.05 dB and 0.5 deg. The gain at
code 7 fell by 0.06 dB. At tt the codes lie 0.02 to 0.22 dB below 20 log(n/24), so the load
overcompensates a little there. A further run of the same design at ss_cold_bcs (gain bench,
2026-12-23, gvs_core extracted) read a step error of 0.31 dB with the codes below 20 log(n/24), a gain
range of 18.37 dB and a phase drift of 0.31 deg, against 0.56 dB, 17.50 dB and 3.38 deg as built (make crossings, 2026-12-23).

Attempt 3 moves the tank up toward 2.2 GHz, so that the capacitance of the on switches offsets part
of their loss. The tank stays below 2.2 GHz at ff_hot_wcs, so the step error did not fall there, while
the phase drift rose at both corners and came within 0.45 deg of its limit at tt.

## 3 Outcome

The PMOS load of attempt 2 is taken into gvs_top, with the devices of a group drawn as fingers of one
transistor (0.5 um per finger, 2 um long) instead of a multiplier. The model bench and the vgacap and
vmcomp benches carry the same load beside their own tank copies. The gain bench of the design as taken
(signoff sim, 2026-12-23, gvs_core extracted) reads the figures below.

| Corner     | Step error | Gain range | Phase drift |
|------------|------------|------------|-------------|
| tt         | 0.22 dB    | 18.28 dB   | 0.77 deg    |
| ff_hot_wcs | 0.09 dB    | 18.01 dB   | 0.49 deg    |

The row is met at ff_hot_wcs with 0.91 dB to spare, and the phase drift across the gain codes falls at
both corners. The sign-off corners are judged by the CI run, and the other crossing benches were not
rerun for this change.
