# Records on the model

These runs are too long for CI and use the real-number model with the controller itself (model/ikat_macro_model.sv
and rtl/ikat_cal_ctrl.sv in Icarus). The calibration yield was run with the make target below on commit
fe64358 and the long pattern on commit bee7cf1, whose model and controller are the same. Neither is part of
`make test`.

## Calibration yield

Each corner draws 1,000 untrimmed offsets from a normal distribution (seed 1) and calibrates each with the
controller's own search, at that corner's trim step. The sigma is the rms of the twelve untrimmed offsets of the
offset bench in the clean-clone CI run of fe64358 (`offset.untrimmed_mv`, extracted column, which prints
magnitudes), and the step is the mean of the offset bench's `step_mv` over the samples that printed one. Offsets beyond the trim's
range end at code 0 or 15 and keep their excess.

    make logic-yield SIGMA_MV=<sigma> STEP_MV=<step> DRAWS=1000 DRAW_SEED=1

| Corner | Sigma (mV) | Step (mV) | Within 8 mV | Worst residual (mV) | Codes at a rail |
|---|---|---|---|---|---|
| tt_25C_1v80 | 10.44 | 3.42 | 99.9% | 10.68 | 17 |
| ss_0C_1v62 | 8.94 | 1.90 | 99.1% | 17.37 | 141 |
| ff_85C_1v98 | 13.32 | 5.76 | 100.0% | 2.88 | 3 |
| fs_85C_1v98 | 16.90 | 5.67 | 99.7% | 16.21 | 14 |
| sf_0C_1v62 | 7.15 | 1.38 | 99.4% | 15.01 | 183 |

The untrimmed sigma on the extracted column is about twice the 5 mV of the offset budget, and the mean step at
ss_0C_1v62 and sf_0C_1v62 leaves a range of only about 10 to 14 mV each way, so 6 to 9 draws in 1,000 miss 8 mV
there. At tt_25C_1v80 and fs_85C_1v98 the misses are draws beyond the range too (sigma 10.4 and 16.9 mV). The
mean step includes one near-zero or negative figure at ss_0C_1v62 and sf_0C_1v62, where the bench's ramp could
not resolve it. The twelve transistor samples of each corner in CI all met 8 mV (doc/datasheet.md, Results), so
these misses lie beyond what CI's samples reach. The model's residual ignores ripple, kickback and the spread of
the step between samples, so the figures are an estimate of the yield, not a bound. The model also adds half a
step to every firing while cal is high (offset_mv in model/ikat_macro_model.sv), which centres its residual within
half a step. The transistors do not: a read trips above a calibration firing at the same code by more than the
half unit (doc/datasheet.md, Sense amplifier trim), so their residual lies on one side of zero, up to about one
step.

## Long random pattern

    make logic-pattern PATTERN_COUNT=20000 PATTERN_SEED=11

20,000 random writes and reads over all 64 words, checked against a reference memory, gave 0 errors, with the
made-up timing figures of tests/cases/model_params_typical.txt, since a pattern on the model checks the logic and
not the timing.
