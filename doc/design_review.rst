Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
DR-1 to DR-12 are cases that fail in the plan as first written, worked through with the kit's figures.
DR-13 and DR-14 come from a second reading of the plan and the specification. DR-15 to DR-17 and DR-24
were found during the design work and changed the plan in the same way. DR-18 to DR-23 come from a
review of the landed channel on the schematic, with a clean-clone CI run, the short benches at the
crossings and the channel bench with another mismatch seed. Every fix is in the design, and the last
column names the test or run that covers each case, with its result.

"Sign-off run" is `signoff run signoff/ortrim.toml` in the CI run of commit 9396135 on a clean clone,
2026-12-26 07:51 to 08:09 UTC, with ortrim_ota and ortrim_trimdac simulated from their extracted layouts and
every other cell from its schematic. It is the first CI run after the changes of DR-25 and DR-28, which
moved the OTA's sizes, the trim range and the channel bench, so its figures differ from those of earlier
reviews. The rows from DR-26 on also quote the CI run of commit 926d043 on a clean clone with an empty HOME,
2026-12-26 18:52 to 19:28 UTC, in which the capacitors, the switch, the latch and the column load are
simulated from their extracted layouts as well. "Runs by hand" are listed below the table.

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
     - Trim bench at every corner (sign-off run): LSB 0.45 to 0.57 mV and half range 14.1 to 17.8 mV over the 30-sample runs. offset_after_cal at all four corners: worst 0.323 mV (ss_n40C_1v62 sample 26). The logic bench calibrates the model over -33 to +33 LSB in 0.05 LSB steps at LSB 0.44 and 0.59 mV and integration gains 110 and 155, with a 5 mV latch offset of either sign: 5,284 calibrations, 0 failures on the RTL and on the routed netlist (runs by hand, below; the sign-off run, rows logic_bench and flow_gate_logic, had the former pair 0.37 and 0.47 mV, also with 0 failures). `make sweep` on the model from the sign-off run: 2,000 drawn offsets at each corner, every residual within 0.263 mV (doc/sweep).
   * - DR-2
     - pfet_01v8 needs about 1.27 V of Vsg at ss, -40 C: PCAS near 0.1 V and a transmission gate at 1.2 V with both devices off.
     - Blocks ota_dc_gain and the switches
     - pfet_01v8_lvt for every PMOS in the bias network, OTA, switches and latch.
     - ota_dc_gain at ss_n40C_1v62: 80.0 dB (66 dB bound). reset_residue_mv at ss_n40C_1v62: 0.314 mV, at most 0.619 mV over 30 samples (sign-off run).
   * - DR-3
     - Under constant-gm bias Vdsat grows 1.6 to 2.4 times from -40 C to 125 C, so a stack sized cold leaves a cascode in triode at ss, 125 C, and calibration integrates up to 1.26 V.
     - Blocks ota_dc_gain
     - Output stack sized at ss, 125 C, 1.62 V with at least 50 mV of vds - vdsat up to 1.26 V; gain-boosted output cascodes (DR-17). Project row output_stack_margin at the four corners.
     - ota_dc_gain at ss_125C_1v62: 81.3 dB, gain_cal_db 76.8 dB. output_stack_margin: 65.4 to 71.0 mV at the four corners (sign-off run). Crossings: see DR-18.
   * - DR-4
     - A photocurrent that runs through the read makes col move while the loop lags it: 3 to 6 % of gain error and 1 to 6 mV on offset_mv.
     - Blocks channel_gain_typical and channel_gain
     - The photocurrent is a 1 us pulse that ends before the amplifier reset; gain and offset are taken with col static.
     - Channel bench by hand with 0.85 nA against the bench's 1.7 nA (runs by hand, below): gain moved by 0.003 % at tt_027C_1v80 and 0.008 % at ss_n40C_1v62, offset_mv by 0.000 mV and 0.0004 mV (bounds 0.1 % and 0.05 mV). Met.
   * - DR-5
     - With S_rst open the sum node has no DC path, so loop and noise benches measure a saturated amplifier.
     - Risks phase_margin and noise
     - Bench-only 1 TOhm across Cf; the open switches are left off sum in the gain-of-4 loop (note: loop bench operating point). Project rows loop_operating_point and noise_operating_point hold out_dc within 20 mV of vref.
     - out_dc within 0.61 mV (loop and noise) of vref at the four corners. At tt the phase margin is 89.7 degrees and a 10 mV output step in the settling bench overshoots by 0.20 %, as a margin near 90 degrees predicts (sign-off run). At the 125 C corners the same figure reads 1.3 to 1.7 %; the bench does not separate overshoot from leakage drift of the open sum node there.
   * - DR-6
     - A sigma of the absolute offset is 0.6 sigma and hides the mean, so a DAC covering 2.4 sigma passes.
     - Risks offset_after_cal, voids trim_range
     - The trim bench prints the signed offset_to_range; its row takes mean plus and minus three sigma within 0.75.
     - trim_range: -0.359 to 0.321 (sign-off run), the least at ff_125C_1v98, where the untrimmed offset sigma of that draw is 1.62 mV; with 100 samples of seeds 11 and 23 it is -0.488 at worst (DR-25). Trim bench by hand at tt_027C_1v80 with 3 mV added at the input, on commit 6b324a5 (runs by hand, below): mean moved from -0.797 mV to 2.203 mV (3.000 mV), sigma 1.794 mV before and after, 3 samples negative and 27 positive.
   * - DR-7
     - An MSB decision 2.4 us after enable, on an OTA whose bias has not settled, leaves millivolts.
     - Risks offset_after_cal and cal_time
     - The search waits 20 cycles (2 us) after cal_en; the reference starts within 2 us of the ramp; the DAC gate line has its own charger (DR-16).
     - Channel bench with cal_en at the end of a 1 us ramp, four corners and 30 samples each: offset_after_cal worst 0.323 mV, cal_time 16.753 us. iref_startup: 0.31 us at worst after a 1 us or 1 ms ramp (sign-off run).
   * - DR-8
     - The CI time budget left out the drift bench and the faults.
     - Risks the 30-minute CI aim
     - The plan's CI table; faults aimed at short benches only; the drift bench finds its code by a DC search instead of two transients (note: drift bench and a second transient).
     - The CI runs of commits 4475618, 1bac9ac and e2813d1 took 1859, 2294 and 1613 s on 8 cores (203, 264 and 181 processor minutes) for the same work, against 30 minutes aimed at (the CI run of commit a8b91f3 took 4108 s and 427 processor minutes for less work on a busier machine). Since DR-28 the CI run of commit 9396135 took 1059 s and 106.8 processor minutes on 8 cores (below). The three faults of the channel are aimed at the gain, model and logic benches (9.4 processor minutes together in the CI run of commit 9396135), and the OTA's at LVS.
   * - DR-9
     - gm*T/C was 93 against the 100 that the search budget takes.
     - Minor, adds to DR-1
     - gm of 150 uS or more at every corner and 18 integration cycles. Project row integration_step (integrate bench).
     - 0.2 mV at the OTA input moves out by 22.7 mV at ss_n40C_1v62 and 22.6 mV at ss_125C_1v62 in one integrate phase (sign-off run).
   * - DR-10
     - The pixel reset device kicks the photodiode when it turns off, which takes output range.
     - Minor
     - The kick counts inside the 0.20 V col budget.
     - Channel bench at the four corners prints kick_mv: 5.5 to 32.2 mV over the 30-sample runs (sign-off run). By hand at ss_n40C_1v62 with 2.05 nA, on commit 6b324a5 (runs by hand, below): col swing 191 mV with a kick of 16.2 mV inside it, out 0.437 V at the read, gain 3.9974.
   * - DR-11
     - After an integrate phase ends at a rail, the reset phase may not slew back in time and leaves a residue on the next decision.
     - Minor
     - Slew budgeted at ss, -40 C currents. Project row reset_residue (5 mV).
     - reset_residue_mv: 0.314 to 1.368 mV at the four corners, at most 1.358 mV over the 30-sample runs (ss_125C_1v62) (sign-off run), read since DR-28 up to 2 ns before S_rst opens, where before it included the switch's own charge at the crossing.
   * - DR-12
     - The unity-gain reset loop crosses over at about four times the gain-of-4 loop and had no stability check.
     - Minor
     - The loop bench also breaks the reset loop. Project row phase_margin_reset (55 degrees).
     - pm_reset_deg 71.1 to 73.1 degrees beside phase_margin 89.0 to 90.2 degrees at the four corners (sign-off run).
   * - DR-13
     - offset_mv was read with S_rst closed, but each pixel is read after S_rst opens; charge left on sum then moves out by q/Cf, 6 mV for 1.5 fC, which is 1.5 mV at the column input and never seen by calibration.
     - Blocks offset_after_cal
     - The channel bench also reads out after S_rst opens with col static, refers it to col at the moment of opening, and takes the larger of the closed figure and a quarter of that distance. The switch's PMOS dummies are 2.8 um and turn on after the main device (note: charge left on sum when S_rst opens). Injection is now inside offset_after_cal.
     - offset_open_mv: at most 0.271 mV (ff_125C_1v98 sample 15) over 30 samples at each corner (sign-off run). The worst offset_mv, 0.323 mV, is the closed figure of ss_n40C_1v62 sample 26.
   * - DR-14
     - If sw_rst passes phi_rst through clocked logic, S_rst opens 100 to 300 ns late, or never with clk stopped; a pixel reset 50 ns after phi_rst falls then loses the signal.
     - Blocks channel_gain in use
     - Outside calibration sw_rst follows phi_rst through gates alone, without clk. The README states at least 0.5 us from phi_rst falling to the pixel reset, and the channel bench uses exactly 0.5 us.
     - Icarus test of ortrim_cal: S_rst closes and opens with phi_rst while clk is stopped. Channel gain 3.995 to 4.003 over every run at the four corners with the 0.5 us gap (sign-off run).
   * - DR-15
     - cal_en 'at any time' left open whether a held level, a pulse or a level at reset release starts a search, and whether a second edge restarts it.
     - Minor
     - One start per rising edge sampled by clk; cal_en already high when rst_n is released counts as one; a held level does not restart.
     - Icarus test of ortrim_cal: start at reset release, held level, one-cycle pulse, restart by a second edge, 167 cycles a search.
   * - DR-16
     - The trim DAC's gate line (about 8 pF) was charged by the 0.55 uA unit current alone and took about 8 us after the ramp, so the first decisions saw a wrong LSB (found in the first channel runs).
     - Blocks offset_after_cal
     - A follower charger on the gate line that turns itself off near the final level (note: trim DAC gate line after power-up).
     - Channel bench at the four corners and samples: codes 22 to 42, offset_after_cal worst 0.323 mV (sign-off run). After a code change the gate line is kicked and recovers with a time constant of about 1.2 us, which the model bench found and now avoids (note: trim codes stepped in one block run); the channel figures include it.
   * - DR-17
     - The plain folded cascode reached only 52 to 55 dB with 50 mV of margin, because the PMOS sources and cascodes work near the knee (found in design).
     - Blocks ota_dc_gain
     - Gain boosters on the output-side cascodes, referred to the input-side branch, so no bias level is added (note: OTA output stack). The boosters' own offsets reach the input through the cascodes and are inside the untrimmed offset that the trim bench reads.
     - ota_dc_gain 80.0 to 87.3 dB; untrimmed offset sigma 1.52 to 1.67 mV at the four corners in the sign-off's 30-sample draw, and 1.73 to 2.20 mV over 100 samples of seeds 11 and 23, against the 2.5 mV of the offset budget (DR-25).
   * - DR-18
     - At the crossings of the specification's ranges the output stack kept less than its 50 mV of vds - vdsat: 46.8 mV at ff, 125 C, 1.62 V (output cascode at 1.26 V) and 49.0 mV at ss, 125 C, 1.62 V with low-resistance poly and capacitors (NMOS cascode at 0.40 V). With the real trim DAC on the folding nodes (DR-19) the first fell to 43.6 mV.
     - Blocks ota_dc_gain at the edges of the ranges
     - PMOS sources W=240 with the PCRS diode and its copy widened in the same ratio (W=48), so the current stays near 25 uA at a third less density. Cascodes W=135, NMOS cascodes W=30, sinks W=40, PCAS diode W=5 and NCAS diode W=1.1 (note: OTA output stack). Crossing configuration in signoff/crossings, run by ``make crossings``.
     - Crossings by hand (below): every row of the gain, loop, trim, integrate, settle, iref and booster benches met at all five crossings. Least output_stack_margin 63.2 mV (ff_125C_1v62), least gain over the read range 74.5 dB there, gain_cal_db 68.5 dB, before the changes of DR-25. The same crossings on the circuits of commit 9396135 (below): every row met, least output_stack_margin 56.9 mV (ff_125C_1v62), least gain 77.2 dB there, gain_cal_db 70.9 dB. Sign-off run: output_stack_margin 65.4 to 71.0 mV at the four corners.
   * - DR-19
     - The gain and loop benches loaded trimp and trimn with ideal 1 uA sinks and 100 fF, so an ideal source stood in for the trim DAC and its current and switch drains were missing.
     - Risks ota_dc_gain and phase_margin
     - Both benches hold ortrim_trimref and ortrim_trimdac driven through kit buffers at code 32, and the gain bench also at codes 0 and 63 (at 0.40, 0.80, 1.20 and 1.26 V).
     - Sign-off run, drawn OTA and DAC: ota_dc_gain 80.0 to 87.3 dB over the three codes, phase_margin 89.0 to 90.2 degrees, phase_margin_reset 71.1 to 73.1 degrees.
   * - DR-20
     - The two gain boosters of ortrim_ota are feedback loops whose stability was not shown. Their pairs run at 0.5 uA into W=90 cascode gates, so their crossovers may sit near the gain-of-4 loop's.
     - Risks ota_dc_gain and settling
     - Booster bench (benches/booster.tcl): a copy of the OTA's simulated netlist, schematic or extracted, with each booster output split from the cascode gates that it drives, in the gain-of-4 loop with the real trim DAC. Each loop is measured by voltage and current injection at the split. Project rows booster_margin_p and booster_margin_n (55 degrees) and booster_operating_point. Its netlist editing and reading have their own tests (tests/booster_test.tcl).
     - Sign-off run: PMOS booster 81.0 to 81.9 degrees, NMOS booster 69.5 to 73.0 degrees. Crossings: 69.5 degrees or more (schematic OTA, before the changes of DR-25).
   * - DR-21
     - The noise row read 872 to 2085 uV with its contributors unknown, and at ff_125C_1v98 the pixel reset device, conducting backwards, put the photodiode's kT/C (pixel reset noise, which the row excludes) into the figure.
     - Stretch row noise
     - The noise bench prints each device group's share from the noise2 plot and leaves the reset device out of out_uv. Pixel follower 6/0.3 um in place of 1/0.5 um, column sink 20/4 um (note: output noise estimate, with six recorded attempts).
     - Sign-off run: 552 to 701 uV (estimate from .noise) against 500 uV, still missed and listed in signoff/pending. The OTA alone gives 339 to 493 uV of it.
   * - DR-22
     - With another seed (60 samples at ff_125C_1v98) one sample's col rose 7.1 mV in the 0.45 us after S_rst opened, because the pixel reset device conducts once off, and the loop's lag put 0.90 mV on offset_mv and 4.047 on gain.
     - Blocks offset_after_cal and channel_gain
     - Reset device 0.42/0.35 um hvt, which leaks far less when off (note: pixel reset device leakage). The channel bench prints col_slope_mv_us, held by the project row column_static (1 mV/us).
     - Sign-off run: column_static 0.001 to 0.538 mV/us over 30 samples at four corners. Seed 2, 60 samples at ff_125C_1v98 (runs by hand, below: 0.480 to 0.511 mV/us, gain 3.9951 to 4.0046, offset_mv at most 0.427 mV).
   * - DR-23
     - The gain bench read vdsat and gm of the OTA's own devices, which extraction renumbers, so output_stack_margin would stop working once the OTA is drawn.
     - Risks output_stack_margin
     - Each stack device is copied in the bench at its size and driven at the OTA's node voltages, whose names the drawn OTA keeps by labels on metal in its top cell. The margins are read from the copies.
     - On the schematic at tt the copies agree with the OTA's own devices within 0.05 mV at 0.40 V and 1.26 V (run by hand, below). Drawn OTA at tt: 74.39 mV, against 74.39 mV on the schematic (CI run of commit 4475618, before the changes of DR-25).
   * - DR-24
     - The first drawn trim DAC ran trimp and trimn beside each other and beside idac on metal2 in every row, 733 and 716 fF of wiring on the folding nodes against the 10 fF estimated, which lowered the reset loop's phase margin from 75 to 57 degrees at ss_n40C_1v62 (found in design).
     - Risks phase_margin_reset
     - trimp and trimn on metal4 branches, one per pair of mirrored columns, 19 um apart (note: trim DAC bus capacitance). benches/wire_caps.tcl sums an extracted net's capacitance.
     - Extracted DAC: 77.9 and 77.8 fF (netlist of the sign-off run). Sign-off run: phase_margin_reset 71.1 to 73.1 degrees.
   * - DR-25
     - With 100 samples of another seed (11) trim_range read -0.778 at ff_125C_1v98 and -0.723 at ss_125C_1v62 against 0.75. The untrimmed offset at ff_125C_1v98 had a mean near -1.8 mV and a sigma of 2.64 mV over a half range of 12.2 to 13.8 mV, so the 30-sample draw of the sign-off (-0.712) passed by chance.
     - Blocks trim_range
     - The mean came from the gain boosters' own offsets, which reach the folding nodes through the PMOS sources and NMOS sinks; the sigma mostly from the PMOS sources, the PMOS booster loads and the input pair. PMOS sources W=360, L=1.5 with the PCRS diode and its copy at L=1.5, PMOS booster loads W=1, L=2, PMOS booster pair L=8, and the trim reference's string at 48 segments, which widens the range by 19 % (note: untrimmed offset when fast and hot). Project row offset_to_range: mean plus and minus three sigma within 0.6, 30 samples, four corners.
     - Sign-off run: trim_range and offset_to_range -0.359 to 0.321 at the four corners, with an untrimmed sigma of 1.52 to 1.67 mV in that draw; offset_after_cal worst 0.323 mV, where the CI run of commit 4475618 had 0.345 mV. Trim bench with 100 samples of seeds 11 and 23 at the four corners (runs by hand, below): -0.488 to 0.409, no miss, untrimmed mean at ff_125C_1v98 -0.95 and -0.70 mV, sigma 1.73 to 2.20 mV. Against the CI run of commit 4475618: settling 0.531 us (0.557), phase_margin 89.0 degrees (88.5), phase_margin_trimref 76.9 (75.1), NMOS booster 69.5 (69.0), DC gain 80.0 dB (77.4), noise estimate 701 uV at worst (711), drift 0.77 mV at worst (1.14); the reset loop's margin is 71.1 degrees (71.5) and the PMOS booster's 81.0 (82.5), both listed in signoff/pending as margins_kept.
   * - DR-26
     - A trial code of the tracking mode kicks the DAC's gate line just before the decision that it serves. Across the major carries the offset is still 0.35 to 0.41 mV from its final value 1 us after a one-code step, and its average over an integrate window 0.4 to 2.2 us after the step is 0.30 to 0.35 mV off, nearly one LSB.
     - Blocks tracking
     - Each trial code is held with S_rst closed for 60 cycles before its integrate phase, and the held code for 60 cycles after the check with cal_busy high. The wait comes from a transistor run of every code change that a check makes at the three major carries, at four corners: the worst, 47 to 49 at ss_125C_1v62, is within a tenth of an LSB after 4.26 us and within 0.015 mV after 6 us (note: tracking waits).
     - Tracking bench at the four corners, OTA and DAC extracted (runs by hand, below): with the zero planted a tenth of an LSB (0.043 to 0.063 mV) from the trial code across each carry, on the side away from which the change kicks the offset, every one of the 24 decisions agreed with the operating points' signs (row tracking_carries). The same bench with the hold cut to 24 cycles at ss_125C_1v62 got 2 of the 6 decisions wrong (codes 15 and 47), so the row sees a short wait. The offset read as cal_busy falls moved by 1.3 uV at most over the next 10 us (row tracking_read_settled, 0.05 mV). In the CI run of commit 926d043, with the six drawn cells extracted, tracking_carries read 0 at every corner and tracking_read_settled 1.3 uV at most. Its first run with the drawn latch missed tracking_carries at ss_125C_1v62 with 2, because the latch's larger input pair kicked out harder than vref; the latch now takes vref through 20 kOhm onto 2.3 pF (note: latch kick on its reference).
   * - DR-27
     - Checks at half an LSB on each side of the code, with hysteresis only after a move, let a column whose zero lies near an edge vote outward about one time in three, so its code and its level in the image flicker.
     - Blocks tracking
     - Checks at one LSB on each side with the half-LSB cell off, so a code that has just moved sits in the middle of its band; four equal votes in a row to move, and a hold vote clears the count.
     - Logic bench (runs by hand, below): with the zero 0.45 LSB from the searched code on either side and a latch that votes outward whenever the trial code's offset lies within half an LSB of zero, eight checks left the code where the search put it; three outward votes and a hold, four times over, moved no code. `make sweep` on the model, 2,000 columns and 10,000 frames at each corner's temperature with the estimated decision noise (doc/sweep): no code change at three corners, and one at ss_125C_1v62, where a search decision turned by a noise draw of four sigma had left the code 0.88 LSB from zero and the checks moved it back once; listed in signoff/pending as tracking_hold_record.
   * - DR-28
     - The simulation budget did not close: the channel bench took 110 of 183 processor minutes in CI, and a tracking bench that ran the search and then several checks in one deck would be about six channel transients, which d_cosim can't chain.
     - Blocks CI time
     - A budget for every bench (140 processor minutes and 1200 s on 8 cores in all). The channel bench's clock is an XSPICE oscillator that the analog solver does not see, with breakpoints where the solver's own error control does not follow the photodiode or the residue; the DAC's dummy units carry no switches (note: channel bench cost and the solver's time points). CI prints the processor minutes of each bench and fault (benches/bench_times.tcl). The tracking bench is a command bench: a DC search for the code and the planted offsets, then one transient of six loads and checks (note: tracking bench cost).
     - CI run of commit 9396135 on 8 cores: 1059 s and 106.8 processor minutes, of which the channel bench's 124 runs took 48.4, trim 14.3, drift 9.1, model 6.8, flow 4.6, the faults 9.4 and each other bench 2.2 or less (bench times printed by that run). The same commit pinned to two cores: 3269 s and 105.1 processor minutes (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, 2026-12-26 08:10 to 09:05 UTC), every configuration SIGNOFF PASS. `make sim` 26 s. The oscillator against the analog clock on one circuit, 124 runs each (runs by hand, below): every figure that a row reads moved by 0.02 mV or less, or 0.0073 % for gain, but col_slope_mv_us (0.022 mV/us in 3 runs); no code changed, and the residue moved by 0.002 mV at most; the column levels moved by up to 0.164 mV, which stands in signoff/pending as channel_agreement. The extracted DAC holds 289 devices (377 before), and its own configuration reads dac_step_error 0.242 LSB at worst in the sign-off run (0.202 LSB with the switched dummies; mean 0.097 against 0.089 LSB over the 120 samples of that draw, and 0.091 against 0.100 LSB with seed 7, runs by hand, below). Tracking bench: 1.5 to 2.2 processor minutes a corner run by hand (below), against its budget of 10 for the four. This machine runs the same work about twice as slowly: the CI of commit ffed936 took 2210 s and 203.9 processor minutes here (2026-12-26 17:26 to 18:03 UTC), and the CI run of commit 926d043, with tracking and six drawn cells, 2164 s and 223.0, of which the channel bench took 120.2, trim 22.7, tracking 7.2 and the four new cells' own configurations 5.9. Scaled by that pair the whole is about 1040 s and 117 processor minutes on the machine of the budget, inside it, but it can't be read directly here (signoff/pending: ci_budget).
   * - DR-29
     - Three rows proposed for the drawn cells could not fail for the slip that they guard: the switch's 2 fC, the trim reference's Iu against its own resistor, and the column load from 0.6 V, above the 0.57 V that col reaches at 1.62 V.
     - Risks the drawn cells' rows
     - The switch's signed charge within 0.4 fC over 30 samples at four corners; Iu times a bench copy of the reference's resistor over vref; the column load from 0.55 V. The locked rows of ortrim_caps, ortrim_switch, ortrim_strongarm and ortrim_colload are copied into signoff/.
     - CI run of commit 926d043: each of the four cells drawn with zero DRC errors in both of the kit's decks and an LVS match, and signed off alone on the row above at the four corners. caps_ratio 3.9941 to 4.0019 over 30 samples at each corner (3.984 to 4.016); switch_charge -0.173 to 0.353 fC (within 0.4); latch_offset, mean plus and minus three sigma, -9.73 to 7.65 mV (within 15); colload_current 0.217 to 0.264 % (within 2). The planted slip feedback_cap_width, Cf drawn from a unit of 11.08 um in place of 11.03 um, passes DRC and LVS (each side is 0.45 % long, inside LVS's 1 %) and fails caps_ratio with 3.959 to 3.968 over all 120 samples (a run of that configuration with the patch, 2026-12-26 17:55 UTC); it replaces the schematic slip of the same name, which the extracted array no longer simulates. caps_out_over_sum (out run across a sum strap) is caught by LVS, because any wire laid over the sum plates on metal4 or metal5 touches sum in this layout; the nearest wiring slip that shorts nothing moved the ratio by 0.16 % and met the row. The switch's row failed on the schematic at the former sizes (-0.435 fC) and is met with its PMOS halved (note: switch charge under mismatch); the drawn latch's offset row needed its input pair doubled (note: offset spread of the drawn StrongARM latch).
   * - DR-30
     - A tracking check at code 63 would try code 0 and step there after four frames, and a vote count kept across a load or a restart can hold a code two LSB off.
     - Blocks tracking
     - The up decision is skipped at 63 and the down decision at 0, trim_end reports a code at either end, and load, cal_en and rst_n clear the vote count.
     - Logic bench (runs by hand, below): at codes 0 and 63 with the latch forced outward for eight checks the code stayed and no trial code wrapped; after a search, a move and three more votes, a load two LSB off on the side that returns to the searched code held for three checks, moved after the fourth and ended on the searched code after eight, where it stayed. cal_en, load, track, phi_rst and rst_n at seven points of a check each gave the documented result. The planted slip tracking_hold_count (a hold vote that keeps the count) fails the logic bench. In the CI run of commit 926d043 the logic bench gave 0 failures on the RTL and on the routed netlist, and the fault was caught.

