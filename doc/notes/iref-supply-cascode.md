# Reference supply change and the M2 cascode

The first ortrim_iref was a plain beta multiplier with PMOS mirrors at L = 4 um. Its output moved 3.5 to 6 % from 1.62 V to 1.98 V, against the specification's 2 %. Longer PMOS mirrors did not help (L = 8 um and 16 um gave the same 3 to 5 %), because the change came from M2. M2 must stay at L = 1 um to share the threshold of M1, and its drain sits on the PMOS diode, so it sees the whole supply change.

An NMOS cascode (Mc) on M2 fixed it. Its gate comes from a weak long diode (M7, W = 0.5 um, L = 8 um) fed with one eighth of the mirror current, which puts the gate about a Vdsat above what M2 needs at ss, -40 C and still leaves Mc saturated under the PMOS diode at 1.62 V. The change is now 0.6 to 1.2 % at the four corners. The extra branch costs about 0.6 uA at typical.
