# Phase drift across the gain codes with the core extracted

With gvs_core simulated from its extraction, the gain bench at tt read a phase drift of 7.74 deg across
the gain codes (state 8), against the specification's 5 deg, while the schematic core gave 3.2 deg
before the VGA pair was widened to 18 um. The drift grows steadily as units are switched off (7.4,
5.8, 4.9, 3.7, 2.6, 1.9 and 1.0 deg from code 0 to code 6, against code 7), so it follows the number of
VGA units that steer their current to vdd.

Attempts, each read at tt in state 8 over the 8 gain codes on the extracted core:

| Change                                                  | Drift     | Gain at code 7 |
|---------------------------------------------------------|-----------|----------------|
| As built (VM tank cw 3 um, VGA coupler cw 32 um)        | 7.74 deg  | 11.93 dB       |
| VGA coupler back to 22 um                               | 7.19 deg  | 10.01 dB       |
| VM tank with more MIM and less L (4 nH, cw 12 um)       | 7.25 deg  | 10.44 dB       |
| VGA tank with more MIM and less L (2 nH, cw 28 um)      | 7.03 deg  | 10.72 dB       |
| VGA tank de-Q'd (rl 1.4 um)                             | 6.78 deg  | 8.28 dB        |

None of the tank or coupler changes moves the drift by more than 1 deg. The extraction was then
edited in scratch copies. With every coupling capacitor between two signal nets of the core split into
capacitors to vss at both ends, the drift fell to 4.07 deg, and with no wiring capacitance at all to
3.54 deg. Splitting only the capacitors that touch the control lines changed nothing (7.74 deg). The
cause is therefore the coupling between the core's signal nets, which the layout must reduce (the
largest are between the drain nodes of neighbouring VM slices, about 6.7 fF each, and across t1p and
t1n, 27 fF). The row is listed in signoff/pending until that coupling is traced net by net.
