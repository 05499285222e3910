# Model off by the VM tank's loading

The first cut of the behavioural model added the tank currents of the segment runs (each segment
switched plus or minus alone, the rest dumped) and divided by one tank impedance. At tt it predicted an
RMS phase error about 0.34 deg away from the 16-state run of the whole chain, while the allowed
difference is 1 deg, so the row was met, but the error was systematic and larger than the model's other
terms.

Two effects were missing. The tank's admittance depends on how many units are switched to it, 13 in
states 0, 4, 8 and 12 and 17 or 18 in the others, because an on unit adds its drain and switch
capacitance to the tank and a dumped unit does not. The tank voltage also reaches the VM gates through
the pairs' gate-drain capacitance, so the gain stages see a load that depends on the state.

The core runs now inject a current into the tank with the gates held, which gives the tank's admittance
for each set of lines and so the admittance that each switched unit adds. The chain runs at states 0
and 4 inject the same current and read what comes back at the gates. With both terms the model and the
transistors agreed within 0.001 deg at tt (signoff sim of the model bench, 2026-12-23, gvs_core from its
extraction and the other blocks from their schematics).
