# Serializer: q change too close to k1

## Too little delay after k1

The first cut of clkdiv drove c2g straight from the divider state, and the first serializer bench run at tt showed clk2g 23 ps after the rising k1 and the q lanes 7 to 13 ps after that. With lane 3 retimed on k1 its hold is that whole delay from k1 to the q change, 30 to 37 ps, which is below the 40 ps target already at tt and would be less at ff.

We added a chain of four small inverters after the state node. Lane 0 retimes on k3, so the delay D from k1 to the q change must stay between 40 and 85 ps at every corner.

## Duty cycle of c2g and the q edges

With four plain delay stages the four-word bench gave a lane 3 hold of 45.7 ps at tt and a lane 0 setup of 49.7 ps at ss. D spread by 10 ps within one corner. c2g rose 39 ps and fell 46.5 ps after k1 at tt, because a falling state needs only the clocked pull-down of the flop while a rising state waits for stage 2 to discharge first. Rising q also came 4 to 6 ps after falling q.

We stacked two 1-fin devices in the first two delay stages on the path of the early edge, and widened the PMOS of the mux84 output mux to 3 fins. Three stacks overshot in a scratch deck of clkdiv and mux84 (c2g rose 56.3 ps and fell 49.5 ps after k1 at tt), and two put the edges within 0.6 ps of each other. The c2gb edges lagged c2g by about 3 ps through the phase splitter, and widening its inverter to 3/3 fins brought them within 1.5 ps.

After these changes the serializer bench gives a worst lane 0 setup of 43.0 ps at ss and a worst lane 3 hold of 43.2 ps at ff.

## Later change

With junction areas the ratio of D between ss and ff grew to about 2, and no single D kept both margins. The delay chain left clkdiv, and q2 and q3 now take their delay in mux84 (serializer-junction-areas.md).
