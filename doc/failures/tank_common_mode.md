# Common mode of the VM tank

After the bias fix of DR-19 the settle bench at ss_cold still took 49 ns to settle after the (8, 7) to
(5, 0) load, and the carrier's error rang with an apparent period near 20 ns (the beat of a tone near
2.46 GHz against the 5 ns windows). The residual of rf_out after the steady carrier was taken out held
that tone, decaying over about 60 ns.

An AC run of the held deck at ss_cold, code (5, 0), with 1 V of AC on the supply, put the common mode
of the VM tank (t1p plus t1n over two) 37.6 dB above the supply at 2.473 GHz, against 11.9 dB at
2.2 GHz. The tank's de-Q resistor sits from p to n, so it damps the differential mode only, and the
common mode of the two 5 nH inductors with the tank's capacitance to ground was left with the loss of
the inductor models alone and a Q near 70. A code change moves the tank's DC current (13 to 18 units
are on plus or minus, the rest are dumped to vdd), which steps the common mode and sets it ringing, and
the layout's unequal coupling of the two tank sides turns part of that into a differential error.

The de-Q resistor is now split into two halves about vdd, each rl/2 less one 36 ohm end (rppd 2 um
wide, 283 ohm per square), so the resistance from p to n is that of one rl and the differential mode
is loaded as before, while each half now damps the common mode. In the same AC run the common-mode
peak fell to 10.6 dB at 2.453 GHz, the VGA tank's from 7.4 dB to 2.4 dB, and S21 of (5, 0) at 2.2 GHz
moved by 0.01 dB. The settle bench at ss_cold (40 ps step) then read 7.7, 10.0 and 9.6 ns for its three
steps, against 11.4, 34.1 and 50.9 ns before (one-off runs of the settle bench, gvs_core extracted).
