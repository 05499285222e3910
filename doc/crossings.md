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

`make -j2 crossings` runs the benches vmcomp, vgacap, gain, sparam and phase once at each crossing with
`signoff sim`, two runs at a time, and prints each run's rows. It fails when a row is missed or a run
stops. The walk, sideband, p1db and noise benches are not run at the crossings. Every block is
exercised by the AC benches (phase and sparam carry the whole chain, and gain the VGA), and vmcomp and
vgacap are the block benches of the vector modulator and the VGA.

## 2 Results

The table below gives every figure that the crossing runs printed for a row, from the schematic with
estimated wire loads and without mismatch. The runs were made with `make -j2 crossings` on 2026-12-23,
before the tail-bias, balun-supply and VGA pair changes and before gvs_core was simulated from its
layout. They have not been repeated on the current design.

| Row                               | Limit     | ss_cold_bcs | ff_hot_wcs | Bench  |
|-----------------------------------|-----------|-------------|------------|--------|
| RMS phase error (deg)             | 5 max     | 4.21        | 3.94       | phase  |
| RMS gain error (dB)               | 1 max     | 0.63        | 0.60       | phase  |
| Lowest S21, 2.0 to 2.3 GHz (dB)   | 4 min     | 3.35 (1)    | 7.34       | sparam |
| Highest S11 (dB)                  | -7 max    | -12.8       | -16.5      | sparam |
| Highest S22 (dB)                  | -7 max    | -11.2       | -11.7      | sparam |
| Least mu, 0.1 to 20 GHz           | 1 min     | 1.19        | 1.28       | sparam |
| Gain range (dB)                   | 15 min    | 17.86       | 17.59      | gain   |
| Phase drift across gain (deg)     | 5 max     | 2.82        | 2.93       | gain   |
| VM compression at 100 mV (dB)     | 0.3 max   | 0.65 (2)    | 0.41 (2)   | vmcomp |

(1) Missed. The lowest S21 falls at 2.0 GHz in the states that are mostly Q (states 4 and 12). The
fast passives make the Q arm of the hybrid weaker at the low band edge and move the tanks up, while the
slow transistors lower the gain. It is 8.00 dB at ss_cold, where the passives are slow too.

(2) Missed. The row also misses at the four sign-off corners (0.41 to 0.59 dB).

The design-review figures of the same runs are given below. They are printed and not judged.

| Figure                              | ss_cold_bcs | ff_hot_wcs | Bench  |
|-------------------------------------|-------------|------------|--------|
| v(i) - v(vb) (mV)                   | -0.0001     | -0.0006    | phase  |
| v(q) - v(vb) (mV)                   | 0.0000      | 0.0000     | phase  |
| Least Vds margin (mV)               | 17          | 63         | phase  |
| Phase change, 0.5 ohm to 0 (deg)    | 0.57        | 0.49       | phase  |
| Largest gain-step error (dB)        | 0.20        | 0.47       | gain   |
| VGA input capacitance, code 0 (fF)  | 274.1       | 278.0      | vgacap |
| VGA input capacitance, code 7 (fF)  | 281.3       | 289.2      | vgacap |
| Change against VM tank (%)          | 0.68        | 1.07       | vgacap |

The least Vds margin at ss_cold_bcs belongs to the VGA unit tails, against 50 mV in the architecture's
budget.

## 3 Open items

Nothing was mended at the crossings. The missed S21 at ss_cold_bcs and the VM compression are listed in
signoff/pending. A crossing cannot be kept as a row of the sign-off configuration alone, because a
corner added there runs every bench at it, so vmcomp's crossings are held by the vm_compression row
only when `make crossings` runs.
