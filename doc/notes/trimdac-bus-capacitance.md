# Trim DAC bus capacitance

The steering switches of ortrim_trimdac drain into trimp and trimn, which are the folding nodes of the OTA. Every femtofarad of wiring on them lowers the OTA's second pole, and the schematic assumes 10 fF.

## Cause

The first layout ran 19 metal2 tracks at a 0.5 um pitch through every row of the 11 by 11 array, 209 um long, with trimp between idac and trimn and trimn between trimp and vdd. The sidewall coupling of those runs, together with the metal1 drain stubs that climbed through the whole track band, gave 733 fF on trimp and 716 fF on trimn.

## Fix

The two switches now sit at opposite ends of the unit cell, and every odd column is placed mirrored. One column edge therefore carries two trimp drains and the next carries two trimn drains. Each drain of a trim unit climbs through a via stack to a 0.4 um metal4 branch on its column edge. The five trimp branches run north to a metal4 header above the guard ring and the five trimn branches run south to a header below it, where both ports are labelled. A trimp branch lies 19 um from the nearest trimn branch, well outside Magic's 8 um side halo, so the two nets no longer couple.

A row carries only the tracks that its units use (at most 11), and each track stops at its last via. Drains on any other net reach their track through a metal1 stub drawn in the top cell. The unit cell is 10.8 um high instead of 14.6 um. The assignment of units to bits, the diode and the dummies is unchanged, and a unit and its point-symmetric partner always have the same orientation.

## Results

The sums include every C line of the extracted netlist that touches the net. You can repeat them with `tclsh benches/wire_caps.tcl NETLIST trimp trimn`.

| Figure | First layout | Reworked layout | Unit |
|---|---|---|---|
| trimp wiring | 733.3 | 78.0 | fF |
| trimn wiring | 716.3 | 77.9 | fF |
| trimp to trimn | 261.4 | 0 | fF |
| trimp to idac | 265.4 | 5.4 | fF |
| trimn to vdd | 258.7 | 0.1 | fF |
| Cell size | 226.9 by 177.2 | 225.3 by 136.4 | um |
| Area | 40295 | 30781 | um2 |
| Worst DAC step error over four corners and 30 samples | 0.239 | 0.202 | LSB |

The first layout's figures come from `signoff run signoff/ortrim_trimdac.toml --out build/signoff/dac-run`, and the reworked layout's from the same command with `--out build/signoff/dac-run2 -j 2`, both read from the netlists that those runs extracted. Most of the remaining 78 fF is metal4 to substrate and to the vss rails that the branches cross.
