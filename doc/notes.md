# Design notes

Each note gives a failure met while building the macro, its cause, the fix and its present state. Figures name the
bench, the corner and the run that made them. From commit 54ee3f2 on, the macro, offset and hold benches and the
column bench simulate the extracted column (capacitance only). Earlier macro runs and the block benches of
`benches/design.toml` are on schematics. The present results are in the README.

## Bitcell

**Read upset at sf_0C_1v62 (fixed).** With an access device of L = 1 um and drivers of W = 0.84 um, a read pulled
the high node down to 0.38 V at sf_0C_1v62 (cell_read) and the cell flipped, because the access device was the
stronger. An access device of 1.5 um and drivers of 2 um keep the high node at 1.247 V or more, 0.68 V above the
point where the opposite driver turns on. A 2 um access device slowed the write at fs_85C_1v98 to 1.25 ns against
a 1.5 ns budget (cell_write). With 1.5 um the write takes 0.92 ns there.

**Low node pulled below ground when the wordline falls.** The long access channel releases its charge into the
stored-low node, which dips to -0.15 to -0.37 V until the drain junction clamps it. The state is not disturbed,
but every access injects a short substrate current.

**Retention beyond 50 us (accepted).** At fs_85C_1v98 the stored-low node of the bare cell keeps rising after the
50 us that the hold row measures: 0.47 V at 3 ms and 0.71 V when settled at 100 ms (default gmin, 0.21 V at 3 ms
with gmin = 1e-15). The high node stays at 1.98 V and the cell does not flip, but the 0.3 V hold limit holds only
for the time that the row names.

**Half-selected cells (R25).** A half-selected cell keeps its bitlines clamped for the whole wordline pulse.
`make half-select` clamps one cell through a 4 ns pulse, longer than any pulse of the timing block, on the low
level of the ripple wave (runs for commit 54ee3f2). No cell flipped. At sf_0C_1v62 with 250 mV the high node falls
to 0.360 V, 82 mV below the point where the opposite driver starts to conduct, but the low node is held at ground
by its own access device, so the cell keeps a split of 0.44 V and recovers. The bench is the row half_select_hold.

## Timing block, decoder and io

**Delay-line taps (fixed).** The first delay line let sel fall only 0.197 ns before the precharge returned at
tt_25C_1v80 (timing), and four L = 0.5 um cells between the taps give 0.42 ns at ff_85C_1v98. The wordline pulse
was 1.45 ns at fs_85C_1v98, under the cell's 1.5 ns write budget, and a fifth L = 1 um cell before the first tap
gives 1.79 ns. sae came 0.29 ns after the wordline at tt_25C_1v80, and a third cell after the replica wordline
gave 0.43 ns. That chain was later cut back to two cells for the read access ('Read access at ss_0C_1v62').

**Loads of the timing block (fixed).** The access devices are 0.42/1.5 um lvt, eight times the gate area first
assumed, so the wordline driver went from 4/1.5 to 8/3 um and the replica row was rebuilt on the real device. The
14 fF control wires were counted in both ikat_array and ikat_timing and are now in ikat_array only.

**Slow corner.** The kit's gates in this design slow by only 1.4 to 1.5 times from tt_25C_1v80 to ss_0C_1v62
(timing), not the 2.2 to 2.5 times of the plan's budget.

**Precharge released after the wordline rose (fixed).** Each column has its own precharge line, pre[i] = pre or
not sel[i], and the data lines have pre_dl. The first cut formed pre[i] from sel[i], two gates after the sel
window, so at tt_25C_1v80 the accessed column let go 0.02 ns after its wordline rose and 0.18 ns after wd_en. The
column gates now take the sel window and the decoded address directly, and wd_en waits for pre_dl to fall. The
precharge lets go 0.11 to 0.25 ns before the wordline and 0.07 to 0.17 ns before wd_en (timing, runs for commit
54ee3f2). It returns with the sel window, 0.19 to 0.29 ns before sel falls, so sel_pre_gap_ns is negative by
design.

**Calibration on the read's sequence.** The precharge window also opens while cal is high (cx = cal_done or cal),
so each calibration firing releases column 0 and the data lines and fires sae at its read time with the wordlines
and wd_en off. The timing bench checks this in its calibration cycles (gate_errors).

