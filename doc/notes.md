# Design notes

Each design failure met while building the macro, with its cause and the fix. Figures name the bench and
corner that produced them. Sections before the one on the drawn column are from schematics.

## Bitcell

**Read upset at sf_0C_1v62.** With an access device of L = 1 um and drivers of W = 0.84 um, a read pulled the
high node down to 0.38 V at sf_0C_1v62 (cell_read) and the cell flipped. The access device was stronger than the
driver holding the high node. Fix: a longer access device (L = 1.5 um) and wider drivers (W = 2 um), which keep
the high node at 1.247 V or more at sf_0C_1v62, 0.68 V above the point where the opposite driver turns on.

**Write slowed by a weaker access device.** Lengthening the access device to L = 2 um brought the read current
down to 19 to 32 uA, within the planned 10 to 30 uA, but the write at fs_85C_1v98 then took 1.25 ns against a
1.5 ns budget (cell_write). L = 1.5 um was kept. The write takes 0.92 ns at fs_85C_1v98, and the read current is
23 to 39 uA, which only adds read signal.

**Low node pulled below ground when the wordline falls.** The long access channel releases its charge into
the stored-low node, which dips to -0.15 to -0.37 V until the access device's drain junction clamps it. The
stored state is not disturbed. This is noted because it injects a short substrate current in every access.

**Retention beyond 50 us.** At fs_85C_1v98 the stored-low node keeps rising after the 50 us that the hold row
measures: 0.16 V at 0.5 ms, 0.47 V at 3 ms, and 0.71 V when settled at 100 ms (bare cell, default gmin). The high
node stays at 1.98 V and the cell does not flip, but the margin of the 0.3 V hold limit is only held for the
time that the row names. About 2 pA of the equilibrium leakage is ngspice's default gmin. With gmin = 1e-15 the
node reaches 0.21 V at 3 ms.

## Timing, decoder and io

**Precharge returned too soon after sel.** The first delay line spaced its taps so that sel fell only 0.197 ns
before the precharge returned at tt_25C_1v80 (timing), which would have gone under the 0.2 ns minimum at
ff_85C_1v98. Fix: four L = 0.5 um delay cells between taps. The smallest gap is now 0.42 ns at ff_85C_1v98.

**Wordline pulse shorter than the write.** The pulse was 1.45 ns at fs_85C_1v98, under the cell's 1.5 ns write
budget. Fix: a fifth L = 1 um cell before the first tap, for a 1.79 ns pulse at fs_85C_1v98.

**sae too close to the wordline.** sae came 0.29 ns after the wordline at tt_25C_1v80. Fix: a third delay cell
after the replica wordline, for 0.43 ns at tt_25C_1v80 and 0.34 ns at ff_85C_1v98.

**Wordline load underestimated.** The access devices are 0.42/1.5 um lvt, eight times the gate area first
assumed. The wordline driver went from 4/1.5 to 8/3 um and the sae replica row was rebuilt on the real device.

**Wire loads counted twice.** ikat_array carries the 14 fF wires of pre, sel, wd_en and sae, so the copies in
ikat_timing were removed and the timing bench adds them instead.

**Slow corner.** The kit's gates in this design slow by only 1.4 to 1.5 times from tt_25C_1v80 to ss_0C_1v62
(timing), not the 2.2 to 2.5 times of the plan's budget.

## Sense amplifier and calibration

**Trim step of 45 to 52 mV a unit.** The first amplifier had a strong tail that left the input pair in triode
at about 1 V of overdrive, so a unit of minimum switch and minimum gate moved the trip point by 45 to 52 mV
(sense, tt_25C_1v80). A weak tail (1/0.3 um) brought the step to 3.9 to 23 mV, but the latch then took 1.4 to
3 ns to resolve, which left read access near 4.8 ns at ss_0C_1v62.

**Second cut.** A strong tail (4/0.15 um) resolves in 0.43 to 0.90 ns (sense, every corner). Each trim unit is
now one minimum PMOS varactor with its gate on the latch node and its source and drain on the trim bit, about
0.4 fF between states, with no switch junction left on the node. The steps are even within a corner (the
largest is 1.16 times the smallest at tt_25C_1v80) and monotonic over codes 0 to 15 at every corner.

**Step spread over corners, open.** The step follows the supply, the temperature and the PMOS corner: 2.83 mV
at sf_0C_1v62 and 9.77 mV at fs_85C_1v98 (sense). Weak, strong and mirrored tails, a longer input pair, no reset
of the pair's drains, shorter latch NMOS and NMOS varactors all left the ratio between 3.2 and 3.8. The plan's 3
to 6 mV is met at tt_25C_1v80, ss_0C_1v62 and sf_0C_1v62 only.

**Calibration and read see different steps, open.** With the data lines clamped to ground, as in calibration,
the step is 1.8 to 2.1 times the step with floating lines that the input pair's kickback has lifted, as in a
read. A sample with a large untrimmed offset will keep a residual of about 0.45 times that offset. No sample run
so far kept more than 3.5 mV (offset, two samples at each corner).

**Half unit too large.** An NMOS switch alone was worth 2.3 units (-12.6 mV at tt_25C_1v80 against a 5.5 mV
step), because no minimum device is half a unit. The half unit is now a 0.46/0.15 um NMOS with a floating source
(2.5 units) set against two varactors on the other output, and the cal shift is 0.38 to 0.65 of a step.

**Kickback.** The input pair's gate charge lifts both data lines and bitlines by 0.2 to 0.5 V after sae. It
does no harm to a read, because the decision is made by then, and it is cleared by the precharge.

**Controller build.** vlnggen names its library after a `.v` source only, so the `.sv` build came out as a bare
`.so`. The Makefile renames it. ngspice also drops `-W` options given to vlnggen.

**Bench traps.** In ngspice's control language `>` and `<>` inside `if` and `let` act as redirects, so `gt`,
`lt` and `ne` are used. Values held in `let` vectors are erased by `destroy all` between runs of a search, so
they are carried in `set` strings. A differential injection that kept running after sae understated the trip
point by about 25 %, so the offset bench holds the differential from sae on.

## Macro

Figures in this section are from the macro bench on schematics (`signoff run signoff/ikat.toml` in a clean
clone, controller in d_cosim).

**Missed and reverted reads, open.** At tt_25C_1v80 the pattern gave 2 errors and at ff_85C_1v98 5 errors, all
of one kind: the bitline differential at sae was correct (250 to 500 mV with the right sign) but do ended the
cycle at the previous word. In one read at tt_25C_1v80 (cycle 71) do reached the right word 1.6 ns after the
edge and fell back to the old one about 3.5 ns after it, when sae fell and the amplifier was reset, while do_en
was still high. The amplifier alone, fired by a driven sae with 0.4 V of differential through 2 kohm onto 45 fF at
tt_25C_1v80 (a scratch deck, not a project bench), holds its output latch through the reset in both polarities,
so the reversion does not come from the output latch alone. The do path (do_en against the reset, and the kit
latch in ikat_io) is next to examine. Not fixed. fs_85C_1v98 gave no errors, with and without 150 mV of ripple. A second look (session 2, scratch deck on the
amplifier with its column loads at tt_25C_1v80): with sae falling in 80, 400 and 800 ps and 50 mV of either sign,
out stayed within 50 mV of its rail through the reset, so a race between the tail turning off and the reset
devices turning on is not the cause at block level either.

