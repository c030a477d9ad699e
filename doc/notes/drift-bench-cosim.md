# Drift bench and a second transient

The drift bench first ran the whole channel twice, once at the corner and once at 125 C with the code held. ngspice's d_cosim does not start again for a second transient in the same run (it reports mismatched input and output counts), so the logic was dead in the hot run. The drift bench now finds the code with a search at DC in the deck's control script, in the order and polarity of the logic, with the half-LSB cell on, and reads the same code at 125 C. The channel bench remains the test of the logic itself.