**Delay line returns in one step.** The delay line has long-channel pull-ups only, short pull-downs and a reset
device on each middle node driven by clkn, so its nodes return together when the clock falls rather than as a
second slow wave. The offset bench at ss_0C_1v62 went from 54,722 to 45,104 to 45,496 Newton iterations and the
timing bench's supply at tt_25C_1v80 stayed at 101.4 uA against 101.5 uA (runs for commit 6247519). The reset
alone cost 1.8 uA, which the short pull-downs pay back. The windows move by less than 0.12 ns and every gap of the
timing bench keeps its sign.

**Replica wordline at half scale (R30, fixed).** The replica row carried 16 access gates and an ideal 5 fF
capacitor behind a 4/1.5 um driver, while a wordline carries 32 access gates of 0.42/1.5 um lvt, about 10 fF of
wire and an 8/3 um driver, so sae did not follow the wordline's load over the corners. The replica now carries the
whole row's load and driver (the wire as the row decoder's estimate, until the timing block is drawn). Alone this
put sae 0.045 ns later at tt_25C_1v80 and 0.065 ns later at ss_0C_1v62 (timing), so the two cells after the
replica wordline went from 0.5 to 0.4 um, while the cell that ends sae keeps 0.5 um so that do_en still falls
first. sae follows the wordline by 0.385 to 0.577 ns over the five corners (timing), within 0.02 ns of before.
The replica's own load adds about 7 uA at tt_25C_1v80 (supply below).

**Lighter delay cells (tried, not kept).** The delay line and replica row draw 21.5 of the timing bench's 101.5 uA
at tt_25C_1v80. Long-channel PMOS at half width and half length saved 3.3 uA, but sae came 0.09 to 0.13 ns earlier
and a write's wordline pulse shortened by 0.44 to 0.74 ns, so the cell counts would need retuning.

**Supply current (met).** With the unselected pairs clamped, the cells of the accessed row draw their read current
for the whole wordline pulse. supply_ua at tt_25C_1v80 was 191 uA on the schematic and 215 uA on the first
extraction. Ending a read's wordline once sae has fired gave 201 uA, smaller precharge gates and window drivers
197 uA, and the doubled trim units 198.6 uA. The two-cell sae chain, which ends the read's wordline earlier, gave
191.3 uA (`signoff sim` on the circuit of 6247519). Writes keep the whole pulse. The CI run of ddbb92c gave
191.2 uA, and the replica wordline at full load (R30) 198.0 uA (`signoff sim` at tt_25C_1v80 on the circuit of
0dba74e), 2 uA under the row.

## Sense amplifier and calibration

**Trim step too large (fixed).** The first amplifier's strong tail left the input pair in triode, so a trim unit
moved the trip point by 45 to 52 mV (sense, tt_25C_1v80), and a weak tail took 1.4 to 3 ns to resolve. The
amplifier now has a strong tail (4/0.15 um), and each trim unit is a minimum PMOS varactor with its gate on the
latch node and no switch junction on it. The steps are even within a corner and monotonic over codes 0 to 15.

**Step spread over corners (open).** The step follows the supply, the temperature and the PMOS corner, from
2.83 mV at sf_0C_1v62 to 9.77 mV at fs_85C_1v98 on the first schematic amplifier (sense). No change of tail, input
pair, latch or varactor type brought the ratio below 3.2. The model bench in the CI run of ddbb92c gives 2.52 to
8.99 mV on the drawn column, outside the plan's 3 to 6 mV at every corner but tt_25C_1v80, while every offset row
is met.

