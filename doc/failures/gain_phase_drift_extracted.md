# Phase drift across the gain codes with the core extracted

With gvs_core simulated from its extraction, the gain bench at tt read a phase drift of 7.74 deg across
the gain codes (state 8), against the specification's 5 deg, while the schematic core gave 3.2 deg
before the VGA pair was widened to 18 um. The drift grew steadily as units were switched off (7.4,
5.8, 4.9, 3.7, 2.6, 1.9 and 1.0 deg from code 0 to code 6, against code 7), so it followed the number of
VGA units that steer their current to vdd.

## Attempts at the tanks and the coupler

Each read at tt in state 8 over the 8 gain codes on the extracted core:

| Change                                                  | Drift     | Gain at code 7 |
|---------------------------------------------------------|-----------|----------------|
| As built (VM tank cw 3 um, VGA coupler cw 32 um)        | 7.74 deg  | 11.93 dB       |
| VGA coupler back to 22 um                               | 7.19 deg  | 10.01 dB       |
| VM tank with more MIM and less L (4 nH, cw 12 um)       | 7.25 deg  | 10.44 dB       |
| VGA tank with more MIM and less L (2 nH, cw 28 um)      | 7.03 deg  | 10.72 dB       |
| VGA tank de-Q'd (rl 1.4 um)                             | 6.78 deg  | 8.28 dB        |

None of them moved the drift by more than 1 deg. In scratch copies of the extraction, splitting every
coupling capacitor between two signal nets of the core into capacitors to vss brought it to 4.07 deg.

## Cause

The extracted capacitors were then sorted by the role of their nets in each VGA unit (pair drain da or
db, unit tail, outputs t2p and t2n). Splitting only those between a pair drain and an output gave
5.43 deg, and the coupling there was one-sided: 0.93 fF from each da to t2p and from each db to t2n,
and none across (da to t2n, db to t2p). It sits in the on switch's wiring, where the pair drain riser
in Metal4 runs beside the switch's drain strap to the output track. In an off unit the pair's current
flows to vdd through the off switch and sets a signal on da; the 0.93 fF carries a part of it, in
quadrature, into the output that the unit no longer drives. That part does not scale with the units
that are on, so its share, and the phase error, grow as the gain code falls.

Scratch tests on the extraction at tt, state 8: an always-off copy of the on switch from da to t2n
(and from db to t2p) alone gave 7.51 deg, since the device's own drain-source capacitance is small;
with 0.93 fF added across as well, 3.30 deg.

## Fix

gvs_vgaunit has two more switches, S5 from da to outn and S6 from db to outp, with their gates at vss.
In the drawn core each sits beside its on switch, mirrored about the pair drain riser, with both drain
straps run up to the farther output track, so that the riser sees a t2p strap on one side and a t2n
strap on the other at the same distance. The extraction now gives 21.66 fF from the da nets to t2p
and 21.67 fF to t2n. The drift at tt, state 8, fell from 7.74 to 3.20 deg.

The new switches add about 35 fF on each side of t2 and move the VGA tank low. A second cause then
showed: with the same core, the drift at tt read 3.20 deg with cw 21.6 um (tank below 2.2 GHz; v(rf_out)
at code 7 of 5.1 dB at 2.0 GHz and 3.8 dB at 2.3 GHz) and 4.15 deg with cw 20.4 um (band centred, 4.4 dB
at both). The switches of the units that are on load t2 differently from those that are off (a lone
6 um switch at tt shows 6.0 fF at its drain on and 4.9 fF off), and the phase that this moves is
largest at the tank's resonance. The VGA tank therefore keeps cw 21.6 um and a tilt of about 1.3 dB
across the band. With 6 um switches (tried for the VGA headroom) the gain bench in CI read 3.10, 1.30,
1.28 and 4.59 deg at tt, ss_cold, ss_hot and ff_cold.

The figures other than that CI run come from single runs at tt of the gain deck (state 8 only, and a
1.9 to 2.5 GHz sweep at code 7) with gvs_core extracted; the corners are judged by the gain bench in CI.