**Reverted reads with the do latch closed before the reset (session 3, open).** After the timing change that
closes the do latches one delay cell before sae falls, the signoff run of the macro bench at sf_0C_1v62 (clean
clone of commit 75621eb, `.ci/run`) still gave 2 errors, where a scratch run at the same corner with the
stimulus before commit 9a7a9e9 gave none. In cycle 26, do0 and do3 rose to the right word at 2.29 ns after the
edge, sae fell at 4.38 ns, and both fell back together at 5.19 ns, before the precharge returned at 5.73 ns; in
cycle 164 the same at 5.07 ns. The do latches therefore lose their state while closed, as in the entry below,
and the time step that carries it is the next suspect. Not fixed. In session 4 (shorter pattern, 1 ns maximum step) the
clean-clone CI run gave no error at sf_0C_1v62 without ripple, and one of the same kind with 150 mV of ripple:
in cycle 104 do0 to do3 reached 1.58 V at 2.5 ns after the edge, on the low supply level, and fell back with sae
at about 5 ns. The runs at 150 mV also show a decaying point-to-point alternation of about 0.1 V on the falling
wordline and on do in the following nanoseconds, the signature of trapezoidal ringing on long steps.

**do latches lose their set state during calibration, open.** The bench sets the four do latches to 1111 before
reset so that an accepted pre-calibration read shows. At tt_25C_1v80 two of them fell to 0 at 311.9 ns, 1.9 ns
after a rising edge in the middle of calibration, when no do_en fired. The first read after calibration then
expects do to move and counts an error. The set state through the latch's internal nodes is suspect, as is
coupling from the amplifier's output into the closed kit latch. Not fixed.

**Precharge returns before the wordline falls in writes, open.** In every write the precharge returned and
sel and wd_en fell about 1 ns earlier than in a read, before the wordline fell (macro.wl_pre_gap_ns of -0.05 to
-0.51 ns, smallest in writes). In reads the order holds with 0.6 to 1.4 ns of margin. The timing bench, which
loads the block with estimated loads, showed positive gaps in writes too, so the cause lies in the macro's own
loading or coupling of the delay line during a write. Writes still complete at every corner run so far, but
the precharge fights the write driver for about 0.3 ns.

## Simulation

**do latches closed by the same edge that reset the amplifiers (session 3, fixed).** sae and do_en were both
ANDs of the same delayed replica wordline, so the do latches closed while the amplifiers were being reset, and
the order of the two was left to the simulator's time step (see 'Reverted reads taken across one long time
step' below). Fix: sae falls one delay cell (two inverters, the first 0.5 um long) after do_en, through an
OAI gate that keeps its rise with do_en. The timing bench at ff_85C_1v98 (`signoff sim benches/design.toml
timing`, schematic) shows do_en falling 0.146 ns before sae (gap_do_en_sae_ns) and the precharge returning
0.261 ns after sae (gap_sae_pre_ns).

**Set-up time of a macro run (session 3).** A start-up file in the run folder with `set ng_nomodcheck` and
`set skywaterpdk` took the time to the first time point of the macro deck at tt_25C_1v80 from 164.7 s to
78.6 s (plain ngspice, deck stopped at 0.2 ns), with the same operating point (227 iterations in both). The
macro bench writes it and points ngspice at it through SPICE_USERINIT_DIR.

**Device bypass (session 3).** Over the first 330 ns of the macro deck at tt_25C_1v80 and reltol = 2e-3,
`bypass=1` took the transient from 182.6 s to 92.8 s (1625 and 1623 accepted time points, 10031 and 9993
iterations; device load from 152.5 s to 72.0 s). The rising edges of sae matched to 1.5 ps; its falling edges
moved by up to 0.22 ns, as much as between reltol = 1e-3 and 2e-3 without bypass (see the next entry). The
session-1 entry above, which found that bypass changed nothing, was made at other settings and is not borne out
by this run. The offset bench does not use bypass: on the offset deck at tt_25C_1v80, sample 1, bypass moved
untrimmed_mv from 6.18 to 3.06 mV (offset_mv 1.56 and 1.53 mV).

**Self-timed falling edges scatter by the charge tolerance (session 3, open).** In the macro runs the falling
edges that the delay line times (wordline off, sel off, sae off, precharge on) moved from cycle to cycle by up
to 0.5 ns for the same access, while the rising edges held within a few ps. Over reads and writes of the first
1000 ns at tt_25C_1v80 (scratch decks, bypass on), the spread of the precharge return was 3.58 to 4.08 ns after
the edge at reltol = 2e-3 and 3.70 to 4.02 ns at 5e-3, but 3.63 to 3.70 ns with chgtol = 1e-15, the same with
chgtol = 1e-16 (3.61 to 3.66 ns) and without bypass (3.62 to 3.71 ns), and 3.62 to 3.64 ns with trtol = 1. The
delay line's nodes hold a few fF, whose charge is below ngspice's default charge tolerance of 1e-14 C, so the
time step across their transitions is not limited by their truncation error. The accurate settings cost twice
the time points (10104 against 5344 in those 1000 ns), which the CI budget does not allow, so the macro bench
keeps the default chgtol and its timing gaps carry this scatter: at reltol = 2e-3 the smallest gaps stayed
positive at every corner run (wl_sel_gap_ns 0.28 to 0.37 ns). At reltol = 5e-3 (same bypass, whole run at
tt_25C_1v80) the scatter reached -0.49 ns and the run gave 10 errors, so the bench stays at 2e-3. Delay cells
with more capacitance on their internal nodes would bring them above the charge tolerance; not done.

**Input complements on the clock fall (session 3).** The macro stimulus turned each pin to the complement of
the coming word 0.3 ns before the clock fell, a fifth time-step event in every cycle. It now changes with the
clock's falling edge, and only on pins whose complement changes: 22687 time points in a whole run at
tt_25C_1v80 against 24345 (-7 %).

**A macro run at ss_0C_1v62 needs three times the Newton iterations (session 3, open).** The whole macro run at
ss_0C_1v62 did not finish in CI (90 minute time-out) nor in a scratch run stopped after 112 CPU minutes. Scratch
decks at ss_0C_1v62 with the bench's settings: the first 420 ns (reset and calibration) took 1738 points and 12487
iterations, like tt_25C_1v80; up to 1500 ns, 14776 points and 392039 iterations (26.5 a point, against 7.7 at
tt_25C_1v80 over its first 600 ns). The cost lies in the accesses: a read cycle at 1070 to 1090 ns takes 500 to
680 time points, about 75 in every 0.5 ns while the wordline is up, where tt_25C_1v80 takes about 3. The saved
signals show no oscillation beyond the sub-millivolt point-to-point alternation seen on many nodes. Tried up to
1150 ns at ss_0C_1v62 (iterations, accepted points): bench settings 198556, 8884; trapezoidal damping xmu = 0.45
209745, 9043; xmu = 0.4 230392, 9376; gear 242754, 11937; no bypass (to 600 ns) 34969 against 33465 with it.
In a run that saved the amplifier's inner nodes, the tail node of the amplifier (floating between the off tail
device and the input pair while sae is low) sat at -0.96 V between firings, which no leakage path can give;
a reset device holding the tail at ground while sae is low left the iterations unchanged (201032, 9008) and was
not kept. A run that saved every node from 1030 to 1110 ns (scratch deck, bench settings) gives the best lead:
between 1 and 3 ns after the edge of the write at 1070 ns, ss_0C_1v62 took 301 time points against 118 at
tt_25C_1v80, and on most of them the evaluation nodes of the row decoder's dynamic gates (xdecoder.e4 to e14,
10 to 19 mV peak to peak) and the inner nodes of its series stacks (ndpa*_s1, ndpb*_s1) and of the timing
block's gates turned direction at every point, 175 to 199 turns in 301 points, where tt_25C_1v80 shows 62 to 78
turns in 118. These are nodes held only by transistors that are off or nearly so, whose conductance is least at
ss_0C_1v62. The same run shows the delay line's inner nodes (xtiming.dla1m to dla4m) driven to -0.49 to -0.58 V
as the long-channel inverters release their channel charge into them, down to the drain junction's clamp. Not
fixed: the cause is not found; the ss rows of the macro bench stay pending.

