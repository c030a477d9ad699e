# Ortrim

Ortrim is the column readout channel of an automotive camera sensor on SKY130. A 3T pixel drives a column line with a cascoded NMOS load, and a gain-of-4 capacitive-feedback amplifier on a folded-cascode OTA passes the pixel's reset-to-signal difference to the 2 pF sampling capacitor of the column ADC. At power-up a successive-approximation search sets a 6-bit trim DAC inside the OTA, so that the offset stays within 1.0 mV from -40 C to 125 C and from 1.62 V to 1.98 V. A constant-gm reference feeds a four-level cascode bias network (NCRS, NCAS, PCAS, PCRS) that keeps every cascode in saturation while the output swings from 1.20 V down to 0.40 V on a 1.62 V supply.

```
 vdd ─┬──────────────┐
   rst_n  sel        │                      Cf (1 unit)
  ┌──┴──────┴──┐     │               ┌──────┤├──────┐
  │ pixel (3T) ├─col─┼──Cs (4 units)─┤sum  S_rst    │
  └────────────┘     │               ├────/ ────────┤
   column load ──────┘      S_cal    │   ┌────────┐ │
   (NCRS, NCAS)      vref ───/ ──────┘   │        │ │
                                  sum ───┤-  OTA  ├─┴── out ─── 2 pF (ADC)
                     vref ───────────────┤+       │      │
                                         └─┬───┬──┘      │   ┌──────────┐
                 trim DAC (trim[5:0], half)┘   │ bias    └───┤ StrongARM├── cmp_q
                 trimref (Iu tracks gm) ─┘     │             │  vs vref │
   iref (beta multiplier) ── four-level bias ──┘             └────┬─────┘
                                                                 cmp_clk
   ortrim_cal (SystemVerilog): clk, rst_n, cal_en, phi_rst, cmp_q, track, load, code_in
                               ─> trim, half, sw_rst, sw_cal, cmp_clk, cal_busy, cal_done, trim_end
```

## Results

