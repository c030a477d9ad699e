# Latch kick on its reference

The drawn latch's input pair was doubled (W=16 in eight fingers) to hold its own offset row (note: offset spread of the drawn StrongARM latch), which doubled the charge that its tail pulls out of each input as it strobes, to about 40 fC. In the channel out carries about 2.3 pF, while the latch's other input sat on vref with the testbench's 10 pF, so the dip was larger on out and the latch decided as if its offset were 5 to 6 mV.

`signoff run signoff/ortrim.toml` on the drawn front-end cells (2026-12-26 18:10 to 18:42 UTC) missed tracking_carries at ss_125C_1v62: the decisions at codes 15 and 31 read low against the operating points' +0.053 and +0.048 mV, where one integrate phase moves out by about 5.8 mV. The same tracking run with the former latch schematic gave no mismatch, and with the former switch and the new latch two (18:43 to 18:46 UTC), so the latch alone moved the decisions. The latch's own bench with out's 2.3 pF on inp and the channel's vref network on inn put the trip point at +4.75 to +6.15 mV at the four corners, against -0.45 mV with equal inputs.

## Fix

The latch now takes vref through 20 kOhm (res_high_po, L=3.5 um) onto a 2.3 pF MIM capacitor of its own, in ortrim_afe, so that both inputs dip alike. The latch's bench with that network gave -0.45 mV at every corner, and 10 kOhm onto 2 pF gave -1.45 to -1.75 mV (18:49 UTC, no mismatch). The 46 ns time constant lets the reference recover long before the next strobe, 2.4 us later. The tracking bench then gave no mismatch at any corner (18:49 to 18:52 UTC), and the nominal channel at ss_125C_1v62 kept its figures (offset 0.116 mV, gain 3.9897). The MIM capacitor's own corners move it by about 12 %, which leaves about 2 mV of the dip at the slow and fast corners.
