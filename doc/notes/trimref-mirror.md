# Trim reference output mirror

The pass device Mp works at vdd - 1.20 V while its copy Mo feeds the DAC diode at about 0.6 V. At L = 4 um the copy came out 21 % above its quarter, and that error moved with corner. At L = 8 um it is 14 % and within 3 % from corner to corner, which leaves the LSB inside 0.33 to 0.44 mV. The number of sink copies in the DAC diode (13) takes up the remaining systematic error.

With Mo at W = 2 um the mismatch of the mirror alone spread the LSB by a sigma of 4 to 5 %. Mp and Mo are now W = 16 um and 4 um at L = 8 um, which keeps the same ratio and brings that spread to about 3 %.