From `signoff run signoff/ortrim.toml` in the CI run of commit 926d043 on a clean clone with an empty HOME, 2026-12-26 18:52 to 19:28 UTC, copied from its spec/table.md. It ended SIGNOFF PASS, and so did the configurations of the six drawn cells. ortrim_ota, ortrim_trimdac, ortrim_caps, ortrim_switch, ortrim_strongarm and ortrim_colload are simulated from their extracted layouts (capacitance only); the pixel, ortrim_iref, ortrim_cbias, ortrim_trimref and the kit buffers from their netlists, which is why the sign-off calls each status "on the schematic". The model, logic, flow and tracking rows come from the project's own command benches. Corners are tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, with 30 mismatch samples (seed fixed by the sign-off) where a row takes them. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. It is a stretch row, missed at every corner and listed in signoff/pending. The last four rows come from the configurations of the capacitors, the switch, the latch and the column load in the same CI run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset after calibration, worst of the mismatch run | at most 1 | 0.40125 | mV | ff_125C_1v98 sample 22 | 0.013 | 0.40125 | met on the schematic |
| Calibration done after enable | at most 20 | 16.753 | us | ss_n40C_1v62 sample 1 | 16.753 | 16.753 | met on the schematic |
| 0.8 V output step into 2 pF, to within 1 mV, slower edge | at most 1.5 | 0.57856 | us | ss_125C_1v62 | 0.48622 | 0.57856 | met on the schematic |
| OTA open-loop DC gain, least over the 0.8 V output range | at least 66 | 79.96 | dB | ss_n40C_1v62 | 79.96 | 87.318 | met on the schematic |
| Phase margin of the gain-of-4 loop | at least 55 | 89.111 | deg | ss_n40C_1v62 | 89.111 | 90.292 | met on the schematic |
| Reference current change from 1.62 V to 1.98 V | at most 2 | 1.1912 | % | ss_n40C_1v62 | 0.60643 | 1.1912 | met on the schematic |
| Reference within 2% of its final current after the supply ramp ends | at most 10 | 0.3075 | us | ss_n40C_1v62 tramp=1e-06 | 0 | 0.3075 | met on the schematic |
| Channel power with its bias | at most 380 | 159.61 | uW | tt_027C_1v80 | 159.61 | 159.61 | met on the schematic |
| Signed untrimmed offset over the trim half range; mean plus and minus three sigma within 0.75 covers four sigma and the mean | at least -0.75, at most 0.75 | -0.35879 |  | ff_125C_1v98, 3sigma of 30 samples | -0.35879 | 0.32115 | met on the schematic |
| Whole channel, pixel to output, at typical | at least 3.96, at most 4.04 | 3.9898 |  | tt_027C_1v80 | 3.9898 | 3.9898 | met on the schematic |
| Whole channel, pixel to output | at least 3.96, at most 4.04 | 3.9875 |  | ff_125C_1v98 | 3.9875 | 3.9901 | met on the schematic |
| Model against transistors, settled output after a 0.15 V input step | at most 2 | 1.6507 | mV | ff_125C_1v98 | 0.25369 | 1.6507 | met on the schematic |
| Self-checking bench of the trim search around the model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Output bits unknown after reset, in Icarus | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Trim search after OpenROAD, worst setup slack at the slow and fast corners, 5% derate | at least 0 | 3.7285 | ns | tt_027C_1v80 | 3.7285 | 3.7285 | met |
| Trim search after OpenROAD, worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.17668 | ns | tt_027C_1v80 | 0.17668 | 0.17668 | met |
| Trim search after OpenROAD, routing and antenna violations | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Output noise of gain stage and column, 1 Hz to 10 MHz, pixel reset noise excluded, estimated from .noise | at most 500 | 701.75 | uV | ff_125C_1v98 | 552.15 | 701.75 | missed on the schematic (stretch) |
| Offset change, calibrated at 27 C and run at 125 C, worst of the mismatch run | at most 2 | 0.76723 | mV | tt_027C_1v80 sample 14 | 0.019305 | 0.76723 | met on the schematic (stretch) |
| out within 20 mV of vref with S_rst open, so the phase margin is that of a working amplifier | at most 20 | 0.61036 | mV | ff_125C_1v98 | 0.071845 | 0.61036 | met on the schematic |
| out within 20 mV of vref in the noise bench | at most 20 | 0.61041 | mV | ff_125C_1v98 | 0.071899 | 0.61041 | met on the schematic |
| Least vds - vdsat of the output stack's sources and cascodes at 0.40 V and 1.26 V | at least 50 | 65.42 | mV | ff_125C_1v98 | 65.42 | 71.023 | met on the schematic |
| Change of out over the last 50 ns of each reset phase of the search, up to 2 ns before S_rst opens | at most 5 | 1.31 | mV | ss_125C_1v62 | 0.302 | 1.31 | met on the schematic |
| Phase margin of the unity-gain reset loop | at least 55 | 68.675 | deg | ff_125C_1v98 | 68.675 | 70.029 | met on the schematic |
| Phase margin of the trim reference's own loop | at least 55 | 76.887 | deg | ff_125C_1v98 | 76.887 | 84.314 | met on the schematic |
| Move of out for 0.2 mV at the OTA input in one 1.8 us integrate phase of the search, gm*T/C of 100 or more | at least 20 | 21.206 | mV | ss_125C_1v62 | 21.206 | 28.28 | met on the schematic |
| Slope of col through the read window, from S_rst opening to the sample of the signal level | at most 1 | 0.52222 | mV/us | ff_125C_1v98 sample 15 | 0.00022222 | 0.52222 | met on the schematic |
| Signed untrimmed offset over the trim half range; mean plus and minus three sigma within 0.6 leaves a fifth of the range beyond four sigma and the mean | at least -0.6, at most 0.6 | -0.35879 |  | ff_125C_1v98, 3sigma of 30 samples | -0.35879 | 0.32115 | met on the schematic |
| Sampling over feedback capacitance on sum, with both switches open, as the model bench measures it for the model | at least 3.98, at most 4.02 | 3.9911 |  | tt_027C_1v80 | 3.9911 | 3.9966 | met on the schematic |
| Self-checking bench of the trim search around the model, on the flow's routed netlist with the kit's cell models | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Phase margin of the PMOS gain booster's loop, broken at its output, with the OTA in the gain-of-4 loop | at least 55 | 81.038 | deg | tt_027C_1v80 | 81.038 | 81.934 | met on the schematic |
| Phase margin of the NMOS gain booster's loop, broken at its output, with the OTA in the gain-of-4 loop | at least 55 | 69.495 | deg | ff_125C_1v98 | 69.495 | 72.977 | met on the schematic |
| out within 20 mV of vref in the booster bench, so the margins are those of a working amplifier | at most 20 | 0.61041 | mV | ff_125C_1v98 | 0.071899 | 0.61041 | met on the schematic |
| Tracking checks that did not vote toward the searched code after a load two LSB above and two below, or did not hold at it | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Tracking decisions against the operating points' signs, with the zero planted a tenth of an LSB from the trial code across each major carry | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Input-referred offset read with S_rst closed as cal_busy falls after the tracking checks | at most 0.6 | 0.12785 | mV | ff_125C_1v98 | 0.07172 | 0.12785 | met on the schematic |
| Change of that offset over the next 10 us, a tenth of an LSB at most once cal_busy has fallen | at most 0.05 | 0.00127 | mV | ss_125C_1v62 | 9e-05 | 0.00127 | met on the schematic |
| Cs/Cf as the amplifier sees it, from the AC current into sum held at 1.20 V with col and out driven in turn | at least 3.984, at most 4.016 | 3.9941 |  | ff_125C_1v98 sample 5 | 3.9941 | 4.0019 | met |
| Signed charge left on 1.4 pF as the switch opens from 1.20 V, the larger of the two sides, with the other held | at least -0.4, at most 0.4 | 0.35291 | fC | ss_n40C_1v62 sample 5 | -0.17348 | 0.35291 | met |
| Signed input-referred offset of the drawn latch at 1.20 V common mode; mean plus and minus three sigma within 15 mV | at least -15, at most 15 | -9.7253 | mV | ss_125C_1v62, 3sigma of 30 samples | -9.7253 | 7.6453 | met |
| Largest change of the current at col from 0.55 V to 1.2 V, against its value at 0.9 V | at most 2 | 0.26413 | % | ss_n40C_1v62 | 0.21745 | 0.26413 | met |

