# Load of the drawn core on the VM tank

The first layout of gvs_core ran t1p and t1n on two tracks each, one beside the plus switches and one
beside the minus switches, at the 0.7 um pitch of the control lines. Extracted, each output carried
about 435 fF of wiring against the 40 fF that gvs_top estimates, and the phase bench at tt gave a mean
S21 of 0.7 dB against 10.3 dB on the schematic (the RMS phase error was 1.4 deg).

Three changes brought the load down to about 245 fF on each output:

- The minus switches were turned over so that they face the plus switches across one pair of output
  tracks. They are shifted by one device width, so the straps of the two rows never share an x position.
- RF tracks keep 1.1 um from their neighbours, and the drain and source vias cover 40 % of each finger.
- Each switch source goes straight up over its device to the riser of its pair drain, so no source
  wire runs beside the drain wires in the channel.

Of the remaining load, about 95 fF goes to vss and about 115 fF couples to the pair drains inside the
switches. The mean S21 at tt was then 5.2 dB and the RMS phase error 0.39 deg. With the wider VGA pair
(18 um) that followed, the phase bench gives 5.6 dB and 0.32 deg extracted at tt, against 11.2 dB and
0.64 deg on the schematic.

The coupling to the pair drains detunes the tank more than the same capacitance to vss would. With
the ten core wire loads (Cw_vip to Cw_t2n) taken out of gvs_top, the phase deck at tt gave 6.4 dB in
state 0 with the VM tank capacitor at cw=12.9e-6 and 9.4 dB with cw=5e-6 (10.4 dB on the schematic).
These were hand runs of four states. The tank was then resized on the merged extraction: a sweep of
state 0 at tt from 1.8 to 2.6 GHz put the S21 peak at 2.04 GHz with cw=8.4e-6, and cw=3e-6 gives
10.8, 11.7 and 10.6 dB at 2.0, 2.2 and 2.3 GHz. In CI with the core extracted the lowest S21 over the
band is 7.40 dB at ss_hot and at least 9.50 dB at the other corners.
