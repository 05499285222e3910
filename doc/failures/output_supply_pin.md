# Output stage's supply pin

The first runs of the pins bench (1 nH and 0.1 ohm in series with each of vdd, vss and vss_out) read an
RMS phase error of 6.42 deg at ff_cold against the 5 deg of the row pins_phase_rms, with 4.44 deg at
0.1 nH and 4.46 deg at 0.3 nH. At tt the same runs read 0.74, 0.85 and 3.51 deg. Both came from
`signoff sim` of the pins bench with gvs_core extracted (2026-12-24), when the output followers' drains
were still on vdd.

## Cause

The error needs all three pins behind 1 nH. The table below gives the RMS phase error at ff_cold with
1 nH in some pins and the others tied straight to the board, from decks derived from the pins bench
(same netlists, 2026-12-24).

| Pins behind 1 nH        | RMS phase error (deg) |
|-------------------------|-----------------------|
| none (phase bench)      | 4.43                  |
| vdd                     | 4.43                  |
| vss                     | 4.44                  |
| vss_out                 | 4.43                  |
| vdd and vss             | 4.45                  |
| vdd and vss_out         | 4.43                  |
| vss and vss_out         | 4.47                  |
| vdd, vss and vss_out    | 6.42                  |

In state 0, per volt of source EMF, vss_out carried 51.5 mA (the output current, returning from the
load) and vdd and vss 12.2 and 12.4 mA, and the pins moved by 712, 169 and 172 mV. With every pin
behind 1 nH nothing ties the chip to the board at 2.2 GHz. The decap holds vdd and vss together, and
the followers' drain current, which follows the output, moves both against the board. The hybrid and
the baluns' sources are referred to that vss while the input source is referred to the board, so part
of the output returns to the input, by an amount that depends on the state.

## Attempts

Each attempt below was run at ff_cold with 1 nH in every pin, in the same derived decks.

| Attempt                                                                  | RMS phase error (deg) |
|--------------------------------------------------------------------------|-----------------------|
| Followers' drains on a pin of their own, vdd_out, behind its own 1 nH    | 4.49                  |
| Half the decap (4 of its 8 MIMs) moved to vdd and vss_out                | 11.26                 |
| Followers' drains behind 5 ohm, half the decap from there to vss_out     | 11.15                 |
| As above with the whole decap kept and another one from there to vss_out | 10.41                 |

Every decap between the output stage's supply and vss_out ties vss_out to vdd and spreads the output
current into vdd and vss, which is worse. The 5 ohm also dropped 59 mV of the followers' supply.

## Fix

gvs_top has the pin vdd_out for the followers' drains, after vss_out. Every bench but pins ties it to
its vdd, so those benches simulate the same circuit as before. With vdd_out, the pins bench reads 4.44,
4.44 and 4.49 deg at ff_cold and 0.74, 0.78 and 1.04 deg at tt (`signoff sim`, gvs_core extracted,
2026-12-24).
