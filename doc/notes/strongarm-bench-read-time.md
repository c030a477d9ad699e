# Latch offset bench read q too early

The first offset bench of the drawn latch read q 3.5 ns after the clock edge. Without mismatch it found the trip point at 55.4 mV at ss_n40C_1v62, and none between -100 and 100 mV at ss_125C_1v62, while the schematic tripped at about 3 mV at both corners (`signoff sim signoff/ortrim_strongarm.toml offset --samples 0`, 2026-12-26 about 17:47 UTC).

At the slow corners q rises 3.5 to 4 ns after the clock edge, because the NOR latch drives the wiring of q and qb through two PMOS in series. A decision for q high was read as low, and only a large input sped it up enough.

The bench now reads q 11.5 ns after the edge, at the two ends of its range, and checks it against the sign of outp - outn. Each step of the bisection reads that sign 2.5 ns after the edge. The two gave the same trip points as q read 14.5 ns after the edge, without mismatch at all four corners and in twelve mismatch samples at ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, in a third of the time.
