# Serializer: wrap-around bit and retiming phases

## Post lane 0 cannot be retimed inside mux41

The post mux41 is the main cell with its q inputs rotated by one lane. We worked out on paper, before the first run, that with q3 fed straight to its lane 0 the post stream would send the q3 of the current 4-UI cycle in slot 0, one whole cycle before main sends that bit in slot 3.

No retiming phase can fix this. All four q lanes change at the same time, so main lane 0 and post lane 0, which are the same circuit on the same clocks, always sample q0 and q3 in the same q interval. Main needs that interval to be the current one and post needs the previous one.

We hold q3 for one more cycle in a C2MOS flop in `spice/serializer.spice` and feed its output q3d to post lane 0. A latch would not do. q changes about one UI after k1, the post lane 0 flop samples on k3, and no two-UI transparent phase lies between the q change and that k3 edge with room on both sides. The flop samples on the rising k0, two UI after q3 changes and three UI before post lane 0 samples q3d. The serializer bench checks post against main one UI earlier for all 95 bit pairs of a 12-word run. It found no error at tt, ss or ff at 5546081. At 4680317 it finds 7 at ss, where main itself carries 13 wrong bits (serializer-junction-areas.md).

## Lanes 1 and 2 retime on k0

The lane architecture retimed lanes 0 to 3 on k3, k3, k0 and k1. Every lane must sample after the q change and settle before its own window, so lane 0 can only use k3 and lane 3 only k1, while lane 1 may use k3 or k0 and lane 2 k0 or k1.

We retime lanes 1 and 2 on k0, which sits two UI from the q change on both sides, so only lanes 0 and 3 have one-UI margins. Lane 2 takes kb2 and k2 as its clock pair instead of k0 and kb0, so every clkbuf output carries the same flop load in each mux41. The serializer bench gave lanes 1 and 2 at least 105 ps of setup and hold at every corner at 5546081, and gives them at least 81 ps at 4680317.

Run: `signoff sim signoff/tx.toml serializer --corner C`, schematic, at 5546081 and on the sources of 4680317 (serializer.md).
