# ikat-store

ikat-store is a 256-bit single-port SRAM macro on the SKY130 1.8 V devices. Sixteen rows of sixteen loadless
four-transistor cells are read and written as 64 words of 4 bits through a 4:1 NMOS column mux. The bitlines
rest at ground, and a read lets the accessed cell pull one bitline of each pair up through its NMOS access
device. Four PMOS-input latch sense amplifiers decide the pairs. Each carries a 4-bit capacitive trim, and a
SystemVerilog controller finds every trim code by binary search after each reset, before the macro accepts its
first access. The circuits are hand-written SPICE on the kit's devices, and the controller runs inside ngspice
through d_cosim with Verilator. One column with its amplifier is drawn in Magic by a short Tcl script, and the
macro's benches simulate its extraction.

## Block diagram

```
             a[5:2]     +-------------+ wl[15:0] +------------------------------------------+
a[5:0] --->[ input  ]-->| row decoder |--------->| 16 x 16 ikat_bitcell                     |
di[3:0] -->[ latches]   | dynamic AND |          | bit b: ikat_column_sense (column 4b)     |
we ------->[ ikat_io]   +-------------+          |        + 3 x ikat_column                 |
               | a[1:0], we                      | precharge to ground, one mux leg each    |
clk ------> ikat_timing: pre[3:0], pre_dl, dec_en, sel[3:0], wd_en, sae, do_en -------------+
                                                 +--------------------+---------------------+
rst_n ----> ikat_cal_ctrl (SystemVerilog) -- trim[15:0], cal -------->| dl/dlb, one pair a bit
cal_done <--+       ^ held decisions out[3:0]                          v
                    +---------------- 4 x ikat_sense_amp (PMOS-input latch, trim, output latch)
do[3:0] <-- do latches (ikat_io) <----+          + ikat_write_driver
```

## Results

The figures come from one `.ci/run` in a clean clone of commit 2607421 with an empty HOME (`signoff run` of
both configurations, eight runs at a time on 8 cores), which ended in `SIGNOFF PASS` for the drawn column and for
the macro, with every planted fault caught. The four drawn columns of every macro, offset and hold run are the
extraction of `layout/ikat_column_sense.tcl` (capacitance only); the other twelve columns, the timing block,
decoder and io are schematics. The controller runs in d_cosim in every macro and offset run. Items of the
project's own that are not met are listed in `signoff/pending`.

