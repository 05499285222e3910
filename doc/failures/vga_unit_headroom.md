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
