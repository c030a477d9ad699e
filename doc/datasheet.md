# Ortrim column readout channel

Ortrim amplifies the reset-to-signal difference of one pixel column by four and passes it to the 2 pF sampling capacitor of a column ADC. It is built for an automotive camera sensor on SKY130, where each column's own offset would otherwise show up as fixed-pattern noise that drifts between a cold start and a hot engine bay. At every power-up a successive-approximation search trims the amplifier's offset with a 6-bit current DAC, so that the input-referred offset stays within 1.0 mV from -40 C to 125 C and from 1.62 V to 1.98 V. The calibration takes 16.8 us and needs no test equipment, and a check of 22 us in each frame's blanking keeps the code as the channel warms up.

The channel consists of a 3T pixel and a cascoded NMOS column load, a capacitive-feedback amplifier with a gain of four on a gain-boosted folded-cascode OTA, a constant-gm current reference with a four-level cascode bias network (NCRS, NCAS, PCAS, PCRS), the trim DAC with its reference, a StrongARM latch, and the trim search in SystemVerilog. The bias network holds every cascode in saturation while the output swings from 1.20 V down to 0.40 V on a 1.62 V supply at any corner.

## Block diagram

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

The analog front end `ortrim_afe` (spice/ortrim_afe.spice) holds every analog block but the pixel. You connect it to the trim search `ortrim_cal` (rtl/ortrim_cal.sv), whose outputs drive the front end through sky130_fd_sc_hd buffers on the channel's own supply.

## Pins

| Front-end pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | channel supply |
| col | inout | about vdd - 0.9 V at pixel reset | column line, which carries the 5 uA column load |
| out | output | 0.40 V to 1.26 V | amplifier output into the 2 pF of the column ADC |
| vref | input | 1.20 V | reset level of out, from the chip's reference |
| sw_rst, sw_cal | input | CMOS at vdd | close S_rst and S_cal while high |
| cmp_clk | input | CMOS at vdd | strobes the latch on its rising edge |
| half, trim5 to trim0 | input | CMOS at vdd | trim code and the half-LSB cell |
| cmp_q | output | CMOS at vdd | high when out was above vref at the last strobe |

| Logic pin | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low, which returns the code to 100000 |
| cal_en | input | a rising edge, sampled by clk, starts a calibration (a high level when rst_n is released counts as one) |
| phi_rst | input | while cal_busy is low, sw_rst follows it through gates alone |
| cmp_q | input | latch decision |
| track | input | a rising edge, sampled by clk, starts one tracking check; ignored unless cal_done is high and cal_busy low |
| load, code_in[5:0] | input | a rising edge of load, sampled by clk, writes code_in into the held code, sets cal_done and clears the vote count |
| trim[5:0], half | output | trim code, held after calibration; a trial code only while cal_busy is high |
| sw_rst, sw_cal, cmp_clk | output | switch and latch controls, with S_rst and S_cal breaking before they make |
| cal_busy | output | a search, a check or the DAC's recovery after a check or a load is running; out must not be sampled |
| cal_done | output | a code is held, from a search or a load |
| trim_end | output | the held code is 0 or 63, so tracking can move it one way only |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| vref | | 1.20 | | V |
| Clock | | 10 | | MHz |
| Load on out | | 2 | | pF |
| Output range | 0.40 | | 1.26 | V |

The corners behind every figure below are tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, with the kit's slow passives at ss and its fast passives at ff.

## Calibration

Deselect the pixel row and raise cal_en, at the earliest at the end of the supply ramp. The search waits 20 cycles for the bias to settle and spends 2 cycles starting, then decides the six bits from the MSB, with the half-LSB cell on so that it ends on the code nearest zero offset. Each bit takes 24 cycles:

| Phase | S_rst | S_cal | Cycles at 10 MHz |
|---|---|---|---|
| return out to its reset level | closed | open | 4 |
| integrate open loop, sum held at vref | open | closed | 18 |
| strobe the latch, keep or clear the bit | open | closed | 2 |

