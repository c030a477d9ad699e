# Untrimmed offset when fast and hot

With another mismatch seed (seed 11, 100 samples) the trim bench read offset_to_range at -0.778 at ff, 125 C, against the specification's 0.75 and the design's own aim of 0.6. Without mismatch the untrimmed offset there was already -1.78 mV (-0.49 mV at ss, -40 C), and its sigma was 2.64 mV against the 2.5 mV of the offset budget. The 30-sample sign-off draw passed (-0.712) only by chance.

## Cause

Operating points of the trim testbench at code 31 and a run that raised the threshold of each OTA device by 1 mV in turn (delvto, schematic, 2026-12-26 02:29 to 02:51 UTC) gave both parts.

The systematic part comes from the two gain boosters. At ff, 125 C the PMOS booster held trimn 7.2 mV above trimp and the NMOS booster held sinkn 19.7 mV above sinkp. Each booster is a five-transistor amplifier whose output sits far from its diode side (pgate at 1.51 V against bpa at 1.71 V, ngate at 0.83 V against bna at 1.73 V), and with L=1 loads its gain there is only about 20. The PMOS sources run in weak inversion at 0.2 V of Vsd with a gm/gds of 14, so the 7.2 mV moved 0.24 uA between the folding nodes, and the sinks added 0.13 uA. Referred to the input that is -1.2 mV and -0.6 mV.

The random part was summed from the same sensitivities and the kit's mismatch coefficients (3.36 mV um for nfet_01v8 and 10.9 mV um for pfet_01v8_lvt). At ff, 125 C each PMOS source gave 1.3 mV, because its gm is 1.9 times the input pair's, each PMOS booster load 0.9 mV (a 2 um2 lvt device has 7.7 mV of sigma), each input device 0.76 mV, each sink 0.49 mV and each booster input 0.39 mV. The sum, 2.66 mV, matches the 2.64 mV of the review's 100 samples.

## Fix

- PMOS sources W=360, L=1.5 in place of W=240, L=1. The ratio W/L stays, so the headroom at 1.26 V does not change, and the area grows 2.25 times.
- The PCRS diode and its copy in ortrim_cbias go to the same length (W=72, L=1.5). A first try with L=2 sources on the L=1 diode cut the source current at ss, -40 C from 14.2 uA to 11.7 uA, because the threshold depends on length, and the settling time rose to 0.74 us.
- PMOS booster loads W=1, L=2 in place of W=2, L=1. The gate area stays, and the booster's gain rises about four times.
- PMOS booster pair L=8 in place of L=2. The longer loads had lowered the booster's phase margin by 4 degrees, and a lower gm puts the booster's crossover at 1.6 to 2.1 MHz, below the gain-of-4 loop's 2.1 to 2.7 MHz, where it gives back most of it.
- The trim reference's string has 48 segments in place of 57, which widens the LSB and the half range by 19 % at every corner (below).

The level-shift bias devices of the NMOS booster stay at W=4.8, L=1. Copied to the new PCRS length they had cost the NMOS booster 2 degrees.

## Attempts

Each OTA variant was drawn and extracted, and the short benches ran at the four corners without mismatch (`signoff sim signoff/ortrim.toml loop settle booster gain trim --samples 0`, 2026-12-26 03:03 to 03:49 UTC). The ratio is the estimate of mean plus or minus three sigma over the half range at ff, 125 C from the threshold sensitivities. Margins are the least over the four corners.

| Variant | Untrimmed at ff, 125 C (mV) | Ratio (estimate) | Reset loop (deg) | PMOS booster (deg) | NMOS booster (deg) | Settling (us) |
|---|---|---|---|---|---|---|
| as signed off (sources W=240 L=1) | -1.78 | -0.75 | 71.5 | 82.5 | 69.0 | 0.557 |
| sources W=480 L=2, booster loads L=2 | -0.89 | -0.48 | 69.1 | 78.4 | 66.5 | 0.575 |
| cascodes L=0.5 added to the line above | -0.97 | | 72.2 | 66.1 | 66.7 | 0.594 |
| sources W=360 L=1.5, booster loads L=2 | -0.82 | -0.52 | 70.6 | 78.9 | 67.2 | 0.571 |
| as above, booster pair L=4 | -0.82 | | 70.9 | 79.9 | 67.2 | 0.558 |
| as above, booster pair L=8 | -0.87 | | 71.1 | 81.6 | 67.2 | 0.532 |
| as above, level-shift bias at L=1 (kept) | -0.87 | -0.55 | 71.2 | 81.1 | 69.5 | 0.532 |
| as above, booster pair L=12 | -0.90 | | 71.1 | 80.9 | 69.5 | 0.519 |
| kept design, booster loads W=1.2 L=1.7 | -1.20 | | 71.2 | 81.8 | 69.5 | 0.530 |
| kept design, booster loads W=2 L=4 | -0.77 | | 71.7 | 76.2 | 69.5 | 0.531 |

Longer booster pairs slow the booster at ss, -40 C (L=16 settled in 0.65 us there). Shorter output cascodes raise the reset loop's margin but take the PMOS booster's. The last line is from the same benches on 2026-12-26 06:16 UTC.

## The sigma that stayed

The kept OTA lowered the mean, but 100 samples of seed 11 at the four corners (2026-12-26 05:19 to 06:12 UTC, trim reference at 57 segments) still read a sigma of 2.42 to 2.68 mV and offset_to_range down to -0.686 at ff, 125 C and -0.685 at ss, 125 C. A 1 mV gate shift on each OTA device in turn (schematic trim bench at ff, 125 C, 2026-12-26 06:12 UTC), weighted by each device's threshold sigma, now gives:

