# Serializer: slow mux41 output edges

The first mux41 drove out and outb with 14/16-fin inverters. In front of them were a 5/6-fin inverter and a 5-fin pass gate, both fed by the 3/3-fin inverter on the select line. At the bench load of 32 predriver inputs (2-fin NMOS and 2-fin PMOS) and 32 wire loads per output, the four-word bench gave 20-80% edges of 16.4 ps at tt and 25.1 ps at ss, against 15 ps at ss.

We raised the drivers to 24/28 fins and tapered towards them from the select line through 3/3 and 8/9 fins. The outb path ends in a 7/8-fin inverter and the out path in an 8-fin pass gate with the same delay. The serializer bench now gives 14.1 ps at ss, 10.1 ps at tt and 8.2 ps at ff.

With junction areas the same chain gave 15.9 ps at ss. The drivers are now 30/35 fins behind 10/11, 9/10 and a 10-fin pass gate (serializer-junction-areas.md).
