# Trim reference loop compensation

The first ortrim_trimref had a 200 fF Miller capacitor from the amplifier output to the sense node. Its phase margin was 18 to 54 degrees, worst at ff, 125 C. Two effects near the 2 MHz crossover caused it. The PMOS mirror load of the amplifier (W = 2 um, L = 4 um at 0.2 uA) had its pole at about 6 MHz, and the right-half-plane zero of the Miller capacitor sat at gm of the pass device over Cc.

The fix was a 1 pF capacitor, a smaller mirror load (W = 1 um, L = 2 um), a tail at L = 4 um that carries about 0.25 uA, and three resistor segments (about 31 kOhm) in series with the capacitor, which move the zero into the left half plane. The margin is now 75 to 84 degrees with crossover at 0.24 to 0.45 MHz.

The loop is measured as a unity follower, T = H / (1 - H) with H from vref to the sense node. A Tian break at the amplifier input (Ma gate) in a copy of the cell agrees within 0.5 degree. A break at the pass-device gate does not work, because the Miller capacitor closes a second loop around it, and it reported a 4 MHz crossover.

The follower slews at about 0.1 V/us with this tail. The DAC's gate line behind idac was far slower still, which the note on the DAC gate line after power-up describes with its fix.