Runs by hand
------------

Tracking bench (DR-26, DR-28). `signoff sim signoff/ortrim.toml tracking` at the four corners on commit
4476531 with the OTA and trim DAC extracted, ss_n40C_1v62 alone and the other three side by side, 2026-12-26
11:54 to 11:59 UTC. Every corner searched code 32 (33 at ff_125C_1v98); the checks from c + 2, c - 2 and c
voted down, up and hold; the six decisions at the carries agreed with the operating points, with the planted
zero 0.053 to 0.063 mV above code 15, 0.047 to 0.054 mV above code 31 and 0.043 to 0.053 mV below code 47;
the offset read after the checks was 0.072 to 0.128 mV and moved by 1.3 uV at most over the next 10 us. Each
corner took 1.5 to 2.2 processor minutes. The same bench on a clone of that commit with HOLD_CYCLES at 24
(2.4 us from the code change to S_rst opening), at ss_125C_1v62, 12:00 UTC: the decisions at codes 15 and 47
read low and high against +0.053 and -0.043 mV, 2 mismatches, with the votes from two LSB off unchanged.

Tracking logic (DR-27, DR-30). `signoff sim signoff/ortrim.toml logic` on the RTL, 2026-12-26 12:54 UTC, and
`signoff sim signoff/ortrim.toml flow` on the routed netlist, 12:55 to 13:09 UTC: 0 failures in the search's
5,284 calibrations and in the 51 tracking channels (datasheet, section Logic, lists the cases), and no
unknown output in the reset test. The planted slip tracking_hold_count, applied to a copy by hand and run
through the tracking testbench, gave 1 failure (the broken runs of down votes moved the code).

