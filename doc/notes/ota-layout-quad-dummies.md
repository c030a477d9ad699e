# OTA input quad dummies in LVS

The first layout of ortrim_ota drew each row of the input quad as one diffusion, with a dummy finger at each end that shared the outer drain strip. Its outer strip was tied to the same drain, so each dummy had its drain and source on trimp or trimn and its gate on vss. The match keeps such a device, because it drops a dummy only when drain, gate and source are all on one net, and it reported two nfet_01v8 more in the layout than in the schematic, on trimp and trimn. Tying the dummy gates to the drains would have dropped them, but it would have hung their gates on the folding nodes.

Each quad finger now has a diffusion of its own (the generator's doverlap 0), so the dummies lie wholly on vss and touch neither drain. The poly pitch stays the same across the row. The figures are from `signoff extract` on the first layout of the session that drew the cell, whose outputs were not kept.
