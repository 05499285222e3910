# Bias steps after a code change

The design review (DR-19) found that the first load after reset moved the carrier for longer than the
sideband bench waited, and that vbv fell by about 0.4 mV and took about 250 ns to recover. The plan
allows 0.3 mV of lasting step on nbias, vbv and vbg.

## Cause

The code change of the settle bench (reset, then (0, 7), (8, 7) and (5, 0)) was run at ss_cold, ss_hot
and ff_cold as one transient of the whole circuit (decoder as transistors, gvs_core extracted, 20 ps
step, -50 dBm input), with nbias, vbv, vbg, the output sink line, both tanks and the VGA gates saved,
and the operating point of each code was taken from the held-code deck. These were one-off decks, not
a bench.

The bias nodes themselves have the same DC level in every code (within 6 uV at ss_cold). The tanks do
not. The VM tank carries the current of the units on plus or minus (13 units in (0, 7) and (8, 7), 17 in
(5, 0)), while dumped units return straight to vdd, so the series resistance of the 5 nH inductor model
(6.9 ohm) drops the tank's common mode by 2.37 mV from 13 to 17 units. The VGA tank drops by 7.46 mV
from gain code 0 to 7 in the same way. These are changes of the DC point between codes, and they reach
the bias nodes as charge:

- vbv. The VM tank's step passes the MIMs of the VGA coupler (XACCV) and moves both VGA gates by about
  2.3 mV in common mode. That charge drains through the coupler's two 20 kohm resistors into vbv, whose
  replica (M8 and R2) is a high-impedance source, so vbv fell by 0.41 mV at ss_cold, 0.44 mV at ss_hot
  and 0.61 mV at ff_cold, 20 to 40 ns after the (5, 0) edge, and recovered over about 200 ns.
- nbias. The VGA tank's step moves the output followers' gates, which are DC-coupled, and their sources
  by about 6 mV. The 1200 um output sinks carry it through their drain-gate capacitance onto the sink
  line (-0.29 mV at ss_cold, -0.37 mV at ff_cold), which shares it with nbias through its 20 kohm. nbias
  took 0.02 to 0.04 mV and holds it with its 2 us time constant.
- vbg. It follows nbias through the PMOS mirror at about four times, 0.08 to 0.17 mV.

The edges of the control lines only kick the tails and tanks, and those kicks are gone within 10 ns.
The VM tank's step cannot be removed outside the drawn core, because only a dump path through the tank
(the dump switches of gvs_vmslice sharing the tank's common mode) would hold its current constant. That
change would need gvs_core redrawn, and it was not made.

## Fix

vbv was first made stiff enough that the coupler's charge passes through it. The VGA replica runs at
eight times its current (M5 320 um, M8 eight 6 um fingers at the current density of one, R2 8 um by
16.23 um), which adds about 0.4 mA at tt and leaves vbv where it was. The attempts were compared in a
shorter transient (reset, (8, 7) at 1.5 ns, (5, 0) at 31.5 ns, 40 ps step, -50 dBm), which gives the
largest vbv step after the (5, 0) edge:

| Change                                        | ff_cold   | ss_hot    | vbv 144 ns after the edge (ff_cold) |
|-----------------------------------------------|-----------|-----------|-------------------------------------|
| As built                                      | -0.548 mV | -0.420 mV | -0.093 mV                           |
| Replica at four times its current             | -0.284 mV |           | -0.020 mV                           |
| vbv MIM 40 pF in place of 5 pF                | -0.176 mV |           | -0.136 mV                           |
| Replica at eight times its current            | -0.182 mV | -0.128 mV | -0.016 mV                           |

Four times met 0.3 mV at ff_cold with no margin. The 40 pF MIM only spread the charge and held it for
longer. With eight times, the settle bench at ss_cold read vbv at -0.199 mV against -0.472 mV with the
earlier replica, but at ff_cold it still read -0.304 mV, with vbg at -0.186 mV (runs settle_ss_cold_2
and settle_ff_cold, 30 ps step). Over the three steps nbias collects about 0.04 mV from the output
sink line, and the PMOS mirror that feeds vb, vbg and vbv took its gate from nbias, so each replica
followed nbias about four times over and held it for nbias's 2 us.

The mirror's input device M1 now takes its gate from the reference diode (ibias), which has the same DC
level as nbias and a low impedance, so the charge that stays on nbias no longer reaches the replicas.
The settle bench at ff_cold then read vbv at -0.127 mV, vbg at -0.013 mV and nbias at -0.040 mV, with
the carrier settled within 26.8 ns (run settle_ff_cold_2, gvs_core extracted).