Trim range with two other seeds (DR-25). `signoff sim signoff/ortrim.toml trim --samples 100 --seed 11`,
and `--seed 23`, at the four corners on the working tree of the trim range's change, with the string at 48
segments and the OTA and DAC extracted, 2026-12-26 07:08 to 07:24 UTC: offset_to_range -0.488 to 0.409 over
both seeds, no miss (note: untrimmed offset when fast and hot, with every corner's mean, sigma and half
range). The same seeds with 52 segments read -0.544 and -0.520 at worst, and the sign-off's own draw read
+0.610 at ss_125C_1v62 in the CI run of commit 5ee69c5, which is why the string went to 48.

Logic bench at the new LSB pair (DR-1). `signoff sim signoff/ortrim.toml logic` with the pair 0.44 and
0.59 mV, 2026-12-26 08:12 UTC: 5,284 calibrations, 0 failures, and no unknown output in the reset test.
`signoff sim signoff/ortrim.toml flow`, 08:46 to 08:51 UTC: the same on the routed netlist, 0 failures,
setup slack 4.326 ns, hold slack 0.225 ns, no violations.

Trim DAC dummy ring (DR-28). `signoff run signoff/ortrim_trimdac.toml` on a copy with the former layout
script (dummy units with switches), 2026-12-26 08:13 to 08:20 UTC, and `signoff sim signoff/ortrim_trimdac.toml
dac --seed 7` on both layouts, 08:21 UTC: dac_step_error over 120 samples, mean 0.089 and worst 0.202 LSB
with the switched dummies against mean 0.097 and worst 0.242 LSB without them in the sign-off's draw, and
mean 0.100 and worst 0.395 LSB against mean 0.091 and worst 0.208 LSB with seed 7. The draw changes with the
device count, and the two layouts trade places between the draws.