cal_done rises 167 cycles after the clock edge that samples cal_en, and the code is then held until the next rising edge of cal_en or rst_n. The half-LSB cell turns off and S_cal opens when the search ends. A rising edge of cal_en during a search restarts it.

## Reading a pixel

Select the row and raise phi_rst. Out then sits at vref plus the trimmed offset while col holds the signal level. Let phi_rst fall, wait at least 0.5 us, and reset the pixel. Out falls by four times the rise of col, and you sample it once col is static. The photocurrent must not flow while out is sampled, because the loop lags a moving column.

## Tracking between frames

A power-up calibration holds the offset at the temperature of the power-up, and the offset moves by up to about 0.8 mV from 27 C to 125 C. Tracking checks the held code c once a frame and moves it by one step when the offset has drifted by a whole LSB, so a camera that starts cold keeps its offset while it warms up.

Raise track once in each vertical blanking, with no row selected and col static, and wait for cal_busy to fall before the first row of the next frame. A check makes two decisions with the half-LSB cell off, each a hold, an integrate phase and a strobe as in the search:

| Phase | Trim code | S_rst | S_cal | Cycles at 10 MHz |
|---|---|---|---|---|
| hold while the DAC recovers, ending with the reset phase | c + 1 | closed | open | 60 |
| integrate open loop, then strobe | c + 1 | open | closed | 20 |
| hold while the DAC recovers, ending with the reset phase | c - 1 | closed | open | 60 |
| integrate open loop, then strobe | c - 1 | open | closed | 20 |
| recovery of the held code, cal_busy still high | c, or c + 1 or c - 1 after a move | closed | open | 60 |

A check therefore takes 220 cycles (22 us) from the clock edge that samples track to the fall of cal_busy. The first decision votes up if the offset at c + 1 is still negative, and the second votes down if the offset at c - 1 is still positive. Anything else, including votes both ways, is a hold. The code moves by one after four equal votes in a row, and a hold vote, a load, cal_en and rst_n clear the count. A code therefore holds while its offset lies within one LSB of zero on either side, and a code that has just moved sits near the middle of its new band, so decision noise at the edge of a band does not make a column's level step back and forth from frame to frame. At code 63 the up decision is skipped and at code 0 the down decision, and trim_end reports either end.

Each code change kicks the DAC's gate line, which recovers with a time constant of 1.0 to 1.5 us. The 60-cycle holds are sized from a transistor run at the major carries (15 to 16, 31 to 32, 47 to 48), where a change switches 31 or more units. At the worst carry and corner (47 to 49 at ss_125C_1v62) the offset is within a tenth of an LSB of its final value 4.26 us after the change, and within 0.015 mV after 6 us. The search at power-up does not wait in this way, and its figures above include the kick.

The tracking bench (benches/tracking.tcl) runs the front end with its drawn cells extracted and the logic in d_cosim at each corner, without mismatch. It loads the code two LSB above the searched one, then two below, then the searched code itself, with one check after each, and reads the offset with S_rst closed as cal_busy falls. It then plants an input offset that puts the zero a tenth of an LSB from the trial code across each major carry, on the side away from which the code change kicks the offset, and compares each decision with the sign that operating points give. The figures below come from the tracking bench of the CI run of commit 926d043, with the six drawn cells extracted (the same bench with the OTA and trim DAC alone extracted, `signoff sim signoff/ortrim.toml tracking` at 11:54 to 11:59 UTC, gave the same votes and offsets within 0.001 mV).

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | Limit |
|---|---|---|---|---|---|
| Searched code | 32 | 32 | 32 | 33 | |
| Votes from c + 2, c - 2 and c | down, up, hold | down, up, hold | down, up, hold | down, up, hold | toward c, then hold |
| Decisions at the carries against the operating points | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | every one |
| Offset read after the checks | 0.086 | 0.072 | 0.118 | 0.128 mV | 0.6 mV |
| Change of that read over the next 10 us | 0.3 | 0.2 | 1.3 | 0.1 uV | 50 uV |

