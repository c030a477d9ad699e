# StrongARM kickback and clock edges

When the tail turns on, the tail node falls by about 0.9 V and pulls about 20 fC out of each input through the gate capacitance of the input pair. On the 2 pF of out this is a dip of about 10 mV, and most of it returns when the clock falls (about 1.5 fC is left). The dip is common mode only if both inputs see the same capacitance. With inp on 2 pF and inn driven from a 100 Ohm source with no capacitor, the latch decided as if it had an offset of 4 to 6 mV. With 2 pF on inn behind the same 100 Ohm the shift fell to 1 mV or less. The vref input of the latch must therefore carry about 2 pF to vss close to the latch.

In an early testbench one kit buffer drove the clocks of 24 latches. Its 3 ns edge let the latches decide while the precharge devices still conducted, and the decisions were not monotonic in the input. The latch now buffers its own clock with two inverters, so the edge at the tail does not depend on the driver.
