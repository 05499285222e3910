# Unit tail headroom at the slow corners

The phase bench's operating point at ss_cold and ss_hot left the VM unit tails 33 mV and 19 mV over
Vdsat, against the 50 mV that the architecture budgets for every stack at ss_cold. The VM unit pair
(6 um) needed about 0.69 V of Vgs at the slow corners, which pulled the tail node down from the gate
bias that the gain stage sets.

Raising the gain-stage load drop to 0.27 V was tried first and went the wrong way (-2 mV at ss_cold),
because a lower gate bias lowers the tail node with it and only adds to the pair's own margin. The VM
unit pair was then widened to 12 um (4 fingers), which lowers its Vgs, and the gain-stage drop was left at
0.21 to 0.24 V. The tails now keep about 60 mV at ss_hot, and S21 rose by 0.4 dB.

The VGA units kept 25 to 32 mV for their pairs and tails at the slow corners, because their drains sit
one switch Vgs below vdd and the switches were narrowed to hold the phase across the gain codes. Their
fix is in the note on VGA unit headroom.
