.. ----------------------------------------------------------------------------
.. design_review.rst   findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

=====================================
GenVectorShifter design review record
=====================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it, each working concrete cases
through it at the worst corner. The table below keeps each finding with the fix taken into the design and
the bench or run that covers it. A bench named here is one of the project's sign-off benches unless it is
called a block bench.

.. list-table::
   :header-rows: 1
   :widths: 7 9 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - With rf_in AC-coupled and a MIM at the head of the Q arm, the hybrid's common node, the I output
       and the I balun gate have no DC path at any corner, so the I channel floats near 0 V and states 0
       and 8 lose their gain.
     - A 10 kohm rppd returns the common node (after the 3.6 nH) to vb, and vb carries 50 pF so that it
       is an RF ground in series with the Q arm.
     - The phase bench prints v(i) - v(vb) and v(q) - v(vb) at its operating point at every corner, then
       the 16 states. That operating point needs gmin stepping, because direct Newton iteration diverges
       on the decoder's kit-cell gate chains at every corner and on the analog chain alone at ff_cold and
       ss_hot, and no floating node was found. The check without gmin stepping is listed as pending.
       The gmin stepping itself needs rshunt, a smaller gmin factor and a larger pivot ratio, set in
       benches/lib/code_pins.spice (doc/failures, note on the operating point of the gain bench). The
       later operating points of each AC bench start from nodesets of an earlier one.
   * - DR-2
     - serious
     - The balun's CS drain (near 1.1 V) and follower source (near 0.1 V) drive the gain pair DC-coupled,
       which switches it fully and puts the follower sink in triode.
     - Each balun output reaches its gain-stage gate through an AC coupler (cap_cmim near five times the
       gate capacitance, 20 kohm rppd to a replica bias). The follower sink is sized for 50 mV over Vdsat
       at ss_cold.
     - The phase bench prints the gain-stage and VM gate differences, and the margins bench prints the
       Vds margin of every stack (balun, gain stage, VM, unit tail, VGA and output buffer) at every
       corner, held to 50 mV by the row vds_margin.
   * - DR-3
     - serious
     - A follower cannot give -9 dB into 50 ohm and S22 below -7 dB at once, and the tanks shift about
       5 % low at ss_hot, which drops S21 at 2.3 GHz to 3 to 5 dB.
     - The buffer is budgeted at -11 dB. A 10 ohm rppd in series with the follower output holds S22 near
       -9.5 dB at tt. The tanks are de-Q'd and S21 at tt is about 10 dB at the band edge.
     - sparam at every corner (s21_min_db, s22_max_db).
   * - DR-4
     - moderate
     - The single-ended follower's signal current through the bench's 0.5 ohm moves vdd, which the balun
       loads pass on, so states move by up to 3.3 deg at ff_cold.
     - A matched dummy follower drives an on-chip 50 ohm rppd through an identical DC block and series
       resistor, and vdd has 80 pF of MIM decoupling. The baluns were found to be the larger source, so
       each balun runs from its own node, now behind about 150 ohm with 20 pF of MIM and about 146 pF
       of MOS gate capacitance (until 2026-12-23 21 ohm and the MIM alone; the larger filter keeps the
       20 MHz supply ripple off the CS output, see the note on the supply sideband).
     - The supply bench runs the 16 states with 0.5 ohm and with no supply resistance and prints the
       largest phase difference (supply_coupling_deg) at every corner (until 2026-12-23 this ran inside
       the phase bench, also on its 32 mismatch samples). It is 0.34 deg at ff_cold in the CI run of
       2026-12-23 (commit 806800c), over
       the 0.3 deg aimed at, and is listed as pending. Nearly all of it is a shift common to every state
       from the 12.5 mV DC drop across the 0.5 ohm, and the spread about that shift is 0.014 deg.
   * - DR-5
     - moderate
     - At ss_cold a sign or dump change (code 2 to 10) releases the outgoing switches before the incoming
       ones conduct, so the unit drains are pulled low for about 0.9 ns and the tank common mode kicks.
     - The decoder makes before it breaks. New lines assert on the rising edge of load, and the lines
       they replace release a kit-cell delay later (DR-11).
     - walk prints the lowest unit tail voltage and the tank common-mode peak during the 2 to 10 step and
       the 0 to 8 step, and the lowest tail voltage is a row of the project's configuration (DR-14). The
       logic bench checks on every code change that each unit keeps a line high and, with timed
       stand-ins of the kept delay cells, that a replaced line releases after the new one asserts.
   * - DR-6
     - serious
     - A two-switch VGA unit only steers its tail, so at code 0 most pairs carry no current, the VM tank
       loses about 180 fF and the phase drifts 8 to 21 deg across the gain codes.
     - Every VGA unit steers its current after the pair with four switches (to the tank or to vdd), so
       every pair always conducts. The gain lines carry their complements. With the core drawn, each on
       switch has an always-off mirrored copy to the other output (S5, S6), so that an off unit's pair
       drain couples equally into both outputs (doc/failures, note on the phase drift with the core
       extracted).
     - The vgacap block bench prints the per-side input capacitance at codes 0 and 7, and gain prints
       phase_drift_deg at every corner.
   * - DR-7
     - serious
     - Carrying the decoder through a 21-level p1db ladder takes 23 to 53 minutes a run.
     - p1db holds its codes on gvs_top's pins through the decoder with its flops held (DR-12), and uses
       a small-signal reference and four levels from -26 to -18.8 dBm, which bracket the compression
       point at every corner.
       Transients use a 20 ps maximum step and save only the nodes that they measure. A bench that would
       run over 8 minutes splits its states into parallel single-thread runs.
     - The wall and CPU time of each transient run is printed by its bench and recorded in the
       datasheet, section 10.
   * - DR-8
     - moderate
     - The hybrid alone gives 6.2 to 8.2 dB of noise figure and the gain stage adds more, so the chain
       reaches 13.6 to 15.4 dB against the 12 dB stretch row.
     - The balun and gain stage run at the highest transconductance that the power limit allows. The
       stretch row stays printed as unmet where it is missed.
     - noise at tt prints the noise figure of every state and each block's share.
   * - DR-9
     - moderate
     - At -20 dBm and ff_cold the VM input reaches about 100 mV peak and compresses by 0.6 to 0.7 dB,
       and the VGA input was not budgeted.
     - A compression budget of 0.3 dB each for the VM, VGA and buffer at -20 dBm, with the VM units near
       gm/Id 8.
     - p1db at every corner, and the vmcomp block bench, whose compression at 100 mV is held to 0.3 dB
       by a row of the project's own configuration (vm_compression). The row is not met and is listed as
       pending.
   * - DR-10
     - moderate
     - With w R C at 0.995 the hybrid alone costs 4.37 deg at ff_cold and 4.41 deg at ss_hot.
     - w R C is centred at 1.010 at tt (100.15 ohm and 729.5 fF).
     - phase at every corner, and the model bench prints the hybrid's own RMS phase error at every
       corner (hybrid_rms_phase_err_deg, 0.17 deg at tt and 3.76 to 4.14 deg at the other corners).
   * - DR-11
     - serious
     - The lines replaced by a code change released on the falling edge of load, so for as long as
       load stayed high both signs of every changed unit conducted and the output was nulled (1 ns in
       the walk, 50 ns at a 10 MHz strobe with 50 % duty, without end if load idles high).
     - Each line is the decode of the registered code ORed with the decode of a copy of the code
       delayed by three kept sg13g2_dlygate4sd3_1 cells, so a replaced line releases that delay after
       the same rising edge, whatever load does next.
     - walk steps 0 to 8 with load held high for 50 ns and checks, 10 ns after the edge, that the output
       lands on state 8 (row hold_landed). The logic bench (row logic_failures) checks the overlap on
       every one of the 16,256 transitions with timed stand-ins of the kept cells, and its length on
       transistors is left to the walk.
   * - DR-12
     - serious
     - The AC benches drove the control lines from their own table, so a reversed gain bus or swapped
       segment lines in gvs_top passed every AC row.
     - The AC benches and p1db carry the synthesised decoder with each flop replaced by a kit buffer
       from D to Q (built from the mapped netlist by make) and tie gvs_top's own ph and g pins.
     - phase, sparam, gain, noise and p1db through gvs_top's own decoder pins at every corner.
   * - DR-13
     - serious
     - CI in a fresh clone took 6946 s against the 7200 s at which a landing is refused, three quarters
       of it in the sideband bench.
     - A smaller decoder (DR-16), AC benches that step their codes with alter instead of a fresh parse,
       and transient runs sized to the cores.
     - CI's wall time is recorded in the README, and each transient bench's CPU time per run in the
       datasheet, section 10.
   * - DR-14
     - serious
     - A 5-unit line carries about 0.18 pF of switch gates. With an OR2_1 driver its edge takes 1.1 ns
       at ss_cold, longer than one delay cell, so the outgoing gate would leave the rail before the
       incoming one conducts and DR-5 returns.
     - Every line is driven by a NOR2 and an sg13g2_inv_8 (about 0.2 ns edges, 0.44 ns to 93 % at
       ss_cold into 0.18 pF), and the release delay is three delay cells (about 1.4 ns at ss_cold).
     - walk prints, for the 2 to 10 and 0 to 8 steps, the time from the load edge to the last new line
       reaching 93 % of vdd and to the first replaced line leaving it (row release_ratio, at least
       1.5), and the lowest tail voltage of the changed units (row step_tail_min, at least 0.15 V), at
       every corner. The flow bench fails unless the routed netlist holds all 21 delay cells (21
       and 38 line drivers in the CI run of commit f36b0bd).
   * - DR-15
     - serious
     - With g2 and g0 swapped at the decoder instance, codes 1 and 4 and codes 3 and 6 exchange while
       range, drift, walk and sideband all pass.
     - As DR-12, the gain bench drives gvs_top's g pins through the held decoder.
     - gain prints the largest error of a code's step from code 7 against 20 log(n/24) (row
       gain_step_error, at most 1 dB). A swapped pair moves it by more than 7 dB.
   * - DR-16
     - serious
     - The decoder carried about 2500 transistors (38 flops, 38 latches and 28 OR gates), and each
       costs about 23 ms per 20 ns of transient at a 20 ps step, so the sideband alone overran its
       CPU budget.
     - The decoder registers only the 7 code bits and decodes the lines from them, with the delayed
       copy of DR-11 (1050 transistors). A maximum step above 20 ps is taken only where a recorded
       comparison with a 5 ps reference allows it.
     - The synthesis log gives the cell count. The step comparison is recorded in the datasheet,
       section 10.
   * - DR-17
     - serious
     - The RC-CR hybrid gives exact quadrature, but its I/Q amplitude ratio follows w R C, which moves
       by about 20 % over the corners and 7 % across the band, so the RMS phase error is largest at
       2.0 GHz at ff_cold.
     - No corrector is in the design. A one-section RC polyphase corrector is the fix that the review
       names, to be adopted only where every binding row holds with it.
     - phase prints the RMS phase and gain error at 2.0, 2.1 and 2.3 GHz beside its 2.2 GHz rows, and
       the worst of the four frequencies, at every corner, as figures without a row.
   * - DR-18
     - serious
     - The review found that 0.1 nH in series with vss, with the output stage returned through vss,
       raised the RMS phase error at ff_cold from 4.43 to 5.41 deg, because the output stage's 10 mA
       of signal current flowed through the ground that the single-ended input is referred to.
     - The output stage returns through a pin of its own, vss_out, and its followers' drains take a
       supply pin of their own, vdd_out (doc/failures, note on the output stage's supply pin).
     - pins puts 0.1, 0.3 and 1 nH with 0.1 ohm in series with each of vdd, vdd_out, vss and vss_out,
       at every corner, with its worst RMS phase error as the row pins_phase_rms (at most 5 deg). A
       planted fault returns the output stage to vss.
   * - DR-19
     - serious
     - The first load after reset is a real change, 6.5 ns before the sideband window opens. vbv fell
       by 0.4 mV and took about 250 ns to recover, and the carrier drifted 1.6 % in the window.
     - A code change moves the DC level of the VM tank (2.4 mV from 13 to 17 units at ss_cold), and
       the VGA coupler returned that charge into vbv, whose replica was a high-impedance source. The
       VGA replica now runs at eight times its current (about 0.4 mA more), so the charge passes
       through it, and the PMOS mirror that feeds the replicas takes its gate from the reference
       diode, so the charge that the output sinks leave on nbias no longer reaches vb, vbg and vbv.
       The tank's step itself stays, because only a dump path through the tank inside the drawn
       core would remove it (listed in signoff/pending). The same step set the tank's common mode
       ringing near 2.47 GHz with a Q near 70, because its de-Q resistor sat from side to side, so
       that resistor is now split in two halves about vdd (doc/failures, note on the common mode of
       the VM tank). The sideband window opens 12 ns after the first load, after the longest
       settling that the settle bench reads (10.45 ns at ss_hot in the CI run of commit 19e76d8).
     - settle loads (0, 7), (8, 7) and (5, 0) after reset, each for 150 ns, and prints the longest
       time until the carrier stays within 1 deg and 0.1 dB of the final code's AC state (row
       settle_time, at most 100 ns) and the lasting step of nbias, vbv and vbg, at every corner.
       sideband reads its worst state over a second window and prints the difference (row
       sideband_window_change, at most 0.5 dB).
   * - DR-20
     - moderate
     - The bias mirror M1 of gvs_bias runs at Vds 0.71 V against its reference diode's 0.365 V and
       carries 60.4 uA against the 50 uA that its comment states (50.4 at ss_cold, 67.2 at ff_cold), and
       the balun replica is one 0.72 x 0.13 um device, about 7 % of the baluns' current per sigma.
     - Not built yet. The mirror outputs are to run at their reference's Vds, the replicas to be sized
       to their mismatch budget and the comments to state what the netlist does.
     - Open, in signoff/pending (dr20_bias_mirror). The margins bench does not yet print the mirrors'
       currents.
   * - DR-21
     - moderate
     - The seven PMOS tank loads XDUM0 to XDUM6 of the VGA sit in gvs_top's SPICE on core nets, so no
       layout, LVS or extraction sees them.
     - Not built yet. The loads are to move into gvs_vgaunit and so into the drawn core.
     - Open, in signoff/pending (dr21_loads_outside_core).
   * - DR-22
     - serious
     - Every vss and vdd rail of gvs_core is 0.4 um of Metal3 with one via at each end: the tail rail
       carries about 6.5 mA/um against the kit's 2 mA/um and 2.6 mA through a cut rated 0.4 mA, and the
       centre tails sit about 45 mV above the end ones.
     - Not built yet. The tails are to draw from a vss grid with a via stack at each tail, sized to the
       kit's current-density rules, with a resistance extraction of the tail spread outside CI.
     - Open, in signoff/pending (dr22_core_rail_density).
   * - DR-23
     - moderate
     - The finger merge grounds coupling under 0.5 fF per net pair, which keeps vip-vqn and vin-vqp and
       grounds vip-vqp and vin-vqn, so the differential I to Q coupling triples.
     - Not built yet. Coupling between two signal nets is to be kept whatever its size.
     - Open, in signoff/pending (dr23_merge_grounds_coupling).
   * - DR-24
     - moderate
     - The model's agreement row compares RMS against RMS, which agree to 0.0006 deg at tt while single
       states differ by up to 0.23 deg, and a wrong parameter extraction passes every test.
     - Not built yet. A per-state row and known-answer tests of the extraction are to be added.
     - Open, in signoff/pending (dr24_model_per_state).
   * - DR-25
     - moderate
     - The drawn core's guard rings are joined by one 0.16 um Metal1 line with vias at its ends, no ring
       surrounds the core, and the VM and VGA rows end without dummies.
     - Not built yet. Rows are to be tied to vss along their length, with a ring round the core and
       dummies at each row end.
     - Open, in signoff/pending (dr25_core_substrate_ties).
   * - DR-26
     - serious
     - The corrector of DR-17 as first written, ring (I+, Q+, I-, Q-) with C taking the next input,
       cancels the signal, because the hybrid's Q output leads I. Its output is -44 dB at tt and -17 to
       -19 dB at the corners, and the 16 states fall on 0 and 180 deg.
     - Not built. A corrector must take through C the input that lags its R input by 90 deg, ring
       (I+, Q-, I-, Q+), with a block bench that shows the opposite sequence at least 30 dB down.
     - Open. No corrector is in the design, and the item stands in signoff/pending with DR-17.
   * - DR-27
     - serious
     - Placed between the gain stages and the VM gates, the corrector loses 3.9 to 4.0 dB, which takes
       the lowest S21 at ss_hot from 5.0 dB to 1.5 to 2.3 dB. A doubled VM or doubled gain stages stay
       1.15 to 1.5 dB short within 40 mW.
     - Not built. A corrector is adopted only with a drive and placement that hold S21, power and every
       other row, screened first on the behavioural model.
     - Open, with DR-17 and DR-26 in signoff/pending. No study has been run yet.
   * - DR-28
     - serious
     - The CI run of commit 4f330f3 took 366 core-minutes and 58 minutes on 8 cores, against 240
       core-minutes, which a 2-core machine runs in the 120 minutes at which a landing is refused. The
       sideband alone took 123 core-minutes, and the AC benches solved every code's operating point
       from zero by gmin stepping.
     - The AC benches start each code from nodesets of an earlier operating point, pins reads its
       three inductances from one analysis per state, p1db brackets the compression point with a
       reference and two levels, and the transients take the largest maximum step that a recorded
       comparison with a 5 ps reference allows: 60 ps for the sideband, with a little backward Euler
       mixed into the trapezoidal rule (xmu=0.45) so that its two windows agree, 50 ps for settle,
       30 ps for the walk, whose drive is moved so that the step's frequency warping lands on
       2.2 GHz, and 20 ps for p1db. The biases settle within 10 ns of a load edge, so the sideband
       window opens 12 ns after it.
     - .ci/run prints its core-minutes and wall time at the end, every bench prints its CPU time
       (cpu_s), and the README records both figures of the last run.
