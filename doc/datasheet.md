# ikat-store datasheet

ikat-store is a 64-word by 4-bit single-port SRAM on the SKY130 1.8 V devices, built from 256 loadless
four-transistor cells with bitlines precharged to ground. It reads in one cycle of a 50 MHz clock, calibrates
the offset of its four sense amplifiers after every reset, and ignores accesses until that calibration ends.
Supply is 1.62 to 1.98 V over 0 to 85 C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | clock; an access starts at its rising edge |
| rst_n | input | reset, active low; its release starts calibration |
| a[5:0] | input | word address; a[5:2] selects the row, a[1:0] the column of each bit |
| di[3:0] | input | write data |
| we | input | write enable; a cycle with we low is a read |
| do[3:0] | output | read data, held until the next accepted read |
| cal_done | output | high once every trim code is set |
| vdd, vss | supply | 1.62 to 1.98 V |

a, di and we pass through latches that are transparent while clk is low and close at its rising edge. They
must be valid from 2 ns before the rising edge to 0.3 ns after it. Bit b of a word is stored in column
4b + a[1:0].

## Timing

All times are at the macro's pins, from the 50% point of the rising clock edge, with 100 ps edges driven through
the bench's source resistors.

| Parameter | Value | Notes |
|---|---|---|
| clock | 50 MHz | accesses start at the rising edge |
| setup of a, di and we | 2 ns | the input latches are transparent while clk is low |
| hold of a, di and we | 0.3 ns | the input latches close on the earliest clock in the macro |
| read access, clk to do within 10% of its rail | 3.40 ns at most | ss_0C_1v62, extracted column (limit 5 ns) |
| do held | until the next accepted read | |
| calibration | 23 clock cycles from the release of rst_n | cal_done rises at a falling edge |
| first access | the rising edge after cal_done | earlier accesses are ignored |

do is valid from the read access time until the next accepted read, and a read moves each bit of do at most
once: a bit that repeats the previous read stays still. From reset until calibration ends do is undefined, and
when cal_done rises do takes the amplifiers' last calibration decisions, with no access.

## Operation

At rest every bitline and data-line pair is held at ground, the row decoder is precharged and the sense
amplifiers are reset. Each column has a precharge line of its own. At the rising edge of clk the accessed
column of each bit and its data lines are released, while the other three columns stay clamped, and one
wordline rises for a self-timed pulse. In a read, the cell's high node pulls one bitline of each pair up through
its access device, the mux leg passes the pair to the bit's data lines, and sae fires the latch. The wordline of
a read ends once sae has fired. The decision is held in an output latch and passed to do through a latch that
is open only in accepted reads and from cal_done rising to the first read, a clocked inverter with a clocked keeper in front of the do driver, so the
decision reaches do through two stages. That latch closes one delay cell before sae falls, so it has closed
before the amplifier resets. In a write, the write driver drives the data lines full swing once their precharge has let
go. The wordline falls first, then wd_en, then sel, and the accessed column's precharge returns with sel, all in
the high half of clk, so the bitlines rest at ground whether the clock stops high or low.

Calibration starts two falling edges after rst_n rises. While cal is high every wordline and write driver is
off and mux leg 0 is on. Each firing runs the read's own sequence: column 0 and the data lines are released at
the rising edge and sae fires at its read time, so each latch decides on its offset and trim alone, with its
inputs floating as in a read. The four
codes are searched in parallel from the most significant bit down, each trial taking the majority of five
firings. The controller samples the held output latches at the falling edge of clk and changes the codes
there. After the last bit it raises cal_done, and accesses are accepted from the next rising edge. Calibration
takes 23 clock cycles from the release of rst_n.

## Sense amplifier trim

