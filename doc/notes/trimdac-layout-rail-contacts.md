# Tap rail contacts across abutting unit cells

The unit cells of ortrim_trimdac abut in rows, and each carries a substrate tap rail along its bottom edge. With the tap and mcon contacts drawn over the full width of the cell, and the guard ring's rail pieces drawn in the top cell, Magic reported 2198 errors of contacts that abut or partly overlap between subcells. Magic refuses a contact cut that is split between cells, even where the merged shape would be legal.

The rail's diffusion, local interconnect and metal1 still run the full width and merge with the neighbours, but its contacts stop 0.2 um short of each end, and the pieces that join the rails to the guard ring carry no contacts. The figures are from the DRC count that the layout script printed in the session that drew the cell, whose outputs were not kept.