In that CI run the whole of `make test` took 2164 s on 8 cores and 223.0 processor minutes (219.2 user, 3.8 system). The project's design review gives the runs behind each case, and the crossings of the specification's ranges.

## Using the channel

The datasheet (doc/datasheet.md) is the user guide: pins, operating conditions, the calibration and read sequences with their timing, the electrical characteristics over the corners and the mismatch run, the real-number model with its parameters, the logic after OpenROAD, and the main curves. The analog front end `ortrim_afe` (spice/ortrim_afe.spice) contains every analog block but the pixel, and the trim search `ortrim_cal` (rtl/ortrim_cal.sv) sequences it. Between frames, a rising edge of track makes ortrim_cal check the held code, which it moves by one step after four equal votes, so the offset follows the temperature as the camera warms up (datasheet, section Tracking between frames). The model of the channel for chip-level simulation is model/ortrim_channel.sv.

## Drawn blocks

Six cells are drawn in Magic by one Tcl script each (layout/), with the kit's own device generators and explicit wires: the OTA, the trim DAC, and the cells that touch sum, out and col (the capacitors, the switch, the latch and the column load). `make layout` writes them to build/layout, and nothing drawn is committed. Every bench of the channel simulates these six from their extracted layouts (capacitance only). The pixel and the bias chain (ortrim_iref, ortrim_cbias, ortrim_trimref) stay schematics, and spice/ortrim_afe.spice keeps estimated loads for the routes between cells, which no layout holds yet. Each cell but the trim DAC is no wider than the OTA, so that the channel's cells can later be stacked into one strip at a column pitch.

