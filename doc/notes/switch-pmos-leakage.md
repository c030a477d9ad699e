# Switch PMOS sizing

pfet_01v8_lvt has no model bin below L = 0.35 um, so every lvt device in the switch and the latch is at least that long.

A 4/0.35 um lvt device gave 2 kOhm at 1.20 V, but when off it leaked 0.76 nA at ff, 125 C and 1.62 V, because at that supply its gate is only 0.36 V above the 1.26 V terminal. That much current into sum would move out by several mV during a read. A 6/0.5 um device gives the same on-resistance and leaks 45 pA there.

With exact half-size dummies, 0.2 to 0.5 fC of negative charge was left on a 0.25 pF node opened at 1.20 V from a stiff source (1 to 2 mV). The split of channel charge between the two sides is not even at these gate edges, and at 1.20 V the PMOS carries almost all of it. The PMOS dummies are therefore 2.8 um instead of 3 um, which leaves between -0.01 and +0.21 fC (under 0.9 mV on 0.25 pF) at the four corners and 0.39 fC at ff, 125 C and 1.62 V.