| Row (limit) | tt_25C_1v80 | ss_0C_1v62 | ff_85C_1v98 | fs_85C_1v98 | sf_0C_1v62 | Status |
|---|---|---|---|---|---|---|
| pattern_typical, errors (0) | 0 | | | | | met |
| pattern, errors (0) | 0 | 0 | 0 | 0 | 0 | met |
| ripple_pattern at 150 mV, errors (0) | 0 | 0 | 0 | 0 | 0 | met |
| ripple_pattern at 250 mV, errors (stretch) | 0 | 0 | 0 | 0 | 0 | met |
| read_access, ns (at most 5) | 2.23 | 3.40 | 1.77 | 2.09 | 3.00 | met |
| read_access_stretch, ns (at most 3.5) | 2.23 | 3.40 | 1.77 | 2.09 | 3.00 | met |
| read access at 150 / 250 mV, ns (reported) | 2.43 / 2.60 | 3.85 / 4.28 | 1.85 / 1.92 | 2.21 / 2.32 | 3.45 / 3.81 | reported |
| bitline_differential, mV (at least 60, with the other fifteen cells of the column holding opposite data) | 120 | 118 | 115 | 98 | 125 | met |
| supply_current, uA (at most 200) | 198.7 | | | | | met |
| sense_offset, mV (at most 8, 12 samples) | 4.86 | 5.59 | 4.94 | 4.96 | 6.05 | met |
| sense_offset_untrimmed, mV (reported) | 19.4 | 14.0 | 25.8 | 29.6 | 17.8 | reported |
| ripple_offset at 150 mV, mV (at most 8, 6 samples) | 3.51 | 7.68 | 6.94 | 5.51 | 7.29 | met |
| ripple_offset at 250 mV, mV (stretch) | 7.09 | 7.26 | 5.47 | 7.04 | 7.26 | met |
| hold, V (at most 0.3, 85 C) | 0.0103 | 0.0086 | 0.0137 | 0.0169 | 0.0064 | met |
| half_select_hold, upsets (0, the project's own, 0/150/250 mV) | 0 | 0 | 0 | 0 | 0 | met |
| column_bitline_differential, mV (at least 60, drawn column alone) | 124 | 83 | 156 | 121 | 114 | met |
| model_agreement, % (at most 15) | 0.4 | 1.3 | 0.9 | 1.3 | 1.3 | met |
| model_access_ss, ns (at most 3.5, the project's own, model) | | 3.325 | | | | met |
| logic_bench, failures (0) | 0 | | | | | met |
| logic_reset, unknown outputs (0) | 0 | | | | | met |
| flow_violations (0) | 0 | | | | | met |
| flow_setup_slack, ns (at least 0, slow and fast Liberty) | 3.49 | | | | | met |
| flow_hold_slack, ns (at least 0, slow and fast Liberty) | 0.19 | | | | | met |

The offset figures are the worst of their samples. The macro's timing gaps are positive at every corner and
ripple level: the wordline falls 0.40 to 1.15 ns before the accessed column's precharge returns
(wl_pre_gap_ns), wd_en falls 0.19 to 0.47 ns before sel (wd_sel_gap_ns), and the last predecode line settles
1.35 to 1.84 ns before dec_en. Under ripple the supply edge reached sae once and a calibration sample once at
every corner and level, placed on the sae that each run measures first (sae_delay_ns, 0.64 to 1.14 ns), and a
write's flip everywhere except at fs_85C_1v98 with 150 mV. Each macro run took 4.8 to 5.2 Newton iterations an
accepted point. The drawn column covers 3008 um2 (ikat_column_sense.area_um2), with 397 fF of
wiring; `doc/column_layout.png` shows it. The model rows come from the model bench (block runs, the real-number
model in Icarus, and a short read of the whole macro on transistors at the same corner), the logic rows from
Icarus runs of the controller around the model, and the flow rows from one run of the kit's stock OpenROAD flow
on the controller; the logic and flow rows run once, with no corner bearing on them. `doc/datasheet.md` shows
the read access, the offsets by sample and the bitline differential of this run as plots (`make
datasheet-plots`), and `doc/model_records.md` the calibration yield over 1,000 offset draws a corner on the model.
`doc/read_tt.png` shows a read at tt_25C_1v80 (cycle 33, fifteen opposite cells), written by `make plot` from
the macro record of a `signoff sim` run of the circuit of 714471c.

## Use

The PDK is found under `$PDK_ROOT` (sky130A). ngspice, Verilator and the `signoff` command must be on the path.
`signoff` is the project's sign-off tool: it supplies the kit's models and corners, runs every bench at its
corners and samples, and judges each figure against the specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`.

Run the macro bench at the typical corner (about 11 CPU minutes):

    make macro

Pass the tests: the measurement code's unit tests, then `signoff run` of the drawn column
(`signoff/ikat_column_sense.toml`: DRC, LVS, extraction, its row and its layout fault) and of the macro
(`signoff/ikat.toml`: every row, corner and sample):

    make test

Both commands set up what they need on a fresh machine (a Python virtual environment in `build/`, the
controller's shared library for d_cosim, the column's GDS from `layout/ikat_column_sense.tcl`). `make macro CORNER=ss_0C_1v62` picks another corner, and
`make bench BENCH=cell_read CORNER=sf_0C_1v62` runs one of the design benches of `benches/design.toml`.
`make half-select` runs the half-selected cell at every corner and ripple level, and `make crossings` runs
each block's design bench at the corner crossings (doc/notes.md). `make model CORNER=ss_0C_1v62` runs the model
bench at one corner and `make model-fault` runs it on a copy with the planted timing fault. `make logic` runs the
controller's bench and reset test, `make flow` the controller's OpenROAD flow, and `make logic-yield` and
`make logic-pattern` the long records on the model (doc/model_records.md). `.ci/run` installs the system
packages, prints the time after each step and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block |
| `netlists/` | the Python generators of the bit slice, array, macro, row decoder and timing subcircuits and of the decoder and timing decks (`make netlists`) |
| `layout/` | the Magic script that draws ikat_column_sense |
| `rtl/` | the calibration controller and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the macro and its access testbench |
| `flow/` | the controller's OpenROAD flow settings, constraints and corner report |
| `mk/` | make targets of the model, the controller's benches and the flow |
| `benches/` | ngspice decks; `macro_stimulus.inc` and `macro_expected.json` are written by `ikat/pattern.py` |
| `ikat/` | pattern, macro, model, logic and flow bench runners, measurements and the datasheet plots (Python) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests of the measurements; `tests/logic/` holds the controller's testbenches and `tests/faults/` the planted faults |

## Bench CPU time

One run of each bench at ss_0C_1v62 (one ngspice thread, `signoff sim ... -j 1`, timed with `/usr/bin/time`)
times the runs that `signoff run` makes, counted with the workspace's ci-runs tool. Every bench was timed alone on
the circuit of 6449801. The budgets are the plan's.

| Bench | CPU a run at ss_0C_1v62 | Budget a run | Runs in CI | CPU minutes |
|---|---|---|---|---|
| macro | 1083 s (5.14 Newton iterations an accepted point, about 17 s of it the timing run that places the ripple) | 540 s | 15 | 270.8 |
| offset | 57.0 s (two samples in 114.0 s) | 15 s | 120 | 114.0 |
| hold | 17.4 s | | 10 (5 of them the hold fault's) | 2.9 |
| half_select | 1.75 s | | 15 | 0.4 |
| model | 337 s (most of it the short macro read) | | 6 (1 of them the timing fault's) | 33.7 |
| logic | 1.8 s | | 2 (1 of them the logic fault's) | 0.1 |
| flow | 124 s (two threads, 111 s of wall time) | | 1 | 2.1 |
| column (drawn column's configuration) | 3.7 s | | 5 | 0.3 |
| sum | | | 174 | 424.2 |

The sum is past the plan's 200 CPU minutes, so the whole CI does not fit a 2-core machine: its simulation alone
would take about 212 minutes there, against CI's limit of 120. The same circuit and benches took 238.9 CPU minutes
when timed alone on this machine on an earlier day (macro 562 s, offset 37.8 s, model 179 s, hold 12.7 s, circuit of
714471c), with the same 5.14 Newton iterations an accepted point in the macro run; the flow, which runs no ngspice,
took 126 s then and 124 s now, while the ngspice runs took 1.4 to 1.9 times as long. The offset bench's KLU solver
took its share from 87.8 CPU minutes to 75.6 in the earlier timing; the attempts that did not reach the plan, with
the reasons, are in doc/notes.md ('CPU time of the benches'). The whole `.ci/run` of 6449801 in a clean clone took
65.0 minutes on this machine (`nproc` 8, 453 CPU minutes of user time), and that of 2607421 41.8 minutes.
