# Switch PMOS leakage and length

pfet_01v8_lvt has no model bin below L = 0.35 um, so every lvt device in the switch and the latch is at least that long.

A 4/0.35 um lvt device gave 2 kOhm at 1.20 V, but when off it leaked 0.76 nA at ff, 125 C and 1.62 V, because at that supply its gate is only 0.36 V above the 1.26 V terminal. That much current into sum would move out by several mV during a read. A 6/0.5 um device gives the same on-resistance and leaks 45 pA there. 

The half-size dummies assume that the channel charge splits equally. With the a side on a stiff source and b on 0.25 pF, more than half goes to the stiff side, so about 0.2 to 0.5 fC of negative charge is left on b (1 to 2 mV on 0.25 pF). It is the same at every opening, so calibration removes it.
