# Drift bench cost

Once the drift bench also read the trimmed code at -40 C, it took 16.8 processor minutes for its 30 samples at tt_027C_1v80 (`signoff sim signoff/ortrim.toml drift`, 2026-12-26 11:59 to 12:08 UTC, on a machine shared with other runs), against 9.1 in the CI run of commit 9396135. Three samples alone took 53 s each (13:47 UTC).

## Cause

Each of the bench's ten operating points started with dynamic gmin stepping, which failed on the extracted trim DAC every time, and then completed by true gmin stepping, as in the tracking bench's DC search (note: tracking bench cost). The point at -40 C was the tenth.

## Fix

The deck sets gminsteps=0 and uses KLU, so each operating point goes straight to source stepping. The same three samples took 19 s each (13:49 UTC), with the same codes, and offset_trimmed_mv, drift_cold_mv and drift_hot_mv within 4 uV of the former points, which is the solver's own tolerance on an operating point.
