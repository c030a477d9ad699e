# StrongARM output latch kept its last decision

The first cut fed outn and outp straight into a NAND set-reset latch. The gate capacitance that each output saw then depended on the state that q held, because the series NMOS under one input had its source grounded and the other did not. With 1 mV at the input the latch repeated its previous decision at every corner. Each output now drives its own inverter, and the inverters set and clear a NOR latch. Both outputs see the same load whatever q holds, and the decision follows the input in both directions.

The inverters have a weak pull-up so that their threshold stays low. Both outputs dip together before regeneration separates them, and a high threshold would let that dip set and clear the latch at once.
