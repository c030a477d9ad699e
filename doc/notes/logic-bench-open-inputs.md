# Logic bench with the tracking inputs left open

Once ortrim_cal had gained track, load and code_in, the logic bench's search still passed on the RTL, but on the routed netlist every one of its 5,284 calibrations ended on code xxxxxx with cal_done unknown (`signoff sim signoff/ortrim.toml flow`, 2026-12-26 11:35 to 11:52 UTC, 40,567 failures in all). The tracking cases also failed there, each at its first change of trim.

## Cause

The search cases instantiated ortrim_cal without the new ports, so track, load and code_in floated. In the RTL a floating track only made the start condition unknown, and an `if` on an unknown condition takes the else branch, so the search ran as before. In the gate netlist the unknown reached the state register through the cells, and every output became unknown. The tracking cases compared trim against cal_busy on every change of trim. With the cells' unit delays, cal_busy rises a gate delay after trim changes at the load, so the comparison saw a change with cal_busy still low, and a check started 1 ns after a clock edge was read too early.

## Fix

The search cases tie track and load low and code_in to zero. The tracking cases compare trim and cal_busy at the falling clock edges, when the netlist's delays have settled, and read the outputs 20 ns after an edge rather than 1 ns.
