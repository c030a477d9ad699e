# Trim search ran at twice the clock rate

In the first channel run the search ended 8.4 us after enable instead of 16.8 us, and each bit took 12 clock periods instead of 24. The adc_bridge in front of the logic had its low and high thresholds at 30 % and 70 % of vdd. Between them it passes an unknown level, and Icarus takes both 0 to X and X to 1 as a rising edge, so every clock edge counted twice. The bridge now switches at one threshold, half of vdd, and the search takes 167 cycles as designed.