**Calibration and read see different steps (partly fixed).** With the data lines clamped to ground, as in the
first calibration, the step was 1.8 to 2.1 times the step with the floating lines of a read, which the input
pair's kickback lifts by 0.2 to 0.5 V after sae. A sample with a large untrimmed offset kept a residual of about
0.45 times that offset. Calibration now fires with the lines floating ('Calibration on the read's sequence'). A
smaller difference remains, as sample 1 at ss_0C_1v62 shows ('Offsets after the earlier sae').

**Half unit too large (fixed).** An NMOS switch alone was worth 2.3 units, because no minimum device is half a
unit. The half unit is now a 0.46/0.15 um NMOS with a floating source (2.5 units) set against two varactors on the
other output, and the cal shift is 0.38 to 0.65 of a step.

**Trim monotonic at the latch's tolerance (R21).** The sense bench at chgtol = 1e-15 finds the trim monotonic at
every corner (schematic amplifier before the trim units were doubled, trips at code 12 with cal on). The three
non-monotonic codes reported at ss_0C_1v62 came from the default charge tolerance.

| Corner | step, least to largest (mean), mV | cal half unit, mV | trip, lines floating, mV | trip, lines clamped, mV |
|---|---|---|---|---|
| tt_25C_1v80 | 5.01 to 6.00 (5.64) | -2.94 | 21.9 | 38.6 |
| ss_0C_1v62 | 2.93 to 3.51 (3.24) | -2.03 | 11.4 | 21.1 |
| ff_85C_1v98 | 8.15 to 9.50 (9.00) | -3.61 | 37.0 | 79.3 |
| fs_85C_1v98 | 8.45 to 11.36 (9.79) | -5.42 | 36.1 | 64.5 |
| sf_0C_1v62 | 2.58 to 2.93 (2.76) | -1.40 | 10.5 | 22.0 |

**Trim range too small on the drawn latch (fixed).** On the first extraction the offset bench at sf_0C_1v62 left
sample 3 at code 0 with 9.51 mV, because the 22 to 25 fF of wire on o1 and o2 diluted the units to a range of
about 10 mV each way. Every unit is now twice as wide (pfet 0.84/0.15 um), and twelve samples there gave at most
4.71 mV (runs for commit 54ee3f2). The macro's access at ss_0C_1v62 went from 3.72 to 3.84 ns with them.

**Drawn amplifier slower than its schematic (open for the latch).** On the extraction sae to out took 1.19 ns
against 0.48 ns on the schematic at tt_25C_1v80, and the macro's access at ss_0C_1v62 went from 2.79 to 3.72 ns,
because the latch outputs carry 22.4 fF (o1) and 25.4 fF (o2) of wire. Two redraws were not kept. Banks in a row
of their own gained 10 ps and left seven of twelve samples at code 15 at sf_0C_1v62. A 12 um tail and 4 um latch
PMOS, with dlxtn_4 on do and lighter delay cells, took the access to 3.50 ns in a scratch copy of the circuit of
bee7cf1, but drew 200.7 uA at tt_25C_1v80 and lost the trim, because the script's own track packing put dlb beside
o1 and o1 beside o2. dl and dlb must be shielded, or their coupling matched, before the amplifier is redrawn. The
access row is met through the output path instead ('Read access at ss_0C_1v62').

**Controller buffers on the rippled supply (R26, fixed).** With the controller's outputs on a clean supply, sample
5 at ff_85C_1v98 with 150 mV of ripple tripped at -15.65 mV on the high supply level. In the offset and macro
benches the controller's output buffers now take the supply after the 2 ohm feed through a 0 V source of their
own, and the same sample gives 1.08 mV (code 11).

## Output path and read access

**Reverted reads (fixed).** The first macro runs (schematics, `signoff run` in a clean clone) gave 2 errors at
tt_25C_1v80 and 5 at ff_85C_1v98. The bitline differential at sae was right, but do fell back to the previous word
when sae fell and reset the amplifier, and do latches set before reset lost their state during calibration. A
rerun with bit 0 saved showed the cause: at reltol = 5e-3 ngspice took one 0.30 ns step across the whole fall of
sae and do_en and the amplifier's reset, and the latch's storage node came out at 0.09 V. reltol = 2e-3 and sae
falling one delay cell after do_en (do_en 0.146 ns ahead at ff_85C_1v98, timing) came first, but the CI runs of
75621eb and 3a4a0cb still gave 2 and 1 such errors at sf_0C_1v62. The macro bench's chgtol ('Self-timed falling
edges scatter by the charge tolerance') and the do latch rebuilt as a clocked inverter with a keeper followed, and
the pattern gives 0 errors at every corner and ripple level in the CI run of ddbb92c.

**Read access at ss_0C_1v62 (fixed).** The access at ss_0C_1v62 was 3.84 ns in the CI run of bee7cf1, over the
3.5 ns stretch limit. The model bench put 1.371 ns of its 3.748 ns after the latch, and a scratch column deck
placed that time in the amplifier's output inverters and NAND latch and the kit's dlxtp_1 and buf_4. Two changes
outside the drawn column fixed it:

| Change | t_out (ns) | model access (ns) | transistors (ns) |
|---|---|---|---|
| as before (model bench, CI of bee7cf1) | 1.371 | 3.748 | 3.808 |
| do latch as a clocked inverter with a clocked keeper into a 4/2 um driver | 1.202 | 3.578 | 3.597 |
| the same with a 3/1 um clocked inverter, and the sae chain cut from three delay cells to two | 1.125 | 3.344 | 3.367 |

The shorter chain puts sae 0.390 ns after the wordline at tt_25C_1v80 and 0.573 ns at ss_0C_1v62 (timing). The
column bench at the new shortest interval (0.303 ns, ff_85C_1v98) gives 83 to 156 mV. The CI run of ddbb92c gives
3.42 ns at ss_0C_1v62.

**do moved twice in the first read after calibration (R35, fixed).** At sf_0C_1v62 and fs_85C_1v98 a read
that returned a bit that do already held pulled that bit to ground and back (at sf, 1.24 to 2.75 ns after the
edge). The amplifier's output latch holds its last decision through reset and do_en opens with sae, so do follows
that decision until the new one lands. After a read it equals do, but the calibration firings change it while do
is closed, and at sf and fs calibration ended on 0000 (on 1111 at ss and tt, which showed nothing). The pattern
had complemented every bit between reads, so it could not see this. It now starts with a 1111 read while do holds
0011 and reads two mixed words in its final section (127 cycles), and the checker counts a bit that crosses half
the supply twice in a read as an error: with the old io it finds 2 errors at sf and at fs (cycle 32, do0 and do1).
The do latches now also open from cal_done rising to the first do_en, so do takes the last calibration decision
before any read and moves once at the end of calibration. The pattern gives 0 errors at sf, fs, ss and tt and
at 150 mV at sf, ss and fs (`signoff sim` on the circuit of 9a6017d), with 3.40 ns at ss_0C_1v62 and 191.9 uA at
tt_25C_1v80. A do stage that opens only on a resolved decision would need the latch's inputs brought out of the
drawn column, and is not built.

## Offset bench

**Untrimmed figure followed the time step (fixed).** On the offset deck at tt_25C_1v80, sample 1, a maximum step
of 4 ns in place of 1 ns moved untrimmed_mv from 6.18 to 3.13 mV. The latch's nodes hold less charge than the
default charge tolerance (1e-14 C), so it decided across steps of about 0.1 ns. The bench sets chgtol = 1e-15, and
against reltol = 1e-4 on two samples at tt_25C_1v80 and ss_0C_1v62 offset_mv then agrees within 0.09 mV with every
code the same. The bench does not use device bypass, which moved untrimmed_mv from 6.18 to 3.06 mV.

**Injection gain (fixed).** The bench injects the differential through 1 Mohm onto the selected bitlines. On the
extraction the differential a volt of source is about three times the schematic's, and the earlier sae of the
two-cell chain leaves less time to charge the lines, so older gains let the fine ramp reach only 3 mV and then
7.4 mV at ff_85C_1v98. The gains are now 110, 135 and 185 for the three supplies. The bench prints
trimmed_reach_mv and leaves offset_mv out, so the run fails, when a trip lies beyond a fine ramp shorter than
8 mV. The differential is held from sae on, because an injection that kept running after sae understated the trip
point by about 25%, and one idle cycle precedes the ramp, because without it the first decision at tt_25C_1v80
came out 1 at -15.9 mV.

**Offsets after the earlier sae (met).** All 120 offset runs met their rows on the circuit of 2bb7646
(`signoff sim signoff/ikat.toml offset`), and the CI runs of fe64358 and ddbb92c gave the same figures:
sense_offset at most 6.05 mV, ripple_offset 7.73 mV at 150 mV and 7.29 mV at 250 mV, all at ss_0C_1v62. Sample 1
there (untrimmed -0.61 mV) ends at code 12 with 6.05 mV, three to four steps from the code that its untrimmed
offset calls for. The binding rows keep at least 0.27 mV to their limits.

## Macro bench settings

**XSPICE devices cut trtol to 1.** With the controller in d_cosim, ngspice reduces trtol from 7 to 1 for the whole
circuit, which doubled the time points (2065 against 967 in the first 100 ns at tt_25C_1v80). The bench sets
`xtrtol=7`.

**Set-up time.** Every kit MOSFET gets its own set of models, which takes about 100 s and 2.4 GB. A start-up file
with `set ng_nomodcheck` and `set skywaterpdk` took the time to the first point at tt_25C_1v80 from 164.7 to
78.6 s (plain ngspice). The macro bench writes it into the run folder and points SPICE_USERINIT_DIR at it.

**Device bypass.** Over the first 330 ns at tt_25C_1v80 and reltol = 2e-3, `bypass=1` took the transient from
182.6 to 92.8 s with the same time points. sae's falling edges moved by up to 0.22 ns, as much as between
reltol = 1e-3 and 2e-3, and the edge comparison below includes it.

**Self-timed falling edges scatter by the charge tolerance (fixed).** The falling edges that the delay line times
(wordline off, sel off, sae off, precharge on) moved from cycle to cycle by up to 0.5 ns for the same access,
while the rising edges held within a few ps. Over 1000 ns at tt_25C_1v80 (scratch decks) the precharge returned
3.58 to 4.08 ns after the edge at reltol = 2e-3, but 3.63 to 3.70 ns with chgtol = 1e-15. The delay line's nodes
hold less charge than the default charge tolerance of 1e-14 C, so their truncation error did not limit the time
step. At reltol = 5e-3 the scatter reached -0.49 ns and a run gave 10 errors, and in writes the precharge returned
before the wordline fell (macro.wl_pre_gap_ns -0.05 to -0.51 ns). The macro bench took reltol = 2e-3 and
chgtol = 1e-15, now 7e-16. In the CI run of ddbb92c the wordline falls 0.41 to 1.11 ns before the accessed
column's precharge returns and wd_en 0.19 to 0.48 ns before sel, at every corner and ripple level.

**Delay-line edges against a reference run (R20, met).** Over 0 to 700 ns of the macro deck at tt_25C_1v80, every
saved edge was compared with a run at reltol = 1e-3, chgtol = 1e-15 and no bypass. On the circuit of 54ee3f2 the
bench at chgtol = 1e-15 left 0.121 ns on pre0's return after a calibration firing. On the circuit of fe64358, with
the delay line that returns in one step (scratch decks from a `signoff sim` run folder, the last row run three at
a time):

| Setting | CPU s | Accepted points | Iterations | Largest edge shift |
|---|---|---|---|---|
| reference (reltol 1e-3, chgtol 1e-15, no bypass) | 247 | 7204 | 36,133 | |
| reltol 2e-3, chgtol 1e-15, bypass | 131 | 5384 | 26,503 | 0.114 ns, sae falling in a calibration firing |
| default chgtol (1e-14) | 79 | 3184 | 17,533 | 0.382 ns, pre0 rising after a calibration firing |
| chgtol 7e-16 | 199 | 5686 | 27,347 | 0.070 ns, pre0 rising after a calibration firing |

The macro bench uses chgtol = 7e-16. A run at reltol 1.5e-3 moved do by 1.16 ns in cycle 32, the first read after calibration,
where do then followed the amplifier's calibration decision before the read's own (R35), not the delay line.

**Newton iterations at ss_0C_1v62 (fixed).** A whole macro run at ss_0C_1v62 did not finish in CI (90 minute
time-out) nor in a scratch run stopped after 112 CPU minutes, at 26.5 iterations a point against 7.7 at
tt_25C_1v80. Damping, gear and tolerances did not cure it. The cause was the bitline pairs floating with no DC
path during an access (R19). With every unselected pair clamped, a run took 5.2 to 5.5 iterations a point and 595
to 672 CPU s at ss_0C_1v62 beside other runs. The CI run of ddbb92c gives 4.8 to 5.2.

**Input complements on the clock fall.** The stimulus turned each pin to the complement of the coming word 0.3 ns
before the clock fell, a time-step event of its own. It now changes with the clock's falling edge, and only on
pins whose complement changes (22687 time points in a run at tt_25C_1v80 against 24345).

**Ripple at other phases.** With 150 mV of ripple the macro ran at three more phases of the wave
(`--at ripple_shift_ns`, circuit of fe64358) at ss_0C_1v62 and sf_0C_1v62. All six runs gave 0 errors, and the
edges reached sae three or four times and a write's flip up to twice.

**Ripple phase from a table (R34, fixed).** The bench placed the supply wave on sae from a typed table of sae
delays, 1.210 ns at ss_0C_1v62, while the macro's own sae came at 1.156 ns. Before the macro it now runs the model
bench's timing deck (benches/model_timing.sp) at the run's corner, about 10 CPU s, prints sae_delay_ns and places
the wave on it: 0.799 ns at tt_25C_1v80 and 1.142 ns at ss_0C_1v62, within 0.015 ns of the macro's sae. A ripple
run at the bench's own phase fails when no edge reaches a sense enable, or no calibration sample where the
placement serves both. With 150 mV at tt_25C_1v80 and ss_0C_1v62 the edges reached sae once and a calibration
sample once (runs on the circuit of 0dba74e), so the guard holds with no hit to spare.

## CPU time of the benches

**Macro bench.** The first full run at tt_25C_1v80 had not finished after 60 CPU minutes. A 1 ns maximum step,
looser tolerances, bypass and the fixes above brought a run at ss_0C_1v62 to 569 CPU s alone at chgtol 7e-16. With
the full-load replica wordline, the timing run before the macro and the 127-cycle pattern it takes 562 CPU s alone
(`signoff sim` at ss_0C_1v62 on the circuit of 714471c, 5.14 Newton iterations an accepted point), against the
plan's 540 s. Of a run, about 57 s is set-up, because every kit MOSFET gets its own set of binned models (35 s of
subcircuit expansion and 29 s of parsing in a run stopped after 2 ns), and of the transient about two thirds is
device evaluation and a fifth the factoring of 12809 equations, most of them the body-resistor nodes and terminal
resistances that the kit's models give every MOSFET. The time points (about 220 a cycle) sit on the edges of the
delay line, the latches and the cells, whose charges need chgtol = 7e-16 (R20).

