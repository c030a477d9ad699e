# Loop bench operating point

The first loop bench kept the open S_rst and S_cal switches on sum, with the 1 TOhm bleed across Cf. Their junction leakage, a few picoamperes, flows through the 1 TOhm and pushed out to 1.59 V at tt, so the OTA was measured while saturated (38 dB less loop gain at 1 kHz). The open switches are left out of the gain-of-4 loop and a 10 fF load takes their place on sum, so out_dc sits within 3 mV of vref at all four corners. The reset loop keeps its closed S_rst, which sets its own operating point.

ngspice reported that dynamic gmin stepping failed on every operating point of this deck and then converged by source stepping. A nodeset at the reset level on sum and out removes most of these warnings, and out_dc is unchanged.
