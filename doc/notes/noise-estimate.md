# Output noise estimate

The noise testbench runs .noise from 1 Hz to 10 MHz on the pixel follower, the column load with its bias, and the amplifier held by a noiseless 1 TOhm across Cf. ngspice has no periodic noise analysis, so every figure here is an estimate from .noise of a circuit that is clocked in use. The testbench keeps the integrated noise of each device (the noise2 plot, sparse solver), sums it into the groups below and prints each group in uV at out. The pixel reset device stays in the circuit, but its share is pixel reset noise, so out_uv leaves it out.

| Figure | Devices |
|---|---|
| follower_uv | pixel source follower |
| select_uv | pixel row select device |
| colload_uv | column sink and its cascode |
| bias_uv | four-level bias network (ortrim_cbias) |
| reference_uv | constant-gm reference (ortrim_iref) |
| ota_uv | ortrim_ota |
| trim_uv | trim reference and trim DAC |
| rest_uv | comparator, buffers and the vref resistor, as the remainder of the total |
| reset_uv | pixel reset device, not in out_uv |
| out_uv | the total without reset_uv, judged by the stretch row noise (500 uV) |

The testbench finds each group's devices by instance name in a printout of the noise2 plot (noise2.txt in the run folder), so it also works on cells that signoff takes from their extracted layout. The pixel's three devices are found by their schematic names, so a drawn pixel would need its reset device named in the testbench.

## Figures

From `signoff sim signoff/ortrim.toml noise --corner tt_027C_1v80,ss_n40C_1v62,ss_125C_1v62,ff_125C_1v98 --out build/signoff/pixel-final-noise` (2026-12-25, 15:50 UTC), with ortrim_ota and ortrim_trimdac taken from their extracted layouts. All figures are in uV at out.

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| follower_uv | 329 | 275 | 195 | 311 |
| select_uv | 87 | 119 | 216 | 120 |
| colload_uv | 128 | 107 | 135 | 151 |
| bias_uv | 202 | 182 | 202 | 222 |
| reference_uv | 240 | 229 | 228 | 248 |
| ota_uv | 407 | 337 | 475 | 506 |
| trim_uv | 59 | 55 | 58 | 61 |
| rest_uv | 18 | 17 | 28 | 23 |
| reset_uv | 0.5 | 0.4 | 3.4 | 35 |
| out_uv | 633 | 551 | 652 | 711 |

## Attempts

Each attempt below still misses 500 uV. Attempts 1 to 5 were run by hand on the decks that signoff wrote for the noise testbench at each corner before the change (build/signoff/pixel-base-noise-tt and build/signoff/pixel-base-noise-CORNER), with the pixel or the column load replaced and each device's integrated noise printed. In those decks ortrim_ota was still its schematic. The last line is the design as it stands, from the signoff run above.

| Attempt | Change | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 (uV) |
|---|---|---|---|---|---|
| 1 | none, split only | 960 | 900 | 1044 | 1089 (2117 with the reset device) |
| 2 | follower 8/1 um, reset device 0.42/0.35 um | 750 | 664 | 810 | 918 |
| 3 | follower 6/0.3 um instead | 652 | 614 | 762 | 821 |
| 4 | column sink 20/4 um instead of 10/2 um | 641 | 606 | 756 | 813 |
| 5 | ncrs filtered in the column load, 300 kOhm and 4.7 pF | 599 | 573 | 727 | 776 |
| 6 | design as it stands (3 and 4), from signoff sim | 633 | 551 | 652 | 711 |

In attempt 1 at tt the follower gave 713 uV, nearly all flicker noise of its 1 by 0.5 um gate. The OTA gave 409 uV, mostly flicker of the input pair (192 and 181 uV), the NMOS sinks (150 uV each) and the booster pairs (118 and 116 uV). The reference gave 336 uV and the bias network 273 uV, which reach out through the column sink's gate. The sink itself gave 231 uV. At ff_125C_1v98 the reset device of 0.42/0.15 um conducted and put the photodiode's kT/C on col (1816 uV).

Attempt 2 was dropped because the follower's select pedestal took the col swing (note: select pedestal of a large follower). Attempt 5 was dropped because the filtered gate made col drift in the read window (note: bias filter in the column load). Attempts 3 and 4 are the design.

## What is left

The OTA, the reference, the bias network, the trim cells and the rest belong to other cells. Without the pixel and the column load they still come to 517 uV at tt, 568 uV at ss_125C_1v62 and 609 uV at ff_125C_1v98, so the row cannot be met by the pixel and the column load alone. At ff_125C_1v98 the OTA by itself gives 506 uV. Only at ss_n40C_1v62 (450 uV from those cells) would a quieter pixel and column load be enough.

The largest share left in the pixel is the follower's flicker noise. A larger gate lowers it further but raises the select pedestal on col (note: select pedestal of a large follower). At ss_125C_1v62 the select device gives 216 uV, and a wider select device was tried by hand and raised the follower's share by more than it saved.