**Offset bench.** A sample first took about 2 minutes. The bench simulates ikat_column_sense with only the mux
legs, precharge and bitline wire of the other three columns, runs 47 cycles, and drives its controller through a
one-slice wrapper (ikat_cal_ctrl_xspice_slice). Alone at ss_0C_1v62 a sample took 42.7 and 43.9 s, against the
plan's 15 s. About 10,500 time points a sample fall on the 47 firings (about 170 a firing, most of them in the
4.5 ns from the rising edge to the latch's decision), at 4.1 Newton iterations a point, with 2596 equations.
Tried on samples 1 and 2 at tt_25C_1v80 and ss_0C_1v62 (scratch copies of the deck, `signoff sim ... --samples 2`
on the circuits of b2d8fd9 and 8e98297), against the bench's own figures (untrimmed / residual mV, code):

| Setting | tt sample 1 | tt sample 2 | ss sample 1 | ss sample 2 | Analysis time | Kept |
|---|---|---|---|---|---|---|
| bench (chgtol 1e-15, bypass) | 5.55 / 3.56, 11 | 0.78 / 3.65, 9 | 0.61 / 6.05, 12 | 4.95 / 2.64, 8 | 48 s (tt), 44 s (ss) | |
| gear integration | 5.15 / 4.02, 11 | | | | 67 s, 15,622 points | no, slower |
| chgtol 2e-15 | 5.35 / 3.69, 11 | 0.71 / 3.63, 9 | | | 40 s, 16% fewer points | no, 0.36 mV off with KLU (below) |
| reltol 2e-3 | 6.01 / 3.12, 11 | 0.65 / 3.47, 9 | | | 33 s | no, 0.45 mV off |
| KLU solver | 5.55 / 3.54, 11 | 0.80 / 3.57, 9 | 0.62 / 6.05, 12 | 4.96 / 2.63, 8 | 34 s (tt), 36 s (ss) | yes |
| KLU, chgtol 2e-15 | 5.47 / 3.92, 11 | 0.70 / 3.63, 9 | | | 29 s | no, 0.36 mV off |
| KLU, vntol 1e-4, abstol 1e-9 | 5.54 / 3.58, 11 | 0.91 / 2.38, 9 | | | 28 s | no, 1.27 mV off |
| KLU, itl4 = 30 | as KLU | as KLU | | | as KLU | no, no Newton failures to save |

