# Output buffer S22 above the limit

The first sparam run at tt gave s22_max_db = -5.6 dB against the specification's -7 dB. The follower
(120 um, 5 mA) has 1/(gm + gmb) near 18 ohm, so the port sees a reflection of about 0.47 at 2.0 GHz.

A 10 ohm rppd (w=20u l=0.5u) now sits in series with the follower output after its DC block, and an
identical one in the dummy path keeps the two signal currents equal in vdd. S22 at tt went to -9.5 dB,
and S21 fell by about 1 dB. A narrower follower (60 um) gave -8.1 dB and was not taken, because it also
lowers the headroom of the sink.