The trim bank holds switched MOS capacitors of 1, 2, 4 and 8 units on the latch output that rises for a 1. A
unit is a 0.84/0.15 um pfet varactor, about 0.8 fF between its states. The other output carries 7.5 units of
the same devices, and half a unit more while cal is high. More capacitance on
the trimmed output moves the decision toward 0, so the search keeps a trial bit while the latch still reads 1
with both inputs at ground. The half unit does not centre the residual. Although each firing runs the read's
sequence, cal holds sel0 on and releases pre0 without the sel window, and with the half unit this makes a read
trip above a calibration firing at the same code by more than the half unit: by 0.8 to 1.2 units, 4.6 to 7.7 mV
at code 8, in runs at review on the four extracted columns with ikat_timing and no mismatch (tt_25C_1v80; tt, ss,
ff and fs at 85 C and 1.98 V; ff at 0 C and 1.98 V). A search that nulls the calibration firing therefore leaves
the residual of a read on one side of zero, by up to about one step.

## Calibration controller

ikat_cal_ctrl (rtl/ikat_cal_ctrl.sv) is synthesisable SystemVerilog with every register on the falling edge of
clk. The release of rst_n passes a two-stage synchroniser, and its assertion clears the search at once, so a reset
in the middle of calibration restarts it from mid-scale. In every macro and offset run it runs inside ngspice
through d_cosim with Verilator, and its outputs reach the circuit through bridges with 50 ps edges and the kit's
buffers on the macro's supply.

| Port | Direction | Function |
|---|---|---|
| clk | input | macro clock |
| rst_n | input | macro reset |
| decision[3:0] | input | the amplifiers' held output latches, sampled at the falling edge |
| trim[15:0] | output | four 4-bit codes, code b in trim[4b+3:4b] |
| cal | output | high while the search runs |
| cal_done | output | high once every code is set |

The flow bench takes it through the kit's stock OpenROAD flow on sky130hd (flow/, `python3 -m ikat.flow_bench`)
with the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty, a 5% derate early and late, and a 20 ns clock.
The decisions are constrained to arrive between 0.5 and 4.0 ns after the rising edge, and trim, cal and cal_done
must hold from 2 ns before the rising edge to 3 ns after it. The routed design has no violation, a worst setup
slack of 3.49 ns (slow corner) and a worst hold slack of 0.19 ns (fast corner), in a run of the flow bench on
this RTL.

## Real-number model

model/ikat_macro_model.sv has the macro's pins and contains the controller itself. Each amplifier's decision in
a calibration firing follows from its untrimmed offset and trim step, and a read's access is

    access = t_sae + tau ln(swing / dV) + t_out,   dV = slope (t_sae - t_wl) +/- residual offset

with the sign of the residual set by the stored bit. The model bench (`python3 -m ikat.model_bench`) measures
the figures at one corner from block runs on the same netlists as the macro (the timing block with the decoder,
the drawn column with its output path, and a trip-point run of one amplifier at three codes), runs the model in
Icarus, and reads the same short sequence on the whole macro in ngspice. In the clean-clone CI run of 2607421:

| Corner | t_sae (ns) | t_wl (ns) | slope (mV/ns) | tau (ns) | t_out (ns) | step (mV) | model access (ns) | transistors (ns) | error |
|---|---|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 0.799 | 0.436 | 299 | 0.213 | 0.697 | 5.16 | 2.215 | 2.225 | 0.4% |
| ss_0C_1v62 | 1.143 | 0.618 | 203 | 0.299 | 1.105 | 2.91 | 3.325 | 3.370 | 1.3% |
| ff_85C_1v98 | 0.641 | 0.347 | 372 | 0.202 | 0.500 | 8.17 | 1.776 | 1.760 | 0.9% |
| fs_85C_1v98 | 0.747 | 0.400 | 288 | 0.224 | 0.590 | 9.02 | 2.047 | 2.075 | 1.3% |
| sf_0C_1v62 | 0.979 | 0.542 | 271 | 0.311 | 0.909 | 2.56 | 2.967 | 2.929 | 1.3% |

The drawn latch resolves in nearly the same time for any dV between 80 and 260 mV, so tau is taken as the growth
time of its output differential and swing (2.3 to 4.0 V) is an effective value that reproduces the resolve time
at the read's own dV. The model is therefore good near the read's operating point and overstates the effect of
dV far from it (latch_fit_error_ns, at most 0.26 ns at 0.6 and 1.6 times the read's sae interval).

## Cell

The cell holds its data in two cross-coupled pfet_01v8 drivers (2/0.5 um) and is reached through two
nfet_01v8_lvt access devices (0.42/1.5 um). The access device is the weaker one, so a read with both bitlines at
ground cannot pull the high node down to the point where the opposite driver turns on. A write works the other
way round: the data line at vdd lifts the low node to about vdd minus an NMOS threshold, which turns the
opposite driver down. Leakage of the lvt access device to the grounded bitline holds the low node against the
off driver's leakage from vdd. The bare-cell benches of `benches/design.toml` give these margins (schematic,
`signoff sim` runs for commit e2a4b3c):