Channel bench, analog clock against the oscillator (DR-28). `signoff sim signoff/ortrim.toml channel` at the
four corners with 30 samples, twice on one circuit (the kept OTA with the string at 57 segments, and the
lighter dummy ring): once with the analog PULSE clock, 2026-12-26 05:47 to 06:17 UTC, and once with the
oscillator and the bench as committed, 2026-12-26 08:11 to 08:22 UTC. Every printed figure of the 124 runs was compared
(note: channel bench cost and the solver's time points).

Crossings (DR-18, DR-20). `signoff sim signoff/crossings/ortrim_crossings.toml` with the gain, loop,
trim, integrate, settle, iref and booster benches at ss_n40C_1v98, ff_125C_1v62, ff_n40C_1v98,
ss_125C_1v62 with low-resistance poly and capacitors, and ff_125C_1v98 with high ones (``make
crossings``). First on the schematic of commit 940d7fd with the trim DAC's diode-unit switches, 2026-12-25
14:13 to 14:35 UTC, which set the stack sizes. Then on commit a8b91f3 with the OTA and trim DAC
extracted, 2026-12-25 17:00 UTC:

- output_stack_margin 63.2 to 76.8 mV (least at ff_125C_1v62), ota_dc_gain 74.5 to 85.3 dB,
  gain_cal_db 68.5 dB or more.
- phase_margin 89.2 to 89.9 degrees, phase_margin_reset 69.9 to 75.6, phase_margin_trimref 75.3 to 83.4.
- booster_margin_p 82.3 to 83.7 degrees, booster_margin_n 69.1 to 71.6.
- settling 0.44 to 0.58 us, integration_step 22.4 to 30.8 mV, iref_supply 0.61 to 1.19 %,
  iref_startup 0.38 us at most, trim LSB 0.40 to 0.46 mV and half range 12.7 to 14.3 mV.
- Every row of these benches met at every crossing.

Then on the circuits of commit 9396135, after the changes of DR-25 (the OTA's sources and PMOS booster, the trim reference at
48 segments), with the OTA and trim DAC extracted, 2026-12-26 08:24 to 08:26 UTC:

- output_stack_margin 56.9 to 70.2 mV (least at ff_125C_1v62), ota_dc_gain 77.2 to 88.3 dB, gain_cal_db
  70.9 dB or more.
- phase_margin 89.6 to 90.4 degrees, phase_margin_reset 69.5 to 75.0, phase_margin_trimref 77.1 to 84.2.
- booster_margin_p 80.6 to 82.4 degrees, booster_margin_n 69.6 to 73.0.
- settling 0.42 to 0.56 us, integration_step 22.2 to 29.9 mV, iref_supply 0.61 to 1.19 %, iref_startup
  0.38 us at most, trim LSB 0.48 to 0.54 mV and half range 15.1 to 17.0 mV.
- Every row of these benches met at every crossing. The least output_stack_margin fell from 63.2 to 56.9 mV
  and the least reset-loop margin from 69.9 to 69.5 degrees.

Stack copies against the OTA's own devices (DR-23). The gain deck that `signoff sim` wrote for commit
940d7fd at tt_027C_1v80, rerun with the sign-off's start-up file and with the vds - vdsat of Mpsp, Mpsn,
Mpcn, Mncn and Mnsn read from the OTA's own devices beside those of the copies, at 0.40 V and 1.26 V:
the two agree within 0.05 mV for each device.

Another mismatch seed (DR-22). `signoff sim signoff/ortrim.toml channel --corner ff_125C_1v98 --seed 2
--samples 60` on the circuits of commit a8b91f3, 2026-12-25 15:41 to 16:52 UTC: col_slope_mv_us
0.480 to 0.511, gain 3.9951 to 4.0046, offset_mv 0.427 mV at most, all 60 samples within their rows.
Before the reset device was lengthened the same run gave col slopes up to 9.9 mV/us and gain up to 4.030.

Earlier runs, on 2026-12-25 between 12:09 and 12:13 UTC with ngspice on a copy of the deck that
`signoff sim` wrote for commit 6b324a5, with the sign-off's own ngspice start-up file and one
parameter changed as stated:

- Channel, tt_027C_1v80 and ss_n40C_1v62, photocurrent 0.85 nA and 1.7 nA (DR-4, DR-8).
- Channel, ss_n40C_1v62, photocurrent 2.05 nA (DR-10).
- Trim, tt_027C_1v80, the 30 samples with ``added_offset=3m`` (DR-6).

Those earlier runs were made on the circuits before the changes of DR-18 to DR-24 and were not
repeated.
