# Trim DAC inverters

The first netlist of ortrim_trimdac used L = 0.15 um for the PMOS of each complement inverter. The kit has no pfet_01v8_lvt model bin at that length, and ngspice stopped with "could not find a valid modelname". The inverters now use L = 0.35 um, the shortest lvt PMOS.