With KLU every code is the same and the residuals agree within 0.08 mV, and the factor time halves. Every looser
tolerance moved a residual by more than 0.3 mV: the latch decides on a few femtocoulombs, so the step control on
its nodes sets the trip point. The rejected points (about a quarter) are truncation-error rejections. A search in
place of the trimmed ramp, with the injection altered between stops of the transient, was estimated at 8 to 10
cycles fewer a run without ripple, about 7 to 15 CPU minutes in CI: the calibration's own 21 cycles stay, the
search must approach the trip from below as the ramp does to keep the latch's history, and under ripple it must
track both supply levels. It was not built. Alone at ss_0C_1v62 a sample now takes 36.3 and 37.8 s (circuit of
714471c, which also carries the full-load replica wordline). That change adds devices to the timing block, which
is instanced before the amplifier, so every sample draws new mismatch values, and its figures are not compared
sample for sample.

**Macro and model benches after the repairs.** The macro bench changed with the repairs (the timing run before
the macro, the 127-cycle pattern) and so did its circuit (R30, R35), so its figures are compared with the CI run of
dad5c37 rather than matched: at tt_25C_1v80 access 2.23 to 2.228 ns, bitline 120 to 120.1 mV, supply 191.2 to
198.7 uA; at ss_0C_1v62 access 3.42 to 3.405 ns and bitline 116 to 117.8 mV, 0 errors at both (`signoff sim` on
the circuit of 714471c). The model bench at ss_0C_1v62 gives 3.325 ns against 3.344 ns, with the transistors at
3.370 ns (error 1.35%).

