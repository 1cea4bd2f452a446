# Serializer: q change too close to k1

## Too little delay after k1

The first cut of clkdiv drove c2g straight from the divider state, and the first serializer bench run at tt showed the q lanes changing soon after the rising k1. With lane 3 retimed on k1 its hold is that whole delay from k1 to the q change, which was below the 40 ps target already at tt and would be less at ff.

We added a chain of four small inverters after the state node. Lane 0 retimes on k3, so the delay D from k1 to the q change must stay between 40 and 85 ps at every corner.

## Duty cycle of c2g and the q edges

With four plain delay stages D differed between rising and falling q within one corner. c2g rose sooner after k1 than it fell, because a falling state needs only the clocked pull-down of the flop while a rising state waits for stage 2 to discharge first. Rising q also came a few picoseconds after falling q.

We stacked two 1-fin devices in the first two delay stages on the path of the early edge, and widened the PMOS of the mux84 output mux to 3 fins. In a scratch deck of clkdiv and mux84, three stacks overshot and two brought the rising and falling edges together. The c2gb edges lagged c2g through the phase splitter, and widening its inverter to 3/3 fins brought them closer. Those runs were made on decks that are not in the repository, so their figures are not given here.

After these changes the serializer bench gave a worst lane 0 setup of 43.0 ps at ss and a worst lane 3 hold of 43.2 ps at ff.

Run: `signoff sim signoff/tx.toml serializer --corner C` at 5546081, schematic. With the junction areas of 4680317 the lane 0 setup at ss fell to 18.5 ps (serializer-junction-areas.md).