| Cell | Area | Layout | Own sign-off |
|---|---|---|---|
| ortrim_ota | 7280 um2 (44.2 by 164.8 um) | common-centroid input quad with dummy fingers at both ends; PMOS sources and NMOS sinks interdigitated, cascodes as matched pairs, every device in its own guard ring; metal3 spines beside the stack, inn and out on opposite sides | signoff/ortrim_ota.toml: SIGNOFF PASS (zero DRC errors in both decks, LVS match, ota_dc_gain 79.9 to 87.3 dB on the drawn OTA alone, fault quad_dummy_on_inn caught by LVS), in a run of commit 97239f3, 2026-12-26 19:30 UTC, after its bench took the bias's present sizes (81.5 to 89.8 dB before, in the CI run of commit 926d043) |
| ortrim_trimdac | 30781 um2 (225.4 by 136.6 um) | one unit cell (sink and two switches) in an 11 by 11 array; each bit's units symmetric about the centre, the 13 bias diode units inside, a ring of 40 dummy units with the sink and wires but no switches; trimp and trimn on metal4 branches, 78 fF each | signoff/ortrim_trimdac.toml: SIGNOFF PASS in the CI run of commit 926d043 (zero DRC errors in both decks, LVS match, dac_step_error 0.242 LSB at worst over 30 samples at each corner) |
| ortrim_caps | 1800 um2 (40.3 by 44.7 um) | 3 by 3 array of 250 fF MIM units: Cs the four corners, Cf the centre, dummies between them on vss; sum on metal5 straps over the top plates, col and out on metal2 beneath the bottom plates and dummies; a vss frame on metal3 and metal4 where a neighbour's plates would be | signoff/ortrim_caps.toml: caps_ratio, Cs/Cf from the AC current into sum held at 1.20 V, 30 samples at each corner (3.984 to 4.016); faults feedback_cap_width (Cf drawn 11.08 um square, which passes DRC and LVS) caught by caps_ratio, and caps_out_over_sum caught by LVS; SIGNOFF PASS in the CI run of commit 926d043, caps_ratio 3.9941 to 4.0019 |
| ortrim_switch | 203 um2 (10.9 by 18.7 um) | NMOS and PMOS of the transmission gate in the middle, each half-size dummy mirrored beside it about the gate, the inverter above; a and b at the two lower corners, short | signoff/ortrim_switch.toml: switch_charge, the signed charge left on 1.4 pF as the switch opens from 1.20 V, either side, 30 samples at each corner (within 0.4 fC); SIGNOFF PASS in the CI run of commit 926d043, -0.173 to 0.353 fC |
| ortrim_strongarm | 2046 um2 (25.5 by 80.2 um) | input pair and both cross-coupled pairs each in two common-centroid rows, the output latch and the local clock drivers beside them; matched nets wired as mirror images about the centre | signoff/ortrim_strongarm.toml: latch_offset, mean plus and minus three sigma of the input-referred offset over 30 samples at each corner (within 15 mV); SIGNOFF PASS in the CI run of commit 926d043, -9.73 to 7.65 mV |
| ortrim_colload | 236 um2 (12.7 by 18.7 um) | the cascode stacked on the sink, two fingers each | signoff/ortrim_colload.toml: colload_current, the current at col from 0.55 V to 1.2 V against its value at 0.9 V (within 2 %); SIGNOFF PASS in the CI run of commit 926d043, 0.217 to 0.264 % |

![ortrim_ota](doc/ortrim_ota.png) ![ortrim_trimdac](doc/ortrim_trimdac.png)

![ortrim_caps](doc/ortrim_caps.png) ![ortrim_switch](doc/ortrim_switch.png) ![ortrim_strongarm](doc/ortrim_strongarm.png) ![ortrim_colload](doc/ortrim_colload.png)

Each configuration holds its cell alone, biased by bench devices, and passes DRC in both of the kit's decks and LVS before its row is simulated on the extracted cell. `make pictures` redraws the PNGs from the built layouts.

## Building and testing

