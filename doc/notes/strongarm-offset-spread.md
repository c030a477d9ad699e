# Offset spread of the drawn StrongARM latch

Once its wiring was balanced, the drawn latch tripped within 1 mV of zero without mismatch, but 30 samples at tt_027C_1v80 gave a sigma of 5.3 mV, and mean plus three sigma reached 20.7 mV against the 15 mV of its row (`signoff sim signoff/ortrim_strongarm.toml offset --corner tt_027C_1v80 --samples 30`, 2026-12-26 about 17:55 UTC). The bench then had 10 pF behind 200 Ohm on inn, as in the channel testbench, which moves the mean by several mV but not the sigma (2.54 against 2.53 mV over 90 seeds on the final layout). The schematic gave 2.7 mV on the same seeds.

## Cause

Hand runs of the same deck over 90 seeds (17:56 to 18:00 UTC) gave a sigma of 3.3 mV for the schematic, 4.0 mV for the schematic with its input devices split into four 2 um fingers, 4.1 mV for the drawn latch with its wiring capacitance taken out, and 5.1 mV for the drawn latch.

The kit's threshold mismatch grows faster than one over the root of the area for narrow devices (a factor 0.035 * 7 / W + 0.965), and every finger of an extracted layout is a device of its own. The common centroid split M3 and M4 into fingers of 1 um, which raised each device's threshold sigma from 6.2 mV to 7.5 mV, and M5 and M6 into fingers of 0.5 um, at 41.5 mV for an lvt PMOS. The wiring on outn and outp then raised M3 and M4's share of the offset: a threshold step on each moved the trip point by 0.33 times the step on the drawn latch, against 0.19 on the schematic split into the same fingers. Each input device gave 2.2 mV, M3 and M4 2.5 mV each, and M5 and M6 about 1 mV each.

## Fix

- Input pair W=16, L=0.5 in eight fingers (8 um2, 2.2 mV of pair sigma) in place of W=8 in four. It doubles the pair's gate charge and so the kickback on out.
- M3 and M4 W=4 in two fingers of 2 um, and M5 and M6 W=2 in two fingers of 1 um, so that each finger is as wide as the single device was.

With these sizes the drawn latch gave a sigma of 2.5 mV over 90 seeds, of which each input device gave 1.5 mV, M3 and M4 1.0 mV each, and M5 and M6 0.2 to 0.4 mV. With the input pair left at W=8 and only M3 to M6 widened, `signoff run signoff/ortrim_strongarm.toml` (18:04 UTC) missed the row at ss_125C_1v62 with -16.0 mV.
