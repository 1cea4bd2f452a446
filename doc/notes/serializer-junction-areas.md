# Serializer: junction areas and fan-out wire loads

Junction areas on every device (`donbridge/junctions.py`, commit 4680317) and the fan-out wire loads on the clock phases, clk2g, c2gb and the q lanes (`spice/serializer.spice`, commit 6bef7c4) slowed every node of the serializer. The handover at ss and the serial order at ss failed, and the ff runs stopped in the bench's clock buffers. At 4680317 the ss run gave a lane 0 setup of 18.5 ps, 13 order errors, 7 post errors, 2 complement errors and 20-80% edges of 15.9 ps. This note follows the serializer from there through commit ba2cc24, which held the earlier attempts, to commit c30d47d.

## Runs behind the figures

- Commits 4680317 (ss only), ba2cc24, 71df7d7, 1011d41 and c30d47d were run with `signoff sim signoff/tx.toml serializer --corner tt|ss|ff -j 1` (schematic, every device with junction areas).
- Variants A to J were run with `python -m donbridge.serializer_bench` from the bench code of ba2cc24, with the headers of its runs and its converted cells, changed by a script as listed. Variants F, I and J were also run at tt and ff the same way. F is the design of 71df7d7, except that q2 and q3 still carried fan-out loads for 8 devices instead of 6 and q2 one more internal wire load. I is the design of 1011d41 and J that of c30d47d.
- Internal nodes come from the ss deck of ba2cc24, rerun in ngspice with v(xser.xmain.line), the retimed and master nodes and the q lanes written out.

## ff runs stopped

With junction areas the ff transient stopped with "timestep too small" on the gate node of a bench clock buffer (xbufck0.n_m0_g). Earlier runs on this branch saw it with trapezoidal and gear steps, with and without KLU, and a reltol of 1e-4 ran through in each case tried. The deck uses gear with abstol 1e-10 and reltol 1e-4 without KLU, and every run in this note went through with it.

## Lane 3 hold was set by q2

Main lane 3 samples q3 on k1, and so does post lane 3, which takes q2. The hold of lane 3 is therefore the smaller of D(2) and D(3), the delays from the rising k1 to the q changes. The attempt in ba2cc24 delayed q3 alone through four inverters, and the ff hold of 44.9 ps that it printed was q2's own delay. Both q2 and q3 now leave mux84 through four inverters.

| Delay after the rising k1 (ps), ba2cc24 | ss | ff |
|---|---|---|
| clk2g rising | 51.2 to 52.4 | 29.5 to 30.6 |
| clk2g falling | 62.9 | 33.7 to 34.4 |
| q0 and q1 | 75.9 to 94.3 | 42.3 to 49.9 |
| q2 | 81.4 to 94.9 | 44.9 to 50.2 |
| q3 | 98.1 to 114.8 | 55.8 to 62.2 |

With D(2) and D(3) delayed, lane 0 alone bounds D(0) at ss, and q0 can be made as fast as the cells allow.

## What slowed D(0) at ss

Two changes came in just before ba2cc24, and the lane 0 setup at ss fell with them: the fan-out wire loads and the select PMOS of mux41 at 8 fins instead of 3. Each was taken back alone on the cells of ba2cc24.

| Variant | Change against ba2cc24 | clk2g after k1 at ss (ps) | D(0) at ss (ps) | Lane 0 setup (ps) | Order errors |
|---|---|---|---|---|---|
| ba2cc24 | none | 51.2 to 62.9 | 75.9 to 94.3 | 28.8 | 4 |
| G | select stacks of mux41 at 3/3 fins | 51.1 to 62.8 | 75.8 to 94.2 | 28.9 | 11 |
| H | no fan-out wire loads | 38.7 to 52.3 | 51.2 to 67.6 | 56.4 | 2 |

The wire loads (3.0 fF on clk2g and c2gb and 1.3 fF on each q lane at ss) added 12 ps to clk2g and 26 ps to D(0). The select PMOS width did not move D(0), and narrowing it made the serial order worse. The wire loads are an estimate that the lane needs, so we kept them and made the path faster instead.

## Order errors at ss

The ss run of ba2cc24 gave 4 order errors and 4 post errors. Its internal nodes show two causes, each behind two of the order errors.