Long records on the model (`make sweep` of 2026-12-26 from 14:29 UTC, section Long records on the model) give the warm-up and the hold over many columns, with the decision noise that .noise estimates for each integrate phase and each column's own drift:

| Figure, 2,000 columns | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | Limit |
|---|---|---|---|---|---|
| Worst offset in a warm-up from -40 C to 125 C at 1 C a frame | 0.602 | 0.625 | 0.569 | 0.592 mV | 1.0 mV, aim 0.6 mV |
| Columns within 0.6 mV through the warm-up | 1,999 | 1,994 | 2,000 | 2,000 | |
| Code changes in 10,000 frames at the corner's temperature | 0 | 0 | 1 | 0 | none |

The one change at ss_125C_1v62 corrected a code that a noise draw four times the decision noise had put 0.88 LSB from zero during the search. It is listed as a miss in signoff/pending, and so is the aim of 0.6 mV, which 7 of 8,000 columns exceed by up to 0.025 mV.

S_rst belongs to the check while cal_busy is high, so phi_rst has no effect then. As a check starts, S_rst is open for the first half cycle, whatever phi_rst was, because the switches close half a cycle after their phase begins. A rising edge of cal_en during a check abandons it and starts the full search, and a load abandons it and takes the loaded code, after which cal_busy stays high for the 60-cycle recovery. A track edge during a check is ignored. The code changes only at the end of a check, so a read never sees a trial code.

## Electrical characteristics

All figures come from `signoff run signoff/ortrim.toml` in the CI run of commit 926d043 on a clean clone (2026-12-26, from 18:52 UTC), unless a row names another run. The six drawn cells (OTA, trim DAC, capacitors, switch, latch and column load) are simulated from their extracted layouts (capacitance only), and the pixel and the bias chain from their schematics. Typical is tt_027C_1v80 without mismatch, or the mean of its 30 mismatch samples where the row takes samples. Minimum and maximum are taken over the four corners and, where the row takes them, over 30 mismatch samples at each corner.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Input-referred offset after calibration, magnitude | every corner, 30 samples each | 0.013 | 0.162 | 0.401 | mV | drawn cells extracted |
| Untrimmed offset, mean plus and minus three sigma, over the half range | 30 samples each corner | -0.359 | | 0.321 | | extracted OTA and DAC |
| Trim LSB | without mismatch | 0.472 | 0.502 | 0.518 | mV | extracted (model bench) |
| Trim LSB | 30 samples each corner | 0.446 | | 0.566 | mV | extracted OTA and DAC |
| Calibration time from enable | every corner and sample | | 16.753 | 16.753 | us | drawn cells extracted |
| Gain, pixel to output | every corner | 3.9875 | 3.9898 | 3.9901 | V/V | drawn cells extracted |
| Settling of a 0.8 V output step to 1 mV, slower edge | 2 pF load | 0.486 | 0.486 | 0.579 | us | drawn cells extracted |
| OTA open-loop DC gain, least over 0.40 V to 1.20 V | every corner | 80.0 | 87.3 | | dB | extracted OTA |
| Phase margin, gain-of-4 loop | every corner | 89.1 | 89.8 | | deg | drawn cells extracted |
| Phase margin, unity-gain reset loop | every corner | 68.7 | 69.5 | | deg | drawn cells extracted |
| Reference current change, 1.62 V to 1.98 V | each corner | 0.61 | 0.84 | 1.19 | % | schematic |
| Reference start-up after a 1 us or 1 ms supply ramp | every corner | | | 0.31 | us | schematic |
| Channel power with its bias | 1.8 V, 27 C | | 159.6 | | uW | drawn cells extracted |
| Offset drift, calibrated at 27 C and run at 125 C | tt process, 30 samples | 0.02 | 0.25 | 0.77 | mV | drawn cells extracted |
| Output noise, gain stage and column, 1 Hz to 10 MHz, pixel reset noise excluded | every corner, estimate from .noise | 552 | 631 | 702 | uV rms | drawn cells extracted |
| Model against transistors, settled output after a 0.15 V step | every corner | 0.25 | 0.26 | 1.65 | mV | model and drawn cells extracted |

