# Trim codes stepped in one block run

The model bench first stepped one unity-gain OTA with its DAC through codes 32, 31, 0, 63 and 32 with the half-LSB cell, 1 us apiece, and read the LSB 1.6 % high (0.430 mV against the trim bench's 0.423 mV at tt_027C_1v80) and the half step 14 % high. Each code change kicks the DAC's gate line (idac): going from code 31 to code 0 pulled it 16 mV down, and it then recovered with a time constant of about 1.2 us through the trim reference, so the offset at code 0 was still 1 mV short of its DC value after 1 us.

The bench now holds each code in its own copy from the supply ramp on, and reads the offsets after 10 us. At tt it gives an LSB of 0.4237 mV, an untrimmed offset of -0.7136 mV and a half step of -0.2096 mV, against 0.4234, -0.7136 and -0.2095 mV from the trim bench's operating points.

The kick is also present in the channel, where each decision of the search changes the code 2.2 us before the next strobe. It is inside the transistor figures (offset_after_cal, worst 0.345 mV), but not in the model, whose DAC settles at once.

The runs behind this note simulated the OTA and the trim DAC from their extracted layouts and the other cells from their schematics, by `signoff sim signoff/ortrim.toml model` and by hand on copies of its decks, on 2026-12-25 between 19:30 and 20:45 UTC.
