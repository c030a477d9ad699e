# Bias filter in the column load

To keep the noise of the reference and the bias network off col, the gate of the column sink was fed from ncrs through a res_high_po_0p35 of 300 um (about 300 kOhm) and loaded with six cap_var_lvt of 10 by 10 um (about 4.7 pF). Its time constant of about 1.4 us is nearly the same at every corner, and it is the longest that still settles the load before the first read. The noise bench estimate fell from 641 to 599 uV at tt and from 814 to 777 uV at ff_125C_1v98.

In the channel testbench col then moved by 1.06 to 1.88 mV/us in the read window at all four corners, tt included (runs build/signoff/pixel-a3-CORNER, samples 0), against 0.011 mV/us at tt without the filter. When sel rises, the step of col reaches the filtered gate through the sink, which lifted it by 4.7 mV at tt (run by hand of the same deck). The filter then gives that back over microseconds, so the sink current is still changing while out is sampled.

The filter was removed, and the sink is again driven from ncrs directly. A filter slow enough to remove flicker noise would not let the load settle between power-up and the first read. Filtering ncas was not tried in the circuit, because with an ideal filter on ncas the output noise at tt fell only from 960 to 952 uV.