The specification holds offset after calibration to 1.0 mV, calibration time to 20 us, settling to 1.5 us, the OTA's DC gain to 66 dB, the phase margin to 55 degrees, the reference's supply change to 2 %, power to 380 uW, and the model to 2 mV. Every one of these rows is met.

The output noise is a stretch row of the specification at 500 uV rms, and it is missed at every corner. ngspice has no periodic noise analysis, so the figure is an estimate from .noise with the switches in their read state. The noise bench prints each device group's share, and the OTA alone contributes 339 to 493 uV of it in the same run, the rest coming from the pixel follower, the column load and the bias. The offset drift, also a stretch row (2 mV), is met.

The model's agreement with the transistors fell from 0.36 to 1.65 mV at ff_125C_1v98 (and to 1.03 mV at ss_125C_1v62) once the drawn switch replaced the schematic one. The same model bench with the former switch schematic gave 0.34 mV there (a run by hand of commit 82fcba8 with that schematic, 2026-12-26 19:06 to 19:30 UTC). The drawn switch's smaller PMOS leaks more when hot (74 pA against 22 pA off, in a single-device run), and the model bench's step leaves both switches open on sum for 3.9 us before it reads out, so the difference is most likely that leakage charging Cf, which the model does not carry. The row holds 2 mV.

The trim DAC's gate line recovers with a time constant of about 1.2 us after a code change, which the search sees as a small error in its early decisions. The transistor figures above include it.

## Logic

The trim search and the tracking are synthesised and routed by the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.tcl) at 10 MHz, timed at the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty corners with a 5 % derate. The Liberty files nearest the channel's supply range are those at 1.60 V and 1.95 V, and none reaches 125 C. The figures below come from `signoff sim signoff/ortrim.toml flow` (2026-12-26, 12:55 to 13:09 UTC) on the logic as it stands.

| Figure | Value | Limit |
|---|---|---|
| Standard cells after routing, without fill and taps | 393, of which 40 flip-flops | |
| Die | 90 um by 90 um, 57 % utilisation | |
| Worst setup slack over both corners | 3.73 ns | 0 |
| Worst hold slack over both corners | 0.177 ns | 0 |
| Routing and antenna violations | 0 | 0 |
| Logic bench failures on the routed netlist | 0 | 0 |

The worst setup figure belongs to the 5 ns bound that the constraints put on the release of rst_n (flow/constraint.sdc), so that every register leaves reset in the same cycle. Inputs and outputs are budgeted a fifth of the period each.

The self-checking logic bench (benches/logic.tcl) runs two testbenches around the model. The search's (tests/ortrim_logic_tb.sv) calibrates 1,321 untrimmed offsets from -33 to +33 LSB in 0.05 LSB steps for each of four pairs of LSB (0.44 and 0.59 mV, the ends of the LSB's spread over 100 mismatch samples since the trim range was widened) and integration gain (110 and 155), with a latch offset of 5 mV of either sign. It checks the final code, the residual within half an LSB plus the decision error that the model's equations give, cal_done exactly 167 cycles after enable, S_rst and S_cal never closed together, and the read path with the clock stopped. The tracking's (tests/ortrim_track_tb.sv) runs 51 channels side by side:

| Case | What must hold |
|---|---|
| drift of 0.05, 0.1 and 0.2 LSB per frame, each sign, latch offset of 5 mV of either sign | offset at the held code within one LSB, plus four frames of drift, plus the decision error, at every frame; every move one step toward zero after four votes |
| warm-up from -40 C to 125 C at 1 C per frame, 10 uV/C of either sign, from a search when cold | as for drift |
| code 63 with the latch forced low, code 0 with it forced high, eight checks each | the code stays and no trial code wraps |
| zero 0.45 LSB above or below the searched code, latch voting outward whenever the trial code's offset lies within half an LSB of zero, eight checks | the code does not move |
| a move, three more votes, then a load two LSB off | the code holds for three checks, then returns to the searched code in eight and stays |
| three outward votes and a hold, four times over | the code does not move |
| track, cal_en, load, phi_rst and rst_n at seven points of a check | the documented result for each |

In every channel the code changes only while cal_busy is high, every read starts with the held code, and S_rst and S_cal never close together. Both testbenches ran with 0 failures on the RTL (`signoff sim signoff/ortrim.toml logic`, 2026-12-26 12:54 UTC) and on the routed netlist (the flow run above). The reset test found no unknown output after reset, after any of its releases, after a reset in the middle of a check, or after a release with load high.

## Model

model/ortrim_channel.sv is a real-number SystemVerilog model of the channel for chip-level simulation, with real-valued col, vref and out and the front end's digital pins. It runs in Icarus Verilog with `-g2012`. Its equations are:

- offset = OFFSET + LSB (code - 31.5) + HALF_STEP when half is high, plus DRIFT_COLD (27 - T) / 67 below 27 C or DRIFT_HOT (T - 27) / 98 above it, where T is the instance's temperature in C (27 unless a testbench sets it),
- reset (S_rst closed): out settles to vref + offset with the time constant (LOAD + CS + CIN) / GM,
- amplify (both switches open): the charge on sum is held, and out settles to the closed-loop level, whose gain is CS / (CF + (CS + CF + CIN) / GAIN), with the time constant TAU,
- integrate (S_cal closed): out moves at GM (offset' - (out - vref - offset') / GAIN) / (LOAD + CF), where offset' is the offset plus one normal draw of rms DECISION_NOISE, made as the phase begins,
- every move is limited by the slew currents, and out by its output range,
- the latch gives the sign of out - vref at the rising edge of cmp_clk.

The draws come from a splitmix64 generator and the Box-Muller method written in the model, so Icarus and Verilator give the same numbers from the same SEED. With DECISION_NOISE, DRIFT_COLD and DRIFT_HOT at 0 the model behaves as it did without them. A testbench can set the variables untrimmed, temperature, drift_cold, drift_hot and noise_state of each instance, which start at OFFSET, 27, DRIFT_COLD, DRIFT_HOT and SEED.

The model bench (benches/model.tcl) takes every parameter from one transient of the OTA, the trim DAC, the capacitors and the switch, each alone with the kit's bias, at the corner being signed off. It then gives the model and the transistor channel the same 0.15 V column step and compares their settled outputs. The parameters at the four corners, from the model bench of the same CI run:

| Parameter | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | Unit |
|---|---|---|---|---|---|
| GAIN, secant over the 0.6 V step | 91.8 | 79.3 | 92.4 | 88.5 | dB |
| GM | 192.8 | 169.8 | 174.3 | 216.0 | uS |
| TAU | 75.0 | 83.0 | 80.8 | 61.9 | ns |
| CS / CF | 3.9911 | 3.9921 | 3.9966 | 3.9957 | |
| CIN | 156 | 203 | 163 | 152 | fF |
| LOAD | 2.37 | 2.24 | 2.30 | 2.18 | pF |
| OFFSET (untrimmed, without mismatch) | -0.336 | -0.185 | -0.351 | -0.852 | mV |
| LSB | 0.502 | 0.518 | 0.472 | 0.485 | mV |
| HALF_STEP | -0.248 | -0.256 | -0.234 | -0.239 | mV |
| SLEW_RISE, SLEW_FALL | 19.4, 19.0 | 14.5, 13.1 | 21.5, 21.0 | 27.3, 27.2 | uA |
| Model against transistors | 0.26 | 0.25 | 1.03 | 1.65 | mV |

