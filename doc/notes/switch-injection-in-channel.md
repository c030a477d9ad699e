# Charge left on sum when S_rst opens

Out was first read 0.45 us after S_rst opened, and at ff, 125 C it sat 7 mV below the level held with S_rst closed, which is 1.8 mV at the input. Two effects added up. The PMOS dummies were driven from en, so they turned on one inverter delay before the main PMOS turned off, and the charge that they took from sum was given back through the still closed switch. The dummies are now driven from a second inverter, so they turn on after the main device has turned off.

The other part was not the switch. At 125 C the reset device of the pixel leaks, and the photodiode drifts up by a few mV/us, so col was not static while out was read. The channel testbench now refers out to the col level at the moment S_rst opened and prints the drift (col_drift_mv). With both changes the figure after opening is 0.005 to 0.12 mV at the four corners.