**Whole CI (not met).** Three submissions ran past CI's 120 minutes, and the `.ci/run` of 3a4a0cb, with the
pattern cut from 181 to 122 cycles, took 71 minutes on 8 cores. The clean-clone `.ci/run` of fe64358 took 35.1
minutes on 8 cores, that of ddbb92c 40.8 minutes, that of dad5c37 44.6 minutes, that of 2607421 41.8
minutes and that of 6449801 65.0 minutes. The ci-runs tool put one CI at 238.9 CPU minutes from the runs alone
of 714471c (macro 140.6, offset 75.6, model 17.9), and at 424.2 CPU minutes from the runs alone of 6449801 (macro
270.8, offset 114.0, model 33.7), the same circuit and benches on a day when this machine ran ngspice 1.4 to 1.9
times slower (same 5.14 Newton iterations an accepted point in the macro run; README, Bench CPU time). Either is
past the plan's 200, so a 2-core machine (about 119 or 212 minutes of simulation) cannot land the whole CI. Past the offset bench's
KLU and the search above, the remaining levers are the macro's set-up (about 14 CPU minutes in CI) and its
time points, which the kit's models and the charge tolerance of R20 set.

## Model, controller benches and flow

**Latch time constant from a fit (fixed).** Fitting tau and swing to the drawn latch's resolve time at three sae
times gave tau = 0.017 ns at ss_0C_1v62 and a negative tau at sf_0C_1v62, because the resolve time hardly moves
with dV (within 14 ps from 7 to 263 mV at sf_0C_1v62). Most of it is the common-mode rise of o1 and o2, which the
model's equation has no term for. tau is now the growth time of the output differential from 10% to 50% of the
supply, and swing is set so that the equation gives the measured resolve time at the read's own sae time.

