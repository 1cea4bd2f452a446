# Serializer

The serializer turns the eight bits that the gearbox hands over in each 2 GHz cycle into the main and post-cursor streams at 16 Gb/s. It is built from four leaf cells in xschem (`clkbuf`, `clkdiv`, `mux84`, `mux41`) and the hand-written level `spice/serializer.spice`, which also holds the wrap-around flop of the post stream.

## Clocks

`clkbuf` buffers the four bench phases with two inverters on every path. Each phase first drives an isolating inverter (3/4 fins), which drives two output inverters (6/7 fins): one for k(j) and one for kb(j+2), which has the same phase. All eight outputs therefore pass through the same two stages into loads that differ by at most a few gates.

`clkdiv` divides k1 by two in a true single-phase clock flop whose input stage is a clocked NAND of the state and rstb. While rstb is low every rising k1 sets the state high, so c2g is held low and the bench knows the phase. A delay chain of four small inverters follows the state node, then a phase splitter (an inverter against a pass gate) and two 5/6-fin drivers for c2g and c2gb. c2g leaves the lane as clk2g.

## Data path

`mux84` holds two C2MOS latches and a clocked-inverter 2:1 mux per lane. Lane i latches d(i) while c2g is high and d(i+4) while c2g is low, and the mux passes each latch while it holds. A word launched after the rising clk2g therefore appears on q(i) as d(i) during the following low half of c2g and as d(i+4) during the high half after it, and all four lanes change together.

`mux41` retimes each lane in a C2MOS master-slave flop, then selects lane k through a three-high stack while k(k) is high and k(k+1) is low. The shared line drives a tapered output (3/3, 8/9, then 7/8 against an 8-fin pass gate, then 24/28 fins) that gives out and outb with matched delay.

| Lane | Retiming clock (pin) | Phase (degrees) | Window |
|---|---|---|---|
| 0 | k3 | 270 | k0 high, k1 low |
| 1 | k0 | 0 | k1 high, k2 low |
| 2 | kb2 | 0 | k2 high, k3 low |
| 3 | k1 | 90 | k3 high, k0 low |

The post mux41 is the same cell with its q inputs rotated by one lane (q3d, q0, q1, q2). q3d is q3 held for one more 4-UI cycle by a C2MOS flop on the rising k0 in `spice/serializer.spice`, so post is main delayed by exactly one UI for every bit.

## Timing

q changes a delay D after the rising k1 that made the c2g edge. Lane 0 samples on k3 and lane 3 on k1, so the setup of lane 0 is about 125 ps minus D and the hold of lane 3 is D. Both are at least 40 ps only while D stays between 40 and 85 ps at every corner. Lanes 1 and 2 sample on k0 and keep about two UI on each side.

The gearbox may launch the data from 0 to 200 ps after the rising clk2g at the lane pins. The serializer bench runs every even word at 0 ps and every odd word at 200 ps, and the figures below come from those runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| margin_min_ps | 47.4 | 18.5 | 55.5 |
| margin_setup_lane0_ps | 47.4 | 18.5 | 64.2 |
| margin_hold_lane0_ps | 69.8 | 72.0 | 68.3 |
| margin_setup_lane1_ps | 109.9 | 81.2 | 126.7 |
| margin_hold_lane1_ps | 133.8 | 160.3 | 118.2 |
| margin_setup_lane2_ps | 110.4 | 81.8 | 127.0 |
| margin_hold_lane2_ps | 133.9 | 160.3 | 118.4 |
| margin_setup_lane3_ps | 173.2 | 144.7 | 189.8 |
| margin_hold_lane3_ps | 71.3 | 97.8 | 55.5 |
| margin_setup_wrap_ps | 110.3 | 81.6 | 127.1 |
| margin_hold_wrap_ps | 134.2 | 160.9 | 118.4 |
| order_errors | 0 | 13 | 0 |
| post_errors | 0 | 7 | 0 |
| complement_errors | 0 | 2 | 0 |
| bits_checked | 96 | 96 | 96 |
| edge_2080_ps | 11.4 | 15.9 | 9.2 |
| clk_skew_ps | 0.76 | 0.90 | 0.63 |
| latency_ui | 6.87 | 6.80 | 6.91 |

Run: `signoff sim signoff/tx.toml serializer --corner C -j 1`, schematic, at 4680317 for tt, 91e8f96 for ss and 4368160 for ff. The two later commits change neither the deck nor any figure of this bench.

The ss column misses the handover margin, the bit order, post, complement and the 15 ps edge. Read from the table, D runs from about 71 to 78 ps at tt, 98 to 107 ps at ss and 56 to 61 ps at ff, so ss lies beyond 85 ps. The junction areas of 4680317 brought this on, and serializer-junction-areas.md has the case. Before them, at 5546081, the bench of that commit gave a margin_min_ps of 54.3, 43.0 and 43.2 ps at tt, ss and ff, with no bit errors and edges of at most 14.1 ps.

The latency runs from the rising clk2g at the pin to the start of d0 on main. In clock terms, d0 of a word launched on the clk2g edge that follows a rising k1 is sent in the UI that opens with the rising k0 seven UI after that k1 edge, plus the clock-to-output delay of mux41.

The four cells and the wrap-around flop hold 261 transistors: clkbuf 24, clkdiv 29, mux84 64, two mux41 of 68 and the flop 8.

## Testbench

`donbridge/serializer_bench.py` runs under `signoff sim signoff/tx.toml serializer --corner tt|ss|ff`. The clocks, rstb and d0..d7 come from PULSE and PWL sources through BUFx4_ASAP7_75t_L on a bench supply. Each output carries 32 predriver inputs (a 2-fin NMOS and a 2-fin PMOS each, written as one device line with m=32) and 32 wire loads, and clk2g drives one BUFx4_ASAP7_75t_L. A short first run finds the first clk2g edge after reset and the delays of the data buffers. The second run sends 12 words of PRBS7 with the launches described above.

| Figure | Meaning |
|---|---|
| margin_setup_laneN_ps, margin_hold_laneN_ps | worst setup and hold of lane N at its retiming clock, main and post together |
| margin_setup_wrap_ps, margin_hold_wrap_ps | the same for the wrap-around flop |
| margin_min_ps | smallest of all margins above |
| order_errors | bits on main that differ from the sent order, sliced at mid-UI |
| post_errors | bits on post that differ from main one UI earlier |
| complement_errors | bits where mainb or postb equals its partner |
| bits_checked | bits compared on main |
| latency_ui | rising clk2g at the pin to the start of d0 on main |
| edge_2080_ps | slowest 20-80% edge of main, mainb, post and postb |
| clk_skew_ps | spread of the eight clkbuf outputs about their ideal phases |
| window_early_ps, window_late_ps | launch window that the run used |

The transient uses a maximum step of 2 ps, which serializer-bench-convergence.md compares with a 1 ps step.

## Limits of this work

- Mismatch was not run. The handover margins leave no room for a threshold offset in the clkdiv delay chain or the mux84 stage, and at ss they are below 40 ps without one.
- The crossed corners were run at ad0fd4d, before the junction areas (crossed_corners.md), and not since.
- The launch window is stated with guard bands, and the bench does not run at the limits behind it. Those limits came from scratch decks that are not in the repository (serializer-launch-window.md).
