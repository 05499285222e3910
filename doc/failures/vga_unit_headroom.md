# VGA unit headroom at the slow corners

The VGA unit pairs and tails kept 32 mV and 44 mV over Vdsat at ss_cold, against the 50 mV that the
architecture budgets. The pair drain sits one steering-switch Vgs below vdd (0.38 V at ss_cold), and
the switches must stay narrow to hold the phase across the gain codes, so the pair and tail had to share
about 0.38 V with Vdsat of 0.17 V and 0.14 V. The pair margin moved 6.4 mV for each 10 mV of supply, and
the control lines of the VGA gave 0.77 % of gain change for 10 mV at DC.

Widening the pair from 6 um to 12 um, with the vbv replica (M8 of gvs_bias) at 3, 4 and 6 um, gave a
margin sum near 100 mV, so no split held 50 mV on both. At 18 um (6 fingers) with the replica at 6 um
the pair keeps 54 mV and the tail 56 mV at ss_cold, and the VGA lines' share of the DC gain change fell
to 0.37 %.

The wider pair adds about 0.1 pF to each side of the VM tank, which moved the peak from 2.17 to 2.08 GHz
and cost 2.5 dB at 2.2 GHz, and its larger input capacitance loaded the coupler. The VM tank capacitor
went from 12.9 um to 8.4 um square and the VGA coupler from 22 um to 32 um square. S21 of state 0 at tt
is then 10.5, 11.5 and 10.4 dB at 2.0, 2.2 and 2.3 GHz, against 9.0, 10.5 and 9.5 dB before.

## With the core drawn

With gvs_core drawn and the pair at 18 um, the margins bench (schematic netlists) read 45.2 mV for the
pair and 38.9 mV for the tail at ss_hot. The pair drain sat at 0.404 V, 0.66 V below vdd, because the
4 um steering switches run at a Vgs of 0.66 V there. Scratch runs of the margins deck at ss_hot:

| Change                                        | Pair     | Tail     |
|-----------------------------------------------|----------|----------|
| As built (switches 4 um, R2 13.66 um)         | 45.2 mV  | 38.9 mV  |
| R2 of the vbv replica 15.5 um                 | 20.7 mV  | 60.4 mV  |
| R2 17.5 um                                    | -5.0 mV  | 82.9 mV  |
| Switches 6 um                                 | 86.8 mV  | 42.5 mV  |
| Switches 8 um                                 | 113.9 mV | 44.7 mV  |
| Switches 6 um and R2 15.5 um (project files)  | 62.3 mV  | 64.3 mV  |

All six VGA switches went to 6 um, the off switches too, so that the pair drain sits at the same
voltage whether its unit is on or off, and R2 to 15.5 um. The wider switches load the VGA tank more,
and the phase drift across the gain codes at tt (state 8, core extracted) read 5.27 deg with the band
centred (cw 19.6 um), against 4.15 deg for 4 um switches centred the same way; with cw 21.6 um it read
3.10 deg. In the CI run of 2026-12-23 (fresh clone, core extracted) every row was met with this
design except the supply sideband at ss_cold: -35.16 dBc in state 6 against -36 dBc, where the 4 um
design had read -36.60 dBc. Single runs of that state at ss_cold separated the changes:

| Design of state 6 at ss_cold (sideband deck)   | Sideband    |
|------------------------------------------------|-------------|
| 6 um switches, R2 15.5 um, cw 21.6 um (CI)     | -35.16 dBc  |
| 6 um switches, R2 13.66 um                     | -34.51 dBc  |
| 6 um switches, VGA tank cw 20.4 um             | -35.30 dBc  |
| 6 um switches, VGA tank cw 19.6 um             | -35.32 dBc  |
| 4 um switches, R2 13.66 um                     | -36.65 dBc  |
| 4 um switches, R2 15.5 um                      | -36.87 dBc  |

The switch width, not the bias or the tank, moved the sideband. The sideband is a row of the
specification and the margin a budget of the architecture, so the switches went back to 4 um and R2
to 13.66 um (the margins of the first table), and the margin row stays in signoff/pending. The cause
of the switch width's effect on the supply sideband was not traced.

## After the balun filter

The sideband's cause was then found in the baluns' supply node (note on the supply sideband, section on
the drawn core), and the larger balun filter lowered the sideband at ss_cold to -39.17 dBc with the
4 um switches (sideband bench, single run of 2026-12-23, core extracted). With it the 6 um switches and
R2 at 15.5 um came back, and single runs of that design gave:

| Run (2026-12-23, gvs_core extracted)   | Figure                                   |
|----------------------------------------|------------------------------------------|
| sideband bench at ss_cold              | -37.10 dBc (state 6), against -36 dBc    |
| sideband bench at ss_hot               | -38.85 dBc (state 9), against -36 dBc    |
| margins bench at ss_hot                | 62.84 mV (VGA tail; pair 65.23 mV)       |
| margins bench at ss_cold               | 73.3 mV (VGA pair; tail 77.81 mV)        |

The switches are 6 um again and R2 15.5 um, so the VGA keeps the 50 mV of the architecture's budget,
and the sideband keeps 1.1 dB to its limit at ss_cold, against 3.2 dB with 4 um switches.

At the crossing of slow transistors, 0 C and 1.08 V with fast passives (ss_cold_bcs), the margins bench
then read 46.2 mV for the VGA tail, because the fast rppd lowers R2 and with it the VGA input common
mode. R2 went from 15.5 um to 16.4 um, which trades pair margin for tail margin (margins bench,
2026-12-23):

| R2      | ss_hot pair | ss_hot tail | ss_cold_bcs pair | ss_cold_bcs tail |
|---------|-------------|-------------|------------------|------------------|
| 15.5 um | 65.2 mV     | 62.8 mV     | 108.4 mV         | 46.2 mV          |
| 16.0 um | 58.8 mV     |             | 103.2 mV         | 50.9 mV          |
| 16.4 um | 53.6 mV     | 73.2 mV     | 99.0 mV          | 54.7 mV          |
| 16.6 um | 51.1 mV     | 75.5 mV     | 96.9 mV          | 56.6 mV          |

At 16.4 um the least margin is 53.6 mV at ss_hot (VGA pair) and 54.7 mV at ss_cold_bcs (VGA tail).

In the CI run of 2026-12-23 (commit 806800c, fresh clone, core extracted) the least margin read
76.2 mV at tt, 62.3 mV at ss_cold, 53.6 mV at ss_hot and 63.5 mV at ff_cold, and every row of the
specification that has a bench was met at every corner except the two stretch rows, the sideband at
-37.53 dBc at worst (ss_cold).
