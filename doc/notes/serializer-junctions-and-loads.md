# Serializer: junction areas and fan-out loads

## Cause

The serializer's handover depends on D, the delay from the rising k1 to a change on q0..q3.
Lane 0 retimes on k3, so its setup is 125 ps minus D, and lane 3 retimes on k1, so its hold is
D. Both stay at 40 ps or more only while D lies between 40 and 85 ps at every corner.

Junction areas on every device (commit 4680317) slowed every node. At that commit the serializer
bench gave a least margin of 47.4 ps at tt, and 18.5 ps at ss with 13 bits out of order and a
16.0 ps output edge. We then added the fan-out wire loads of 0.15 fF a device on the nets
between the cells (k0..k3, kb0..kb3, clk2g, c2gb, q0..q3, q3d), counted from the cell netlists
by `tests/test_serializer_loads.py`. With them D grew from about 74 to 91 ps at tt, and the bench
gave 27.8 ps at tt and 0.3 ps at ss with 21 bits out of order. The clock nets reached 10 to 14
devices each, so the unequal loads also spread the clkbuf outputs by 1.64 ps at tt.

| Bench run (`signoff sim signoff/tx.toml serializer --corner C -j 1`) | tt margin (ps) | ss margin (ps) | ss order errors | ss edge (ps) | tt skew (ps) | ss skew (ps) |
|---|---|---|---|---|---|---|
| 4680317, junction areas | 47.4 | 18.5 | 13 | 15.9 | 0.76 | 0.90 |
| 6bef7c4, with fan-out loads | 27.8 | 0.3 | 21 | 16.4 | 1.64 | 2.34 |

## Fix

We took D down on scratch decks first: the serializer under the bench's clocks for 3.5 ns, with
d0..d3 high and d4..d7 low after reset so that every q changes on every c2g edge, on netlists
edited from 6bef7c4. D is given as the earliest and latest q change after the rising k1.

| Step | D at tt (ps) | D at ss (ps) | D at ff (ps) |
|---|---|---|---|
| 6bef7c4 | 87 to 95 | 122 to 135 | |
| clkdiv delay chain removed, the state node drives the phase splitter | 61 to 68 | 85 to 96 | |
| c2g and c2gb drivers 8/10 fins | 58 to 66 | 79 to 93 | |
| state pull-up 4 fins, stage-2 pull-down 3 fins, so the state edges match | | 71 to 80 | |
| mux84 output mux 4/3 fins | 49 to 55 | 68 to 75 | 37 to 43 |
| early c2g and c2gb edges held back (drivers 4/8 and 6/5 fins) | 54 to 59 | 74 to 82 | 42 to 44 |

The ss/ff ratio of D is about 1.8, so the 40 to 85 ps window leaves a few picoseconds at each
end, and the spread between the edges within one corner had to go first.

With D in its window the ss bench still put 7 bits out of order. The mux41 line rose 48 ps and
fell 29 ps after a select window opened at ss, because its PMOS stack of three 3-fin devices
now drives the junctions of eight stacks. Four fins on the PMOS side of every select stack gave
40 and 38 ps. The mux41 output stage went from 24/28 to 34/39 fins for the 32 predriver inputs.
Dummy gates (2-fin pairs with source and drain on their own rail) give every clkbuf output the
same 14 devices as k1, and its wire load follows.

## Results

Schematic, `signoff sim signoff/tx.toml serializer --corner C -j 1` at commit d61e0c4. The
second tt and ss points are the project rows' fast-device, slow-passive point at those corners.

| Figure | tt | tt, rspread 1.2, cspread 1.1 | ss | ff | Limit |
|---|---|---|---|---|---|
| margin_min_ps | 52.96 | 54.85 | 41.44 | 40.74 | >= 40 |
| margin_setup_lane0_ps | 65.41 | 63.24 | 41.44 | 79.88 | |
| margin_hold_lane3_ps | 52.96 | 54.85 | 73.03 | 40.74 | |
| order_errors | 0 | 0 | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 | 0 | 0 |
| complement_errors | 0 | 0 | 0 | 0 | 0 |
| edge_2080_ps | 10.23 | 10.39 | 16.32 | 8.24 | <= 15 |
| clk_skew_ps | 0.13 | 0.12 | 0.17 | 0.12 | <= 1.5 |
| latency_ui | 7.32 | 7.32 | 7.43 | 7.26 | |

## The mux41 line at ss

The bench's order check slices main at mid-UI, and it passes at ss while main carries 12 pulses
shorter than 50 ps (the shortest 22 ps) and post 13. At tt and ff main has 2 such pulses, the
shortest 45 and 49 ps. The ss lane receives them and misses 5 bits (lane_operating_point.md).

A scratch run of the ss bench deck that wrote every node shows the cause. The mux41 line swings
only between about 0.05 and 0.54 V at ss (vdd 0.665 V) and ramps for 60 ps on each change, so
the inverter behind it switches late or not at all whenever a bit differs from its neighbours.
The line is driven through three stacked devices and loaded by the drain junctions of all eight
stacks, so wider stacks add about as much load as drive.

The clock edges doubled with the fan-out loads and dummy gates (k1 20-80% at ss from 7.9 to
14.7 ps), but that is not the cause. With the clkbuf output inverters at 9/10 fins (k1 12.4 ps)
and at 12/14 fins behind 4/5-fin input inverters (10.3 ps), main still carried 12 short pulses,
and the second gave one order error. Neither change was kept.

The line needs a different select structure, for example fewer devices on the shared node or a
line that is precharged, and the order check should also count pulses shorter than a UI.

## Other open points

- The ss edge misses its row: 16.3 ps at worst, while the median edges of main, mainb, post and
  postb are 11.2 to 14.0 ps. The slow edges are those that follow a partial line swing.
- The margins at ss (lane 0 setup) and ff (lane 3 hold) are within 1.5 ps of 40 ps, which leaves
  nothing for mismatch.
- At ff with rspread 1.2 and cspread 1.1 (rows `serializer_*_ff_slow_passives`) the bench stops
  at 5.06 ns with "timestep too small" at xbufck0.n_m0_g, the bench clock buffer, under gear.
- `doc/notes/serializer.md` still describes the delay chain and the old sizes.

## Outcome

These cells are not the ones in the tree. A second rework, made at the same time from the same
starting point, replaced the three-high select stacks with two-high stacks opened by a NAND and a
NOR of the phases, delayed q2 and q3 in mux84 instead of holding back the c2g edges, and kept the
dummy gates. It meets every serializer row at tt, ss and ff, and its runs and figures are in
`serializer-junction-areas.md` and `serializer.md`. The figures above stay as the record of this
attempt.