- Lane 0 setup. q0 fell at 3052 ps and k3 rose at 3082 ps. The master of the lane 0 flop had reached only 0.31 V when k3 closed it, and the C2MOS slave then held retimed0 between 0.52 and 0.55 V for two UI (the second error, at 6.6 ns, is the same with 0.32 V and 0.45 to 0.5 V). A C2MOS flop does not regenerate, so a late input leaves a mid-rail select, which opens the PMOS of the stack only weakly. The bit on main was wrong. This is the same setup that margin_setup_lane0_ps reported (28.8 ps).
- Slow line. In the lane 1 window that opened with k1 at 3459 ps, the 4-fin pull-down stack took the line to mid-rail at 3501 ps, 41 ps into the 61 ps window, and the bit was lost. The line carries the drain junctions of all four lanes (48 fins with 8-fin PMOS and 4-fin NMOS), so a wider stack also loads its own line.

B still put 2 bits out of order with a lane 0 setup of 41.8 ps, and widening the pull-down stack to 6 fins (D) removed them. We take them to be of the second kind, but the internal nodes of B were not written out.

## Attempts at ss

| Variant | Change | Lane 0 setup (ps) | Lane 3 hold (ps) | Order errors | Post errors | edge_2080_ps | clk_skew_ps |
|---|---|---|---|---|---|---|---|
| ba2cc24 | as committed | 28.8 | 81.4 | 4 | 4 | 14.23 | 1.49 |
| A | q2 through four inverters, and in clkdiv the stage 2 pull-down and the state pull-up at 4 fins, splitter 4/4, pass gate 3, drivers 8/10 | 34.5 | 88.2 | 2 | 2 | 14.24 | 1.58 |
| B | A, and the q0 and q1 output stages of mux84 at 3/4 fins | 41.8 | 88.5 | 2 | 2 | 14.24 | 1.58 |
| C | B, and two-high select stacks (6/5 fins) gated by NAND and NOR window pulses | 41.1 | 88.7 | 0 | 0 | 13.84 | 1.84 |
| D | B, and the select pull-down at 6 fins | 41.6 | 88.6 | 0 | 0 | 14.00 | 1.59 |
| E | C, and the state pull-down of clkdiv at 3/3 fins | 52.2 | 89.2 | 0 | 0 | 13.84 | 1.87 |
| F | D, with the state pull-down at 3/3, the stage 2 foot back at 2, clkbuf k1 at 12/14 and kb0, kb2 at 11/13 | 47.5 | 88.2 | 0 | 0 | 13.99 | 1.32 |
| I | F, with every clkbuf output at 10/12 and dummy gates that give each clock phase 14 devices | 48.4 | 87.3 | 0 | 0 | 14.00 | 0.16 |
| J | I, with the two-high select stacks and window gates of C (18 devices on each clock phase) | 47.9 | 88.2 | 0 | 0 | 13.81 | 0.39 |

D(0) at ss fell from a span of 76 to 94 ps (ba2cc24) to one of 65 to 76 ps (F). The falling c2g had been the late edge (62.9 ps at ss). With the state pull-up and stage 2 at 4 fins the rising edge became the late one, and the 3-fin state pull-down took another 10 ps off it.

Commit 71df7d7 (F) under `signoff sim` gave a least margin of 64.3 ps at tt, 47.5 ps at ss, 50.4 ps at ff and 52.5 ps at the ff crossed point, every error count 0, and a skew of 1.32 ps at ss.

The pulse-gated stacks of C and E gave no fewer errors than D, needed 24 more devices in each mux41, and raised the skew to 1.84 ps through the same unequal clock loads as A to D, so they were set aside at first. The short pulses below brought them back (J).

The clkbuf outputs were 10/12 fins everywhere in A to E. k1 carries clkdiv as well as the two mux41 cells, and it ran 1.5 ps behind k0, k2 and k3 (kb0 and kb2, with the wrap-around flop, 0.6 ps). In A to D, with the stage 2 foot on k1 at 4 fins, the skew was 1.58 ps or more. With the k1 stage at 12/14 fins and the kb0 and kb2 stages at 11/13 (F) the skew fell to 1.32 ps at ss. Commit d61e0c4 on another branch reworked the same cells and matched the clock loads instead, with dummy gates (2-fin pairs with source and drain on their own rail) in `spice/serializer.spice` that give every clkbuf output the same 14 devices. Its own run missed the ss edge row (16.3 ps) and stopped at the ff crossed point (serializer-junctions-and-loads.md). The merge kept the clkdiv, mux84 and mux41 of this note and the dummy gates, and clkbuf went back to one 10/12-fin stage for every phase (I). The skew fell to 0.16 ps and the lane 0 setup at ss rose by 0.9 ps.

## Short pulses on main at ss

