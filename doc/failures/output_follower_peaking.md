# Output follower peaking near 6 GHz

After the series resistor for S22 was added, the sparam bench gave mu_min = 0.99 at tt and 0.90 at
ff_cold. At gain code 0, S22 reached 0 dB at 6.3 GHz in every phase state. A source follower whose
gate sees a reactive source, here the VGA tank above resonance with its wiring, shows a negative real
part at its output at high frequency.

Each follower gate is now fed through a rppd of about 200 ohm (w=1u l=0.5u), and the dummy follower has
a matched one. The least mu from 0.1 to 20 GHz became 1.23 at tt and 1.18 at ff_cold. S21 at 2.2 GHz
fell by 0.4 dB and S22 in the band improved by 2 dB.
