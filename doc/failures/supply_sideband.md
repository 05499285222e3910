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

The last row read -38.6 dBc in state 6, the worst state of the first sideband run, against -34.9 dBc
before. The design now carries that last row. The sink line is inside gvs_outbuf, and the nbias MIM is
in gvs_bias. The remaining modulation (about 1.8 %) is spread over the gain stage, the VGA and VM
control lines, the balun and both tanks, each 0.2 to 0.6 %, and 0.17 mV of nbias ripple is left.
