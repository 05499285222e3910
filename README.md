# GenVectorShifter

GenVectorShifter is a 2.2 GHz active vector-modulator phase shifter for IHP SG13G2, built from sg13_lv
devices and run from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). A 4-bit phase code selects one of 16
states 22.5 deg apart and a 3-bit gain code one of 8 gain states over about 18 dB. Both codes are latched
on the rising edge of the load strobe. RF input and output are single-ended 50 ohm.

The input is matched by a 3.6 nH series inductor into an RC-CR quadrature hybrid. Two active baluns and
differential gain stages drive the I and Q halves of a Gilbert-cell vector modulator, which is built from
13 unit slices per half. Each slice is a unit pair on its own unit tail source, and its switches send the
drain currents to the tank straight, crossed or both to vdd. Every unit therefore conducts in every
state, so the supply current and the loading of the gain stages stay the same across all 128 code pairs.
A VGA of 24 units steers its unit currents in the same way. Beside each of its on switches sits an
always-off copy that goes to the other output, so that the pair drain of a unit that is off couples
equally into both outputs and adds nothing to the differential signal. A source follower with a matched
dummy follower drives the output.

The block diagram is shown below.

```
 rf_in -C- 3.6n -+- R -+- i -[balun]-C-[gain]=+
                 |     C                       +=[VM, 2 x 13 slices]=[tank]=C=[VGA, 24 units]=[tank]=[follower + dummy]- rf_out
                 +- C -+- q -[balun]-C-[gain]=+          |                            |      |
                 10k to vb (RF ground)            [26 unit tail sources]     gain lines    [7 PMOS loads, on while their group is off]
 ph[3:0] g[2:0] load rst_n -> [decoder, make before break] -> plus, minus, dump and gain lines
 ibias 100 uA -> [bias mirrors and replica gate biases] -> every tail and gate bias
```

## 1 Results

The last CI run (`.ci/run` under /usr/bin/time in a fresh clone of commit a902a1b on this 8-core
machine, with an empty HOME and CI=true, 2026-12-24) passed, and used 310.3 core-minutes of CPU (user
and system time of the whole run, which .ci/run prints on its last line) in 42.6 minutes of wall time.
That is over the budget of 240 core-minutes and over the 30 minutes that CI aims at on 8 cores. Its
decks are those of commit c3e01d5, whose run took 230.4 core-minutes and 31.4 minutes, and differ from
those of commit 19e76d8, whose run took 192.7 core-minutes and 26.4 minutes, only in how the RF source
frequency is set. The three runs gave the same figures; the machine ran slower, not the benches longer
(datasheet, section 10). The budget therefore holds on this machine only while it runs no more than
about a quarter slower than in the 19e76d8 run, and has no margin yet. All three runs simulated
gvs_core from its extracted layout and the other blocks from their schematics. signoff/core.toml ended
SIGNOFF PASS, and signoff/gvs.toml ended SIGNOFF OPEN: the rows that failed (supply coupling and VM
compression) are listed in signoff/pending with their attempts and best figures, together with the
stretch rows, the design review findings not yet built and the crossing corners' misses. Only SIGNOFF
PASS is signed off. Every bench prints its CPU time, and the datasheet (section 10) gives it bench by
bench for the run of commit 19e76d8.

Figures at tt from the run of commit 19e76d8 are listed below (the run of c3e01d5 read the same). Extracted means the whole circuit with gvs_core
extracted, and model the behavioural model fitted at the same corner.

| Row                                 | Limit         | Figure at tt   | Bench    | Source    |
|-------------------------------------|---------------|----------------|----------|-----------|
| RMS phase error, 2.2 GHz            | 5 deg max     | 0.72 deg       | phase    | extracted |
| RMS gain error, 2.2 GHz             | 1 dB max      | 0.14 dB        | phase    | extracted |
| Lowest S21, 2.0 to 2.3 GHz          | 4 dB min      | 8.71 dB        | sparam   | extracted |
| Gain control range                  | 15 dB min     | 18.3 dB        | gain     | extracted |
| Phase drift across the gain codes   | 5 deg max     | 0.77 deg       | gain     | extracted |
| States landed in the walk           | 17 min        | 17             | walk     | extracted |
| Supply power                        | 40 mW max     | 35.2 mW        | walk     | extracted |
| Sideband at 20 MHz offset           | -36 dBc max   | -41.1 dBc      | sideband | extracted |
| Model against transistors           | 1 deg max     | 0.0012 deg     | model    | model     |
| Decoder bench failures, code pairs  | 0 max, 128 min | 0, 128        | logic    | RTL and netlist |
| Unknown outputs after reset         | 0 max         | 0              | reset    | RTL and netlist |
| Route violations, setup and hold slack | 0, 0 ns min, 0 ns min | 0, 5.91 ns, 0.47 ns | flow | routed decoder |
| Settling after a load (own row)     | 100 ns max    | 9.09 ns        | settle   | extracted |
| Sideband, change between two windows (own row) | 0.5 dB max | 0.12 dB | sideband | extracted |
| RMS phase error with 0.1 to 1 nH in each pin (own row) | 5 deg max | 1.02 deg | pins | extracted |
| Input P1dB (stretch)                | -20 dBm min   | -21.2 dBm      | p1db     | extracted |
| Noise figure (stretch)              | 12 dB max     | 14.9 dB        | noise    | extracted |

