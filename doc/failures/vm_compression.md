# Vector modulator compression at 100 mV

The vmcomp bench drives the VM gates of state 0 with an ideal 2.2 GHz differential source and compares
the tank output at 100 mV and 10 mV peak differential. The gain falls by 0.48 dB at tt, 0.59 dB at
ss_cold, 0.48 dB at ss_hot and 0.54 dB at ff_cold, against the 0.3 dB that the design review budgets for
the VM. A run at tt with half the maximum step (5 ps) moved the figure by 0.003 dB.

The unit pair runs at gm/Id of 13.6 at tt (12 um in 4 fingers, 0.1 mA per device), where the review
asked for about 8. It was widened from 6 um to hold the unit tails above Vdsat at the slow corners (see
the note on unit tail headroom), and that moved it further from the budget. A trial at tt with the pair
back at 6 um gave 0.32 dB and cost 1.8 dB of VM gain, so width alone does not close the row without
losing the tail headroom again. A second trial at tt kept 12 um and put 200 ohm (an ideal resistor) in
each pair source, which gave 0.24 dB and cost 2.3 dB of VM gain, and 100 ohm gave 0.33 dB for 1.2 dB.

No fix is in the design yet. The row vm_compression stays in the pending list with these figures.

The vmcomp bench carried the VM tank capacitor (cw = 12.9 um), VGA coupler (22 um) and wire loads of the
design before the core was drawn, while gvs_top had moved to 3 um, 32 um and the extracted wiring. With
the bench's loads made those of gvs_top, the CI run of commit 1907cba (2026-12-23, gvs_core extracted)
reads 0.33 dB at tt, 0.36 dB at ss_cold, 0.31 dB at ss_hot and 0.38 dB at ff_cold, so the row still
misses, by less. The trials above were made on the earlier bench and were not repeated. The vgacap
bench carried the same tank capacitor and wire loads and was mended with it.

