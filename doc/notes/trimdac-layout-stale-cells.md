# Trim DAC layout drawn over an earlier run

A run of `make layout` gave 4687 errors in Magic's DRC and an LVS failure in which every port was shorted to the substrate, although the same script gave a clean cell in an empty folder. Magic's load reads a .mag of that name from the working folder when one exists, and build/layout still held the unit cell and the inverter cell written by an earlier version of the script. The new geometry was painted over the old.

The script now creates each of its cells with `cellname create` before it loads it, so nothing is read from disk, and it writes only the GDS. The figures are from `make layout` and `signoff extract` in the session that drew the cell, whose outputs were not kept.
