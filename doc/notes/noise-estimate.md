# Output noise above the stretch row

The noise bench estimates 960 uV at tt and 872 to 2085 uV at the four corners from 1 Hz to 10 MHz, against the 500 uV of the specification's stretch row (sign-off run of 2026-12-25 12:14 UTC). The bench runs .noise on the amplifier held by a noiseless 1 TOhm across Cf, with the pixel follower, column load, bias network and trim DAC all noisy, so it is an estimate for a clocked circuit, not a periodic noise analysis.

Split into bands by hand on the same deck (2026-12-25), the figure at tt is 371 uV from 1 Hz to 1 kHz, 512 uV from 1 kHz to 100 kHz and 722 uV from 100 kHz to 10 MHz; at ff, 125 C it is 480, 1748 and 1030 uV. The two bands above 1 kHz each exceed 500 uV at tt (512 and 722 uV), so the correlated double sampling of the read, which removes mainly the low band, would not close the row. The contributions of each device (OTA input pair, column load and its cascode bias, the bias lines of the OTA, the trim DAC) have not been separated yet, and nothing has been changed for noise. The row stays on the pending list with its best figure.
