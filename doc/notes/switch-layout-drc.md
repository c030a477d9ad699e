# Via pads in the switch layout

The first layout script of ortrim_switch drew every via1 as a 0.26 um square with metal1 carried along the strip, and every via2 as a bare 0.40 um square, and Magic's DRC in the script counted 199 errors. Most were met2.5, where a via1 stood at the end of a wire or alone on a pad with no metal2 past it, and via2.4a and met3.4, where a via2 had no metal2 or metal3 beyond its own square.

The script now carries metal2 as well as metal1 along the strip or pad under each via1, ends every metal2 wire 0.035 um past its last via1, and draws each via2 on a metal2 pad of 0.50 um and a metal3 pad of 0.46 um, as wide as the metal3 wires. Three slips followed and were mended in turn: the via2 of end sat 0.04 um from a dummy's gate wire, the a and b wires on Mn's strips came within 0.11 um because their ends ran past the vias, and the via1 on each inverter's PMOS drain was drawn at the via2's place instead of on the strip. The counts went from 199 to 8, then 4 twice, then 0, as printed by `make layout` in the session that drew the cell, whose outputs were not kept.
