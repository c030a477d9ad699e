# Latch layout drawn in micron units

The layout script of ortrim_strongarm set Magic's units to microns before it drew the device cells, so that `select bbox` would report the gate and its contact in microns. The kit's generator then drew every device without its guard ring and at the wrong size, the ring sizes read back from the FIXED_BBOX property were wrong, and the cells were placed on top of each other. Magic's DRC in the script counted 1433 errors (2026-12-26 about 17:36 UTC, in the session that drew the cell, whose outputs were not kept).

The generator works in Magic's own units. The script now sets microns only around the read-back of each device cell and restores the units before it draws the next one.
