# ikat-store

ikat-store is a 256-bit single-port SRAM macro on the SKY130 1.8 V devices. Sixteen rows of sixteen loadless
four-transistor cells are read and written as 64 words of 4 bits through a 4:1 NMOS column mux. The bitlines
rest at ground, and a read lets the accessed cell pull one bitline of each pair up through its NMOS access
device. Four PMOS-input latch sense amplifiers decide the pairs. Each carries a 4-bit capacitive trim, and a
SystemVerilog controller finds every trim code by binary search after each reset, before the macro accepts its
first access. The circuits are hand-written SPICE on the kit's devices, and the controller runs inside ngspice
through d_cosim with Verilator.

## Block diagram

```
             a[5:2]     +-------------+ wl[15:0] +------------------------------------------+
a[5:0] --->[ input  ]-->| row decoder |--------->| 16 x 16 ikat_bitcell                     |
di[3:0] -->[ latches]   | dynamic AND |          | bit b: ikat_column_sense (column 4b)     |
we ------->[ ikat_io]   +-------------+          |        + 3 x ikat_column                 |
               | a[1:0], we                      | precharge to ground, one mux leg each    |
clk ------> ikat_timing: pre, dec_en, sel[3:0], wd_en, sae, do_en --------------------------+
                                                 +--------------------+---------------------+
rst_n ----> ikat_cal_ctrl (SystemVerilog) -- trim[15:0], cal -------->| dl/dlb, one pair a bit
cal_done <--+       ^ held decisions out[3:0]                          v
                    +---------------- 4 x ikat_sense_amp (PMOS-input latch, trim, output latch)
do[3:0] <-- do latches (ikat_io) <----+          + ikat_write_driver
```

## Results

All figures below are from schematics (no block is drawn yet). The macro figures without ripple come from
`signoff run signoff/ikat.toml` in a clean clone (`.ci/run`) of commit 75621eb, reltol = 2e-3 with device
bypass. That run was stopped after 1 hour 11 minutes, before the runs at ss_0C_1v62 and at 250 mV of ripple had
finished, so it printed no verdict; the figures were read from its run folders. The offset
and hold figures are from the last whole run, of commit 64801ab, which the timing change does not touch. The
controller runs in d_cosim in every macro and offset run. Rows that are not met are listed in
`signoff/pending` with their best figure.

| Row (limit) | tt_25C_1v80 | ss_0C_1v62 | ff_85C_1v98 | fs_85C_1v98 | sf_0C_1v62 | Status |
|---|---|---|---|---|---|---|
| pattern_typical, errors (0) | 0 | | | | | met |
| pattern, errors (0) | 0 | not finished | 0 | 0 | 2 | not met |
| ripple_pattern at 150 mV, errors (0) | 0 | not finished | 0 | 0 | 1 | not met |
| read_access, ns (at most 5) | 1.98 (2.14 at 150 mV) | not finished | 1.51 | 1.75 | 2.76 (3.16 at 150 mV) | not measured at ss |
| bitline_differential, mV (at least 60) | 291 | not finished | 274 | 259 | 345 | not measured at ss |
| supply_current, uA (at most 200) | 135 | | | | | met |
| sense_offset, mV (at most 8, 12 samples) | 3.20 | 7.70 | 4.76 | 6.80 | 2.73 | met |
| sense_offset_untrimmed, mV (reported) | 13.7 | 11.8 | 12.2 | 16.1 | 13.1 | reported |
| ripple_offset at 150 mV, mV (at most 8, 6 samples) | 4.65 | 3.85 | 5.77 | 5.40 | 5.22 | met |
| hold, V (at most 0.3, 85 C) | 0.0135 | 0.0117 | 0.0172 | 0.0230 | 0.0078 | met |

The offset figures are the worst of their samples; the offset bench's untrimmed figure moves with the time step
(see `doc/notes.md`). The hold figures are from the hold bench run while the column was built (`signoff sim`,
same deck). The model, the logic bench and the flow are not built. Every row and its figures at every corner are
in `build/signoff/ikat/spec/table.md` after a whole run.

The smallest timing gaps are positive at every corner run (wl_sel_gap_ns 0.28 to 0.38 ns, wl_pre_gap_ns 0.67 to
1.67 ns), but the delay line's falling edges scatter by up to 0.5 ns from cycle to cycle at the bench's
tolerance. At sf_0C_1v62 two reads reverted after the do latch had closed. The macro run at ss_0C_1v62 needs
about three times the Newton iterations of the other corners in its accesses and does not finish in its 90
minutes. All three are described in `doc/notes.md` and are open.

## Use

The PDK is found under `$PDK_ROOT` (sky130A). ngspice, Verilator and the `signoff` command must be on the path.
`signoff` is the project's sign-off tool: it supplies the kit's models and corners, runs every bench at its
corners and samples, and judges each figure against the specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`.

Run the macro bench at the typical corner (about 35 CPU minutes):

    make macro

Pass the tests: the measurement code's unit tests, then `signoff run signoff/ikat.toml` over every row, corner
and sample:

    make test

Both commands set up what they need on a fresh machine (a Python virtual environment in `build/`, the
controller's shared library for d_cosim). `make macro CORNER=ss_0C_1v62` picks another corner, and
`make bench BENCH=cell_read CORNER=sf_0C_1v62` runs one of the design benches of `benches/design.toml`.
`.ci/run` installs the system packages and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block; `levels.py`, `row_decoder_gen.py` and `timing_gen.py` type out the generated ones |
| `rtl/` | the calibration controller and its d_cosim wrapper |
| `benches/` | ngspice decks; `macro_stimulus.inc` and `macro_expected.json` are written by `ikat/pattern.py` |
| `ikat/` | pattern, macro bench runner and measurements (Python) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests of the measurements |

## Bench CPU time

CPU time of one run on this machine (one ngspice thread, `cpu_s` printed by the macro bench, five to eight runs
sharing the machine's 8 cores):

| Bench | CPU a run | Runs in CI |
|---|---|---|
| macro | 26 to 39 minutes at tt_25C_1v80 and ff_85C_1v98, 15 to 17 at fs_85C_1v98 and sf_0C_1v62; more than 112 at ss_0C_1v62 | 15 (5 corners, ripple 0, 150 and 250 mV) |
| offset | about 2 minutes a sample | 120 (12 samples at 5 corners, 6 at each ripple level) |
| hold | about 10 s | 5 |

The plan's budget of 10 CPU minutes a macro run is not met, and the whole CI would take longer than 120 minutes
on 8 cores (the last CI run on record, of commit 64801ab, took about 2.5 hours and its successor did not finish
in 7200 s). A macro run now starts in about 80 s (a start-up file with `ng_nomodcheck` and `skywaterpdk`), and
device bypass halves the time of each Newton iteration. A cycle with no access still takes 75 to 90 time
points, set by the four edge events of every cycle, and the run at ss_0C_1v62 needs about 26 iterations a time
point in its accesses (doc/notes.md).
