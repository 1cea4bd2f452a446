# Serializer: slow mux41 output edges

The first mux41 drove out and outb with 14/16-fin inverters. In front of them were a 5/6-fin inverter and a 5-fin pass gate, both fed by the 3/3-fin inverter on the select line. At the bench load of 32 predriver inputs (2-fin NMOS and 2-fin PMOS) and 32 wire loads per output, the four-word bench gave 20-80% edges beyond the 15 ps limit at tt and far beyond it at ss.

We raised the drivers to 24/28 fins and tapered towards them from the select line through 3/3 and 8/9 fins. The outb path ends in a 7/8-fin inverter and the out path in an 8-fin pass gate with the same delay. The serializer bench then gave 14.1 ps at ss, 10.1 ps at tt and 8.2 ps at ff.

Run: `signoff sim signoff/tx.toml serializer --corner C` at 5546081, schematic. With the junction areas of 4680317 the same outputs give 15.9 ps at ss, 11.4 ps at tt and 9.2 ps at ff (serializer.md), so the ss edge misses its limit again.