**The offset bench's untrimmed figure follows the time step (session 3, fixed in session 4).** On the offset
deck at tt_25C_1v80, sample 1, a maximum step of 4 ns or 10 ns in place of 1 ns moved untrimmed_mv from 6.18 to
3.13 mV while offset_mv stayed at 1.56 mV. Cause: the latch decided across time steps of about 0.1 ns, because
its nodes hold less charge than ngspice's default charge tolerance (1e-14 C), so their truncation error did
not limit the step. Trip points then moved by 1 to 3 mV with any numerical change (device bypass, time step,
reltol), and one trim code came out wrong at ss_0C_1v62. Fix: the offset bench sets chgtol = 1e-15. Against a
reltol = 1e-4 run on samples 1 and 2 at tt_25C_1v80 and ss_0C_1v62, offset_mv then agrees within 0.09 mV and
every code matches (chgtol = 3e-15, trtol = 1 and trtol = 14 with chgtol = 5e-16 each moved a decision). The
cost is about twice the time points.

**Offset bench over its CPU budget (session 4, open).** The bench now simulates ikat_column_sense with only the
mux legs, precharge and bitline wire of the other three columns, runs 47 cycles in place of 54 (reset released
so that cal rises at the end of the untrimmed ramp, eight untrimmed levels), and drives its controller through
a one-slice wrapper (ikat_cal_ctrl_xspice_slice) that buffers only the four trim bits in use. The smaller
circuit halved the time of a Newton iteration, and the wrapper saved about a quarter of the run. With
chgtol = 1e-15 a sample still takes 43 to 44 CPU seconds at tt_25C_1v80 and ss_0C_1v62 (six runs sharing the
machine), against a budget of 20 s.

**Trimmed ramp shorter than the limit (session 4, fixed).** With one injection gain at every supply, the
trimmed ramp reached only -7.0 to +6.4 mV at tt_25C_1v80 and -6.5 to +3.6 mV at ff_85C_1v98, so a residual
beyond it would have been reported under 8 mV. Fix: the gain follows the supply, and one coarse level is added
at each end of the ramp.

**First decision after the operating point.** Without a lead cycle, the first untrimmed decision at
tt_25C_1v80 came out 1 at -15.9 mV. The bench keeps one idle cycle before its ramp.

**XSPICE devices cut trtol to 1.** With the controller in d_cosim, ngspice reduces trtol from 7 to 1 for the
whole circuit, which doubled the time points of the macro bench (2065 against 967 in the first 100 ns at
tt_25C_1v80). The bench sets `xtrtol=7`.

