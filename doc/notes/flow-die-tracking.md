# Flow die for the tracking logic

With tracking added, the flow stopped at global placement: "Utilization 105.810 % exceeds 100%" (`signoff sim signoff/ortrim.toml flow`, 2026-12-26 11:34 UTC). Synthesis gave 3124 um2 of cells against the 3363 um2 core of the 70 um die that the search alone had used at 53 %.

## Cause

The check adds a held-code register beside trim, the vote count and its direction, the slot and recovery counts and the trial-code arithmetic, about as much logic again as the search.

## Fix

The die is 90 um by 90 um, with the core 5.52 um inside it on the left and bottom, as before, which gives about 6200 um2 of core.
