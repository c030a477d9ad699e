# Tracking waits after a trim code change

Every change of the trim code kicks the DAC's gate line (idac, from ortrim_trimref into ortrim_trimdac), and the offset follows the line back over a few microseconds. A change across a major carry switches 31 or more units at once and kicks hardest. A tracking check changes the code three times: to c + 1 for its first decision, to c - 1 for its second, and back to c, or to c + 1 or c - 1 after a move. Each decision therefore holds its trial code with S_rst closed for HOLD cycles before its integrate phase starts, and cal_busy stays high for RECOVER cycles after the check's last strobe, where the code returns. Both waits end when the offset is within a tenth of an LSB of its final value at the worst carry and corner, with the margin given below.

| Wait | Cycles at 10 MHz | Counted | Worst settling in the runs below |
|---|---|---|---|
| HOLD | 60 (6.0 us) | from the trial code's change to S_rst opening, of which the last 4 are the ordinary reset phase | 4.17 us, 47 to 48 at ss_125C_1v62 |
| RECOVER | 60 (6.0 us) | from the end of the last strobe to the fall of cal_busy | 4.26 us, 47 to 49 at ss_125C_1v62 |

A decision then takes 80 cycles, and a check 220 cycles (22 us) from its first code change to the fall of cal_busy.

## Bench

benches/dac_kick.sp holds ortrim_afe as in the reset phase of a check. S_rst is closed, so the OTA sits in unity gain, S_cal is open, cmp_clk and half are low, col is held at 0.9 V through 1 kOhm with 1 pF, out carries 2 pF, and vref comes from 1.2 V through 200 Ohm with 10 pF. Kit buffers on the channel's vdd drive every logic input, and the trim bits come from PWL sources with 2 ns edges. One transient enters each major carry k (15, 31 and 47) at k - 1 and steps through k, k + 1, k - 1, k + 1, k, k + 2 and k, holding each code 12 us. These are the trial and return moves of checks at c = k and c = k + 1, and the one-code step in each direction.

The offset is read as v(out) - v(vref). Each step's final value is read 10 ns before the next change, and the bench compares every one of them with an operating point at its code. For each step it prints the last time at which the offset is more than a tenth of an LSB from its final value (settle_us), the offset 1, 2, 4 and 6 us after the change, and its average over a 1.8 us integrate window that starts 2, 3, 4, 5 or 6 us after the change, all less the final value. The LSB is taken from the final offsets at codes 14 and 49. The kick enters as a current into the folding nodes, so it refers to the input in the same way with the OTA open during an integrate phase as in unity gain here.

The bench is not part of CI. You can run it with its own configuration, which includes the sign-off's:

```
signoff sim signoff/kick/ortrim_kick.toml kick --corner ss_125C_1v62 --samples 0
```

## Results

The figures come from `signoff sim signoff/kick/ortrim_kick.toml kick --corner C --samples 0` at the four corners, two at a time, on 2026-12-26 between 11:25 and 11:33 UTC, on the circuits of commit ffed936. The OTA and the trim DAC were simulated from their extracted layouts and every other cell, the trim reference included, from its schematic. No mismatch was drawn. Each run took 2.4 to 4.1 processor minutes.

| Corner | LSB (mV) | A tenth of an LSB (mV) | Largest difference of a hold's end from its operating point (mV) |
|---|---|---|---|
| tt_027C_1v80 | 0.500 | 0.050 | 0.00002 |
| ss_n40C_1v62 | 0.515 | 0.051 | 0.00001 |
| ss_125C_1v62 | 0.469 | 0.047 | 0.00028 |
| ff_125C_1v98 | 0.483 | 0.048 | 0.00006 |

Every hold had therefore settled. The time from each code change until the offset stays within a tenth of an LSB of its final value is as follows (in us).

