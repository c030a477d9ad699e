# Guard ring metal at the corners

The generator puts mcon and metal1 on a side of a device's guard ring when its viagl, viagr, viagt or viagb is set, as a percentage of that side. At 100 % the four sides meet at the corners, and the ring of a 2 um device alone fails mcon.2 and met1.1 there. At 90 % the sides of the small booster and level-shift rings stop less than 0.14 um apart, and the sign-off DRC found 36 met1.2 markers in Magic's rules and 32 in KLayout's at their corners.

The layout script now draws each device once to read its ring (the FIXED_BBOX property), then draws it again with a coverage that stops each side's metal1 0.5 um short of the corners. The sides still join through the ring's local interconnect, and neighbouring rings are joined by metal1 bridges. The figures are from the second `signoff run --only drc,lvs` on the drawn cell in the session that drew it, whose outputs were not kept.
