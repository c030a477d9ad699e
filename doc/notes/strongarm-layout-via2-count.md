# Via2 errors counted in the latch layout script

The first complete layout of ortrim_strongarm drew each via2 as a 0.40 um square on 0.26 um metal2 tracks and 0.40 um metal3 spines. Magic's DRC in the layout script counted 756 errors, which it listed as via2.4a and met3.4 at the via2s, while a fresh Magic that read the written GDS counted none (2026-12-26 about 17:37 UTC, in the session that drew the cell, whose outputs were not kept). Magic checks a drawn via2 as the contact itself and wants metal2 and metal3 to reach past it, but the GDS puts a 0.2 um cut inside the square.

The script now draws via2 at 0.28 um on 0.28 um tracks, under 0.40 um spines, so that its own count is zero and means something.