| Step | Move in a check | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|---|
| 15 to 16 | first trial at c = 15, return at c = 16 | 3.23 | 3.07 | 4.05 | 3.54 |
| 16 to 14 | second trial at c = 15 | 3.27 | 3.11 | 4.14 | 3.60 |
| 17 to 15 | second trial at c = 16 | 3.21 | 3.05 | 4.05 | 3.52 |
| 14 to 16 | return after a move up at c = 15 | 3.23 | 3.07 | 4.06 | 3.54 |
| 15 to 17 | return after a move up at c = 16 | 3.16 | 3.00 | 3.95 | 3.46 |
| 16 to 15 | one code down | 3.21 | 3.05 | 4.05 | 3.52 |
| 31 to 32 | first trial at c = 31, return at c = 32 | 0.88 | 0.84 | 0.68 | 1.10 |
| 32 to 30 | second trial at c = 31 | 1.57 | 1.52 | 1.84 | 1.55 |
| 33 to 31 | second trial at c = 32 | 0.28 | 0.16 | 0.15 | 0.17 |
| 30 to 32 | return after a move up at c = 31 | 0.88 | 0.84 | 0.68 | 1.10 |
| 31 to 33 | return after a move up at c = 32 | 1.97 | 1.88 | 2.24 | 2.19 |
| 32 to 31 | one code down | 0.23 | 0.16 | 0.15 | 0.18 |
| 47 to 48 | first trial at c = 47, return at c = 48 | 3.32 | 3.15 | 4.17 | 3.66 |
| 48 to 46 | second trial at c = 47 | 3.09 | 2.93 | 3.88 | 3.41 |
| 49 to 47 | second trial at c = 48 | 3.16 | 3.00 | 3.98 | 3.49 |
| 46 to 48 | return after a move up at c = 47 | 3.32 | 3.15 | 4.17 | 3.66 |
| 47 to 49 | return after a move up at c = 48 | 3.38 | 3.21 | 4.26 | 3.73 |
| 48 to 47 | one code down | 3.16 | 3.00 | 3.98 | 3.49 |

A step that crosses no carry (14 to 15, 30 to 31, 46 to 47) settles in 0.05 us at every corner, which is the OTA's own settling. The worst carry is 47 to 48, with 15 to 16 within 0.12 us of it, and the worst corner is ss_125C_1v62, where the line recovers with a time constant of about 1.5 us against 1.0 to 1.2 us at the other corners. The jump from 31 to 46 between the carries, which no check makes, took 3.96 us there.

At ss_125C_1v62 the offset less its final value, averaged over an integrate window that starts W after the change, and read 6 us after it, was (in mV):

| Step | W = 2 us | 3 us | 4 us | 5 us | 6 us | At 6 us |
|---|---|---|---|---|---|---|
| 15 to 16 | 0.107 | 0.056 | 0.029 | 0.015 | 0.007 | 0.013 |
| 16 to 14 | -0.115 | -0.059 | -0.030 | -0.015 | -0.008 | -0.013 |
| 17 to 15 | -0.108 | -0.055 | -0.028 | -0.014 | -0.007 | -0.013 |
| 47 to 48 | -0.114 | -0.059 | -0.030 | -0.016 | -0.008 | -0.014 |
| 48 to 46 | 0.097 | 0.049 | 0.025 | 0.013 | 0.007 | 0.011 |
| 49 to 47 | 0.103 | 0.053 | 0.027 | 0.014 | 0.007 | 0.012 |
| 46 to 48 | -0.114 | -0.059 | -0.030 | -0.016 | -0.008 | -0.014 |
| 47 to 49 | -0.121 | -0.063 | -0.032 | -0.016 | -0.008 | -0.015 |

Over every step and corner the largest window average is 0.26 LSB for W = 2 us, 0.13 LSB for 3 us, 0.068 LSB for 4 us, 0.035 LSB for 5 us and 0.018 LSB for 6 us, each at 47 to 49 at ss_125C_1v62.

The runs reproduce the review run behind DR-26 of the design review, which was made on commit 41b107f, with a somewhat faster tail today. After a one-code step across 15 and 16 or 47 and 48, either way, at the three corners of that run (tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98), the offset was 0.36 to 0.42 mV from its final value after 1 us, 0.14 to 0.18 mV after 2 us, 0.019 to 0.037 mV after 4 us and 0.003 to 0.007 mV after 6 us, against the review's 0.35 to 0.41, 0.16 to 0.20, 0.03 to 0.05 and 0.005 to 0.012 mV. Across 31 and 32 it was 0.052 mV or less after 1 us. At ss_125C_1v62, which the review did not run, the same steps left 0.35 to 0.38, 0.18 to 0.20, 0.046 to 0.053 and 0.012 to 0.014 mV.

## Waits and margin

HOLD must cover the trial moves (c to c + 1, and c + 1 to c - 1), whose worst is 4.17 us, and RECOVER the return moves (c - 1 to c, or to c + 1 after a move up), whose worst is 4.26 us. Both were rounded up to 5 us, and 1 us was added, so each wait is 6 us (60 cycles). At 6 us the worst step at the worst corner is 0.015 mV from its final value, 0.031 LSB, a third of the bound. The first trial code of a check has settled for 8 us when the second trial starts, so its own tail adds less than 0.001 mV to the second decision.

The extra microsecond is left because the runs hold no mismatch, cover only the four sign-off corners, and simulate the trim reference, which drives the gate line, from its schematic with estimated wire loads. Over mismatch samples the LSB falls to 0.44 mV (note: untrimmed offset when fast and hot), which puts a tenth of an LSB below the 0.047 mV of ss_125C_1v62. Near 6 us the error there halves with every microsecond, so the waits still hold with a kick about three times as large, or with a time constant about 40 % longer, than at ss_125C_1v62.