**Macro bench too slow.** The first full macro run at tt_25C_1v80 had not finished after 30 CPU minutes
(signoff's time-out) and was still running after 60. In the first 700 ns (reset, calibration and nine accesses)
ngspice took 7.6 Newton iterations a time point at about 8 ms an iteration. Device bypass and KLU changed
nothing, gear integration doubled the iterations, and removing the controller's XSPICE devices did not help.
Fix: a 2 ns maximum step, reltol = 5e-3 and vntol = 10 uV, which took the same 700 ns from 472 to 285 CPU s. The
pattern judges logic levels, access times to 10 % of the rail and bitline differentials near 100 mV, none of
which moves at that tolerance. The ripple edge is placed from a table of sae delays by corner (timing bench) in
place of a short placement run, which saved one model expansion a run.

**Where a macro run spends its time (session 2 profile, open).** Plain ngspice, one thread, tt_25C_1v80, the
macro deck stopped at 700 ns (reset, calibration and nine accesses), three other runs on the machine: 170 s
before the first time point (model expansion and operating point), then 2854 accepted and 60 rejected time points
in 228 s, with 20322 Newton iterations (7.1 a point) at 9.1 ms an iteration, 81 % of it device load. In the CI
run at tt_25C_1v80 (19418 points in all) a cycle with no access, during reset, already takes 72 to 85 points,
and an access cycle 100 to 330. The idle count matches four edge events a cycle (clock rise, clock fall, the
inputs turning valid 1 ns before the edge and back 0.3 ns after it): ngspice cuts the step to a tenth at each
breakpoint and regrows it by doubling, about 18 to 21 points an event. Tolerances do not move it: abstol = 1e-10
changed the iterations by 1 %, vntol = 1e-4 by 6 %, and chgtol = 1e-15 made the run 30 % slower (436 rejected
points). At that rate a whole run at tt_25C_1v80 would take about 22 CPU minutes (extrapolated, not run), against
63 in CI beside seven other runs, so memory traffic (2.4 GB a run) is suspect as well. Not fixed: the whole CI still exceeds 120 minutes (ci_time in
signoff/pending).

**Reverted reads taken across one long time step (session 2, open).** A rerun of the macro deck at tt_25C_1v80
to 1440 ns with the amplifier and do latch of bit 0 saved (plain ngspice, scratch deck) reproduced both faults
in other cycles: do3 lost its set state at 311.66 ns during calibration, and in cycle 59 do0 rose at 1191.62 ns
and fell back at 1193.18 ns. In that read the amplifier decided correctly (o2 to 1.80 V, s2 to 0 V) and the
do latch held 1.80 V until 1192.88 ns. ngspice then took one step of 0.30 ns to 1193.18 ns, across the whole
fall of sae and do_en and the reset of the amplifier (saeb from 0 to 1.51 V, do_en from 1.80 to 0.58 V, o2 from
1.80 to 0.97 V in a single step), and the latch's storage node came out at 0.09 V. With the loose tolerance of
the bench (reltol = 5e-3, set for speed in session 1) the order of the latch closing and its input moving is not
resolved, so the reverted reads are at least partly an artefact of the time step; the CI run and this rerun
failed in different cycles. The first 330 ns rerun with reltol = 1e-3 and with reltol = 2e-3 kept all four do
latches in their set state through calibration, where reltol = 5e-3 had lost do3 at 311.66 ns. Over those
330 ns the records hold 2123 time points at 1e-3, 1625 at 2e-3 and 1286 at 5e-3. The macro bench now uses
reltol = 2e-3. A whole pattern has not been run at that tolerance yet, so the pattern rows keep their figures
from the CI run at 5e-3, and a macro run will take about 1.3 times longer, which lengthens the CI further.

**Model expansion.** Each kit MOSFET is a subcircuit whose binned models carry instance expressions, so ngspice
builds a private set of models for every one of the macro's transistors. Expansion takes about 100 s and 2.4 GB
before the first time point of every macro run.

**`ln` as a name.** ngspice treats `ln` as its logarithm function, so a parameter or node named `ln` breaks the
expression that uses it.

**Macro pattern shortened (session 4).** The pattern went from 181 to 122 cycles (25 of reset and calibration
and 97 accesses) with every property kept, and check_properties was made stricter: a word may not be
rewritten before its last write was read back, the final reads follow the last write of the whole pattern,
each polarity's write must flip the word, and a read tagged opposite must see fifteen opposite cells. The
pre-calibration write and read both aim at word (0, 0), so when both were wrongly accepted do would not move
in the read, but the write is still caught by the first read of that word after calibration.

**Where a slow-corner cycle spends its time (session 4, open).** All nodes were saved over two writes at
545 to 595 ns of the macro deck at ss_0C_1v62 and at tt_25C_1v80 (scratch decks, the bench's options). The write
at 550 ns took 460 time points at ss_0C_1v62 and 120 at tt_25C_1v80. From 1.5 to 3 ns after the edge, while the
written cells had already flipped and every node settled slowly, ss_0C_1v62 stepped in a fixed cycle of 2.0,
4.0 and 7.9 ps, and most nodes carried a period-three sawtooth of 1 to 13 mV in step with it. The largest
sawtooth sat on the delay line of ikat_timing (dla2, dla2m, dla3m), whose middle node was pushed to -0.43 V by
the long-channel inverter's gate coupling as the edge ran down the line, and then on the write drivers'
inner nodes and the decoder's evaluation nodes. A scratch run with 10 fF on each of the seventeen middle
nodes of the delay line took more iterations, not fewer (107335 against 65722 to 600 ns), but it also moved
every delay, so it does not settle the question. Options tried over the same 600 ns (iterations, transient
CPU seconds): the bench's settings 65722, 291 s; trtol = 14, 54585, 246 s; chgtol = 1e-13, 49860, 208 s; gear
with trtol = 14, 90341, 363 s. The two faster settings loosen the time step over the delay line, whose falling
edges already scatter by the charge tolerance, so the bench keeps its settings. Not fixed.

**Macro bench over its CPU budget (session 4, open).** Per Newton iteration the macro costs about 6.5 ms at
ss_0C_1v62 (12715 equations, load 72 % of it), because every kit MOSFET carries its body-resistor network and
source and drain resistances as internal nodes. Model expansion and the operating point take about 80 s of
each run. With the shorter pattern, a 1 ns maximum step, vntol = 1e-4 and abstol = 1e-9, a whole run took
1494 CPU seconds at tt_25C_1v80 (0 errors, seven other simulations on the machine). The run at ss_0C_1v62 takes
about 45 CPU minutes, against a budget of 8. The bench's time-out of 40 minutes keeps CI inside its limit, so
the runs at ss_0C_1v62 time out in CI and their rows stay pending.

**Residual offset moves with the supply at ff_85C_1v98 (session 4, open).** With 150 mV of ripple, sample 5 at
ff_85C_1v98 kept the code of its run without ripple (5), but its trimmed trip point at the high supply level
lay between the -20 mV coarse level and the fine ramp (reported -15.65 mV) while the low level gave -6.26 mV.
Without ripple the same sample trips at -5.71 mV, already beyond half a step (5.25 mV), as the entry
'Calibration and read see different steps' leads one to expect for a large untrimmed offset (10.0 mV). The
other 29 samples with ripple stay within 6.37 mV. ripple_offset is pending with this figure. Not fixed.

**CI time-out (sessions 1 to 3, bounded in session 4).** Three submissions ran past CI's 120 minutes, so
nothing landed: a macro run took 26 to 39 CPU minutes at most corners and did not finish at ss_0C_1v62 within
the bench's 90-minute time-out, and an offset sample took about 2 minutes. Fix: the pattern went from 181 to
122 cycles, the offset bench to the smallest circuit around one amplifier, and the macro bench's time-out to 40
minutes, which the runs at ss_0C_1v62 exceed. The whole `.ci/run` in a clean clone of commit 3a4a0cb with an
empty HOME then took 71 minutes on 8 cores and ended in SIGNOFF OPEN. The CPU budgets are still not met
(ci_time in signoff/pending).

## Column-selective precharge and the drawn column (session 5)

Figures in this section come from `signoff sim` runs of this session, one ngspice thread each, with the
column extracted from its layout where the macro is named, and from schematics otherwise.

**Newton failures on floating bitlines (fixed).** The entries 'A macro run at ss_0C_1v62 needs three times the
Newton iterations' and 'Macro bench over its CPU budget' above are closed by the column-selective precharge.
Each column has its own line, pre[i] = pre or not sel[i], so the twelve unselected pairs stay clamped through
an access, and the data lines have their own line pre_dl. A whole macro run on the extracted column now takes
5.2 to 5.5 Newton iterations an accepted point at every corner run, against 17 at tt_25C_1v80 and 27 in access
cycles at ss_0C_1v62 before, and 595 to 672 CPU seconds at ss_0C_1v62 (other simulations on the machine)
against 3091.

**Precharge released after the wordline rose (fixed).** The first cut formed pre[i] from sel[i], which comes
two gates after the sel window. At tt_25C_1v80 the accessed column's precharge let go 0.45 ns after the edge,
after its wordline rose at 0.43 ns, and wd_en rose 0.18 ns before it (timing, gap_pre_wl_ns -0.02 ns,
gap_pre_wd_ns -0.18 ns). Fix: the column gates take the sel window and the decoded address directly, and wd_en
waits for pre_dl to fall. The precharge now lets go 0.11 to 0.25 ns before the wordline and 0.07 to 0.17 ns
before wd_en at the five corners. The accessed column's precharge returns with the sel window, 0.19 to 0.29 ns
before sel itself falls (sel_pre_gap_ns is negative by design), which only clamps the data lines through the
open mux leg after wd_en has fallen.

**Calibration on the read's sequence.** The precharge window is also opened while cal is high (cx = cal_done or
cal), so each calibration firing releases column 0 and the data lines at the rising edge and fires sae at its
read time with the wordlines and wd_en off. The timing bench checks that pre0 and pre_dl fall and pre1 to pre3
stay high in its calibration cycles (gate_errors = 0 at every corner).

**Delay-line edges against a reference run (R20).** Over 0 to 700 ns of the macro deck at tt_25C_1v80
(extracted column; reset, calibration and ten accesses), every saved edge of sae, wd_en, dec_en, pre0 to pre3,
sel0 to sel3, the wordlines and do was compared with a run at reltol = 1e-3, chgtol = 1e-15 and no bypass:

| Setting | CPU s | Accepted points | Iterations a point | Largest edge shift |
|---|---|---|---|---|
| reference (reltol 1e-3, chgtol 1e-15, no bypass) | 362 | 9024 | 5.19 | |
| bench (reltol 2e-3, chgtol 1e-15, bypass) | 195 | 6333 | 5.11 | 0.121 ns, pre0 rising in a calibration firing; 0.045 ns in accesses |
| default chgtol (1e-14) | 147 | 3389 | 5.96 | 0.415 ns (sel0 falling in an access 0.414 ns) |

The bench keeps chgtol = 1e-15. A first run with the calibration window ending at a tap four cells further on
gave 0.154 ns on that edge, which is why the precharge window now ends at the sel tap. The one edge above 0.1 ns
is the precharge's return after a calibration firing, about 2 ns after the latch has decided; it stays listed
in `signoff/pending` (delay_line_edges).

**Supply current on the drawn column.** With the unselected pairs clamped, the sixteen cells of the accessed
row draw their read current into grounded bitlines for the whole wordline pulse. On the schematic supply_ua at
tt_25C_1v80 was 191 uA, and on the first extraction 215 uA, the extra coming from the amplifier's wiring
(o1 and o2 22 to 25 fF each). Fixes, in order: a read's wordline ends once sae has fired (1.53 ns after the edge
against 2.5 ns at tt_25C_1v80 in the timing bench), 201 uA; then smaller precharge gates and window drivers
(timing bench supply 106 to 101 uA), 197 uA. Writes keep the whole pulse, which the cell's write at
fs_85C_1v98 needs.

