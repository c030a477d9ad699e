# Operating points of the model's block runs

The first model bench took every block figure from an operating point: the OTA with its output servoed to 1.2 V and 0.6 V for the gain, with its output held for gm and the slew currents, in unity gain at five trim codes, and AC runs for the capacitances and the loop bandwidth. One corner took 9.5 minutes. Each operating point of the boosted OTA failed Newton's first attempt and dynamic gmin stepping, and true gmin stepping then took about 50 s with four OTA copies in the deck. Source stepping alone (gminsteps=0) found one OTA copy's operating point in 2 s instead of 7 s, but a DC sweep through the phases with it still needed the stepping at every point and took 9 minutes.

The bench now runs every block in one transient from a 1 us supply ramp, where the zero-supply start point is trivial and every later change starts from the last solution. The OTA's output is held at 1.2 V and then at 0.6 V with the input at +1 mV and -1 mV, and the input at zero output current at the two levels gives the gain over the step. The capacitances come from the charge of slow steps, and the loop time constant from the 63 % point of a 2.5 mV column step. One corner takes about 75 s in all, with the transistor channel's own step.

The runs behind this note simulated the OTA and the trim DAC from their extracted layouts and the other cells from their schematics, by `signoff sim signoff/ortrim.toml model` and by hand on copies of its decks, on 2026-12-25 between 19:30 and 20:45 UTC.
