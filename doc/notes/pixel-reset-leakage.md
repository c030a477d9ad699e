# Pixel reset device leakage

The reset device was first a pfet_01v8 of 0.42/0.15 um. At ff, 125 C and 1.98 V it leaks about 3.2 nA when off, which is more than the 2.4 nA of the full-scale photocurrent in the testbench, so the photodiode barely moved. A pfet_01v8_lvt of 0.42/0.35 um leaks about 200 nA there. The pfet_01v8_hvt of 0.42/0.15 um leaks about 60 pA and gives about the same turn-off kick, so it is used. A hard reset still reaches vdd with the gate at 0 V at ss, -40 C and 1.62 V.

After the reset opens, the photodiode sits above vdd by the kick (23 to 37 mV). At 125 C the reset device then conducts weakly in reverse, and the dark pixel relaxes toward vdd at up to 6 mV/us at ff. The column must be read with col static, as the channel testbench already does.

With a 2 um row select device the follower gain fell to 0.52 at the top of the swing at ss, -40 C and 1.62 V, because the select device gate is only at vdd. A 4 um device keeps it at 0.69 or more.
