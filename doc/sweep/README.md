# Calibration records on the model

This file and the two CSV files beside it are written by model/sweep.tcl (`make sweep`). Each corner's model takes its parameters from the model bench of the sign-off run in `build/signoff/ortrim` (values.csv dated 2026-12-26 08:04 UTC), and 2000 untrimmed offsets are drawn with seed 1 from that run's trim_range mean and sigma at the corner. A calibration fails when the residual offset read with S_rst closed exceeds 1.0 mV or cal_done does not rise. The transfer ramps col by 0.2 V after a reset, so out falls by 0.8 V.

| Corner | Mean (mV) | Sigma (mV) | Worst residual (mV) | Failures | Gain | Output swing (V) | Nonlinearity (mV) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.148 | 1.531 | 0.253 | 0 of 2000 | 3.9997 | 0.800 | 0.001 |
| ss_n40C_1v62 | 0.026 | 1.480 | 0.263 | 0 of 2000 | 3.9979 | 0.800 | 0.001 |
| ss_125C_1v62 | -0.159 | 1.643 | 0.237 | 0 of 2000 | 4.0014 | 0.800 | 0.001 |
| ff_125C_1v98 | -0.692 | 1.596 | 0.244 | 0 of 2000 | 4.0015 | 0.800 | 0.001 |
