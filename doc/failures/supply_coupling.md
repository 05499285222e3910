# Phase moved by the supply resistance

The phase bench gave supply_coupling_deg of 0.57 deg at ff_cold and 0.50 deg at tt, against the 0.3 deg
that the design review sets for the 16 states with 0.5 ohm and with no resistance in the supply. The
dummy follower was already in place.

An AC deck of the RF chain with a sense source on the supply of each block showed that the largest
signal current in vdd came from the baluns (6.9 mA per volt of source EMF at ff_cold, against 2.3 mA
from the output pair and its dummy). Each balun is single-ended towards vdd. The CS stage draws gm times
its input and the follower draws the current of its coupler, and the CS load passes the resulting vdd
voltage to one balun output only. Split into a shift common to all states and a spread about it, the
difference was -0.38 deg common and 0.19 deg spread at ff_cold.

Attempts, each read over the 16 states at ff_cold in that deck:

| Change                                                            | Largest difference | Spread     |
|-------------------------------------------------------------------|--------------------|------------|
| As landed                                                         | 0.57 deg           | 0.19 deg   |
| vdd decoupling tripled to 230 pF (with the balun filter below)    | 0.50 deg           |            |
| Each balun on its own supply node, 26 ohm rppd and 20 pF of MIM   | 0.34 deg           | 0.014 deg  |
| Ideal 50 ohm and 50 fF as the dummy load (with the balun filter)  | 0.32 deg           | 0.011 deg  |
| The VGA and VM tanks behind 10 ohm and 20 pF (with the balun filter) | 0.33 deg        | 0.013 deg  |

The balun filter is kept. With the 26 ohm resistor (rppd 10 um by 1 um) the phase bench at ss_cold
lost the operating point of state 15, whose gmin and source stepping both failed, and the run fell back
to a transient operating point that did not finish in 18 minutes. The same state converged with the
filter alone and with the wider VGA pair alone, so the failure was marginal. The resistor is now 0.8 um
long (about 21 ohm), and the phase bench converges in all 32 runs at tt, ss_cold, ss_hot and ff_cold.
The filter drops about 40 mV of DC and leaves the balun margins above 500 mV. The phase bench now gives
0.35 deg at ff_cold and 0.33 deg at tt, ss_cold and ss_hot. The rest
of the difference is a shift of the whole insertion phase by about 0.33 deg, the same in every state,
because the 0.5 ohm lowers vdd by 12.5 mV at DC and the insertion phase moves about 0.2 deg for each
10 mV of supply (most of it in the VM tank). It does not enter the phase error, but the printed figure
includes it, so it stays listed.

Later the balun resistor went to about 150 ohm with an NMOS gate capacitor of about 146 pF beside the
MIM, for the supply sideband (note on the supply sideband, section on the drawn core).
