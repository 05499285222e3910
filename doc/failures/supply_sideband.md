# Supply sideband at the slow corners

The sideband bench read -34.6 dBc at ss_cold and -35.6 dBc at ss_hot against the specification's
-36 dBc. The 10 mV of ripple at 20 MHz moved the output by 2.95 % in amplitude, while a 10 mV step of
the DC supply moved it by only 2.0 %.

The path was found with a one-state deck of the RF chain at ss_cold (state 0, code lines tied to vdd or
vss, the bench's supply, ripple and -30 dBm input), which gives 2.84 % of amplitude modulation and
-35.7 dBc. Each block was then put on a supply of its own, with and without the ripple. A 10 nF ideal
capacitor on nbias alone cut the modulation to 1.45 % (-40.6 dBc), so the shared tail bias was the
path. nbias is fed from the reference diode through 20 kohm and is held at 20 MHz only by its
capacitance (9.6 pF of MIM and about 25 pF of gates). The drains of the tail sources ride the ripple
(the VM and VGA tails follow their gates, the output sinks follow the follower), and their drain-gate
capacitance moved nbias by 0.49 mV, which modulates every tail current at once. At DC the 20 kohm holds
nbias to the diode, so the quasi-static figure misses it.

Attempts, each read at ss_cold in the one-state deck unless stated:

| Change                                                               | State 0 before | State 0 after |
|----------------------------------------------------------------------|----------------|---------------|
| Output sinks on their own line, 20 kohm and 9.6 pF (ideal parts)     | -35.7 dBc      | -36.9 dBc     |
| The same with 30 pF more on nbias (ideal parts)                      | -35.7 dBc      | -38.5 dBc     |
| Kit parts: sink line in gvs_outbuf, nbias at 38 pF, wider VGA pair   | -35.7 dBc      | -38.8 dBc     |
| nbias at 77 pF of MIM (eight 80 um squares)                          | -38.8 dBc      | -39.5 dBc     |

The last row read -38.6 dBc in state 6 against -34.9 dBc before, and -39.4 dBc in state 6 at ss_hot.
The design now carries that last row. The sideband bench at ss_cold then gave -37.9 dBc (state 6, with
the other states from -38.1 to -40.9 dBc), against -34.6 dBc before. That run had the balun supply
resistor at 1 um, before it was shortened to 0.8 um, which moves nothing at 20 MHz. The sink line is inside gvs_outbuf, and the nbias MIM is
in gvs_bias. The remaining modulation (about 1.8 %) is spread over the gain stage, the VGA and VM
control lines, the balun and both tanks, each 0.2 to 0.6 %, and 0.17 mV of nbias ripple is left.

## With the core drawn

With gvs_core drawn and extracted, the neutralising VGA switches in place and the VGA pair at 18 um,
the CI run of 2026-12-23 read -35.91 dBc at ss_cold (state 7, states 6 to 12 between -35.9 and
-37.6 dBc) against -36 dBc. The source was traced again with one-state decks of the RF chain with the
extracted core at ss_cold (code lines from tied kit inverters, each block on the rippled supply or on a
copy of vdd with the ripple taken out, 50 ns window). Split into amplitude and phase, state 7 gave:

| Block on the rippled supply alone | Amplitude modulation | Phase modulation |
|-----------------------------------|----------------------|------------------|
| All blocks                        | 3.21 %               | 0.17 deg         |
| Baluns                            | 1.64 %               | 0.47 deg         |
| Gain stages                       | 0.50 %               | 0.10 deg         |
| VM tank                           | 0.34 %               | 0.12 deg         |
| VGA tank                          | 0.27 %               | 0.08 deg         |
| VGA control lines                 | 0.27 %               | 0.03 deg         |
| VM control lines                  | 0.15 %               | 0.01 deg         |
| Output buffer, core, bias         | under 0.06 % each    |                  |

The balun's CS load runs from its local node, which followed vdd (21 ohm and 20 pF, a corner near
380 MHz), so outn carried 9.4 mV of the 10 mV ripple while the follower output outp carried 0.4 mV. The
difference reached the gain-stage gates through the AC couplers as a 20 MHz differential signal, and
the gain stage passed it on to the VM gates (about 9 mV on each side). A differential signal at 20 MHz
moves the gain to first order: injected alone with no ripple, 4 mV on each side of the gain-stage
inputs gave 1.18 % of amplitude modulation, 5 mV at the VM inputs 0.61 % and 5 mV at the VGA inputs
1.47 %, while 4 mV of common mode at the gain-stage inputs gave 0.12 %. The pairs' currents split
unequally with the slow differential input, and the unequal drain and switch impedances turn part of
the RF into common mode, which the single-ended output takes.

Attempts, state 7 at ss_cold in the one-state deck:

| Change                                                            | Balun alone | All blocks |
|-------------------------------------------------------------------|-------------|------------|
| As built                                                          | -40.2 dBc   | -35.6 dBc  |
| Gain-stage couplers' bias resistors 4 kohm instead of 20 kohm     | -45.3 dBc   | -37.4 dBc  |
| The same at 2 kohm                                                | -49.2 dBc   | -38.6 dBc  |
| Balun node behind a PMOS held by an RC on its gate                | -54.9 dBc   | -39.8 dBc  |
| Balun node behind 150 ohm, 20 pF of MIM and 146 pF of MOS gate    | -50.4 dBc   | -38.7 dBc  |
| The same with 292 pF of MOS gate                                  |             | -39.7 dBc  |

Lower bias resistors at the gain-stage gates add their noise at the input of the chain, and the PMOS
left the balun node at 0.36 V at ss_cold, which cost 1.8 dB of carrier. The baluns now run behind
about 150 ohm (rppd 10 um by 5.7 um, 0.3 V at 2 mA) with the 20 pF MIM and an NMOS gate capacitor of
1200 um by 10 um (about 146 pF at 0.8 V and tt in an AC deck of the device alone; its 12000 um2 fit
under the MIM's footprint once the balun is drawn, which it is not yet), a low pass near 7 MHz that leaves about
a third of the ripple on the balun node. The balun node then sits at 0.77 V at ss_cold, and the carrier
of state 7 fell by 0.23 dB. Over the 16 states the one-state decks gave at worst -41.1 dBc at tt,
-39.0 dBc at ss_cold, -39.7 dBc at ss_hot and -42.0 dBc at ff_cold, and the sideband bench at ss_cold
(schematic chain with gvs_core extracted, decoder as transistors, single run of 2026-12-23) gave
-39.17 dBc in state 11, the states between -41.5 and -39.2 dBc. The rest of the modulation (about
1.7 %) is shared by the gain stages, both tanks and the control lines.

In the CI run of 2026-12-23 (commit 806800c, fresh clone, core extracted, with the 6 um VGA switches
and R2 at 16.4 um that the filter made room for) the sideband read -40.78 dBc at tt, -37.53 dBc at
ss_cold, -38.92 dBc at ss_hot and -41.98 dBc at ff_cold, against -36 dBc.
