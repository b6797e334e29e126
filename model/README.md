# Real-number model of the macro

ikat_macro_model has the macro's pins and contains the real controller, rtl/ikat_cal_ctrl.sv. The sense amplifiers,
the array and the timing are replaced by a few figures taken from block simulations at one corner. Every calibration
firing decides each amplifier on its offset alone, and every read resolves after a time computed from the bitline
differential and the residual offset that calibration left. The pin `do` is a keyword in SystemVerilog, so the
port is the escaped identifier `\do`.

## Calibration

The offset of amplifier b at trim code c is

    off = untrimmed_mv_b + step_mv_b * (8 - c)

plus step_mv_b / 2 while cal is high. A firing reads 1 when off plus a seeded normal draw of noise_mv is positive,
and the output latch takes the decision at t_sae_ns after the rising edge. The residual of an amplifier is off at
its final code with cal low.

## Access

Inputs are latched at the rising edge of clk, and an edge is an access only while cal_done is high. A write stores
di at once. A read computes, for each bit,

    dV = slope_mv_per_ns * (t_sae_ns - t_wl_ns) + s * residual_mv
    t_latch = tau_ns * ln(swing_mv / dV)

with s = +1 for a stored 1 and -1 for a stored 0, and drives that bit of do at t_sae_ns + t_latch + t_out_ns after
the edge. t_latch is 0 when dV is at least swing_mv. A bit with dV below 0 reads the wrong value, resolving on the
magnitude of dV, and a bit with dV of exactly 0 goes unknown. The access of a read is its slowest bit, and do holds
until the next read.

An input that changes less than 2 ns before an accepted edge or less than 0.3 ns after it is counted in
timing_violations and spoils the access: a read drives do unknown, and a write leaves every word that it may have
reached unknown. The memory powers up as a checkerboard of whole words, 4'b1111 where row + a[1:0] is odd.

## Parameter file

The model reads the file named by `+params=FILE`, one `name value` pair a line, with `#` starting a comment. Every
name is required, and a missing, repeated, unknown or unparsable line stops the simulation with an error.

| Name | Unit | Meaning |
|---|---|---|
| period_ns | ns | clock period |
| t_sae_ns | ns | clk rising (50%) at the pin to sae (50%) |
| t_wl_ns | ns | clk rising (50%) to the accessed wordline (50%) |
| slope_mv_per_ns | mV/ns | growth of the bitline differential at the amplifier's input after the wordline |
| tau_ns | ns | latch regeneration time constant |
| swing_mv | mV | latch differential at which its output counts as resolved |
| t_out_ns | ns | latch resolved to do within 10% of its rail |
| untrimmed_mv_0 to _3 | mV | offset at code 8 with cal low, positive when the latch reads 1 with no input |
| step_mv_0 to _3 | mV | trim step, positive |
| noise_mv | mV | rms of the random offset added to every firing |

`+seed=N` sets the noise seed (1 by default).

The model bench (`python3 -m ikat.model_bench`) takes these figures from block runs at one corner. tau_ns is the
time the drawn latch's output differential takes to grow from 10% to 50% of the supply, and swing_mv is then set
so that the equation gives the measured resolve time at the read's own sae time. The drawn latch resolves in
nearly the same time for any dV between 80 and 260 mV, because most of that time is the common-mode rise of its
outputs, for which the equation has no term, so swing_mv comes out at 2.3 to 4.0 V, an effective value rather
than a voltage in the circuit. The bench prints latch_fit_error_ns, the largest miss of the equation at sae
times of 0.6 and 1.6 times the read's own.

## Access testbench

ikat_model_access_tb runs the model from `+params=FILE` and `+accesses=FILE`, whose lines are `W <address> <data>`
or `R <address>` in decimal. It resets for two cycles, waits for cal_done and applies one access at each following
rising edge, with the inputs valid from 2 ns before the edge to 0.3 ns after it and complemented outside that window.
Every read is checked against what was written or against the power-up state.

    iverilog -g2012 -o build/logic/access.vvp model/ikat_model_access_tb.sv model/ikat_macro_model.sv rtl/ikat_cal_ctrl.sv
    vvp build/logic/access.vvp +params=tests/cases/model_params_typical.txt +accesses=tests/cases/model_accesses_short.txt

It prints one line for each read (`read <n> address <a> data <d> access_ns <t>`, counted from 1), then
`code_<b>`, `residual_mv_<b>`, `read_errors` and the worst read's `access_ns`. A missing or garbled file, a file
without a read, an input timing violation or a reset that never reaches cal_done ends the run with a non-zero exit.

## Benches of the controller

| Bench | Contents | Result |
|---|---|---|
| tests/logic/ikat_cal_ctrl_tb.sv | power-up, resets in the middle of a search, known offsets inside and beyond the trim's range, noisy trials decided by the majority, the input window, and a random pattern over every word | failures |
| tests/logic/ikat_reset_tb.sv | the controller's outputs, cal_done and do checked for unknown values from the first reset on | unknown_outputs |
| tests/logic/ikat_cal_yield_tb.sv | calibration over offset draws of a given sigma and step | yield_pct against 8 mV, worst_residual_mv |

The first two form the logic bench (`python3 -m ikat.logic_bench`, run by hand as `make logic`). The bench's
scoreboard rebuilds every trial from the decisions that the controller samples at the falling edge, so each trial
whose kept bit differs from the majority of its five firings counts once. `make logic-fault` runs it on a copy
patched with tests/faults/cal_ctrl_majority_threshold.patch, which must report failures. The long records run
outside CI:

    make logic-yield SIGMA_MV=5 STEP_MV=3 DRAWS=1000 DRAW_SEED=1
    make logic-pattern PATTERN_COUNT=20000 PATTERN_SEED=11

LOGIC_PARAMS selects the parameter file of a corner (tests/cases/model_params_typical.txt by default).