The model bench also estimates DECISION_NOISE, the rms input-referred noise that one integrate phase adds to a decision. ngspice has no periodic noise analysis, so this is an estimate from .noise. The OTA's input-referred spectrum, with its own bias and the trim DAC at code 32 at a reset's operating point and S_cal closed, is averaged over the 1.75 us for which S_cal is closed (power weight |sin(pi f T) / (pi f T)|^2 from 1 Hz to 10 MHz). The latch's own noise, from .noise of its input pair at the start of evaluation averaged over the time for which the pair integrates, is divided by the integration gain GM T / (LOAD + CF). The figures below come from the same CI run's model bench.

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | Unit |
|---|---|---|---|---|---|
| DECISION_NOISE (estimate) | 42.8 | 39.2 | 48.3 | 47.8 | uV rms |
| OTA alone | 42.7 | 39.2 | 48.3 | 47.8 | uV rms |
| Latch, before the integration gain | 192 | 152 | 214 | 243 | uV rms |
| Latch integration time | 652 | 825 | 1024 | 575 | ps |

The OTA's share counts flicker noise down to 1 Hz as if each phase drew it afresh, which errs high.

The drift bench also reads the signed change of the trimmed offset from the corner to -40 C and to 125 C, which the long records below draw from. In `signoff sim signoff/ortrim.toml drift --corner tt_027C_1v80` (30 samples, 2026-12-26 11:59 to 12:08 UTC, OTA and DAC extracted), drift_cold_mv read -0.117 to 0.343 mV (mean 0.095, sigma 0.118) and drift_hot_mv -0.765 to 0.133 mV (mean -0.238, sigma 0.199), with a correlation of -0.83 between the two. drift_mv read 0.023 to 0.765 mV there, and 0.019 to 0.767 mV in the CI run above with the drawn cells extracted.

The model leaves out noise other than the decision noise, the DAC's gate-line recovery after a code change, and the pixel. Use the transistor benches for those.

## Long records on the model

`make sweep` (model/sweep.tcl) runs four records at each corner, with the model's parameters from the model bench of a sign-off run. Two run in Icarus: 2,000 calibrations of untrimmed offsets, drawn with a fixed seed from the mean and sigma of that corner's trim_range figures, and a ramp of col by 0.2 V after a reset, so that out covers the 0.8 V range. Two run in Verilator, on 2,000 columns with the same offsets, each with its own drift drawn from the drift bench's samples and the corner's decision noise: a warm-up from -40 C to 125 C at 1 C for each frame after a search at -40 C, and 10,000 frames at the corner's own temperature after a search there, each frame holding one tracking check and one read with S_rst closed. doc/sweep holds every record, failures included, and a summary with the run time.

The records in doc/sweep were made on 2026-12-26 (from 14:29 UTC, 1972 s on 8 cores with four processes at a time, 129 processor minutes) from a folder laid out as a sign-off run and filled from `signoff sim` runs of the model bench at each corner and the drift bench at tt_027C_1v80 (the runs named above) and of the trim bench at the four corners with 30 samples (`signoff sim signoff/ortrim.toml trim`, 2026-12-26 11:35 to 11:51 UTC), all with the OTA and DAC extracted and the other cells as schematics. They were not made again once the capacitors, the switch, the latch and the column load were drawn, whose model parameters differ from those by up to 0.25 % in CS / CF, 30 fF in CIN and 3 % in TAU. Every one of the 8,000 calibrations ended within 0.263 mV of zero offset, and the transfer was a straight line within 0.001 mV, with a gain of 3.9979 to 4.0015 and the full 0.800 V swing at every corner, as in the records made before from the CI run of commit 9396135.

