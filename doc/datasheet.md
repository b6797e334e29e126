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
must be valid from 1 ns before the rising edge to 0.3 ns after it. Bit b of a word is stored in column
4b + a[1:0].

## Operation

At rest every bitline and data-line pair is held at ground, the row decoder is precharged and the sense
amplifiers are reset. At the rising edge of clk the precharge is released and one wordline rises for a
self-timed pulse. In a read, the cell's high node pulls one bitline of each pair up through its access device,
the mux leg passes the pair to the bit's data lines, and sae fires the latch. Its decision is held in an output
latch and passed to do through a latch that is open only in accepted reads. That latch closes one delay cell
before sae falls, so it has closed before the amplifier resets. In a write, the write driver drives
the data lines full swing. The wordline falls first, then sel and wd_en, then the precharge returns, all in the
high half of clk, so the bitlines rest at ground whether the clock stops high or low.

Calibration starts two falling edges after rst_n rises. While cal is high every wordline and write driver is
off, the precharge stays on and mux leg 0 is on, so each latch decides on its offset and trim alone. The four
codes are searched in parallel from the most significant bit down, each trial taking the majority of five
firings. The controller samples the held output latches at the falling edge of clk and changes the codes
there. After the last bit it raises cal_done, and accesses are accepted from the next rising edge. Calibration
takes 23 clock cycles from the release of rst_n.

## Sense amplifier trim

The trim bank holds switched MOS capacitors of 1, 2, 4 and 8 units on the latch output that rises for a 1. The
other output carries 7.5 units of the same devices, and half a unit more while cal is high. More capacitance on
the trimmed output moves the decision toward 0, so the search keeps a trial bit while the latch still reads 1
with both inputs at ground. The half unit that is removed when cal falls centres the residual of the binary
search within half a step.

## Results

All figures below are from schematics (no block is drawn yet), from one `signoff run signoff/ikat.toml` in a
clean clone (`.ci/run`). The controller runs in d_cosim in every macro and offset run. Rows that are not met
are listed in `signoff/pending` with their best figure. The macro runs at ss_0C_1v62 and sf_0C_1v62 without
ripple were stopped by the bench's 90 minute time-out, and the runs at 250 mV of ripple had not finished when
this table was written.

| Row (limit) | tt_25C_1v80 | ss_0C_1v62 | ff_85C_1v98 | fs_85C_1v98 | sf_0C_1v62 | Status |
|---|---|---|---|---|---|---|
| pattern_typical, errors (0) | 2 | | | | | not met |
| pattern, errors (0) | 2 | time-out | 5 | 0 | time-out | not met |
| ripple_pattern at 150 mV, errors (0) | 1 | running | 5 | 0 | 22 | not met |
| read_access, ns (at most 5) | 1.88 (2.19 at 150 mV) | time-out | 1.51 | 1.69 | 3.98 at 150 mV | not measured at ss, sf |
| bitline_differential, mV (at least 60) | 244 | time-out | 253 | 205 | 286 at 150 mV | not measured at ss, sf |
| supply_current, uA (at most 200) | 141 | | | | | met |
| sense_offset, mV (at most 8, 12 samples) | 3.20 | 7.70 | 4.76 | 6.80 | 2.73 | met |
| sense_offset_untrimmed, mV (reported) | 13.7 | 11.8 | 12.2 | 16.1 | 13.1 | reported |
| ripple_offset at 150 mV, mV (at most 8, 6 samples) | 4.65 | 3.85 | 5.77 | 5.40 | 5.22 | met |
| hold, V (at most 0.3, 85 C) | 0.0135 | 0.0117 | 0.0172 | 0.0230 | 0.0078 | met |

The offset figures are the worst of their samples. The hold figures are from the hold bench run while the
column was built (`signoff sim`, same deck). The model, the logic bench and the flow are not built. Every row
and its figures at every corner are in `build/signoff/ikat/spec/table.md` after a run.

The pattern fails on reads whose bitline differential is right but whose do ends the cycle at the old word, and
the precharge returns before the wordline falls in writes. Both are described in `doc/notes.md` and are open.

## Verification

The macro bench (`benches/macro.sp`, run by `ikat/macro_bench.py`) simulates the whole macro on transistors,
with the controller in d_cosim, the clock and pins driven through source resistors with 100 ps edges, and each
do loaded by a kit flip-flop and 20 fF. Its pattern, written by `ikat/pattern.py`, has these properties:

- every row is written and read in both polarities through mux setting 0, and every mux setting of row 7
  likewise;
- consecutive reads expect complementary words, so every do bit must move, and a read whose do does not move
  is an error;
- every read of a word is followed by another read of it before it is next written, and every written word is
  read once more in a final section, so a destructive read is seen;
- the first and last rows of the march are read while the other fifteen cells of their columns hold the
  opposite data, once in each polarity, and the bitline differential is taken from those reads alone;
- cells that the pattern does not write start from a checkerboard, opposite to their row neighbours;
- one write and one read are tried before cal_done, at words that are read back before they are written, and
  each counts as an error if it takes;
- the supply current is averaged over whole cycles of two sections of alternating writes and reads;
- a, di and we are valid only from 1 ns before each rising edge to 0.3 ns after it, and carry their
  complements at all other times.
