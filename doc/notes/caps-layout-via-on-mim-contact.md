# Via4 on the MIM contact

The first layout of ortrim_caps put a via4 at the centre of each active unit, so that the metal5 sum straps could land straight on the top plates. The layout script's DRC count was 5, one for each active unit, with Magic's reasons "Can't overlap those layers" and "This layer can't abut or partially overlap between subcells". The kit's generator covers the whole top plate with its MIM contact (mimcc), and Magic's rules make that contact unstackable, so a via4 may neither sit on it nor touch it.

Each active plate now reaches out on metal4 across its own bottom plate's edge to a via4 in the column gap, 0.1 um clear of the contact and 0.715 um from the dummy's plate beside it, and the strap of its row passes over that via. The tabs of the four Cs units and of Cf are drawn alike, so the small coupling each adds to its own bottom plate keeps the ratio. The figures are from the DRC count that the layout script printed on 2026-12-26 at about 17:34 UTC, whose output was not kept.
