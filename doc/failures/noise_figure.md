# Noise figure above its stretch limit

The noise bench reads a noise figure of 14.95 dB at tt against the stretch limit of 12 dB (signoff sim,
tt, 2026-12-23, gvs_core extracted). The figure is the worst of the 16 phase states (state 2), and
state 0 reads 14.49 dB.

In state 0 the baluns give 41 % of the output noise, the gain stages 33 %, the hybrid 10 %, the drawn
core 7 % and the source 4 %. The largest single sources are the balun CS load (12.8 %), the two gain-pair
devices (11.8 and 11.6 %), the balun CS device (10.7 %), the follower (9.4 %), the hybrid's I-arm
resistor (9.0 %) and the follower sink (8.1 %). Two things leave the front end with little gain ahead of
these devices. The matched hybrid gives i and q no more voltage than a matched 50 ohm load would see,
and the balun's CS gain was set equal to the follower's (about 0.8), so the balun's differential gain
from i is only 3.9 dB (an AC run of the noise bench's deck at tt, state 0).

## Attempts

Four changes were simulated, each on top of the one before:

1. The hybrid at twice its impedance (200.2 ohm and 364.8 fF per arm, w R C still 1.010 at tt), matched
   by a 6.3 nH series inductor in place of the 3.6 nH one and a 255 fF MIM from h to vss. This gives
   about 3 dB of voltage gain into i and q with no added current.
2. The balun CS load raised from 115 to 200 ohm.
3. The balun CS device widened from 16 um to 24 um (12 fingers) and its vb replica from 0.72 um to
   1.08 um, so the CS device runs at 1.42 mA instead of 1.47 mA with more gm (Vgs 0.72 V instead of
   0.79 V, operating point at tt).
4. The balun CS load raised from 200 to 300 ohm.

The noise figure and the block shares of each attempt are given below (noise bench, signoff sim, tt,
2026-12-23, gvs_core extracted; the shares are of state 0).

| Attempt          | Noise figure (dB) | Hybrid (%) | Baluns (%) | Gain stages (%) | Core (%) | Source (%) |
|------------------|-------------------|------------|------------|-----------------|----------|------------|
| Design as drawn  | 14.95             | 10.5       | 41.1       | 32.8            | 7.1      | 3.6        |
| 1                | 13.55             | 15.4       | 38.8       | 29.2            | 6.4      | 5.1        |
| 2                | 12.74             | 19.0       | 44.2       | 21.3            | 4.8      | 6.3        |
| 3                | 12.31             | 20.8       | 43.0       | 20.1            | 4.6      | 7.1        |
| 4                | 11.92             | 23.0       | 46.1       | 15.4            | 3.7      | 7.9        |

After attempt 4 the balun CS device (24.1 %) and the hybrid's I-arm resistor (20.2 %) are the largest
sources, and the worst state is state 10 at 11.92 dB.

The rows that each change could break were run at tt with the same set-up (sparam and phase with
gvs_core extracted, margins with gvs_core from its schematic) and are given below. The design as drawn
is given from the CI run of commit 806800c, whose tables do not give the sink's own margin.

| Attempt         | Lowest S21 (dB) | S11 (dB) | S22 (dB) | Least mu | RMS phase error (deg) | Least Vds margin (mV) | Balun sink margin (mV) |
|-----------------|-----------------|----------|----------|----------|-----------------------|-----------------------|------------------------|
| Design as drawn | 8.70            | -15.2    | -12.1    | 1.23     | 0.72                  | 76.2                  | -                      |
| 1               | 10.80           | -13.75   | -12.05   | 1.227    | 0.68                  | 76.2                  | 134.4                  |
| 2               | 12.89           | -13.76   | -12.06   | 1.227    | 0.68                  | 76.2                  | 134.9                  |
| 3               | 13.64           | -13.78   | -12.05   | 1.227    | 0.68                  | 76.2                  | 79.6                   |
| 4               | 15.06           | -13.78   | -12.05   | 1.227    | 0.68                  | 76.2                  | 80.1                   |

Attempts 3 and 4 lower vb from 0.79 V to 0.72 V, and the follower output and the sink's Vds fall with
it. The margins bench was therefore also run for attempt 4 at the other corners. It gives a least
margin of 62.4 mV at ss_cold (VGA pair, balun sink 66.4 mV), 53.7 mV at ss_hot (VGA pair, balun sink
54.2 mV) and 63.5 mV at ff_cold (VM pair, balun sink 99.6 mV), so the sink now sits next to the VGA
pair as the tightest stack at ss_hot. The sparam and phase benches for attempt 4 at three other corners
are given below (signoff sim, 2026-12-23, gvs_core extracted).

| Corner  | Lowest S21 (dB) | S11 (dB) | S22 (dB) | Least mu | RMS phase error (deg) |
|---------|-----------------|----------|----------|----------|-----------------------|
| ss_cold | -               | -        | -        | -        | 3.63                  |
| ss_hot  | 11.24           | -14.08   | -13.62   | 1.293    | 3.83                  |
| ff_cold | 16.71           | -12.93   | -10.76   | 1.174    | 4.45                  |

No attempt changes a bias current except attempt 3, which lowers the supply current by about 0.1 mA
(operating point at tt), so the supply power stays near the 34.7 mW of the walk. The walk was not
run.

## Outcome

Attempt 4 meets the stretch limit with 11.92 dB at tt, 0.08 dB inside it, and every row run at tt still
passes. It raises the gain ahead of the VM by about 6 dB, and the input P1dB (a stretch row, -21.7 dBm at
tt and set by the VM's compression) is expected to fall by about as much. The p1db, sideband, gain,
supply and walk benches were not run for any attempt, and neither were the sparam bench at ss_cold and
the phase bench with mismatch. None of the attempts is taken into the design. Every one of them raises
the gain ahead of the VM, and the VM already compresses by more than its budget at 100 mV, so the input
P1dB, also a stretch row, would move further from its limit. With the VM as drawn the two stretch rows
pull in opposite directions, and the noise figure row stays unmet at 14.95 dB, with 11.92 dB as the
best figure of the attempts.