**Drawn amplifier slower than its schematic, open.** On the extraction a trip test gave sae to out of 1.19 ns
against 0.48 ns on the schematic at tt_25C_1v80, and the macro's access at ss_0C_1v62 went from 2.79 ns
(schematic) to 3.72 ns, over the 3.5 ns stretch limit. The latch outputs carry 22.4 fF (o1) and 25.4 fF (o2)
of wire, because the 19-unit trim and fixed banks sit in the same row as the latch. The wire also dilutes the
trim: the offset bench's step on the extracted amplifier is about 0.5 to 2.5 mV at tt_25C_1v80, ss_0C_1v62 and
sf_0C_1v62, against 2.8 to 5.6 mV on the schematic, which leaves a range of about 11 mV each way at
sf_0C_1v62. A second cut folded the banks into a row of their own and put the latch on the axis: o1 and o2
came to 16.3 fF each and their coupling to the data lines became symmetric, but sae to out moved by only 10 ps
in a scratch trip test, saeb then coupled 1.42 fF to o2 against 0.79 fF to o1, and the offset bench at
sf_0C_1v62 left seven of twelve samples at code 15 with residuals of 8.45 and 18.12 mV (samples 2 and 5). That
cut was not kept. Each 19-unit bank costs about 6.6 fF on its output by itself, so a faster latch needs larger
trim units with fewer of them, or the banks across the latch from each other at equal distance.

**Timing bench do check.** The do levels were read as the largest value in a 50 ps window, which after the
1 ns maximum step often held no time point, so the bench reported 8 to 10 do errors at tt_25C_1v80 and
ss_0C_1v62 where do was right. The level is now interpolated (meas find at), and do_errors is 0.

**Half-selected cells (R25).** `make half-select` holds the bitlines of one cell on their precharge for a 4 ns
wordline pulse (longer than any pulse of the timing block) on the low level of the ripple wave:

| Corner | high node, 0 / 150 / 250 mV (V) | above vdd minus the driver threshold (V) | high node above low node (V) |
|---|---|---|---|
| tt_25C_1v80 | 1.485 / 1.369 / 1.279 | 0.640 / 0.600 / 0.559 | 1.424 / 1.333 / 1.267 |
| ss_0C_1v62 | 1.309 / 1.141 / 0.771 | 0.703 / 0.610 / 0.291 | 1.275 / 1.126 / 0.812 |
| ff_85C_1v98 | 1.655 / 1.558 / 1.490 | 0.512 / 0.490 / 0.473 | 1.567 / 1.500 / 1.448 |
| fs_85C_1v98 | 1.714 / 1.624 / 1.562 | 0.533 / 0.519 / 0.507 | 1.613 / 1.552 / 1.510 |
| sf_0C_1v62 | 0.986 / 0.558 / 0.360 | 0.419 / 0.066 / -0.082 | 0.983 / 0.601 / 0.439 |

No cell flipped. At sf_0C_1v62 with 250 mV of ripple the high node falls 82 mV below the point where the
opposite driver starts to conduct, but the low node is held at ground by its own access device on the clamped
line, so the cell keeps a split of 0.44 V and recovers when the wordline falls. The bench is also a row of the
project's own (half_select_hold) at every corner and ripple level.

**Layout of the column.** The script places every device from the kit's generators in one pmos row over one
nmos row, with a second pmos row for the amplifier's banks, metal1 stubs, one metal2 track a net in each
channel and metal3 straps between channels. Failures met on the way: a channel left 200 um up because the
pmos-row offset was missing from its height (area 40474 um2); via1 without metal2 enclosure where a 0.14 um
track is narrower than the via (a 0.26 by 0.32 um pad); notches of 0.12 um between a device's two pads after
widening them sideways (pads extended vertically instead); nwell notches where the generator's well reaches
0.01 um past the row's well (0.5 um margin); a via1 and a via2 of one net 0.045 um apart (pads merged). The
bench's `.control` section could not use vdd as a vector and lost measures across `reset`, and signoff supplies
only the extracted cell, so benches/column.sp includes the precharge and mux leg of the undrawn columns itself.
On the extraction bl carries 11.8 fF to ground against 6.5 fF on blb, which is why the column bench's two reads
differ by about 5 mV.

**Corner crossings.** `make crossings` ran cell_read, cell_write, cell_hold, half_select, sense, timing and
decoder once at each crossing (schematics). No block failed:

| Crossing | cell_read margin (V) | write flip (ns) | cell_hold low (V) | half_select split (V) | trim step (mV), monotonic | sae after wordline (ns) | smallest timing gap (ns) | decoder setup margin (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0.690 | 1.071 | 0.0117 | 1.321 | 4.47 to 5.44, yes | 0.813 | 0.144 (pre to wd_en) | 0.400 |
| ff, 1.62 V, 85 C | 0.610 | 0.726 | 0.0086 | 1.273 | 4.81 to 5.91, yes | 0.544 | 0.094 (pre to wd_en) | 0.626 |
| ff, 1.98 V, 0 C | 0.676 | 0.446 | 0.0223 | 1.534 | 6.71 to 7.92, yes | 0.370 | 0.080 (pre to wd_en) | 0.739 |
| fs, 1.62 V, 0 C | 0.725 | 0.714 | 0.0098 | 1.297 | 4.00 to 4.58, yes | 0.589 | 0.121 (pre to wd_en) | 0.579 |
| sf, 1.98 V, 85 C | 0.647 | 0.664 | 0.0152 | 1.562 | 6.71 to 9.33, yes | 0.483 | 0.095 (pre to wd_en) | 0.661 |

The sense bench runs at chgtol = 1e-15. At ff with 1.98 V and 0 C sae comes 0.370 ns after the wordline,
earlier than at any locked corner (0.412 ns at ff_85C_1v98), so the column bench's 0.402 ns does not cover that
crossing. At sf with 1.98 V and 85 C the largest trim step is 9.33 mV, so a residual of up to 4.7 mV is
possible there before mismatch. The trim units are pfet_01v8 devices of the same model section as the
transistors around them, and the kit gives them no corner of their own, so they cannot be set against the
transistors at opposite extremes; the cap corners of the locked slow and fast corners move only the kit's
passive devices, which the design does not use.

**Offset bench on the extracted column.** The bench injects the differential through 1 Mohm onto the selected
bitlines, and its gain (differential per volt of source) was set for the schematic column. On the extraction
it is about three times higher (ss_0C_1v62 81, sf_0C_1v62 94, tt_25C_1v80 115, fs_85C_1v98 127, ff_85C_1v98
149), because of the wire and the coupling between the lines of each pair (bl to blb 4.5 fF, dl to dlb
7.6 fF). With the old gain the fine trimmed ramp covered only about 3 mV, and trip points beyond it were
reported at its end, about 7 mV, which would have passed. The gains are now 85, 115 and 140 by supply, the fine
ramp reaches at least 9 mV at every corner, and the bench prints trimmed_reach_mv and leaves offset_mv out
(so the run fails) when the trip lies beyond a fine ramp that reaches less than 8 mV. All offset figures run at
chgtol = 1e-15.

**Controller buffers on the rippled supply (R26).** In the offset and macro benches the controller's output
buffers take the supply after the 2 ohm feed through a 0 V source of their own. At ff_85C_1v98 with 150 mV,
sample 5, trim3, cal and cal_done follow vdd to 1.905 V on the low level and 2.055 V on the high, and the
buffers' quiescent current is 67 to 172 nA. That sample, 15.65 mV before, gives 1.08 mV (code 11). On the
first extraction of the column, with the timing block and fine ramp of commit f3f94e2, all 120 offset runs
met their rows: sense_offset at most 4.78 mV (sf_0C_1v62,
sample 2), ripple_offset at most 4.53 mV (ss_0C_1v62, sample 5) and 6.57 mV with 250 mV (ss_0C_1v62, sample 4).

**Trim monotonic at the latch's tolerance (R21).** The sense bench, now at chgtol = 1e-15, finds the trim
monotonic at every corner (schematic amplifier, the bench's own loads), so the three non-monotonic codes
reported at ss_0C_1v62 came from the default charge tolerance:

| Corner | step, least to largest (mean), mV | cal half unit, mV | trip, lines floating, mV | trip, lines clamped, mV |
|---|---|---|---|---|
| tt_25C_1v80 | 5.01 to 6.00 (5.64) | -2.94 | 21.9 | 38.6 |
| ss_0C_1v62 | 2.93 to 3.51 (3.24) | -2.03 | 11.4 | 21.1 |
| ff_85C_1v98 | 8.15 to 9.50 (9.00) | -3.61 | 37.0 | 79.3 |
| fs_85C_1v98 | 8.45 to 11.36 (9.79) | -5.42 | 36.1 | 64.5 |
| sf_0C_1v62 | 2.58 to 2.93 (2.76) | -1.40 | 10.5 | 22.0 |

The trips are the bench's own at code 12 with cal on. The steps at ff_85C_1v98 and fs_85C_1v98 exceed the
plan's 3 to 6 mV, and at sf_0C_1v62 and ss_0C_1v62 the range falls short of 4.5 sigma of the schematic
amplifier. Calibration now fires with the lines floating, as a read does, so the clamped figure no longer
enters the code.

**Offset bench cost, open.** One sample at ss_0C_1v62 run alone takes about 54 CPU seconds (53.6 and 53.4 s for
samples 1 and 2), against the 44 s budget, at 5.5 Newton iterations an accepted point. Calibration firings cost
no more than reads (204 against 212 points a cycle). About 36% of each cycle's points fall in the 3 ns after the
falling clock edge and 58% in the 4.5 ns after the rising edge, where the delay line runs, so the cost lies in
the timing block's delay line, which switches on both clock edges, and not in a node that Newton cannot solve.

**Trim range too small on the drawn latch (fixed).** With the timing block of this session, the offset bench at
sf_0C_1v62 on the first extraction left sample 3 at code 0 with 9.51 mV (its untrimmed offset 17.07 mV), and
four more samples at code 0 or 15. The mismatch draws follow the order of the devices in the netlist, so the
samples of one seed change whenever a block gains devices, and this draw found the edge of the range that the
first 120 runs had missed. Cause: the 22 to 25 fF of wire on o1 and o2 dilute the 0.4 fF units, so the range
was about 10 mV each way at sf_0C_1v62. Fix: every unit of the trim, fixed and half-unit banks twice as wide
(pfet 0.84/0.15 um, half-unit switches 0.92 um). The same corner then gave 0.14 to 16.72 mV untrimmed and at
most 4.71 mV after calibration over twelve samples, with one code at 0; three samples at each other corner gave
at most 3.16 mV (tt_25C_1v80), 3.00 mV (ss_0C_1v62), 1.62 mV (ff_85C_1v98) and 2.68 mV (fs_85C_1v98), and
six samples with 150 mV of ripple at ss_0C_1v62, sf_0C_1v62 and ff_85C_1v98 at most 6.50 mV (ss_0C_1v62,
sample 5). On the macro the larger units took the access at ss_0C_1v62 from 3.72 to 3.84 ns and the supply
current at tt_25C_1v80 from 197.1 to 198.6 uA. The sense bench's schematic step doubles with them.

**Macro and offset benches over their CPU budgets, open.** Timed alone at ss_0C_1v62 after the CI run, with the
doubled trim units, a macro run took 795 CPU s at 5.39 Newton iterations an accepted point (23491 accepted and
5675 rejected points), and an offset sample 69 s (54722 iterations, 9960 accepted points). Before the trim units
doubled, the macro runs at ss_0C_1v62 took 595 to 672 CPU s beside other simulations and the offset sample 54 s
alone; what the wider units add to the time points has not been separated. Newton no longer fails anywhere, so
the remaining cost is the number of time points: about a quarter of them are rejected, and in the offset bench
a third fall in the 3 ns after the falling clock edge, where the delay line resets through its long-channel
devices. A reset device on each middle node of the delay line, gated by the clock, would collapse that reset to
one edge; not tried.

## Sense path at the slow corner (session 6)

**Read access at ss_0C_1v62 against the 3.5 ns stretch limit, open.** A scratch copy of the column bench on the
extracted column at ss_0C_1v62 (sae 0.764 ns after the wordline, as in the timing bench, output latch, buf_4 and
the macro's do load added) gave 2.21 ns from sae to do: 1.01 ns until o2 minus o1 reaches half the supply,
0.27 ns to the output inverter, 0.31 ns through the NAND latch and 0.61 ns through dlxtp_1 and buf_4. The first
part is the three PMOS in series (tail, input pair, latch PMOS) charging o1 and o2, not the NMOS latch or the trim
capacitance. Changes tried on the extracted netlist, each alone:

| change | sae to do (ns) | charge a firing (fC) |
|---|---|---|
| as drawn | 2.21 | 187.5 |
| NMOS latch W 2 um, or L 0.15 um | no gain | |
| trim, fixed and half-unit capacitors removed (bound only) | 1.85 to split 0.85 | |
| tail 4 to 8 um, latch PMOS 2 to 4 um | 1.95 | 196.9 |
| tail 4 to 12 um, latch PMOS 2 to 4 um | 1.89 | 204.1 |
| the same, and dlxtn_4 driving do in place of dlxtp_1 and buf_4 | 1.81 | |

The largest change takes the access at ss_0C_1v62 from 3.84 to about 3.44 ns, 0.06 ns inside the stretch limit,
for 16.6 fC more a firing, about 2 uA more at tt_25C_1v80 with alternating reads and writes, where the supply
current already stands at 198.6 uA against its 200 uA limit. It was not kept: it would trade a binding row for a
stretch row. A faster sense path needs the charge taken out elsewhere first (the precharge and window drivers,
or the sixteen cells of the read row), and then a redrawn amplifier.

Where the timing bench's 101.5 uA goes at tt_25C_1v80 (its supply split in a scratch copy of the run, one 0 V
source a group): input latches and do path 15.7 uA, decoder and wordline drivers 22.1 uA, delay line and replica
row 21.5 uA, clock buffer 4.0 uA, window, precharge, sel, sae and do_en drivers 32.3 uA. The inputs carry their
complements outside the setup and hold window, so the input latches and predecode lines switch twice a cycle.
Each long-channel delay cell puts about 11 fF of gate (l = 1 um) on the cell before it, so the delay line is the
group where charge could be saved without moving the window drivers, at the cost of new delays at every corner.

## Model, controller benches and flow (session 6)

**Latch time constant from a fit, fixed.** The model bench first fitted tau and swing to the drawn latch's
resolve time at three sae times (0.6, 1.0 and 1.6 times the read's interval). The resolve time hardly moves with
dV between 80 and 260 mV (within 14 ps from 7 to 263 mV at sf_0C_1v62), so the fit gave tau = 0.017 ns with swing
near 1e29 mV at ss_0C_1v62 and a negative tau at sf_0C_1v62, which stopped the bench. Cause: most of the resolve
time is the common-mode rise of o1 and o2 through the tail, input pair and latch PMOS, which the model's
equation has no term for. Fix: tau is the growth time of the output differential from 10% to 50% of the supply,
and swing is set so that the equation gives the measured resolve time at the read's own sae time. swing then comes
out at 3.3 to 5.4 V, an effective value, and the model agrees with the transistors within 1.0 to 1.9% at the five
corners.

**Short read of the macro.** The model bench's transistor read holds the inputs still through reset and
calibration, which takes two breakpoints a cycle out of its first 500 ns, then writes and reads two words of the
drawn columns (addresses 4 and 56) in both polarities. At ss_0C_1v62 it takes about 230 of the bench's 259 CPU s,
89 s of them reading the netlist.

**Flow bench set-up.** The stock flow's scripts run python3 from the path and need yaml, which the project's
virtual environment lacks, so the flow bench takes the environment's bin folder off the path for the flow, and it
clears MAKEFLAGS so that make's own variables do not reach the flow's make. The platform's KLayout DRC deck asks
for four threads; the bench runs a copy of it on one thread. The kit has no falling-edge flip-flop with a set
input, so the six registers that reset to 1 come out as rising-edge flip-flops behind their own clock inverters.

**Icarus 13.** `$isunknown` on a concatenation returned 1 for known values inside the model, while on each part
it worked; `fork ... join_none` inside a `for` loop gave every branch the loop's last index; `$random(seed)` on an
automatic task argument crashed vvp; a `case` on a string compiled but failed at run time; `within` is a keyword
under `-g2012`. The model and its benches avoid each of these.

**Charge of the delay line, tried and not kept.** With the PMOS of every long-channel delay cell at half width and
half length (0.42/0.5 um for the 1 um cells, 0.42/0.25 um for the 0.5 um ones), which keeps its pull-up and
quarters its gate, the timing bench's supply current fell by 3.3 uA at tt_25C_1v80 (101.5 to 98.2 uA) and by
3.0 uA at ss_0C_1v62 and ff_85C_1v98. Every cell got faster too: sae came 0.09 to 0.13 ns earlier (0.319 ns after
the wordline at ff_85C_1v98, against 0.412 ns), and a write's wordline pulse shortened by 0.44 to 0.74 ns. That
would move the bitline differential, the write margin at fs_85C_1v98 and every gap of the window, so the chain
needs its cell counts retuned before the charge saving can pay for the faster latch above.

**Faster latch with a lighter delay line, tried in a scratch copy and not kept.** The combination of the entries
above was built in a scratch copy of this commit and run with the project's benches (`signoff sim`, one run a
corner):

| Change | tt supply (uA) | ss access (ns) | errors |
|---|---|---|---|
| as drawn (CI) | 198.6 | 3.84 | 0 |
| tap1 cells with a 0.42/1.0 um PMOS and a 0.42/0.15 um NMOS | 196.0 | | 0 at tt |
| the same, and dlxtn_4 on do behind one inv_2 on do_en | 195.7 | 3.73 | 0 at tt, ss |
| the same, and tail 12 um, latch PMOS 4 um, redrawn | 200.7 | 3.50 | 0 at tt, ss, fs |
| the same, and sae about 0.11 ns earlier | | 3.43 | 0 at ss |

The amplifier cost 5.0 uA at tt in the macro, not the 1.8 uA that the scratch column deck gave, and 0.23 ns
rather than 0.32 ns. Worse, the redrawn amplifier lost its trim: at sf_0C_1v62 eleven of twelve samples ended
beyond 8 mV (7.8 to 22 mV) with every code at 0 and a step near zero. A redraw with today's sizes, only the tail
split into four 1 um fingers, failed the same way, so the cause is the drawing: the script packs its routing tracks
by itself, and moving any device put dlb beside o1 (0.03 to 1.24 fF) and o1 beside o2 (3.16 to 5.40 fF). The
amplifier needs dl and dlb shielded, or their coupling to o1, o2 and saeb matched, before it can be redrawn.

The delay-line change alone keeps its windows within about 0.1 ns at tt_25C_1v80 but lengthens them by about
0.13 ns at ss_0C_1v62, because the lighter cells slow 1.65 times from tt to ss against 1.53 times for today's. The
timing bench runs at the default charge tolerance, where its ss edges moved by up to 0.2 ns between nearly equal
circuits, and agree at chgtol = 1e-15. Its supply figure moved by about 1 uA from run to run, so the macro bench's
is the one to judge by.

## Output path, sense enable and delay line (session 7)

**Read access at ss_0C_1v62 over the stretch limit (fixed).** The model bench at ss_0C_1v62 split the 3.748 ns
of the read into 1.305 ns from the clock to sae, 1.071 ns of latch and 1.371 ns from the latch to do. A scratch
copy of the model bench's column deck with every node saved put the last part into the amplifier's output
inverters (0.30 to 0.33 ns), its NAND latch (0.31 ns for a 1 and 0.51 ns for a 0, which passes both NANDs) and
the kit's dlxtp_1 and buf_4 (0.30 to 0.33 ns). Two changes outside the drawn column:

| Change | t_out (ns) | model access (ns) | transistors (ns) |
|---|---|---|---|
| as before (model bench, CI of bee7cf1) | 1.371 | 3.748 | 3.808 |
| do latch as a clocked inverter with a clocked keeper into a 4/2 um driver | 1.202 | 3.578 | 3.597 |
| the same with a 3/1 um clocked inverter, and the sense-enable chain cut from three delay cells to two | 1.125 | 3.344 | 3.367 |

In the column deck the wider clocked inverter took do 94 ps earlier for a 0 and 10 ps for a 1; a 3/1.5 um
driver or a 2/1 um clocked inverter gained less. The shorter chain moves sae 0.11 ns earlier at tt_25C_1v80 and
0.19 ns at ss_0C_1v62 (timing bench, sae after the wordline 0.390 and 0.573 ns). The bitline differential at
sae was 150 to 180 mV at every corner in the CI run of bee7cf1, against 60 mV, and the drawn column's own bench
at the new shortest interval (0.303 ns, ff_85C_1v98) gives 83 to 156 mV. The read's wordline, which ends once sae
has fired, is shorter too: the macro at tt_25C_1v80 drew 191.3 uA against 198.6 uA (`signoff sim`, this
session), with 0 errors and 2.23 ns of access, and at ss_0C_1v62 3.41 ns with 0 errors.

**Planted timing fault too small for the new access (fixed).** The first fault on the model, one delay cell too
many in the sae chain, moved the model's access at ss_0C_1v62 from 3.344 to only 3.497 ns with the two-cell
chain (`make model-fault`), under the 3.5 ns row. The planted fault is now the sae chain's cells drawn at the
wordline chain's 1 um length, which gives 3.618 ns (transistors 3.629 ns), and model_access_ss catches it.

**Injection gain of the offset bench after the earlier sae (fixed).** The bench's fine trimmed ramp reached only
7.4 mV at ff_85C_1v98 with the old gains, because the injected current has less time to charge the floating
lines before sae. A first correction went the wrong way (the gain is source volts per volt of differential, so a
lower gain shortens the reach) and left 5.2 to 7.4 mV at every corner. The gains are now 110, 135 and 185 for the
three supplies, from the reach measured per unit of gain at each corner.

**Delay line returns in one step.** The main delay line now has long-channel pull-ups only, short pull-downs and a
reset device on each middle node driven by clkn, so its twenty nodes return together when the clock falls
rather than as a second slow wave. Three versions were run on the offset bench at ss_0C_1v62 (two samples each,
the number of Newton iterations being the figure that other runs on the machine do not move) and on the timing
bench:

| Delay line | offset bench iterations | timing bench supply at tt_25C_1v80 (uA) |
|---|---|---|
| as before | 54,722 | 101.5 |
| reset device on each middle node | 44,515 | 103.3 |
| short pull-down, no reset | 55,254 to 56,398 | 99.9 |
| short pull-down and reset | 45,104 to 45,496 | 101.4 |

Ten fast edges in a row cost as many time points as ten slow ones; only the reset removes them. The reset alone
costs 1.8 uA, in the clkn load and in the pull-ups that it briefly fights, and the short pull-downs pay for it by
taking the long gate off each cell's input. The windows move by less than 0.07 ns at tt_25C_1v80 and 0.12 ns at
ss_0C_1v62, and every gap of the timing bench keeps its sign.

**Offsets after the earlier sae.** All 120 offset runs met their rows before the CI run (`signoff sim
signoff/ikat.toml offset`, this session): sense_offset at most 6.05 mV, ripple_offset 7.73 mV at 150 mV and
7.29 mV at 250 mV, all at ss_0C_1v62, against 4.94, 6.50 and 8.27 mV in the CI run of bee7cf1. The margin at
ss_0C_1v62 is smaller than before. Sample 1 there (untrimmed -0.61 mV) ends at code 12 with 6.05 mV, three to
four steps from the code that its untrimmed offset calls for, so calibration and the bench's read ramp still see
that amplifier differently, as the entry 'Calibration and read see different steps' describes. With 150 mV of
ripple, sample 6 keeps 1.53 mV at the high supply level and 7.73 mV at the low one. Not fixed: every row
is met, the 250 mV stretch row among them, and the binding rows keep at least 0.27 mV to their limit. The CI run
of fe64358 gave the same figures.

**Delay-line edges with the new line (R20).** The comparison with a reference run was repeated on the macro deck
of this circuit over 0 to 700 ns at tt_25C_1v80 (scratch decks from a `signoff sim` run folder, edges at half the
supply on every saved signal):

| Setting | CPU s | Accepted points | Iterations | Largest edge shift |
|---|---|---|---|---|
| reference (reltol 1e-3, chgtol 1e-15, no bypass) | 247 | 7204 | 36,133 | |
| bench (reltol 2e-3, chgtol 1e-15, bypass) | 131 | 5384 | 26,503 | 0.114 ns, sae falling in a calibration firing; 0.064 ns in accesses |
| default chgtol (1e-14) | 79 | 3184 | 17,533 | 0.382 ns, pre0 rising after a calibration firing |

The reference took 20% fewer points than with the old delay line (9024). Three more settings of the bench deck on
the same window, against the same reference:

| Setting | CPU s (three runs at a time) | Accepted points | Iterations | Largest edge shift |
|---|---|---|---|---|
| reltol 1.5e-3 | 221 | 6018 | 29,856 | 1.161 ns, see below; 0.11 ns otherwise |
| chgtol 5e-16 | 207 | 6038 | 28,848 | 0.048 ns, pre0 rising in an access |
| chgtol 7e-16 | 199 | 5686 | 27,347 | 0.070 ns, pre0 rising after a calibration firing |

The macro bench now uses chgtol = 7e-16 (delay_line_edges, met), for about 3% more iterations than 1e-15. The
1.16 ns at reltol 1.5e-3 is not the delay line. In the first read after calibration (cycle 32) do fell at 651.00 ns
in that run and at 652.16 ns in the reference: the amplifiers' output latches still held their last calibration
decision, which sits near zero input and came out the other way in that run, and it passes to do as soon as
the do latch opens. The read's own data arrives at the access time in both runs. The datasheet says that do
can move before the access time.

**Bench CPU time after these changes (ci_time, met).** At ss_0C_1v62 a macro run took 622 CPU s (20,160
accepted and 4,542 rejected points, 5.21 iterations a point) with two to five other runs on the machine and
541 CPU s alone (chgtol 1e-15), then 569 CPU s alone with chgtol 7e-16 (21,830 and 5,243 points, 5.13 a point), two offset samples 42.7 and 43.9 s alone (42,757 and 42,853 iterations against 54,722), and a
model run 204 s beside two other runs. ci-runs puts one CI at about 255 CPU minutes against the plan's 270. The
clean-clone `.ci/run` of fe64358 took 35.1 minutes on 8 cores, with every macro run between 468 and 616 CPU s
and every offset sample between 38 and 51 s under CI's load, and that of ddbb92c 40.8 minutes, with macro runs of
598 to 799 CPU s. The machine was slower during the second: one alone run of the macro at chgtol 7e-16 in that
hour took 695 CPU s for the same 111,922 iterations that took 569 s later, and the same 700 ns deck took 131 and
169 CPU s in two runs. The budgets are judged on the alone runs.

**Corner crossings after these changes.** `make crossings` was run again on this circuit. No block failed, every
cell kept its data, and the timing bench gave 0 wordline, gate and do errors at every crossing:

| Crossing | sae after wordline (ns) | smallest timing gap (ns) |
|---|---|---|
| ss, 1.62 V, 85 C | 0.579 | 0.141 (pre to wd_en) |
| ff, 1.62 V, 85 C | 0.397 | 0.094 (pre to wd_en) |
| ff, 1.98 V, 0 C | 0.282 | 0.078 (pre to wd_en) |
| fs, 1.62 V, 0 C | 0.440 | 0.121 (pre to wd_en) |
| sf, 1.98 V, 85 C | 0.358 | 0.094 (pre to wd_en) |

At ff with 1.98 V and 0 C sae comes 0.282 ns after the wordline, earlier than the 0.303 ns at ff_85C_1v98 that the
column bench uses, so that crossing is still not covered by the column bench, as before.

**Ripple at other phases.** With 150 mV of ripple the macro ran at three more phases of the wave (the bench's
phase moved by 2.86, 8.57 and 14.29 ns, `signoff sim ... --at ripple_shift_ns`) at ss_0C_1v62 and sf_0C_1v62:
0 errors in all six runs, with access times of 3.86 to 3.87 ns and 3.45 to 3.51 ns, and the edges reaching sae
three or four times and a write's flip up to twice.
