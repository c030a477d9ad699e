# Switch charge under mismatch

The switch's own row holds the signed charge left on 1.4 pF as it opens from 1.20 V within 0.4 fC, over 30 mismatch samples at each of the four corners. With the sizes that the channel had used (Mp 6/0.5 um, PMOS dummies 2.8 um), the schematic missed it before anything was drawn. `signoff sim signoff/ortrim_switch.toml charge --schematic --samples 30` at the four corners gave -0.435 to 0.296 fC, with one sample outside (-0.435 fC at ss_n40C_1v62, sample 22), while the nominal charge was only -0.023 to 0.085 fC.

A hand run at tt that moved the gate of each device by 10 mV in turn showed where the spread comes from. Mp leaves 0.071 fC per sigma of its threshold on both sides, and each PMOS dummy 0.098 fC on its own side. Every NMOS device and the inverters leave less than 0.001 fC. The kit's mismatch coefficient for pfet_01v8_lvt is 10.9 mV um, over three times that of nfet_01v8.

The charge that a threshold offset leaves is the gate capacitance times the offset, so it grows with the square root of the gate area. At a fixed on-resistance the area goes with L squared, and L stays at 0.5 um to hold the leakage down (note: switch PMOS sizing). Mp is therefore 3/0.5 um, and its dummies half of that before the layout trim. The table gives the cost, from hand runs of a single device, and of the loop and integrate benches with the OTA and trim DAC as schematics and the switch as it was on the schematic (6/0.5 um) or as drawn (3/0.5 um). During the integrate phase S_cal holds sum at vref against the current that Cf draws as out ramps, so its on-resistance costs some of the step.

| | Mp 6/0.5 um | Mp 3/0.5 um |
|---|---|---|
| On-resistance at 1.20 V, ss, -40 C, 1.62 V | 2.1 kOhm | 4.4 kOhm |
| Leakage off, ff, 125 C, 1.62 V, 1.26 V to 0.40 V | 22 pA | 74 pA |
| Phase margin of the reset loop, ff_125C_1v98 | 73.6 deg | 70.8 deg |
| Integration step for 0.2 mV, ss_125C_1v62 | 23.24 mV | 22.20 mV |
| Sigma of the charge on one side, schematic, 30 samples a corner | 0.11 fC | 0.08 fC |

On the schematic, the 120 samples then spread from -0.341 to 0.238 fC with 1.43 um dummies. The runs were made on 2026-12-26 between 17:30 and 18:00 UTC, and their outputs were not kept.