| Margin | Corner | Figure |
|---|---|---|
| lowest high node in a read, bitlines at ground through the column load | sf_0C_1v62 | 1.240 V, 0.67 V above vdd - abs(vtp) |
| read current | sf_0C_1v62 | 30.5 uA |
| write flip after the wordline | fs_85C_1v98 | 0.88 ns |
| write flip after the wordline | sf_0C_1v62 | 0.57 ns |
| stored-low node after 50 us, wordline off, bitlines at ground | fs_85C_1v98 | 23 mV |

## Layout

One column with its sense amplifier (ikat_column_sense) is drawn by `layout/ikat_column_sense.tcl` from the
kit's device generators: sixteen cells under ordinary logic rules, the precharge and equalizer, one mux leg,
the write driver, and the amplifier with its input pair in common centroid (fingers ABBA ABBA) and its trim and
fixed banks mirrored about the latch. It passes DRC, LVS and extraction in `signoff/ikat_column_sense.toml`
and covers 3008 um2 (ikat_column_sense.area_um2). The four drawn columns of the macro are simulated from this
extraction (capacitance only); the twelve other columns stay schematics with estimated bitline wire.

![The drawn column](column_layout.png)

## Results

The figures come from the clean-clone CI run of commit 2607421 (`signoff run signoff/ikat.toml`), which ended
in SIGNOFF PASS. In every macro, offset
and hold run the four drawn columns are their extraction (capacitance only) and the other blocks are schematics
with estimated wire loads. The model figures come from the model bench in the same run, and the controller's
from its Icarus benches and its flow.

| Figure (limit) | tt_25C_1v80 | ss_0C_1v62 | ff_85C_1v98 | fs_85C_1v98 | sf_0C_1v62 | From |
|---|---|---|---|---|---|---|
| pattern errors (0), also at 150 and 250 mV of ripple | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| read access, ns (5, stretch 3.5) | 2.23 | 3.40 | 1.77 | 2.09 | 3.00 | macro, extracted column |
| read access at 150 / 250 mV of ripple, ns | 2.43 / 2.60 | 3.85 / 4.28 | 1.85 / 1.92 | 2.21 / 2.32 | 3.45 / 3.81 | macro, extracted column |
| bitline differential at sae, with the other fifteen cells of the column holding opposite data, mV (at least 60) | 120 | 118 | 115 | 98 | 125 | macro, extracted column |
| bitline differential of the drawn column alone, mV (at least 60) | 124 | 83 | 156 | 121 | 114 | column bench, extracted |
| supply current, uA (200) | 198.7 | | | | | macro, extracted column |
| offset after calibration, worst of 12 samples, mV (8) | 4.86 | 5.59 | 4.94 | 4.96 | 6.05 | offset bench, extracted column |
| offset before calibration, worst of 12 samples, mV | 19.4 | 14.0 | 25.8 | 29.6 | 17.8 | offset bench, extracted column |
| offset at 150 mV of ripple, worst of 6, mV (8) | 3.51 | 7.68 | 6.94 | 5.51 | 7.29 | offset bench, extracted column |
| offset at 250 mV of ripple, worst of 6, mV (stretch 8) | 7.09 | 7.26 | 5.47 | 7.04 | 7.26 | offset bench, extracted column |
| stored-low node after 50 us at 85 C, V (0.3) | 0.010 | 0.009 | 0.014 | 0.017 | 0.006 | hold bench, extracted column |
| half-selected cell upsets at 0, 150 and 250 mV (0) | 0 | 0 | 0 | 0 | 0 | half-select bench, schematic |
| model read access, ns (3.5 at ss_0C_1v62) | 2.215 | 3.325 | 1.776 | 2.047 | 2.967 | model |
| model against transistors, % (15) | 0.4 | 1.3 | 0.9 | 1.3 | 1.3 | model bench |

