# Calibration and tracking records on the model

This file and the four CSV files beside it are written by model/sweep.tcl (`make sweep`) from the sign-off run in `build/signoff/records`. Each corner's model takes its parameters, DECISION_NOISE included, from that run's model bench (logs dated up to 2026-12-26 12:02 UTC), and 2000 untrimmed offsets are drawn with seed 1 from the run's trim_range mean and sigma at the corner (values.csv dated 2026-12-26 11:51 UTC). Every figure here comes from the model, not from a transistor run.

## Calibration and transfer

calibration.csv and transfer.csv are run in Icarus Verilog. A calibration fails when the residual offset read with S_rst closed exceeds 1.0 mV or cal_done does not rise. The transfer ramps col by 0.2 V after a reset, so out falls by 0.8 V.

| Corner | Mean (mV) | Sigma (mV) | Worst residual (mV) | Failures | Gain | Output swing (V) | Nonlinearity (mV) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.148 | 1.531 | 0.253 | 0 of 2000 | 3.9997 | 0.800 | 0.001 |
| ss_n40C_1v62 | 0.026 | 1.480 | 0.263 | 0 of 2000 | 3.9979 | 0.800 | 0.001 |
| ss_125C_1v62 | -0.159 | 1.643 | 0.237 | 0 of 2000 | 4.0014 | 0.800 | 0.001 |
| ff_125C_1v98 | -0.692 | 1.596 | 0.244 | 0 of 2000 | 4.0015 | 0.800 | 0.001 |

## Tracking

warmup.csv and stable.csv are run in Verilator, 2000 columns at each corner in batches of 250 side by side in one testbench (model/ortrim_tracking_tb.sv), with the same untrimmed offsets as the calibrations. Each column is calibrated by a search, and each frame then holds one check (a rising edge of track, which took 220 cycles) and one read of out - vref with S_rst closed. Every integrate phase adds one normal draw of the corner's DECISION_NOISE, an estimate from .noise, to the offset. The offset's drift from 27 C is drawn for each column from a normal distribution with the mean, sigma and correlation of the 30 samples of the drift bench at tt_027C_1v80 in the same run (logs dated up to 2026-12-26 12:07 UTC), with seed 3. The same drifts are used at every corner, on top of the corner's own parameters.

| Drift from 27 C | Mean (mV) | Sigma (mV) |
|---|---|---|
| to -40 C | 0.095 | 0.118 |
| to 125 C | -0.238 | 0.199 |

The correlation of the two changes is -0.829.

### Warm-up

Each column is calibrated at -40.0 C and warmed by 1 C for each frame up to 125.0 C (166 frames). A column fails when its offset exceeds 1.0 mV in any frame, and the aim is 0.6 mV.

| Corner | LSB (mV) | Decision noise (uV) | Worst offset (mV) | Column | At (C) | Within 0.6 mV | Failures | Code moves |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.502 | 42.8 | 0.602 | 771 | 96 | 1999 of 2000 | 0 | 652 |
| ss_n40C_1v62 | 0.518 | 39.2 | 0.625 | 1311 | 32 | 1994 of 2000 | 0 | 608 |
| ss_125C_1v62 | 0.472 | 48.3 | 0.569 | 351 | 119 | 2000 of 2000 | 0 | 727 |
| ff_125C_1v98 | 0.485 | 47.8 | 0.592 | 62 | 88 | 2000 of 2000 | 0 | 684 |

### Hold at the corner's temperature

Each column is calibrated at the corner's temperature and then checked in 10000 frames at that temperature. Any change of the held code is a failure.

| Corner | Frames | Code changes | Columns that changed | Worst offset (mV) |
|---|---|---|---|---|
| tt_027C_1v80 | 10000 | 0 | 0 of 2000 | 0.349 |
| ss_n40C_1v62 | 10000 | 0 | 0 of 2000 | 0.331 |
| ss_125C_1v62 | 10000 | 1 | 1 of 2000 | 0.416 |
| ff_125C_1v98 | 10000 | 0 | 0 of 2000 | 0.363 |

## Run time

The sweep started 2026-12-26 14:29 UTC and took 1972 s of wall time and 129.0 processor minutes, with at most four processes at a time (one for each corner) on a machine of 8 cores shared with other work.
