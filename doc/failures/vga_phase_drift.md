# Phase drift across the gain codes

The first gain run at tt gave phase_drift_deg = 5.83 deg against the specification's 5 deg, with the
phase falling steadily from code 0 to code 7. Probing the VGA gates and the VGA tank showed that 4.8 deg
arose between them, so the VGA tank's loading moved with the number of units steered to it. The VM tank
moved by only 0.9 deg, which is the input side that the four-switch unit already holds.

The drain of each steering switch hangs on the tank, and its capacitance differs between the conducting
and the off state. With 21 units changing state between codes 0 and 7, the tank moved by about 3 % of its
capacitance. The switches were narrowed from 10 um to 4 um, which still leaves them in weak inversion at
0.1 mA, and the drift at tt fell to 3.3 deg. Cross-coupled dummy switches, which cancel the off-state
feed-through, were tried as well and gave only 0.5 deg, so they were not kept.