The project needs ngspice with d_cosim and Icarus Verilog, xschem, Magic, Netgen and KLayout with the sky130A PDK under `$PDK_ROOT`, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` for the trim search's flow, gnuplot for `make plots`, and the sign-off command `signoff`, which is installed on the design machines and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the trim search and draws the six layouts |
| `make sim` | all of that, then the nominal channel testbench at typical, without the mismatch samples (66 s once the build is done, on 2026-12-26 19:31 UTC) |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the short benches once at the five crossings of the specification's ranges (outside CI) |
| `make sweep` | on the model, from the last sign-off run, at each corner: calibrations of 2,000 drawn offsets and the output transfer in Icarus, then 2,000 tracking columns warmed from -40 C to 125 C and held for 10,000 frames in Verilator; into doc/sweep (outside CI, four processes at a time) |
| `make plots` | the datasheet's curves in doc/ from their benches and the last sign-off run (outside CI) |
| `make pictures` | the layout PNGs in doc/ (outside CI) |

`.ci/run` installs what the build uses and runs `make test`, which ends by printing the processor minutes of each bench and fault (benches/bench_times.tcl) and the open items. CI is held to 1200 s and 140 processor minutes on the 8 cores of the machine on which the CI run of commit 9396135 took 1059 s and 106.8 processor minutes. The machine of the present runs is slower: the same benches (commit ffed936) took 2210 s and 203.9 processor minutes on it, and the CI run of commit 926d043, with tracking and the six drawn cells, 2164 s and 223.0. Scaled by that pair, the present work would take about 1040 s and 117 processor minutes on the first machine, inside both limits, but the limits can't be read directly here, and signoff/pending says so (ci_budget). Runs on this machine scatter: the CI run of commit 7d55799, whose circuits and sign-off tables are those of 926d043, took 2693 s and 283.3 processor minutes (19:33 to 20:18 UTC). The channel bench took 120.2 processor minutes here (121.2 for commit ffed936), the trim bench 22.7 (31.3), tracking 7.2, and the four new cells' own configurations 5.9 together.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics; ortrim_trimdac and ortrim_trimref are written by the Tcl scripts beside them |
| spice/ | ortrim_afe, hand-written SPICE above the leaf cells |
| layout/ | the Magic scripts of the six drawn cells, and the script that draws their pictures |
| rtl/ | the trim search and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the channel, and the sweep that runs it over long records |
| flow/ | the OpenROAD flow of the trim search on sky130_fd_sc_hd, its constraints and its timing script |
| benches/ | ngspice testbenches, one for each analysis (below), the Tcl command benches (model, logic, booster, tracking) and measurements, each with its own tests, and logic.inc, the trim search's d_cosim hookup that the channel and tracking benches share |
| signoff/ | sign-off configurations, the locked limits, the pending list, and the crossing configuration (signoff/crossings, outside CI) |
| tests/ | the project's own tests, their cases, and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, the model's records (doc/sweep) and the PNGs |

| Bench | Circuit | Prints |
|---|---|---|
| channel | 1 us supply ramp, pixel, column, ortrim_afe and the trim search in d_cosim, clocked by an XSPICE oscillator that the analog solver does not see; calibrates from cal_en at the ramp's end, then reads a pixel | cal_us, code, offset_mv (the larger of out with S_rst closed and a quarter of out after it opens), gain, power_uw, kick_mv, reset_residue_mv, col_slope_mv_us |
| settle | ortrim_afe driven through 10 kOhm and 1 pF of column, 0.8 V steps down and up, then a 10 mV step | settle_us, overshoot_pct |
| gain | OTA with its bias and the real trim DAC, output servoed to nine levels from 0.40 V to 1.20 V and to 1.26 V at code 32, and at 0.40, 0.80, 1.20 and 1.26 V at codes 0 and 63; stack margins from copies of the stack devices driven at the OTA's node voltages | gain_min_db, gain_cal_db, margin_min_mv |
| loop | gain-of-4 and unity-gain loops with 1 TOhm across Cf and the real trim DAC at code 32, and the trim reference's loop | pm_deg, pm_reset_deg, pm_trimref_deg, ugf_mhz, out_dc |
| booster | command (benches/booster.tcl): the OTA's simulated netlist with each booster output split from its cascode gates, in the gain-of-4 loop; voltage and current injection at the split | pm_pbooster_deg, pm_nbooster_deg, out_dc_error_mv |
| iref | ortrim_iref into ortrim_cbias, ramps of 1 us and 1 ms, then 1.62 V to 1.98 V | startup_us, change_pct |
| trim | OTA, DAC, trim reference and bias at codes 0, 31, 32 and 63 | offset_to_range (signed), lsb_mv, range_mv |
| integrate | OTA, capacitors, switches and DAC through one reset and integrate phase of the search, with and without 0.2 mV at the input | step_mv, integration_gain |
| noise | pixel follower, column and ortrim_afe amplifying, .noise from 1 Hz to 10 MHz (an estimate), with each device group's share | out_uv (pixel reset device left out), follower_uv, ota_uv and the other groups |
| drift | DC search for the code at the corner, the same code read at 125 C and at -40 C | drift_mv (magnitude at 125 C), drift_hot_mv and drift_cold_mv (signed) |
| model | command (benches/model.tcl): one transient of the OTA, trim DAC, capacitors and switch, each alone with the bias, gives the model's parameters; the model and the transistor channel then take the same 0.15 V column step; .noise of the OTA integrating on its load and of the latch's input pair gives the decision noise (an estimate) | error_mv, cap_ratio, gain_db, gm_us, tau_ns, lsb_mv, offset_mv and the other parameters, decision_noise_uv |
| logic | command (benches/logic.tcl): the self-checking Icarus benches of ortrim_cal around the model, the search's (tests/ortrim_logic_tb.sv) and the tracking's (tests/ortrim_track_tb.sv), and the reset test | failures, unknown_outputs |
| tracking | command (benches/tracking.tcl): a DC search for the code at the corner and the offsets to plant at the major carries, then one transient of the front end and the logic in d_cosim that loads c + 2, c - 2 and c, each followed by a check, and then each carry's code with its planted zero and a check | vote_1 to vote_3, votes_astray, carry_mismatches, carry_offset_15, _31 and _47, offset_mv, read_change_mv, offset_dc_mv |
| flow | command (flow/run.tcl): ortrim_cal through OpenROAD-flow-scripts at the slow and fast corners, then the logic bench on the routed netlist | setup_slack_ns, hold_slack_ns, violations, gate_failures |
| gain (signoff/ortrim_ota.toml, benches/ota_gain.sp) | the drawn OTA alone, biased by bench devices | gain_min_db |
| dac (signoff/ortrim_trimdac.toml, benches/dac_steps.sp) | the drawn DAC alone at all 64 codes, idac and the folding-node level set per corner | step_error_lsb, lsb_na, half_na |
| caps (signoff/ortrim_caps.toml, benches/caps_ratio.sp) | the drawn capacitor array alone, sum held at 1.20 V, col and out driven in turn at 1 MHz | ratio, cs_ff, cf_ff |
| charge (signoff/ortrim_switch.toml, benches/switch_charge.sp) | the drawn switch alone opening from 1.20 V with 1.4 pF on one side and the other held, both ways round | charge_fc (the larger), charge_a_fc, charge_b_fc |
| offset (signoff/ortrim_strongarm.toml, benches/strongarm_offset.sp) | the drawn latch alone with 2 pF on each input, its trip point found by halving in short transients of one reset and one strobe | offset_mv |
| current (signoff/ortrim_colload.toml, benches/colload_current.sp) | the drawn column load alone, biased by a bench copy of the cascode bias, col swept from 0.55 V to 1.2 V | change_pct, current_ua, low_pct |

benches/dac_kick.sp steps the trim code through every change that a tracking check makes at the major carries and prints how long the offset takes to settle to a tenth of an LSB. It sized the check's waits and runs by hand only, through its own configuration (`signoff sim signoff/kick/ortrim_kick.toml kick --corner ss_125C_1v62 --samples 0`). benches/wire_caps.tcl sums the extracted capacitance of chosen nets (`tclsh benches/wire_caps.tcl build/extracted/ortrim_trimdac.spice trimp trimn`).
