# Channel bench cost and the solver's time points

In the CI run of commit 41b107f the channel bench took 110 of 183 processor minutes: 124 runs of about 53 s. Its 21.6 us transient needs fewer than 900 time points at the 25 ns step limit, but a run took about 7,600, because the 10 MHz clock was a PULSE source, whose corners are breakpoints four times in every 100 ns, and every bridge edge added more. The extracted trim DAC held 377 devices, 132 of them in its dummy ring.

## Changes

- The clock is an XSPICE oscillator (d_osc) on the digital side, so the analog solver never sees it. d_cosim runs the search only at accepted time points, so its outputs are delayed by 30 ns, more than the step limit, which keeps them from landing in the past. The clock therefore rises at 22.1 ns and every 100 ns after, and each output changes 1 ns after the edges at 51.1 ns + k 100 ns that the stimuli are timed against, as before.
- Breakpoints at the 39 times where an output of the search changes, and 1 ns after each (below).
- The six multiplexers that could force a held code into the DAC were never used by any bench and are gone; kit buffers drive the trim bits as they drive the other outputs.
- The DAC's dummy units are a cell of their own (ortrim_trimdac_dummy) with the sink and every wire but without the two switches, so the extracted DAC has 289 devices in place of 377. The active units keep their neighbours' sinks and metal. `signoff run signoff/ortrim_trimdac.toml` ended SIGNOFF PASS on it (2026-12-26, before 05:00 UTC), with trimp and trimn at 77.9 and 77.8 fF.

Without the clock's breakpoints the solver took far longer steps (2,865 accepted time points at tt in place of 7,619, ngspice alone on the deck, 2026-12-26 before 05:00 UTC), and the figures that depend on the pixel's row-line edges moved by up to 1.7 mV. The clock had been keeping the steps short near those edges by chance, not by design.

## Where the solver needs help

The photodiode is 10 fF, about the gate capacitance of the pixel follower, and ngspice's charge tolerance (chgtol, 1e-14 C) is the whole charge of that node. Its error control therefore does not follow the photodiode through the edges of prst_n and sel, which switch in about 0.1 ns. Single runs of ff_125C_1v98 sample 8 and tt_027C_1v80 sample 1, with the OTA and the trim DAC extracted as in every channel run, each deck rerun by hand with the sign-off's start-up file (2026-12-26 05:40 to 06:05 UTC), gave the photodiode 3 ns after the reset device opens:

| Time points | chgtol 1e-14 (V) | chgtol 1e-16 (V) | Run time |
|---|---|---|---|
| breakpoints every 0.25 ns through each row-line ramp, no clock | 2.028396 | 2.029792 | 18 s |
| the same with the analog clock | 2.030416 | 2.029894 | 36 s |
| also every 10 ps from 0.8 ns to 1.8 ns into each rising ramp, 0.1 ns to 3 ns | 2.029853 | 2.029854 | 21 s |

With the 10 ps breakpoints the tolerance no longer matters there, and the bench now sets them, with breakpoints every 1 ns through the photocurrent's edges. A tighter tolerance alone (chgtol 1e-16) doubled the run time and still left the photodiode 0.06 mV from its level with the 10 ps breakpoints.

One part does not converge. After sel closes, col charges its 1 pF through the follower, and the photodiode follows through the follower's gate. The column level 1.5 us later moved by 0.05 to 0.24 mV at each step as the breakpoints through those first 300 ns were made denser (none, then 1 ns and 5 ns, 0.5 to 2 ns, 0.2 to 0.5 ns), and not toward one value; chgtol 1e-16 moved it by 0.04 mV or less at each spacing. The bench leaves that window to the solver. The column levels that the bench prints (col_opened, col_signal, col_swing_mv, out_read) carry that uncertainty; the rows take differences of levels read after it (offset_open_mv, col_slope_mv_us), ratios of changes (gain) or levels that do not pass through it (kick_mv).

## A decision lost at the latch's reset

In the CI run of commit db58048 (2026-12-26 07:25 to 07:44 UTC) one run, tt_027C_1v80 sample 19, ended the search on code 11 with 9.99 mV of offset. Its deck, rerun by hand with a dump of the digital events, showed the latch deciding correctly while cmp_clk was high, and its output latch flipping back high as cmp_clk fell, at the two decisions where out had integrated to the rail (0.1 V). The search samples cmp_q one cycle after cmp_clk falls, so it cleared bits 4 and 2 that it should have kept. With the analog clock the same deck ended on code 31 with 0.164 mV, and so did the oscillator deck with breakpoints every 0.05 ns around each edge of cmp_clk: the solver had stepped over the latch's reset. The bench now sets breakpoints at each output edge of the search (at 1 ns after it too), which the search's cycle counts fix; the same deck then ends on code 31 in 23.6 s, against 22.9 s without them and 35.4 s with the analog clock.

