# Trim DAC devices drawn at the origin

The first layout of ortrim_trimdac called the kit's nfet and pfet generators straight into the unit cell and the inverter cell, after moving the box to each device's centre. Every device came out at the cell's origin, on top of the tap rail and of each other, and Magic's DRC in the layout script counted 3234 errors. The kit's MOS drawing routine resets the box to 0 0 before it draws, so the box position is ignored.

Each device is now generated into a cell of its own with magic::gencell_makecell and placed with getcell at its centre, which is what magic::gencell does for an interactive user. The figures are from the DRC count that the layout script printed in the session that drew the cell, whose outputs were not kept.