Over the four corners they read: RMS phase error 0.72 to 4.43 deg (32 mismatch samples at tt 0.67
to 0.88 deg), lowest S21 4.98 dB (ss_hot), phase drift 0.15 to 0.77 deg, gain range at least 18.1 dB,
largest gain-step error 0.44 dB, sideband -42.0 to -39.05 dBc (ss_cold) with its two windows at most
0.12 dB apart, settling at most 10.45 ns (ss_hot), RMS phase error with pin inductance at most 4.49 deg
(ff_cold, 1 nH), S11 and S22 at most -12.8 and -10.8 dB, mu at least 1.17, least Vds margin 51.4 mV
(ss_hot), and the model within 0.145 deg of the transistors. Across the band the RMS phase error is
largest at 2.0 GHz at ff_cold, 6.33 deg, where no row applies (datasheet, section 3). The datasheet
gives every figure at every corner with its source, the model's records over all 128 code pairs, the
typical curves and the planted faults, all four of which were caught. The drawn core passes the PDK's
KLayout DRC with no error and matches its schematic in LVS, and its own row is met at every corner in
signoff/core.toml.

## 2 Set-up

The project needs the installed `signoff` command, which is its sign-off. Its last line is the verdict,
and only SIGNOFF PASS is signed off. The other tools are ngspice 45, xschem, Yosys, Icarus Verilog,
Magic, Netgen and KLayout, the PDK's stock OpenROAD flow under $FLOW_HOME, and Python 3 with numpy,
scipy, pytest and matplotlib, which `make` installs with pip, with the IHP SG13G2 PDK under $PDK_ROOT.

Two commands do all the work on a fresh machine:

    make run     # the whole circuit at tt, with the decoder, printing the state table
    make test    # the tests, then signoff run on every configuration in signoff/

`make` alone builds the netlists of the xschem cells, synthesises the decoder, draws gvs_core
(build/layout/gvs_core.gds) and extracts it. Magic's extraction gives every finger of a transistor as a
device of its own, and layout/merge_fingers.py merges them back into the drawn multi-finger devices,
because the PDK's model scales its outer fringe capacitance with 1/ng and the figures of the datasheet
need ng (datasheet, section 3), drops the shorted dummies and grounds coupling capacitors under 0.5 fF
at both ends, so the benches simulate 450 core transistors instead of 1816. That netlist is the one
that both sign-off configurations simulate as gvs_core. Last, gvs/nodesets.py writes
build/spice/gvs_top_nodesets.spice, a nodeset on each of the 625 nets below the benches' gvs_top
instance and on the 13 nets of the decks around it, which the AC decks fill from one operating point
(gvs/warm.py writes the copy) so that the next ones start from it (datasheet, section 10).

`make -j4 crossings` runs the AC, block and operating-point benches once at two crossing corners (slow
transistors with fast passives, and fast transistors with slow passives), outside CI, in about 8
minutes. Its results are in the record of the crossing corners (doc/, GenVectorShifter crossing
corners, section 2).

`make plots` redraws the datasheet's typical curves in doc/plots/ from the run folders that `make test`
leaves in build/signoff/gvs (PLOT_LABEL names the run on each figure), and the picture of the drawn
core from its GDS.

## 3 Files

The project is laid out as follows.

| Path          | Contents                                                                 |
|---------------|--------------------------------------------------------------------------|
| xschem/       | leaf cells as xschem schematics and symbols                              |
| spice/        | gvs_core and gvs_top (hand-written SPICE) and the inductor model ind_q10 |
| rtl/          | the decoder in SystemVerilog, its synthesis script and netlist writer    |
| layout/       | the Magic script that draws gvs_core, and the finger merge of its extraction |
| flow/         | the decoder through the PDK's stock OpenROAD flow, and its corner timing |
| benches/      | ngspice decks, and one command script for each command bench of signoff/gvs.toml |
| gvs/          | Python package: measurement code, transient-run helpers, the post scripts of the decks (gvs/post/), the behavioural model, the readers of the logic and flow runs, the nodeset writers of the AC decks, the comparison of two runs and the CPU-time reader that every deck calls |
| signoff/      | sign-off configuration, the locked limits and the pending list           |
| tests/        | pytest tests of the package, the decoder testbenches and the planted faults |
| doc/          | datasheet, its plots, the design review record and notes on design failures |

Every bench of signoff/gvs.toml is named after its file: a deck is benches/NAME.sp, and a command bench
runs `python3 -m benches.NAME` from the project's root, where the package gvs is found without being
installed.
