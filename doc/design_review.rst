Design review
=============

The plan of the macro was reviewed before design work began, and a second set of cases was raised against
the plan later. Each finding is kept here with the failing case, its severity, the fix and the test or run
that covers it. A run is named by its bench and figure, as printed by ``signoff run signoff/ikat.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read grounds the high node through the access device into a bitline at 0 V. If the access device is
       the stronger one, at sf_0C_1v62 the high node falls past vdd minus a PMOS threshold and the read
       scrambles the cell.
     - breaks pattern, bitline_differential
     - The driver is the stronger device in a read. The access device is a long nfet_01v8_lvt, and a write
       works by lifting the low node to vdd minus an NMOS threshold, which turns the opposite driver down.
     - ``cell_read`` (lowest high node, every corner) and ``cell_write`` (flip time at fs_85C_1v98 and
       sf_0C_1v62); the macro pattern with a reread of every word before it is rewritten (macro.errors)
   * - R2
     - The kit's sf section makes the NMOS fast and the PMOS slow, fs the reverse. Hold judged at sf was the
       easiest case.
     - hold and read rows judged off their worst case
     - Corners locked as fs_85C_1v98 (hold, write) and sf_0C_1v62 (read stability, slow latch).
     - the locked corners, run by every bench
   * - R3
     - With a standard-threshold access device and short drivers, the off PMOS outleaks the off access
       device and the stored-low node charges past 0.3 V within microseconds.
     - breaks hold
     - nfet_01v8_lvt access devices and long-channel drivers. The extra access leakage into the reference
       bitline is part of the sensing budget.
     - ``cell_hold`` on the bare cell at every corner; ``hold`` (hold.low_v) on the column at 85 C
   * - R4
     - With dec_en a delayed clock, the wordline fell after the precharge returned, so every bitline was
       clamped while its row was on and the data-line precharge fought the write driver.
     - breaks pattern, adds crowbar current
     - Self-timed wordline pulse in ikat_timing. The wordline falls first, then wd_en, then the accessed
       column's precharge returns with the sel window, shortly before sel itself falls (R24).
     - macro.wl_pre_gap_ns, macro.wd_sel_gap_ns and macro.wl_sel_gap_ns, printed by the macro bench at every
       corner and ripple level; ``timing`` bench. In the clean-clone CI run of ddbb92c (extracted column) the
       wordline falls 0.41 to 1.11 ns before the accessed column's precharge returns (wl_pre_gap_ns) and wd_en
       0.19 to 0.48 ns before sel (wd_sel_gap_ns) at every corner. The earlier negative gaps in writes came
       from a loose reltol and the default charge tolerance (doc/notes.md, 'Self-timed falling edges
       scatter').
   * - R5
     - A pattern that reads each row once, expects the same word in consecutive reads and leaves most cells
       unwritten passes a destructive read, a missed read and an accepted pre-calibration write.
     - pattern and read_access can pass on a broken macro
     - The pattern has the properties listed in the datasheet, and ``ikat.pattern.check_properties`` refuses
       a pattern that loses one of them.
     - pytest: tests/test_macro_check.py plants a missed read, a stale do, a destructive read, an accepted
       pre-calibration write and an accepted pre-calibration read in synthetic records, and each counts as
       an error
   * - R6
     - The model summed two delays measured from the same clock edge and added a slope as a time.
     - breaks model_agreement
     - Access = t(clk to sae) + t_latch(dV) + t_out, with dV = slope x (t_sae - t_wl) less the residual
       offset and t_latch = tau x ln(swing / dV).
     - model bench at every corner (model.error_pct, 0.3 to 1.6% in the CI run of ddbb92c); tau is
       the latch's growth time and swing an effective value, because the drawn latch's resolve time hardly
       depends on dV between 80 and 260 mV (model/README.md)
   * - R7
     - A plain binary search leaves a one-sided residual of up to a whole trim step.
     - breaks sense_offset on unlucky samples
     - A half unit on the fixed output, switched in by cal alone. It does not centre the residual: a read trips
       above a calibration firing at the same code by more than the half unit (doc/datasheet.md, Sense
       amplifier trim), so the residual lies on one side of zero.
     - offset.offset_mv and offset.untrimmed_mv with offset.step_mv at every corner and sample
   * - R8
     - The larger input pair adds gate load to each data line, so the sensed node is about 45 fF.
     - breaks bitline_differential
     - The sae delay is set for 100 mV on 45 fF, and the column netlists carry the amplifier's input and the
       data-line wire.
     - macro.bitline_mv at every corner
   * - R9
     - The controller sampled the latch on the same edge that resets it, so after synthesis every decision
       read 0.
     - breaks sense_offset on silicon while CI passes
     - The controller samples the held output latch at the falling edge of clk, and that latch changes only
       at sae.
     - offset.sample_margin_ns at every corner; flow.setup_slack_ns and flow.hold_slack_ns of the routed
       controller at the slow and fast Liberty corners with a 5% derate, its decision inputs constrained to
       arrive between 0.5 and 4.0 ns after the rising edge (flow bench)
   * - R10
     - A 7 MHz wave against a 50 MHz clock puts its edges on seven clock phases only, so a fixed phase can
       miss sae and the calibration sample at every corner.
     - ripple rows can pass without their stress
     - The macro bench sets the wave's delay from the sae delay of each corner (timing bench), so an edge
       lands on sae and, where the spacing allows, on the calibration sample. The edges that reached sae, a
       write's flip and a calibration sample are counted in the run itself and printed.
     - macro.ripple_sae_hits, macro.ripple_write_hits, macro.ripple_sample_hits; offset.ripple_hits_sae and
       offset.ripple_hits_sample
   * - R11
     - With clk stopped high, the wordline stayed on and the bitlines rose, so other rows lost data through
       their access leakage.
     - silent data loss
     - Self-timed pulse (R4): the precharge returns within the high half of clk.
     - macro.pre_return_ns at every corner (must stay under 10 ns)
   * - R12
     - The slow column of the timing budget scaled typical delays by 2.0, while the kit's gates slow by 2.2 to
       2.5 times at ss_0C_1v62.
     - erodes read_access margin
     - Input latches transparent while clk is low take the register and predecode delay out of the access
       path.
     - macro.access_ns at every corner
   * - R13
     - The CPU estimate assumed too few time points per cycle.
     - CI time
     - Budgets set per bench (R15) and the CPU time of each bench recorded.
     - cpu_s printed by the macro bench; the CPU table of the README (ci_time, met)
   * - R14
     - Inputs may change 0.3 ns after the rising edge. If the input latches close after dec_en fires, a late
       address reaches the dynamic AND gates while they evaluate and a second wordline rises. A bench that
       holds its inputs for the whole cycle passes with any setup and hold.
     - a write corrupts a second row
     - The input latches are clocked by the clk pin itself, ahead of the clock inverter that leads to dec_en,
       so they close first at every corner. The macro bench
       drives a, di and we valid only inside the setup and hold window and their complements outside it, at
       every corner.
     - macro.errors at every corner; pytest test_inputs_are_valid_only_in_their_window and
       test_input_edges_fall_only_in_the_window_edges_or_the_clock_fall
   * - R15
     - A transient whose first field is 10 ps forces 10 ps steps, no bench was timed before the whole CI, and
       a machine of 2 cores doubles the wall time, so CI ran past 120 minutes and nothing landed.
     - nothing lands
     - Every transient sets a maximum step near 1 ns (hold steps at up to 10 ns), each bench is timed at
       ss_0C_1v62 before the whole CI, and each [[bench]] sets minutes to about three times its run.
     - the CPU table of the README (one run of each bench at ss_0C_1v62, counted with the run count of
       signoff/ikat.toml), within the 270 CPU minutes of the plan
   * - R16
     - Through a kit latch, a predecode NAND and a line driver a predecode line settles up to 1.5 ns after its
       input at ss. With 1 ns of setup it is still falling when dec_en fires, so an AND evaluates with both
       inputs high.
     - a write corrupts a second row at ss
     - Setup is 2 ns. The macro bench prints the margin from the last predecode line settling to dec_en,
       because a partial glitch can pass the pattern.
     - macro.predecode_margin_ns at every corner; pytest test_predecode_margin_has_known_value,
       test_latest_predecode_line_is_taken_in_either_order,
       test_predecode_line_settling_after_dec_en_gives_negative_margin
   * - R17
     - A fault in a block moves the model's parameters and the transistors together, so model_agreement
       cannot catch the circuit fault that must move a figure of the model.
     - a planted fault with no row to catch it
     - A row of the project's own on the model's read access at ss_0C_1v62 alone.
     - model.access_ns at ss_0C_1v62 (row model_access_ss, 3.5 ns); the [[fault]]
       tests/faults/timing_long_sae_cells.patch, which moves it from 3.326 to 3.630 ns (``make model-fault``)
   * - S1
     - The stated setup and hold window was never exercised (second reading of the plan, case 1). Inputs may
       change 0.3 ns after the edge, and a bench that holds them all cycle passes with any setup or hold.
     - breaks pattern with a second row written
     - As R14, with the 2 ns setup of R16. The complement of the coming word is applied on the clock's
       falling edge, so the window adds no time-step event of its own.
     - as R14 and R16
   * - R18
     - Calibration fired each latch with its data lines clamped to ground, while a read fires it with them
       released and floating, so the untrimmed trip and the trim step differ between the two and the code found
       is not the code that serves reads.
     - breaks sense_offset and ripple_offset on samples with a large offset
     - In each calibration firing the timing block releases column 0's precharge and the data-line precharge at
       the rising edge and fires sae at its read time, with the wordlines and write drivers off and sel0 held on
       (cx = cal_done or cal opens the precharge window).
     - ``timing`` (gate_errors: pre0 and pre_dl released and sae fired in calibration cycles, pre1 to pre3 held);
       offset.offset_mv at every corner and sample, with and without ripple
   * - R19
     - During an access the unselected bitline pairs and, after sel fell, the selected pair floated with no DC
       path, and ngspice's Newton iteration failed there, so a macro run at ss_0C_1v62 took 51 CPU minutes.
     - nothing at ss judged in CI
     - Column-selective precharge: each column has its own line, pre[i] = pre or not sel[i], so only the accessed
       pair is released. The gates take the sel window and the decoded address directly, so the precharge lets go
       before the wordline rises and returns with the window.
     - cpu_s and iterations_per_point of the macro bench at every corner (4.8 to 5.2 iterations an accepted
       point in the clean-clone CI run of ddbb92c, README CPU table); ``half_select``
   * - R20
     - The delay line's nodes hold less charge than ngspice's default charge tolerance, so its falling edges
       drifted by up to 0.9 ns and a do latch could lose its word across one long step.
     - a read reverted in CI; the timing gaps carry numerical scatter
     - The macro bench sets chgtol = 1e-15, and the precharge window of calibration ends at the sel tap, which
       removed the longest chain of the line (its last edge was the one that drifted most). The line has
       long-channel pull-ups only and returns in one step when the clock falls, and the bench's chgtol is
       7e-16, which keeps every edge within 0.07 ns of the reference run.
     - edge comparison of the macro deck against a reference run over 0 to 700 ns at tt_25C_1v80, largest
       shift 0.070 ns at chgtol = 7e-16 (scratch decks from a ``signoff sim`` run folder of the circuit of
       fe64358, doc/notes.md), so delay_line_edges is met; macro.errors at every corner
   * - R21
     - The sense bench reported the trim as non-monotonic at ss_0C_1v62 while the notes said it was monotonic;
       the bench ran at the default charge tolerance.
     - a false claim, or sense_offset broken on unlucky samples
     - The sense bench runs at chgtol = 1e-15, the offset bench's tolerance, and the trim sweep was rerun at
       every corner.
     - ``sense`` at every corner (doc/notes.md, with its tolerance)
   * - R22
     - On the column's own precharge line the data-line precharge would clamp the data lines through every access
       at mux settings 1 to 3, so a write fails and a read loses most of its differential.
     - breaks pattern and ripple_pattern
     - The data-line precharge has its own line, pre_dl = not(win3 and (sel window or cal)), low in every access
       and calibration firing; ikat_column_sense has a pre_dl port.
     - macro.errors at every corner (mux-setting reads and writes of the pattern); ``timing`` gate_errors
   * - R23
     - The budget assumed 20 s an offset sample and 10 minutes a macro run before either was measured with every
       change in place.
     - nothing lands on a 2-core machine
     - Each bench is timed at ss_0C_1v62 with the changes in place, the README's CPU table is set from those
       runs, and a 2-core machine is stated not to land the whole CI.
     - the README's CPU table, with iterations a point of the macro bench
   * - R24
     - With the selected precharge tied to its sel, the gap from the wordline falling to that precharge returning
       shrinks, wd_en and sel left the same gate, and the bench measured the gap on the global pre line.
     - a write's bitline clamped while its wordline is still on, unseen
     - sel and the precharge window end one delay cell after wd_en, and wd_en starts only once pre_dl is low. The
       macro bench measures both gaps on the accessed column's own pre line.
     - macro.wl_pre_gap_ns and macro.wd_sel_gap_ns at every corner; pytest
       test_gap_is_taken_on_the_accessed_column_line, test_wd_en_after_sel_gives_negative_gap
   * - R25
     - A half-selected cell keeps its bitlines clamped for the whole wordline pulse, which pulls its high node
       further down than a floating line, least margin at sf_0C_1v62 under ripple.
     - read stability of half-selected cells under ripple
     - The clamp is kept. The low node of a half-selected cell is held by its own access device on the clamped
       line, so the cell keeps its state while the high node stays above it; the bench measures both over a 4 ns
       pulse.
     - ``half_select`` (half_select_hold, a row of the project's own, at every corner with 0, 150 and 250 mV)
   * - R26
     - The controller's output buffers ran from a clean bench supply, so under ripple the trim, cal and cal_done
       lines stood still while the amplifiers' supply moved.
     - ripple rows judged on an easier case
     - In the macro and offset benches the buffers take the rippled supply after the 2 ohm feed through a 0 V
       source of their own, whose current is taken out of supply_ua.
     - macro and offset benches with ripple_mv = 150 and 250
   * - R27
     - The offset budget counted the input pair alone. The latch's pairs (pfet 2/0.15, nfet 1/0.3) have about a
       tenth of an input device's gate area and three times its threshold sigma, so the untrimmed sigma on the
       extracted column is 7.2 to 16.9 mV, and a quarter of CI's samples at ss_0C_1v62 and sf_0C_1v62 end at a
       code at or next to a rail.
     - sense_offset on about one amplifier in a hundred at the slow corners
     - Every device of the latch in the offset budget, sized with the input pair. Planned with the column tile and
       its trim, not yet built.
     - not yet covered; planned: the seeded 60-sample offset record at every corner and the model's calibration
       yield over 100,000 draws (make targets, doc/model_records.md)
   * - R28
     - The step of a capacitive trim on a latch output follows the input pair's overdrive at the decision,
       which moves about three times from sf_0C_1v62 to fs_85C_1v98, and the pfet varactor's inversion follows
       the output's own voltage. No unit size gives enough range at sf and a half step under the limit at fs.
     - sense_offset at fs or the calibration yield at sf
     - A smaller sigma (larger input pair and latch) or an overdrive set by a current, and trim units held in
       strong inversion and switched by a transistor. Planned with the column tile and its
       trim, not yet built.
     - not yet covered; planned: step, range and residual printed for every offset sample at every corner
   * - R29
     - The drawn column is a strip of sixteen cells side by side (3,008 um2), with 22 to 25 fF of wire on each
       latch output. No array can be built from it by abutment, and its wiring slows the latch and dilutes the
       trim step.
     - no drawn macro; access margin and trim range lost
     - The cell, ikat_column and ikat_column_sense drawn as tiles that abut, with a common-centroid input pair,
       mirrored latch and matched outputs. Planned as the column tile,
       not yet built.
     - not yet covered; planned: the two columns' own configurations (DRC, LVS, area) and the offset and macro
       benches on sixteen extracted columns
   * - R30
     - The replica wordline in ikat_timing was loaded by an ideal 5 fF capacitor with no reason beside it, so
       sae's tracking of the wordline over the corners rested on a number.
     - sae tracking across corners unfounded
     - The replica row carries a wordline's load: 32 access gates of 0.42/1.5 um lvt, the wordline's wire (the
       row decoder's 10 fF estimate, until the timing block is drawn) and the wordline driver's 8/3 um. The two
       cells after it were shortened to keep sae's place, and every device of the timing block has its reason.
     - ``timing`` at every corner (sae 0.385 to 0.577 ns after the wordline); macro.bitline_mv, macro.access_ns
       and macro.supply_ua at every corner; the fault tests/faults/timing_long_sae_cells.patch (model_access_ss)
   * - R31
     - The CPU table summed to 255 CPU minutes (macro 142, offset 88, model 20), which a 2-core machine runs in
       about 128 minutes, past CI's 120.
     - nothing lands on a 2-core machine
     - The offset bench takes the KLU solver (about a fifth less CPU a sample with the same figures). Looser
       tolerances and gear integration were tried and not kept, and a search in place of the trimmed ramp was
       estimated and not built (doc/notes.md, 'CPU time of the benches'). The sum stays above the plan's 200 CPU
       minutes (README, 'Bench CPU time').
     - the README's CPU table, timed alone at ss_0C_1v62 and counted with the workspace's ci-runs tool (424.2
       CPU minutes for 6449801, 238.9 for 714471c on a faster day), and the whole CI's time (65.0 minutes on 8
       cores for 6449801); not
       met, listed in signoff/pending
   * - R32
     - Meeting the offset budget with latch area alone would put about 120 fF of gate on each latch output,
       and every femtofarad there costs about 0.23 uA, so the typical supply current would pass 200 uA.
     - supply_current
     - The larger input pair of R28 lets the latch grow about ten times rather than twenty-four, and a clamp of a
       few microamperes for the unselected pairs returns most of the half-selected cells' share. Planned with the
       column tile and its trim, not yet built.
     - not yet covered; planned: macro.supply_ua at typical on the new amplifier
   * - R33
     - In the planned 32-row bank the replica line rises through cells acting as source followers, and sensed
       at an inverter its differential at sae spreads about 2.9 times over the corners; at fs, 0 C, 1.62 V its
       ceiling sits at the inverter's threshold, so sae comes late or never.
     - the bank's pattern and read access at a corner crossing
     - The bank's replica line is sensed at an NMOS threshold with a few cells. Planned with the 32-row bank,
       not yet built; the 16-row macro's replica wordline is driven by a wordline driver and is not a line of
       cells.
     - not yet covered; planned: the bank's pattern at ss_0C_1v62 in CI and its recorded runs at the other
       corners and crossings
   * - R34
     - The ripple wave's phase came from a typed table of sae delays (1.210 ns at ss_0C_1v62) while the timing
       block fired sae at 1.144 ns, so after a timing change the edge could miss sae or the calibration sample
       and the ripple rows pass without their stress.
     - ripple rows judged on an easier case
     - The macro bench times sae at the run's corner on the model bench's timing deck and places the wave on
       it. A ripple run whose edges reach no sense enable, or no calibration sample where the placement serves
       both, fails.
     - macro.sae_delay_ns, macro.ripple_sae_hits and macro.ripple_sample_hits at every corner with 150 and
       250 mV; pytest tests/test_macro_bench.py (ripple_misses, sae_delay)
   * - R35
     - In the first read after calibration do first followed the amplifier's last calibration decision and then
       the read's data, so at sf_0C_1v62 and fs_85C_1v98 a bit that the read repeated fell to ground and came
       back. The pattern complemented every bit between reads, so its checker could not see it.
     - a false 0 on do for a consumer that is not a flip-flop at the next edge
     - The do latches also open from cal_done rising to the first read, so do takes the last calibration
       decision when calibration ends and every read moves each bit at most once. The pattern reads words that
       repeat bits of the read before, and the checker counts a bit that crosses half the supply twice in a read
       as an error.
     - macro.errors at every corner and ripple level; pytest tests/test_macro_check.py (glitches on a kept 1 and
       a kept 0, a glitch counted in its own read only, the first read dropping a kept bit); with the old io the
       new pattern gave 2 errors at sf_0C_1v62 and at fs_85C_1v98 (doc/notes.md)
   * - R36
     - At the slow corners the search often ends more than a step from the code that the sample's own untrimmed
       trip point and step call for (19 of 60 samples in runs at review kept more than 1.2 steps plus 1 mV, one
       at ss_0C_1v62 ending at code 14 with +7.19 mV where code 10 or 11 leaves under 1.5 mV).
     - sense_offset margin at the slow corners
     - Find the cause of the disagreement between the calibration's firings and the bench's trip point on a
       failing sample and fix it there; the offset bench prints the code found and the code called for, and a
       difference of more than one code is an error. Planned with the column tile and its trim, not yet built.
     - not yet covered; offset.offset_mv, offset.code and offset.step_mv at every corner and sample today
   * - R37
     - Under ripple the correction moves with the supply, because the step follows the input pair's overdrive.
       Runs at review of 90 further samples each at ss_0C_1v62 and sf_0C_1v62 under 150 mV missed 8 mV twice
       (8.57 and 10.82 mV), with codes far from mid-scale.
     - ripple_offset on about one amplifier in a hundred at ss and sf
     - Codes near mid-scale (the smaller sigma of R27 and R28) and a step that does not follow the supply, with
       a recorded run of 30 samples at ss_0C_1v62 and sf_0C_1v62 under 150 and 250 mV outside CI. Planned with
       the column tile and its trim, not yet built.
     - not yet covered; ripple_offset and ripple_offset_250mv in CI (six samples a level) today
   * - R38
     - The bitline differential rows named no background; other reads of the drawn column got 35.5 mV at
       fs_85C_1v98 (runs at review).
     - margin of every read overstated
     - The rows name it: the column's other fifteen cells hold opposite data.
     - macro.bitline_mv