| Devices | Sensitivity (mV per mV) | Threshold sigma (mV) | Share of the variance |
|---|---|---|---|
| PMOS sources | 2.1 | 0.47 | 37 % |
| PMOS booster loads | 0.11 | 7.7 | 26 % |
| input pair | 1.0 | 0.75 | 21 % |
| NMOS sinks | 1.34 | 0.38 | 10 % |
| the rest | | | 6 % |

Their sum is 2.29 mV; the gate shift leaves out the current factor's mismatch and the DAC's. Sampled sigmas of the same OTA scatter around that figure from draw to draw: 2.42 to 2.68 mV for seed 11 with the string at 57 segments, 2.01 to 2.27 mV for the same seed with 52 segments, since the draw changes whenever the netlist does, and 1.52 to 2.67 mV in the sign-off's own 30-sample draws. Quadrupling the booster loads' area (W=2, L=4) would take their share to about 7 %, but it cost the PMOS booster 5 degrees of margin (table above). Larger sources cost the reset loop (the W=480, L=2 line), and a larger input pair adds input capacitance, which slows settling.

The range was therefore widened instead. Iu is vref over the string, so fewer segments raise the LSB and the half range in the same ratio. With 52 segments (9.6 % wider) the LSB was 0.435 to 0.478 mV without mismatch (0.397 to 0.436 mV before), the trim reference's own loop gained margin (76.1 degrees at least, from 75.1; loop and trim benches, 2026-12-26 06:21 UTC), and 100 samples of seeds 11 and 23 read -0.544 and -0.520 at worst. But the 30-sample draw of the sign-off itself, in the CI run of commit 5ee69c5, read +0.610 at ss, 125 C, where its sigma came out at 2.67 mV. A 30-sample sigma moves that much from draw to draw, and the kit draws anew whenever the netlist changes, so the range must hold with room for the draw. The string now has 48 segments (19 % wider than 57). The LSB over the mismatch samples below is 0.44 to 0.59 mV, above the 0.44 mV of the offset budget, and the quantization step of offset_after_cal grows with it; the channel's mismatch runs in the design review hold that row.

## Results

The trim bench with 100 mismatch samples of each of two seeds at the four corners, on the kept design with the OTA and the DAC extracted and the string at 48 segments (`signoff sim signoff/ortrim.toml trim --samples 100 --seed 11`, and `--seed 23`, 2026-12-26 07:08 to 07:24 UTC). Mean and sigma are those of the 100 samples; offset_to_range is mean minus and plus three sigma of the untrimmed offset over each sample's half range.

| Seed | Corner | Untrimmed mean (mV) | Untrimmed sigma (mV) | Half range (mV) | offset_to_range, mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| 11 | tt_027C_1v80 | -0.43 | 2.06 | 14.74 to 17.24 | -0.415 | 0.360 |
| 11 | ss_n40C_1v62 | -0.28 | 1.97 | 15.05 to 18.22 | -0.375 | 0.341 |
| 11 | ss_125C_1v62 | -0.47 | 2.20 | 13.96 to 15.99 | -0.472 | 0.409 |
| 11 | ff_125C_1v98 | -0.95 | 2.18 | 14.38 to 16.33 | -0.488 | 0.363 |
| 23 | tt_027C_1v80 | -0.21 | 1.81 | 14.64 to 17.37 | -0.352 | 0.326 |
| 23 | ss_n40C_1v62 | -0.09 | 1.73 | 14.80 to 18.45 | -0.320 | 0.309 |
| 23 | ss_125C_1v62 | -0.24 | 1.97 | 13.83 to 15.97 | -0.410 | 0.379 |
| 23 | ff_125C_1v98 | -0.70 | 1.93 | 14.36 to 16.36 | -0.421 | 0.330 |

Every corner of both seeds is within 0.6, with no miss; the least margin is at ff, 125 C with seed 11 (-0.488). The untrimmed sigma is 1.73 to 2.20 mV, within the 2.5 mV of the offset budget, and the mean at ff, 125 C is -0.70 to -0.95 mV. The LSB over these samples is 0.44 to 0.59 mV. The sign-off's own 30 samples, the channel's offset_after_cal and the margins are in the design review (DR-25), from a CI run.

## Cost

From the CI runs of commits 4475618 (before) and 9396135 (after): the reset loop's least phase margin fell from 71.5 to 71.1 degrees and the PMOS booster's from 82.5 to 81.0 degrees, both at least 16 degrees above their 55 degree rows but below their figures before the change, which stands in signoff/pending (margins_kept). The gain-of-4 loop's margin (88.5 to 89.0 degrees), settling (0.557 to 0.531 us), DC gain (77.4 to 80.0 dB), the NMOS booster's margin (69.0 to 69.5 degrees), the trim reference's loop (75.1 to 76.9 degrees), the noise estimate (711 to 701 uV at worst) and the drift (1.14 to 0.77 mV at worst) improved. offset_after_cal read 0.323 mV at worst against 0.345 mV, though its quantization step grew by 19 % with the LSB. The output stack's least margin fell from 69.1 to 65.4 mV at the four corners and from 63.2 to 56.9 mV at the crossings of the specification's ranges (design review, runs by hand). The OTA cell grows from 40.9 by 160.8 um to 44.2 by 164.8 um.
