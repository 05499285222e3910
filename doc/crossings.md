# GenVectorShifter crossing corners

## 1 Corners

The sign-off corners move the transistors and the passives together. The crossings below set them
against each other within the specification's ranges of supply (1.08 to 1.32 V) and temperature (0 to
70 C). They are defined in signoff/crossings/gvs_crossings.toml, which includes the sign-off
configuration and adds the two corners, so every row and bench is the same as in CI. CI does not run
them.

| Corner      | Transistors | Supply (V) | Temperature (C) | rppd, cap_cmim, HBT |
|-------------|-------------|------------|-----------------|---------------------|
| ss_cold_bcs | ss          | 1.08       | 0               | bcs                 |
| ff_hot_wcs  | ff          | 1.08       | 70              | wcs                 |

`make -j4 crossings` runs the benches vmcomp, vgacap, gain, sparam, phase, margins and supply once at
each crossing with `signoff sim`, four runs at a time, and prints each run's rows. It fails when a row
is missed or a run stops. The walk, sideband, p1db and noise benches are not run at the crossings.
Every block is exercised by the AC benches (phase and sparam carry the whole chain, and gain the VGA),
vmcomp and vgacap are the block benches of the vector modulator and the VGA, and margins and supply
print the operating-point checks of the design review. A run of all 14 took 7.5 minutes of wall time.

## 2 Results

The table below gives every figure that the crossing runs printed for a row, with gvs_core simulated
from its extraction (fingers merged) and the other blocks from the schematic with estimated wire loads,
without mismatch. The runs were made with `make -j4 crossings` on 2026-12-23 on the design with the
balun supply filter, 6 um VGA switches and R2 of the vbv replica at 16.4 um.

| Row                               | Limit     | ss_cold_bcs | ff_hot_wcs | Bench   |
|-----------------------------------|-----------|-------------|------------|---------|
| RMS phase error (deg)             | 5 max     | 4.42        | 3.72       | phase   |
| RMS gain error (dB)               | 1 max     | 0.66        | 0.56       | phase   |
| Lowest S21, 2.0 to 2.3 GHz (dB)   | 4 min     | 6.89        | 6.52       | sparam  |
| Highest S11 (dB)                  | -7 max    | -12.8       | -16.5      | sparam  |
| Highest S22 (dB)                  | -7 max    | -11.8       | -12.9      | sparam  |
| Least mu, 0.1 to 20 GHz           | 1 min     | 1.19        | 1.28       | sparam  |
| Gain range (dB)                   | 15 min    | 17.50       | 17.04      | gain    |
| Phase drift across gain (deg)     | 5 max     | 3.38        | 1.63       | gain    |
| Largest gain-step error (dB)      | 1 max     | 0.56        | 1.02 (1)   | gain    |
| Least Vds margin (mV)             | 50 min    | 54.7        | 81.7       | margins |
| Phase change, 0.5 ohm to 0 (deg)  | 0.3 max   | 0.37 (2)    | 0.32 (2)   | supply  |
| VM compression at 100 mV (dB)     | 0.3 max   | 0.65 (2)    | 0.47 (2)   | vmcomp  |

(1) Missed by the design of that run. Every code below 7 lay above 20 log(n/24), by 1.02 dB at code 0,
because each VGA unit that turns on adds loss and capacitance across the VGA tank. A PMOS across the
tank for each gain group, conducting while the group is off, now keeps the tank's load the same at every
code, and the gain bench reads 0.09 dB at ff_hot_wcs with a gain range of 18.01 dB and a phase drift of
0.49 deg (signoff sim, 2026-12-23, gvs_core extracted). The attempts are recorded in the note on the
gain-step error at the ff_hot_wcs crossing (doc/failures). The other crossing benches were not rerun
for that change.

(2) Missed. These rows also miss at the four sign-off corners and are listed in signoff/pending.

The first crossing runs, on 2026-12-23 before the tail-bias, balun-supply and VGA changes and before
gvs_core was simulated from its layout, missed the lowest S21 at ss_cold_bcs (3.35 dB in states 4 and
12 at 2.0 GHz); it is now met. The first run of this design read a VGA tail margin of 46.2 mV at
ss_cold_bcs, which was mended by lengthening R2 of the vbv replica from 15.5 um to 16.4 um (doc/failures,
note on VGA unit headroom); the table gives the run after that change.

The design-review figures of the same runs are given below. They are printed and not judged.

| Figure                              | ss_cold_bcs | ff_hot_wcs | Bench   |
|-------------------------------------|-------------|------------|---------|
| v(i) - v(vb) (mV)                   | -0.074      | -0.080     | phase   |
| v(q) - v(vb) (mV)                   | -0.0004     | -0.0004    | phase   |
| Stack with the least Vds margin     | VGA tail    | VGA pair   | margins |
| VGA input capacitance, code 0 (fF)  | 586.9       | 591.7      | vgacap  |
| VGA input capacitance, code 7 (fF)  | 594.3       | 593.3      | vgacap  |
| Change against VM tank (%)          | 0.71        | 0.15       | vgacap  |

## 3 Open items

The VGA tail margin at ss_cold_bcs was mended. The gain-step error at ff_hot_wcs, the VM compression and
the supply coupling are listed in signoff/pending. A crossing cannot be kept as a row of the sign-off
configuration alone, because a corner added there runs every bench at it, so the crossings are held by
their rows only when `make crossings` runs.
