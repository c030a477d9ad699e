# Held code moved after a search decision error

In the model's hold record at ss_125C_1v62 (a search at 125 C, then 10,000 frames there with one tracking check each, 2,000 columns), column 1929 changed its code once, from 34 to 33 at frame 1502. Every other column at the four corners held its code, and the hold record counts the change as a failure.

## Cause

The column's untrimmed offset at 125 C, drift included, is -0.762 mV, and the LSB there is 0.472 mV. With the half-LSB cell on, the search's trial code 34 reads +0.183 mV, so the search should have cleared that bit and ended on code 33, at -0.055 mV. The decision noise drawn for that integrate phase was -0.191 mV, four times the corner's DECISION_NOISE of 48.3 uV, and the search kept code 34, which holds +0.416 mV, 0.88 LSB from zero.

A check votes down when the offset at c - 1 reads above zero. At code 33 it is 0.055 mV below zero, 1.1 times the decision noise, so each down vote came out with a probability of 0.127, and four in a row come once in about 4,400 frames. The move took the offset from +0.416 to -0.055 mV, so the tracking corrected the search. Rerun alone in Icarus with the noise seeds 3 to 7 in place of 2, the same column ended its search on code 33 and held it for 10,000 frames.

The same mechanism sets the worst offsets of the warm-up. A code moves only after the offset at the next code has read past zero in four checks in a row, that is once the held offset is about one LSB from zero, and near that point the decision noise turns single votes. The worst offset was 0.625 mV at ss_n40C_1v62, where the LSB is 0.518 mV, and six columns there and one at tt_027C_1v80 passed the aim of 0.6 mV, all within 1.0 mV.

## Fix

ortrim_cal is unchanged, so the record stands as a failure. A longer vote was tried on the model: with VOTES = 6, and the same offsets, drifts and noise draws, column 1929 kept code 34 for the 10,000 frames, and no column of the hold record at ss_125C_1v62 changed its code. Six votes in a row at a probability of 0.127 come once in about 270,000 frames. The warm-up lags more, though: its worst offset rose to 0.642 mV at ss_n40C_1v62 (1,967 of 2,000 columns within 0.6 mV) and to 0.629 mV at ss_125C_1v62 (1,998). Repeating the last decisions of the search would remove the cause instead, but two more bit phases take 4.8 us, and calibration would then need 21.6 us against the 20 us of the specification.

The records were first made by `make sweep` on 2026-12-26 from 12:44 UTC, with a check of 175 cycles, and made again from 14:29 UTC with the check of 220 cycles that the logic now has. Both gave the same records, which are in doc/sweep, because the model's DAC settles at once. The runs with six votes and with other seeds used copies of model/ortrim_tracking_tb.sv with the same parameters, by hand on 2026-12-26 between 13:10 and 13:41 UTC.
