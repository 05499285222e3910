# Metal2 notches at the device terminals of the drawn core

After the guard rings were moved, the kit deck still gave M2.b errors in two places.

The gate wires left the gate strap at the centre of each device, 0.055 um from the small Metal2 tabs
that the generator draws around each gate via. Each gate wire now leaves over one gate contact, where it
covers a tab exactly.

On the 0.5 um tail devices the generator's drain and source straps cover the whole finger and end
0.15 um from the gate strap. Their Via1 cover was cut to 90 % of the finger, which opens the gap to
0.45 um and keeps every contact, and later to 40 % to lower the output load (see the note on the
core output load). The Metal2 and Metal3 pads of the via stacks that tie the guard rings
to vss were also too small for M2.d and M3.d (0.09 um2) and are now 0.4 um square.