The residue row reads out over the last 50 ns of each reset phase of the search to 0.01 mV, and the solver's steps there had been set by the clock too. The bench sets breakpoints every 10 ns through each reset phase, and reads out 2 ns before S_rst opens, because at the crossing itself out already carries the switch's charge.

## The figures before and after the clock change

Both runs had the same circuit (the OTA of the note on untrimmed offset when hot, with the trim reference at 57 segments, the OTA and the DAC extracted), the same breakpoints through the pixel's edges and the reset phases, and the lighter dummy ring; one had the analog clock, the multiplexers and no breakpoints at the search's edges, the other the bench as committed. `signoff sim signoff/ortrim.toml channel` at the four corners with 30 samples each, 2026-12-26 05:47 to 06:17 UTC and 08:11 to 08:22 UTC, every printed figure of the 124 runs compared:

| Figures | Largest change | Runs beyond 0.02 mV (0.01 % for gain) |
|---|---|---|
| code, offset_closed_mv, out_closed | none | 0 |
| col_reset | 0.003 mV | 0 |
| cal_us | 0.0015 us earlier | (a time) |
| offset_mv, offset_open_mv | 0.018 mV | 0 |
| gain | 0.0073 % | 0 |
| reset_residue_mv, out_end, out_before | 0.007 mV | 0 |
| col_drift_mv | 0.010 mV | 0 |
| col_slope_mv_us | 0.022 mV/us | 3 |
| kick_mv | 0.032 mV | 10 |
| col_read | 0.030 mV | 8 |
| out_open | 0.070 mV | 62 |
| col_opened, col_signal | 0.164 mV | 113 |
| col_swing_mv | 0.141 mV | 116 |
| out_read (4 times the column) | 0.554 mV | 124 |

Every figure that a row reads met the 0.02 mV or 0.01 % but column_static's col_slope_mv_us, which moved by 0.022 mV/us at most (0.010 mV of col_drift_mv over 0.45 us). The column levels moved by up to 0.16 mV, inside the spread of the sel window above, and kick_mv by up to 0.032 mV. That part of the comparison is missed and stands in signoff/pending (channel_agreement). The same comparison without the breakpoints at the search's edges (05:47 to 06:04 UTC) gave the same largest changes, so they come from the clock, not from those breakpoints.

The bench took 87.6 processor minutes with the analog clock and 48.7 as committed, each run at three or five at a time on an 8-core machine that ran eight simulations at once.

## Cost in CI

The CI run of commit 9396135 on a clean clone, 8 cores, 2026-12-26 07:51 to 08:09 UTC, took 1059 s and 106.8 processor minutes in all (105.0 user, 1.8 system, from the shell's own count). The bench times that it printed (benches/bench_times.tcl, sums of each run's span):

| Bench | Runs | Processor minutes | Budget in the plan |
|---|---|---|---|
| channel | 124 | 48.4 | 55 |
| trim | 120 | 14.3 | 10 |
| drift | 30 | 9.1 | |
| model | 4 | 6.8 | |
| flow (OpenROAD on two threads, so up to twice this) | 1 | 4.6 | |
| gain, loop, iref, noise, booster, logic, integrate, settle | 37 | 8.4 | |
| faults of the channel (feedback_cap_width, ncas_from_pcas, decision_sign) | 15 | 9.4 | |
| ortrim_trimdac's own dac bench | 120 | 5.1 | |
| ortrim_ota's own gain bench and fault | 6 | 0.1 | |

The spans add up to 106.2 minutes, close to the 106.8 processor minutes of the whole run: a span also counts the time that a run waits for a core, and the build, the project's tests, extraction, DRC and LVS are not in any span. The trim bench is over the 10 minutes that the plan gives it; the whole stays within 140. The same commit pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, 2026-12-26 08:10 to 09:05 UTC) took 3269 s and 105.1 processor minutes, two runs at a time; its bench times were within 0.5 minutes of these but the channel's, 46.8 (two runs shared the caches in place of eight), and the faults', whose copies ran two at a time inside a span that also waited for a core (feedback_cap_width 11.4, ncas_from_pcas 4.5).

