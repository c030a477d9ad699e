* Known wiring capacitance for the wire_caps tests
.subckt probe a b c vss
C1 a vss 10f
C2 a b 0.5p
C3 b vss 2000a
c4 A c 1.5e-15
C5 c vss 3fF
C6 b
+ c 2f
C7 a a 1f
* C8 a vss 1p
X1 a b c vss probe_load
R1 a c 1k
.ends probe