| Corner | Warm-up, worst offset (mV) | Warm-up, columns within 0.6 mV | Warm-up, above 1.0 mV | Hold, code changes in 10,000 frames |
|---|---|---|---|---|
| tt_027C_1v80 | 0.602 | 1,999 of 2,000 | 0 | 0 |
| ss_n40C_1v62 | 0.625 | 1,994 of 2,000 | 0 | 0 |
| ss_125C_1v62 | 0.569 | 2,000 of 2,000 | 0 | 1, a failure |
| ff_125C_1v98 | 0.592 | 2,000 of 2,000 | 0 | 0 |

The code change at ss_125C_1v62 followed a search decision that the decision noise had turned, and the warm-up's worst offsets exceed an LSB because the tracking moves a code only after the offset at the next code has changed sign in four checks in a row (note: held code moved after a search decision error). The model's DAC settles at once, so these records do not show the gate-line recovery described above.

## Curves

Each curve below was drawn by `make plots` (doc/plots.tcl), which lists the run behind each file in doc/plots.txt. All but the sweep's histogram, which comes from the model, are transistor runs with the OTA and trim DAC from their extracted layouts and the other cells as schematics, made before the capacitors, the switch, the latch and the column load were drawn. They were not drawn again for this datasheet, so they show the channel as it was then, with the sizes of the former switch and latch.

![0.8 V output step](ortrim_settle.png)

![OTA open-loop gain against output level](ortrim_gain.png)

![Gain-of-4 loop gain and phase](ortrim_loop.png)

![Trim transfer](ortrim_trim.png)

![Offset before and after calibration](ortrim_offset.png)

![Residual offset of the model sweep](ortrim_calibration.png)

![Output noise spectrum](ortrim_noise.png)

## Layout

Six cells are drawn in Magic by one script each (layout/), pass DRC in both of the kit's decks and LVS, and are simulated from their extracted netlists (capacitance only) in every bench above: the OTA, the trim DAC, the capacitors, the switch, the latch and the column load. The pixel, the reference, the cascode bias and the trim reference are still schematics, and ortrim_afe carries estimated loads for the routes between cells. Antenna rules were not run on any cell.

| Cell | Area | Width by height | Layout |
|---|---|---|---|
| ortrim_ota | 7280 um2 | 44.2 by 164.8 um | common-centroid input quad with dummy fingers at both ends; PMOS sources, NMOS sinks and booster pairs interdigitated |
| ortrim_trimdac | 30781 um2 | 225.4 by 136.6 um | one unit cell placed as an 11 by 11 array, each bit's units spread symmetrically about the centre, a ring of dummy units with the sink and wires but not the switches |
| ortrim_caps | 1800 um2 | 40.3 by 44.7 um | 3 by 3 array of 250 fF MIM units, Cf in the centre, Cs at the corners and dummies between; sum on metal5 over the top plates, col and out on metal2 under the bottom plates |
| ortrim_switch | 203 um2 | 10.9 by 18.7 um | transmission gate with each half-size dummy mirrored beside its device, a and b kept short |
| ortrim_strongarm | 2046 um2 | 25.5 by 80.2 um | input pair and both cross-coupled pairs in common centroid, matched nets wired as mirror images, the output latch beside them |
| ortrim_colload | 236 um2 | 12.7 by 18.7 um | cascode stacked on the sink |

Magic extracts the metal4 over each MIM unit's metal3 plate as wiring in addition to the kit's MIM model, about 11.7 fF a unit. It adds 4.7 % to Cs and Cf alike, so the ratio is unaffected.

![OTA layout](ortrim_ota.png) ![Trim DAC layout](ortrim_trimdac.png)

![Capacitor array layout](ortrim_caps.png) ![Switch layout](ortrim_switch.png) ![Latch layout](ortrim_strongarm.png) ![Column load layout](ortrim_colload.png)
