# Pixel reset device leakage

The reset device is a pfet_01v8_hvt of 0.42/0.35 um, a hard reset to vdd with its gate on rst_n. At this length its channel stays off at ff, 125 C and 1.98 V, and what is left is the leakage of its drain junction (about 8 pA), which does not depend on L. col is then static from the moment S_rst opens to the sample of col_signal, and the channel testbench prints that slope as col_slope_mv_us.

## Cause

The device was a pfet_01v8_hvt of 0.42/0.15 um. At minimum length its threshold rolls off, so it conducts once it is off: toward the photodiode while the photodiode sits below vdd, and back to vdd after its kick has lifted the photodiode above vdd. In the channel testbench at ff_125C_1v98 with `--seed 2 --samples 60`, col rose by 0.70 to 4.44 mV in the 0.45 us read window (up to 9.9 mV/us). The loop lags such a ramp, so gain read up to 4.030 and offset_mv up to 0.53 mV (run build/signoff/pixel-base-ff-s2, before the change). An earlier run with the same seed had shown 7.1 mV, 0.90 mV and 4.047.

## Choice of device

The leakage was taken from 40 devices with mismatch at ff, 125 C and 1.98 V, gate at vdd, with the photodiode held 0.15 V below vdd and 40 mV above it. The kick is the step of col when the reset opens, in a pixel deck with the old 1/0.5 um follower at tt.

| Reset device | Below vdd, mean and worst (pA) | 40 mV above vdd, mean and worst (pA) | Kick at col, tt (mV) |
|---|---|---|---|
| hvt 0.42/0.15 | 60, 150 | 121, 237 | 23 |
| two hvt 0.42/0.15 in series | 37, 54 | 41, 65 (at 30 mV) | 38 |
| hvt 0.42/0.25 | 9.8, 11.4 | 16.7, 20.6 | |
| hvt 0.42/0.35 | 8.4, 8.8 | 13.4, 14.0 | 41 |

A stack of two minimum devices leaks only two to three times less, because the stack effect is weak at so small a drain voltage, and it kicks nearly as much as the longer device. The 0.35 um device was chosen. With the wider follower the photodiode carries more gate capacitance, so its kick at col is smaller in the channel testbench than in the table (see the results below). A pfet_01v8_hvt of 0.42/0.5 um cannot be used, because at the ss corner its model bin stops ngspice with a negative Dsub.

At ss, -40 C and 1.62 V the gate at 0 V still resets the photodiode to vdd within the 0.5 us of the read.

Earlier choices still hold. A pfet_01v8 of 0.42/0.15 um leaks about 3.2 nA at ff and 125 C, and a pfet_01v8_lvt about 200 nA. A 4 um row select device keeps the follower gain at 0.69 or more at the top of the swing at ss, -40 C and 1.62 V, where a 2 um device gave 0.52.

## Results

The channel testbench gave these figures with the 0.42/0.35 um reset device and the 6/0.3 um follower. The 30-sample runs at ss_n40C_1v62 and ss_125C_1v62 took ortrim_trimdac from its layout, and the seed 2 run also ortrim_ota. At tt_027C_1v80 only the run without mismatch was made.

| Corner and run | col_slope_mv_us | gain | offset_mv | kick_mv | col_swing_mv |
|---|---|---|---|---|---|
| tt_027C_1v80, samples 0 (build/signoff/pixel-a2-tt_027C_1v80) | 0.011 | 3.9986 | 0.081 | 16.6 | 159 |
| ss_n40C_1v62, 30 samples (build/signoff/pixel-pre30-ss_n40C_1v62) | 0.010 to 0.011 | 3.9951 to 4.0007 | 0.237 at most | 5.5 to 10.0 | 123 to 142 |
| ss_125C_1v62, 30 samples (build/signoff/pixel-pre30-ss_125C_1v62) | 0.459 to 0.468 | 3.9957 to 4.0019 | 0.322 at most | 9.9 to 15.1 | 148 to 160 |
| ff_125C_1v98, 30 samples (build/signoff/pixel-pre30-ff_125C_1v98) | 0.482 to 0.529 | 3.9964 to 4.0026 | 0.260 at most | 26.1 to 31.9 | 168 to 178 |
| ff_125C_1v98, seed 2, 60 samples (build/signoff/pixel-final-s2) | 0.480 to 0.511 | 3.9951 to 4.0046 | 0.427 at most | 25.3 to 33.0 | 166 to 180 |

The photodiode of a dark pixel sits above vdd by the kick during the read and leaks back through the drain junction. At ff_125C_1v98 with no photocurrent, col_slope_mv_us is 0.36 (`--at photo=0`, samples 0).

You should hold col_slope_mv_us at 1 mV/us or less. The loop follows col with about 54 ns of lag, so 1 mV/us leaves less than 0.1 mV at the input.
