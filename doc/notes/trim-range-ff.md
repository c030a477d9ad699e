# Trim range at ff, 125 C

With 60 string segments the half range at ff, 125 C was 12.3 mV, and the 30-sample run put mean minus three sigma of offset_to_range at -0.764, outside the specification's 0.75. The untrimmed offset there has a mean of -1.4 mV and a sigma of 2.7 mV, above the 2.5 mV budget of the OTA. The string is now 57 segments, which raises the LSB by 5 % at every corner (0.40 to 0.43 mV) and the half range to 12.5 mV or more. The LSB at ss, -40 C is then the closest to its 0.44 mV bound, so the range can't grow much further by the trim reference alone.

The figures above are from a 30-sample trim run of an earlier session on the circuit of that time, and its outputs were not kept. In the sign-off run of 2026-12-25 12:14 UTC (commit 2b2a47a, schematic) the row reads -0.606 at ff, 125 C, and the untrimmed offset there has a mean of -1.95 mV and a sigma of 1.94 mV.
