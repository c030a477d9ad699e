# Tracking bench cost

The first tracking bench took 263 processor seconds at tt_027C_1v80 (`signoff sim signoff/ortrim.toml tracking`, 2026-12-26 11:35 to 11:39 UTC), about 18 processor minutes for the four corners against the 10 that the simulation budget gives the bench.

## Cause

Half of it was the DC search. Each of its 20 operating points started with dynamic gmin stepping, which failed on the extracted front end every time, and then completed by true gmin stepping, about 6 s a point. The transient of 185 us took the other half, held to a 25 ns step limit by the logic's 30 ns d_cosim delay while the checks wait microseconds at a time for the DAC's gate line.

## Fix

The DC deck sets gminsteps=0, so each operating point goes straight to source stepping, and uses KLU: 22 s for the whole DC deck against 117 s, with the same code and the planted offsets within 5 uV of the former points, a tenth of the planted zero's distance from the trial code. The transient delays the logic's outputs by 60 ns under a 50 ns step limit: 94 s against 118 s on a copy of the deck run by hand at tt_027C_1v80, with every decision and held code the same and out at each strobe within 0.1 mV (a 100 ns limit under a 110 ns delay lost the decisions and was dropped). The bench then took 1.5 to 2.2 processor minutes a corner (ss_n40C_1v62 alone and the other three side by side, by hand, 2026-12-26 11:54 to 11:59 UTC).
