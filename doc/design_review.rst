Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
DR-1 to DR-12 are cases that fail in the plan as first written, worked through with the kit's figures.
DR-13 and DR-14 come from a second reading of the plan and the specification. DR-15 to DR-17 were found
during the design work and changed the plan in the same way. Every fix is in the design, and the last
column names the test or run that covers each case, with its result. All results are from the schematic.
"Sign-off run" is `signoff run signoff/ortrim.toml` on commit 2b2a47a, 2026-12-25 12:14 to 12:23 UTC;
"runs by hand" are listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A keep-or-clear search leaves up to one LSB, and with Iu mirrored from the constant-gm reference the LSB grows with temperature, so residual and range miss at the hot and cold ends.
     - Blocks offset_after_cal and trim_range
     - Half-LSB cell on during the search, in the polarity that keeps the nearest code. ortrim_trimref sets Iu from vref over a res_high_po resistor matched to the reference's.
     - Trim bench at every corner (sign-off run): LSB 0.38 to 0.47 mV and half range 12.0 to 14.9 mV over the 30-sample runs. offset_after_cal at all four corners: worst 0.695 mV (ff_125C_1v98 sample 15) and 0.376 mV at ss_125C_1v62. The Icarus test of ortrim_cal sweeps the offset over 30 LSB of both signs in 0.05 LSB steps with a behavioural comparator; the logic bench around the model is not built yet (signoff/pending: logic_bench).
   * - DR-2
     - pfet_01v8 needs about 1.27 V of Vsg at ss, -40 C: PCAS near 0.1 V and a transmission gate at 1.2 V with both devices off.
     - Blocks ota_dc_gain and the switches
     - pfet_01v8_lvt for every PMOS in the bias network, OTA, switches and latch.
     - ota_dc_gain at ss_n40C_1v62: 75.96 dB (66 dB bound). reset_residue_mv at ss_n40C_1v62: 0.138 mV, at most 0.174 mV over 30 samples (sign-off run).
   * - DR-3
     - Under constant-gm bias Vdsat grows 1.6 to 2.4 times from -40 C to 125 C, so a stack sized cold leaves a cascode in triode at ss, 125 C, and calibration integrates up to 1.26 V.
     - Blocks ota_dc_gain
     - Output stack sized at ss, 125 C, 1.62 V with at least 50 mV of vds - vdsat up to 1.26 V; gain-boosted output cascodes (DR-17). Project row output_stack_margin at the four corners.
     - ota_dc_gain at ss_125C_1v62: 75.82 dB, gain_cal_db 70.53 dB. output_stack_margin: 53.5 to 63.4 mV at the four corners (sign-off run). Crossings by hand (runs by hand, below): 57.5 to 66.8 mV at ff_n40C_1v62, ff_n40C_1v98, ss_n40C_1v98, ss_125C_1v98 and ss_027C_1v62; 46.8 mV at ff_125C_1v62 with 72.9 dB over the read range, still open and listed in signoff/pending.
   * - DR-4
     - A photocurrent that runs through the read makes col move while the loop lags it: 3 to 6 % of gain error and 1 to 6 mV on offset_mv.
     - Blocks channel_gain_typical and channel_gain
     - The photocurrent is a 1 us pulse that ends before the amplifier reset; gain and offset are taken with col static.
     - Channel bench by hand with 0.85 nA against the bench's 1.7 nA (runs by hand, below): gain moved by 0.003 % at tt_027C_1v80 and 0.008 % at ss_n40C_1v62, offset_mv by 0.000 mV and 0.0004 mV (bounds 0.1 % and 0.05 mV). Met.
   * - DR-5
     - With S_rst open the sum node has no DC path, so loop and noise benches measure a saturated amplifier.
     - Risks phase_margin and noise
     - Bench-only 1 TOhm across Cf; the open switches are left off sum in the gain-of-4 loop (note: loop bench operating point). Project rows loop_operating_point and noise_operating_point hold out_dc within 20 mV of vref.
     - out_dc within 2.07 mV (loop) and 1.82 mV (noise) of vref at the four corners. At tt the phase margin is 90.7 degrees and a 10 mV output step in the settling bench overshoots by 0.18 %, as a margin near 90 degrees predicts (sign-off run). At the 125 C corners the same figure reads 1.2 to 1.6 %; the bench does not separate overshoot from leakage drift of the open sum node there.
   * - DR-6
     - A sigma of the absolute offset is 0.6 sigma and hides the mean, so a DAC covering 2.4 sigma passes.
     - Risks offset_after_cal, voids trim_range
     - The trim bench prints the signed offset_to_range; its row takes mean plus and minus three sigma within 0.75.
     - trim_range: -0.606 to 0.385 (sign-off run). Trim bench by hand at tt_027C_1v80 with 3 mV added at the input (runs by hand, below): mean moved from -0.797 mV to 2.203 mV (3.000 mV), sigma 1.794 mV before and after, 3 samples negative and 27 positive.
   * - DR-7
     - An MSB decision 2.4 us after enable, on an OTA whose bias has not settled, leaves millivolts.
     - Risks offset_after_cal and cal_time
     - The search waits 20 cycles (2 us) after cal_en; the reference starts within 2 us of the ramp; the DAC gate line has its own charger (DR-16).
     - Channel bench with cal_en at the end of a 1 us ramp, four corners and 30 samples each: offset_after_cal worst 0.695 mV, cal_time 16.754 us. iref_startup: 0.31 us at worst after a 1 us or 1 ms ramp (sign-off run).
   * - DR-8
     - The CI time budget left out the drift bench and the faults.
     - Risks the 30-minute CI aim
     - The plan's CI table; faults aimed at short benches only; the drift bench finds its code by a DC search instead of two transients (note: drift bench and a second transient).
     - One channel run alone, by hand on the sign-off deck: 24.6 s at tt_027C_1v80 and 24.7 s at ss_n40C_1v62 (29 s with three runs side by side). The whole sign-off run: 542 s on 8 cores. The whole of CI is timed on a clean clone when it lands, and that time is not kept in this file. No fault is written yet (signoff/pending).
   * - DR-9
     - gm*T/C was 93 against the 100 that the search budget takes.
     - Minor, adds to DR-1
     - gm of 150 uS or more at every corner and 18 integration cycles. Project row integration_step (integrate bench).
     - 0.2 mV at the OTA input moves out by 23.78 mV at ss_n40C_1v62 and 23.95 mV at ss_125C_1v62 in one integrate phase, gm*T/C of 119 and 120; OTA gm 170.9 to 210.6 uS (sign-off run).
   * - DR-10
     - The pixel reset device kicks the photodiode when it turns off, which takes output range.
     - Minor
     - The kick counts inside the 0.20 V col budget.
     - Channel bench at the four corners prints kick_mv: 11.9 to 28.5 mV (sign-off run). By hand at ss_n40C_1v62 with 2.05 nA (runs by hand, below): col swing 191 mV with a kick of 16.2 mV inside it, out 0.437 V at the read, gain 3.9974. Met.
   * - DR-11
     - After an integrate phase ends at a rail, the reset phase may not slew back in time and leaves a residue on the next decision.
     - Minor
     - Slew budgeted at ss, -40 C currents. Project row reset_residue (5 mV).
     - reset_residue_mv: 0.118 to 0.165 mV at the four corners, at most 0.918 mV over the 30-sample runs (ff_125C_1v98) (sign-off run).
   * - DR-12
     - The unity-gain reset loop crosses over at about four times the gain-of-4 loop and had no stability check.
     - Minor
     - The loop bench also breaks the reset loop. Project row phase_margin_reset (55 degrees).
     - pm_reset_deg 73.3 to 75.6 degrees beside phase_margin 90.3 to 90.8 degrees at the four corners (sign-off run).
   * - DR-13
     - offset_mv was read with S_rst closed, but each pixel is read after S_rst opens; charge left on sum then moves out by q/Cf, 6 mV for 1.5 fC, which is 1.5 mV at the column input and never seen by calibration.
     - Blocks offset_after_cal
     - The channel bench also reads out after S_rst opens with col static, refers it to col at the moment of opening, and takes the larger of the closed figure and a quarter of that distance. The switch's PMOS dummies are 2.8 um and turn on after the main device (note: charge left on sum when S_rst opens). Injection is now inside offset_after_cal.
     - offset_open_mv: at most 0.695 mV (ff_125C_1v98 sample 15), 0.214 to 0.291 mV at the other corners, over 30 samples (sign-off run). In the worst sample it is the larger of the two figures (0.061 mV with S_rst closed).
   * - DR-14
     - If sw_rst passes phi_rst through clocked logic, S_rst opens 100 to 300 ns late, or never with clk stopped; a pixel reset 50 ns after phi_rst falls then loses the signal.
     - Blocks channel_gain in use
     - Outside calibration sw_rst follows phi_rst through gates alone, without clk. The README states at least 0.5 us from phi_rst falling to the pixel reset, and the channel bench uses exactly 0.5 us.
     - Icarus test of ortrim_cal: S_rst closes and opens with phi_rst while clk is stopped. Channel gain 3.997 to 4.011 at the four corners with the 0.5 us gap (sign-off run).
   * - DR-15
     - cal_en 'at any time' left open whether a held level, a pulse or a level at reset release starts a search, and whether a second edge restarts it.
     - Minor
     - One start per rising edge sampled by clk; cal_en already high when rst_n is released counts as one; a held level does not restart.
     - Icarus test of ortrim_cal: start at reset release, held level, one-cycle pulse, restart by a second edge, 167 cycles a search.
   * - DR-16
     - The trim DAC's gate line (about 8 pF) was charged by the 0.55 uA unit current alone and took about 8 us after the ramp, so the first decisions saw a wrong LSB (found in the first channel runs).
     - Blocks offset_after_cal
     - A follower charger on the gate line that turns itself off near the final level (note: trim DAC gate line after power-up).
     - Channel bench at the four corners and samples: codes 23 to 52, offset_after_cal worst 0.695 mV (sign-off run).
   * - DR-17
     - The plain folded cascode reached only 52 to 55 dB with 50 mV of margin, because the PMOS sources and cascodes work near the knee (found in design).
     - Blocks ota_dc_gain
     - Gain boosters on the output-side cascodes, referred to the input-side branch, so no bias level is added (note: OTA output stack). The boosters' own offsets reach the input through the cascodes and are inside the untrimmed offset that the trim bench reads.
     - ota_dc_gain 75.8 to 83.2 dB; untrimmed offset sigma 1.69 to 1.94 mV at the four corners against the 2.5 mV of the offset budget (sign-off run).

Runs by hand
------------

Each was run on 2026-12-25 between 12:09 and 12:13 UTC with ngspice on a copy of the deck that
`signoff sim` wrote for commit 6b324a5 (the circuits of the sign-off run), with the sign-off's own
ngspice start-up file, and one parameter changed as stated.

- Channel, tt_027C_1v80 and ss_n40C_1v62, photocurrent 0.85 nA and 1.7 nA (DR-4, DR-8).
- Channel, ss_n40C_1v62, photocurrent 2.05 nA (DR-10).
- Trim, tt_027C_1v80, the 30 samples with ``added_offset=3m`` (DR-6).
- Gain, ff deck at -40 C and 125 C with 1.62 V and 1.98 V, ss deck at -40 C, 27 C and 125 C with
  1.62 V or 1.98 V, for the crossings (DR-3).

Not run yet: the logic bench around the model and its sweep (DR-1), faults (DR-8), anything drawn.

