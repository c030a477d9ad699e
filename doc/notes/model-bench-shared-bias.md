# Model bench with one bias for seven OTAs

After the PMOS sources were lengthened (note: untrimmed offset when fast and hot), the model bench stopped at ss, -40 C with a domain error, and at ss, 125 C it read GAIN as -1.25e6; model_agreement and model_cap_ratio had no value at those corners (CI run of commit 5ee69c5, 2026-12-26 06:40 to 06:58 UTC).

## Cause

The model bench ran seven OTAs (five unity-gain copies at the codes, the one with its output held, and the gain-of-4 loop) from one ortrim_iref and one ortrim_cbias. The sources' gate area grew 2.25 times, so the PCRS line of that one network carried seven times that of the channel, about 60 pF of gate. At ss, -40 C the OTA with its output held still had trimp at 0.04 V 2.9 us after the ramp ended, and its output current was still swinging (-3.6 uA) when the bench read the transconductance at 4.95 us (deck of that run rerun by hand with probes, 2026-12-26 07:00 UTC). GM came out at 6.7 uS and GAIN negative. At ss, 125 C the two zero-current inputs were read before they had settled and differed by less than their error.

## Fix

Each OTA of the bench has a bias network of its own, as in the channel. The bench then read, at the four corners with the OTA, the trim DAC and the channel's own step run from their extracted layouts (`signoff sim signoff/ortrim.toml model --samples 0`, 2026-12-26 07:05 UTC): GAIN 80.0 to 93.9 dB, GM 170 to 216 uS, and model_agreement 0.032 to 0.336 mV against 2 mV.