**Planted timing fault too small (fixed).** One delay cell too many in the sae chain moved the model's access at
ss_0C_1v62 from 3.344 to only 3.497 ns with the two-cell chain (`make model-fault`), under the 3.5 ns row. The
planted fault is now the sae chain's cells at the wordline chain's 1 um length, which gave 3.618 ns (transistors
3.629 ns), and model_access_ss catches it. With the full-load replica wordline (R30) the fault gives 3.630 ns
against 3.326 ns (`signoff sim` on the circuit of 2d3925d), and the CI of 2607421 caught it.

**Short read after the do change (fixed).** The clean-clone CI of 379980f failed model_agreement at fs_85C_1v98
and sf_0C_1v62 with 12 of 16 do edges: do now takes the last calibration decisions (0000 there) when cal_done
rises, and the short read's first word is 0000, so that read moved no bit. The bench now expects an edge on each
bit that differs from the read before, the first read counted against the word do shows at its edge, as the
pattern's checker does. At fs_85C_1v98 the model then agrees within 1.33% (`signoff sim` on the circuit of
2607421), and the clean-clone CI of 2607421 passed.

**Flow bench set-up.** The stock flow's scripts run python3 from the path and need yaml, so the flow bench takes
the project's environment off the path and clears MAKEFLAGS. The platform's KLayout DRC deck asks for four
threads, and the bench runs a copy of it on one. The kit has no falling-edge flip-flop with a set input, so the
six registers that reset to 1 are rising-edge flip-flops behind their own clock inverters.

