# Capacitor steps in the model's block runs

With the capacitances taken from the charge of a 10 ns step at the transient's 5 ns time step, Cf read 251.1 fF, where an AC run read 250.0 fF. The capacitor ratio fell to 3.982, and the model missed the transistors by 2.98 mV at tt_027C_1v80, against the 2 mV of the specification's model agreement. The same step in a deck with a 0.5 ns time step gave 250.0 fF, so the error was the integration over a step that the time step hardly resolved, not the circuit.

Each capacitor step now rises over 0.2 us. Cf then reads 250.0 fF, the ratio 4.000, and the model agrees with the transistors within 0.35 mV at the four corners.

The runs behind this note simulated the OTA and the trim DAC from their extracted layouts and the other cells from their schematics, by `signoff sim signoff/ortrim.toml model` and by hand on copies of its decks, on 2026-12-25 between 19:30 and 20:45 UTC.
