# Replaced lines held until load fell

The first decoder released the lines that a code change replaces on the falling edge of load, through a
bank of latches that were open while load was low. A 0 to 8 step in the walk at tt then nulled rf_out
for the whole 1 ns that load was high, because both signs of all 13 I units conducted and their
currents cancelled in the tank. With load left high the output would stay nulled, and a 10 MHz strobe
at 50 % duty would null it for 50 ns on every change. The walk checked each state only after load had
fallen, so every row passed.

The decoder now registers the 7 code bits alone and ORs the decode of the registered code with the
decode of a copy delayed by three kept sg13g2_dlygate4sd3_1 cells. A replaced line releases about
1.1 ns after the new one arrives at ss_cold, whatever load does next. Each line is driven by a NOR2 and
an sg13g2_inv_8, so its edge is about 0.2 ns into the 0.18 pF of a 5-unit segment. The decoder fell
from about 2500 to 1050 transistors.

The walk now adds a 0 to 8 step with load held high for 50 ns. Its first check window, 3 ns after the
edge, read state 8 as 6.5 deg and 2.7 dB off at ss_cold, because the tanks were still ringing down after
the 180 deg change. The window was moved to 10 ns after the edge, where the change lands within 1.8 deg
and 0.22 dB of state 8 (walk at ss_cold, schematic).