## Drawn column

**Layout of the column.** The script places every device from the kit's generators in one pmos row over one nmos
row, with a second pmos row for the amplifier's banks, one metal2 track a net in each channel and metal3 straps.
DRC failures on the way were via1 without metal2 enclosure on a 0.14 um track (now a 0.26 by 0.32 um pad), notches
between a device's two pads (pads extended vertically), nwell notches (0.5 um margin) and vias of one net 0.045 um
apart (pads merged). On the extraction bl carries 11.8 fF to ground against 6.5 fF on blb, so the column bench's
two reads differ by about 5 mV.

## Corner crossings

`make crossings` runs each block's shortest bench once at each crossing (schematics). The run for commit 54ee3f2
found no block failing:

| Crossing | cell_read margin (V) | write flip (ns) | cell_hold low (V) | half_select split (V) | trim step (mV), monotonic | sae after wordline (ns) | smallest timing gap (ns) | decoder setup margin (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0.690 | 1.071 | 0.0117 | 1.321 | 4.47 to 5.44, yes | 0.813 | 0.144 (pre to wd_en) | 0.400 |
| ff, 1.62 V, 85 C | 0.610 | 0.726 | 0.0086 | 1.273 | 4.81 to 5.91, yes | 0.544 | 0.094 (pre to wd_en) | 0.626 |
| ff, 1.98 V, 0 C | 0.676 | 0.446 | 0.0223 | 1.534 | 6.71 to 7.92, yes | 0.370 | 0.080 (pre to wd_en) | 0.739 |
| fs, 1.62 V, 0 C | 0.725 | 0.714 | 0.0098 | 1.297 | 4.00 to 4.58, yes | 0.589 | 0.121 (pre to wd_en) | 0.579 |
| sf, 1.98 V, 85 C | 0.647 | 0.664 | 0.0152 | 1.562 | 6.71 to 9.33, yes | 0.483 | 0.095 (pre to wd_en) | 0.661 |

At sf with 1.98 V and 85 C a residual of up to 4.7 mV is possible before mismatch. The trim units are pfet_01v8
devices with no corner of their own, so they cannot be set against the transistors at opposite extremes.

A second run on the circuit of fe64358 again found no block failing, with sae 0.282 to 0.579 ns after the wordline
and the smallest timing gap 0.078 to 0.141 ns (pre to wd_en). At ff with 1.98 V and 0 C sae comes 0.282 ns after
the wordline, earlier than the 0.303 ns at ff_85C_1v98 that the column bench uses, so that crossing is not covered
by the column bench (open).

## Tools

**Controller build.** vlnggen names its library after a `.v` source only, so the `.sv` build comes out as a bare
`.so`, which the Makefile renames. ngspice also drops `-W` options given to vlnggen.

**ngspice control language.** `>` and `<>` inside `if` and `let` act as redirects, so `gt`, `lt` and `ne` are
used. `destroy all` erases `let` vectors between runs of a search, so values are carried in `set` strings. A
parameter or node named `ln` breaks the expression that uses it, because `ln` is the logarithm function.

**Icarus 13.** `$isunknown` on a concatenation returned 1 for known values, `fork ... join_none` inside a `for`
loop gave every branch the loop's last index, `$random(seed)` on an automatic task argument crashed vvp, a `case`
on a string failed at run time, and `within` is a keyword under `-g2012`. The model and its benches avoid each.
