# Via1 on the generator's strips and pads

The kit's MOS generator draws each source and drain strip as metal1 0.23 um wide and each gate pad as metal1 0.23 um tall. A via1 of the minimum 0.26 um drawn on them looks fine in Magic's edit cell, but the sign-off DRC of the GDS found 1272 markers of via.5a and 264 of met2.5 in Magic's rules, and 66 of m2.5 in KLayout's. Via1 needs 0.085 um of metal on two opposite sides, and the corners of the via stuck out of the narrow wire in the other direction. Spines that carried a single via2 also failed the metal3 minimum area (m3.6).

The layout script now carries metal1 0.035 um past each via1 along the strip or pad that it lands on, ends every metal2 track 0.2 um past its last via, and makes every spine at least 0.9 um long. The figures are from the first `signoff run --only drc,lvs` on the drawn cell in the session that drew it, whose outputs were not kept.
