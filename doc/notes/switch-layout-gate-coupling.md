# Gate wires of the drawn switch

The first drawn switch, with 1.43 um PMOS dummies as on the schematic, missed its row by a wide margin: 0.156 to 0.696 fC, with 51 of 120 samples above 0.4 fC (`signoff run signoff/ortrim_switch.toml`, 2026-12-26 17:46 UTC). The extraction gave each of a and b 0.47 fF to enb, 0.18 fF to end and 0.13 fF to en. As the switch opens, enb rises while en and end fall, so about 0.16 fF of net coupling times the supply was left on the floating side, +0.22 to +0.39 fC at the four corners. With those capacitors taken out of the extracted netlist, the charge was that of the schematic within 0.002 fC.

A device extracted alone has only 0.11 fF from Mp's gate to one strip, 0.10 fF from a PMOS dummy's gate to its two strips and 0.02 fF from Mn's gate to one strip. Most of the coupling comes from the wires. Extractions with single wires taken out put about 0.13 fF on the two enb lines and the first inverter's output, 0.12 fF on the NMOS dummies' gate pads and wires beside the strips of the NMOS row, and 0.11 fF on the en line where it crosses Mp.

The PMOS dummies now take that charge back. At 1.56 um they leave -0.024 to +0.050 fC at the four corners on the extracted switch, and the sign-off's 120 samples spread from -0.173 to 0.353 fC. The schematic alone now leaves about -0.3 fC, so the channel must simulate the extracted switch. With all cells as schematics, out sat 1.0 to 1.5 mV above its closed level after S_rst opened at ss_125C_1v62 and ff_125C_1v98. With the switch and the column load extracted, offset_open_mv was 0.010 to 0.073 mV at the four corners (channel bench, OTA and trim DAC as schematics, runs by hand).