The order check of the bench slices main at mid-UI, so it passes a bit that is right at mid-UI but short. The shortest pulses on main were read from the raw files of the runs (successive mid-rail crossings of main after 3 ns, 49 pulses a run). This is not a bench figure.

| Run at ss | Select stack | Shortest pulse on main (ps) | Pulses under 50 ps | Largest offset of a pulse from a whole number of UI (ps) |
|---|---|---|---|---|
| ba2cc24 | three-high, 8/4 fins | 17.6 | 6 | 44.9 |
| B | three-high, 8/4 fins | 17.5 | 5 | 45.0 |
| C | two-high, 6/5 fins | 52.1 | 0 | 11.4 |
| D | three-high, 8/6 fins | 36.5 | 11 | 26.1 |
| E | two-high, 6/5 fins | 52.2 | 0 | 11.4 |
| 1011d41 (I) | three-high, 8/6 fins | 36.1 | 12 | 26.4 |
| c30d47d (J) | two-high, 6/5 fins | 51.9 | 0 | 10.6 |

With three devices in series the line was slow enough at ss that a bit between two opposite bits left main late and short. A two-high stack drives the line through one device fewer, and the device next to the line is opened by a pulse that spans exactly the window. At tt and ff the pulses of c30d47d are within 6.1 ps and 3.9 ps of whole UI.

## Fix

| Cell | Devices | ba2cc24 (fins) | c30d47d (fins) | Reason |
|---|---|---|---|---|
| mux84 | q2 output | direct | four inverters, 2/3, 2/3, 2/3, 3/4 | post lane 3 hold at ff |
| mux84 | q0 and q1 output stages | 2/3 | 3/4 | D(0) at ss |
| clkdiv | stage 2 pull-down (Mb2) | 2 | 4 | late c2g edge |
| clkdiv | state pull-up (Mc1) | 2 | 4 | late c2g edge |
| clkdiv | state pull-down (Mc2, Mc3) | 2 | 3 | the other c2g edge |
| clkdiv | phase splitter, pass gate | 3/3, 2 | 4/4, 3 | drives the wider drivers |
| clkdiv | c2g and c2gb drivers | 5/6 | 8/10 | 3.0 fF of wire load each at ss |
| mux41 | select stacks | three-high on the clock pairs, 8-fin PMOS, 4-fin NMOS | two-high, 6-fin PMOS and 5-fin NMOS, opened by a 4/2 NAND and a 2/4 NOR of the phases | line too slow at ss |
| serializer level | dummy gates on k0, k2, k3, kb0 to kb3 | none | 2-fin pairs, 18 devices on every phase | skew |

The fan-out loads of q2 and q3 in `spice/serializer.spice` count 6 devices now, since each is driven by one inverter.

The clkbuf stages (5/6 and 10/12 fins) and the mux41 output chain (10/11, 9/10, a 10-fin pass gate, 30/35) came with ba2cc24 and were kept. They were not run at smaller sizes. With them edge_2080_ps is 14.0 ps at ss, against 15.9 ps at 4680317.

## Result

| Figure | tt | ss | ff | ff, rspread 1.2, cspread 1.1 |
|---|---|---|---|---|
| margin_min_ps | 65.2 | 47.9 | 51.0 | 53.3 |
| margin_setup_lane0_ps | 70.2 | 47.9 | 83.4 | 80.8 |
| margin_hold_lane3_ps | 65.2 | 88.2 | 51.0 | 53.3 |
| order_errors | 0 | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 | 0 |
| complement_errors | 0 | 0 | 0 | 0 |
| edge_2080_ps | 10.0 | 13.8 | 7.9 | 8.2 |
| clk_skew_ps | 0.35 | 0.39 | 0.36 | 0.36 |

These are schematic figures of commit c30d47d. serializer.md has the full table.

## The bench's output load

The bench loaded main, mainb, post and postb with 32 wire loads, while the driver level gives each
of those nets 64 (two devices in each of the 32 predrivers, `spice/driver.spice`). With the
driver's own load in the bench (efe1baa) the ss edge_2080_ps was 16.7 ps against 15 ps. The
mux41 output chain went from 10/11, 9/10, a 10-fin pass gate and 30/35 fins to 13/14, 12/13,
13 and 40/46 fins, and the ss edge came to 14.2 ps with the margin unchanged at 47.9 ps
(`signoff sim signoff/tx.toml serializer --corner ss` on a copy of efe1baa with those sizes,
schematic; the sign-off run of 5542e8d gives the same figures at every corner, see the datasheet).
