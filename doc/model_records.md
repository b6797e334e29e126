# Records on the model

These runs are too long for CI and use the real-number model with the controller itself (model/ikat_macro_model.sv
and rtl/ikat_cal_ctrl.sv in Icarus). They were run by hand on commit bee7cf1 and are not part of `make test`.

## Calibration yield

Each corner draws 1,000 untrimmed offsets from a normal distribution (seed 1) and calibrates each with the
controller's own search, at that corner's trim step. The sigma is the rms of the twelve untrimmed offsets of the
offset bench in the CI run of bee7cf1 (`offset.untrimmed_mv`, extracted column, which prints magnitudes), and the
step is the mean of the offset bench's `step_mv` over the samples that printed one. Offsets beyond the trim's
range end at code 0 or 15 and keep their excess.

    make logic-yield SIGMA_MV=<sigma> STEP_MV=<step> DRAWS=1000 DRAW_SEED=1

| Corner | Sigma (mV) | Step (mV) | Within 8 mV | Worst residual (mV) | Codes at a rail |
|---|---|---|---|---|---|
| tt_25C_1v80 | 9.69 | 3.50 | 100.0% | 7.31 | 8 |
| ss_0C_1v62 | 9.64 | 2.24 | 99.4% | 17.20 | 105 |
| ff_85C_1v98 | 12.28 | 5.63 | 100.0% | 2.81 | 1 |
| fs_85C_1v98 | 15.21 | 5.92 | 99.9% | 8.06 | 6 |
| sf_0C_1v62 | 8.13 | 1.87 | 99.4% | 14.66 | 110 |

The untrimmed sigma on the extracted column is about twice the 5 mV of the offset budget, and the step at
ss_0C_1v62 and sf_0C_1v62 leaves a range of about 14 to 17 mV each way. Six draws in 1,000 miss 8 mV at those two
corners, and one at fs_85C_1v98 misses it by 0.06 mV. The twelve transistor samples of each corner in CI all met
8 mV (doc/datasheet.md, Results), so these misses lie beyond what CI's samples reach. The model's residual ignores
ripple, kickback and the spread of the step between samples, so the figures are an estimate of the yield, not a
bound.

## Long random pattern

    make logic-pattern PATTERN_COUNT=20000 PATTERN_SEED=11

20,000 random writes and reads over all 64 words, checked against a reference memory, gave 0 errors, with the
made-up timing figures of tests/cases/model_params_typical.txt, since a pattern on the model checks the logic and
not the timing.