The controller's bench reports no failure and its reset test no unknown output, and the routed controller has
no violation, 3.49 ns of setup slack and 0.19 ns of hold slack. The drawn column covers 3008 um2.

![Read access over the corners](access_corners.png)

![Offset before and after calibration](offset_samples.png)

![Bitline differential at sae, with the other fifteen cells of the column holding opposite data](bitline_corners.png)

The three plots are drawn from the values of the CI run of 2607421 by `make datasheet-plots`. Every mismatch
sample at every corner ends within 8 mV after calibration, from untrimmed offsets of up to 30 mV. On the model,
calibration over 1,000 offset draws a corner, at the untrimmed sigma and step measured in the CI run of ddbb92c,
keeps 99.1 to 100% of the draws within 8 mV (doc/model_records.md).

### Not yet met

Every row of the specification is met, and so are the project's own rows. The margins are smallest at
ss_0C_1v62 and sf_0C_1v62, where one sample ends calibration at 6.05 mV (sf) and one with 150 mV of ripple at
7.68 mV (ss), against 8 mV. The supply current at tt_25C_1v80 is 198.7 uA against 200 uA.
On a 2-core machine the simulation of the whole CI would take about 212 minutes (424.2 CPU minutes timed for
6449801, README), past its 120-minute limit; timed for 714471c on a day when this machine ran ngspice faster it was
238.9 CPU minutes, about 119 minutes on 2 cores.

![A read at tt_25C_1v80](read_tt.png)

The plot shows a read of row 0 at tt_25C_1v80 while the other fifteen cells of its column hold the opposite
data (macro bench, a `signoff sim` run of the circuit of commit 714471c with the column extracted, cycle 33,
written by `make plot`).
The wordline falls once sae has fired; both bitlines then rise together by the amplifier's kickback, after the
decision.

## Verification

The macro bench (`benches/macro.sp`, run by `ikat/macro_bench.py`) simulates the whole macro on transistors,
with the controller in d_cosim, the clock and pins driven through source resistors with 100 ps edges, and each
do loaded by a kit flip-flop and 20 fF. Its pattern of 127 cycles, written by `ikat/pattern.py`, has these
properties:

- every row is written and read in both polarities through mux setting 0, and every mux setting of row 7
  likewise;
- consecutive reads expect different words, and a bit that differs from the previous read must move; most
  consecutive reads are complementary, while the first read after calibration and the reads around two mixed
  words (1100 and 0011) repeat some bits of the read before, and every bit is read twice in a row as 1 and as 0;
- a do bit that crosses half the supply twice or more in one read is an error;
- every read of a word is followed by another read of it before it is next written, and every written word is
  read once more after the last write of the pattern, so a destructive read is seen;
- row 0 is read once in each polarity while the other fifteen cells of its columns hold the opposite data, and
  the bitline differential is taken from those reads alone;
- cells that the pattern does not write start from a checkerboard, opposite to their row neighbours;
- one write and one read are tried before cal_done at word 0, which is read back before it is written, and
  each counts as an error if it takes;
- the supply current is averaged over whole cycles of a section of alternating writes and reads;
- a, di and we are valid only from 2 ns before each rising edge to 0.3 ns after it, and carry their
  complements at all other times.

The bench also prints the gaps between the falling wordline, sel and the returning precharge, the time at which
the precharge returns, the margin from the last predecode line settling to dec_en, and, under ripple, how many
supply edges reached sae, a write's flip and a calibration sample. The offset bench simulates one column with
its amplifier, the mux legs of the other three columns, the timing block and the controller, measures the
trip point of the amplifier before and after calibration by ramps of differential on the selected bitlines,
and prints the time from the controller's sample to the next change of the latch that it reads. The
half-select bench holds one cell's bitlines on their precharge through a 4 ns wordline pulse on the low level
of the ripple wave and checks that it keeps its data, and the column bench reads the drawn column alone in each
polarity with the other fifteen cells opposite, sae at the shortest wordline-to-sae interval of the timing block.
