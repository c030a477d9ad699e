# Reference start-up without static current

The start-up of ortrim_iref holds a node (start) near vdd through a 7 um by 7 um MIM capacitor while the supply ramps, so Ms pulls pbias down and the mirrors conduct. Once nbias rises, Mi discharges start and Ms turns off. The level on start is a capacitive division, not a derivative of the ramp, so a 1 ms ramp starts the reference as well as a 1 us ramp. With the reference up, Mi holds start at vss and no current flows in the start-up beyond leakage (below 20 pA at ff, 125 C).

Note that a DC operating point has no ramp, so the capacitor is open and nothing in the circuit forces the on state. The solver has found the on state at all four corners in every bench so far, and the trim bench prints iref_ua so that you can see a dead reference at once. If a bench ever reads iref_ua near zero, start it from a supply ramp or put a .nodeset on xiref.nbias (about 0.6 V).
