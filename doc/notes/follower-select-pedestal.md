# Select pedestal of a large follower

The first try at the follower's flicker noise gave it 8/1 um, sixteen times the gate area of the 1/0.5 um device. In the channel testbench at tt_027C_1v80 the col swing then grew to 272 mV, out fell to 0.122 V at the read and gain read 3.959, outside channel_gain (run build/signoff/pixel-a1-tt_027C_1v80, samples 0). With no photocurrent the swing was still 207 mV (build/signoff/pixel-a1-dark).

While the row is deselected, the follower's source floats up to about pd minus a threshold. When sel rises it drops by about 0.65 V, and the charge drawn into the follower's channel pulls the photodiode down with it (pd went from 1.826 V to 1.521 V at tt, in a run by hand of the same deck). This pedestal adds to the signal on col and uses up the 0.20 V of col swing. It grows with the channel area and falls as W/L rises, because a wide short follower runs closer to weak inversion.

A pixel deck (10 fF photodiode, reset device of 0.42/0.35 um, sel raised 1 us after the reset opens, column load biased from a fixed gate) gave these pedestals at col for a dark pixel, with the follower's noise share from the noise bench at tt:

| Follower W/L (um) | Pedestal at tt, ff_125C_1v98, ss_n40C_1v62 (mV) | Follower noise at tt (uV) |
|---|---|---|
| 1/0.5 | 46, 52, 37 | 713 |
| 4/0.5 | 91, 110, 64 | 404 |
| 8/1 | 217, 262, 156 | 311 |
| 6/0.3 | 64, 76, 40 | 332 |

The follower is now 6/0.3 um. It keeps most of the noise gain of the 8/1 device, and because its gate also loads the photodiode, the col swing for the testbench's photocurrent is smaller than with the old follower at every corner.
