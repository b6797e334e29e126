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

All figures are from schematics; no block is drawn yet. The macro, offset and hold figures come from one
`.ci/run` in a clean clone of commit 3a4a0cb with an empty HOME (`signoff run signoff/ikat.toml`, eight runs
at a time on 8 cores), except the column for ss_0C_1v62 without ripple: those macro runs stop at the bench's
40-minute time-out in CI, and the figures given come from `signoff sim signoff/ikat.toml macro --corner
ss_0C_1v62` of the same benches, which took 51.5 CPU minutes. The controller runs in d_cosim in every macro and
offset run. Rows that are not met are listed in `signoff/pending` with their best figure.

| Row (limit) | tt_25C_1v80 | ss_0C_1v62 | ff_85C_1v98 | fs_85C_1v98 | sf_0C_1v62 | Status in CI |
|---|---|---|---|---|---|---|
| pattern_typical, errors (0) | 0 | | | | | met |
| pattern, errors (0) | 0 | 0 (signoff sim) | 0 | 0 | 0 | pending: time-out at ss |
| ripple_pattern at 150 mV, errors (0) | 0 | time-out | 0 | 0 | 1 | not met |
| ripple_pattern at 250 mV, errors (stretch) | 0 | time-out | 0 | 0 | 0 | stretch, gates nothing |
| read_access, ns (at most 5) | 1.97 | 2.86 (signoff sim) | 1.49 | 1.73 | 2.67 | pending: time-out at ss |
| read_access at 150 mV, ns | 2.19 | time-out | 1.55 | 1.83 | 3.13 | reported |
| bitline_differential, mV (at least 60) | 281 | 258 (signoff sim) | 276 | 250 | 321 | pending: time-out at ss |
| supply_current, uA (at most 200) | 134 | | | | | met |
| sense_offset, mV (at most 8, 12 samples) | 4.01 | 3.22 | 5.71 | 4.44 | 2.50 | met |
| sense_offset_untrimmed, mV (reported) | 11.0 | 11.6 | 13.5 | 14.6 | 10.2 | reported |
| ripple_offset at 150 mV, mV (at most 8, 6 samples) | 5.30 | 3.48 | 15.65 | 6.37 | 4.05 | not met |
| ripple_offset at 250 mV, mV (stretch) | 11.14 | 5.09 | 5.55 | 6.76 | 3.59 | stretch, gates nothing |
| hold, V (at most 0.3, 85 C) | 0.0135 | 0.0117 | 0.0171 | 0.0230 | 0.0078 | met |

The offset figures are the worst of their samples, and the controller's sample comes 11.2 to 12.4 ns before the
latch that it reads next changes (offset.sample_margin_ns). The smallest timing gaps of the macro runs without ripple
are positive at every corner (wl_pre_gap_ns 0.67 to 1.66 ns, predecode_margin_ns 1.42 to 1.79 ns), and the
precharge returns 3.1 to 6.4 ns after the rising edge. The one error at sf_0C_1v62 with 150 mV of ripple is a
read whose do reached the right word and fell back as sae fell (`doc/notes.md`). The model, the logic bench and
the flow are not built. `doc/read_tt.png` shows a read at tt_25C_1v80 (cycle 32, fifteen opposite cells),
written by `make plot` from the macro record of the `signoff sim` run at that corner.


## Use

The PDK is found under `$PDK_ROOT` (sky130A). ngspice, Verilator and the `signoff` command must be on the path.
`signoff` is the project's sign-off tool: it supplies the kit's models and corners, runs every bench at its
corners and samples, and judges each figure against the specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`.

Run the macro bench at the typical corner (about 25 CPU minutes):

    make macro

Pass the tests: the measurement code's unit tests, then `signoff run signoff/ikat.toml` over every row, corner
and sample:

    make test

Both commands set up what they need on a fresh machine (a Python virtual environment in `build/`, the
controller's shared library for d_cosim). `make macro CORNER=ss_0C_1v62` picks another corner, and
`make bench BENCH=cell_read CORNER=sf_0C_1v62` runs one of the design benches of `benches/design.toml`.
`.ci/run` installs the system packages, prints the time after each step and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block; `levels.py`, `row_decoder_gen.py` and `timing_gen.py` type out the generated ones |
| `rtl/` | the calibration controller and its d_cosim wrapper |
| `benches/` | ngspice decks; `macro_stimulus.inc` and `macro_expected.json` are written by `ikat/pattern.py` |
| `ikat/` | pattern, macro bench runner, measurements and the datasheet plot (Python) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests of the measurements |

## Bench CPU time

One run of each bench at ss_0C_1v62 (one ngspice thread, timed with `signoff sim` while other simulations
shared the machine), times the runs that `signoff run signoff/ikat.toml` makes (counted with the workspace's
ci-runs tool):

| Bench | CPU a run at ss_0C_1v62 | Budget a run | Runs in CI | CPU minutes |
|---|---|---|---|---|
| macro | 3091 s (51.5 min; 1536 s at tt_25C_1v80) | 8 min | 15 | 773 |
| offset | 44 s | 20 s | 120 | 88 |
| hold | 9.2 s | 20 s | 5 | 0.8 |
| sum | | | 140 | 862 |

The sum is more than four times the plan's 200 CPU minutes, so the same runs would not finish on 2 cores, and
ci_time stays in `signoff/pending`. In CI the three macro runs at ss_0C_1v62 stop at the bench's 40-minute
time-out, which bounds them at 120 CPU minutes. The whole `.ci/run` in a clean clone took 71 minutes (271 CPU minutes) on this
machine (`nproc` 8), most of it in `signoff run`.
