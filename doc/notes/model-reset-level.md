# Reset level of the model

The model first wrote the OTA as out = A (vp - vn + offset), so that the unity-gain reset left out at (vref + offset) A / (1 + A), 70 uV to 150 uV below vref plus the offset, and the closed loop carried the same error magnified by (Cs + Cf + Cin) / Cf. The offset that the block runs give is out - vref of the OTA in unity gain, which already holds the finite gain, so the error was counted twice. The logic bench's tolerance had followed the model and carried a term of vref / (1 + A) for it.

The model now reads out = vref + offset + A (vref + offset - sum) in every phase. Reset leaves out at vref plus the offset, the closed loop's settled output holds the factor (1 + 1/A) on vref plus the offset, and the logic bench's tolerance lost the term.

The 70 uV and 150 uV are vref / (1 + A) for the gain of 85 dB that the first model bench gave at tt (extracted OTA, 2026-12-25 about 19:50 UTC) and for the model's default gain of 8000, read from the model alone.
