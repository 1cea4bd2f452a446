# Serializer

The serializer turns the eight bits that the gearbox hands over in each 2 GHz cycle into the main and post-cursor streams at 16 Gb/s. It is built from four leaf cells in xschem (`clkbuf`, `clkdiv`, `mux84`, `mux41`) and the hand-written level `spice/serializer.spice`, which also holds the wrap-around flop of the post stream, the dummy gates that match the clock loads and the fan-out wire loads of the nets between the cells.

## Clocks

`clkbuf` buffers the four bench phases with two inverters on every path. Each phase first drives an isolating inverter (5/6 fins), which drives two output inverters (10/12 fins): one for k(j) and one for kb(j+2), which has the same phase. All eight outputs pass through the same two stages. k1 also clocks `clkdiv`, and kb0 and kb2 the wrap-around flop, so `spice/serializer.spice` adds dummy gates (2-fin pairs with source and drain on their own rail) that give every output the same 14 devices and the same fan-out wire load. Without them k1 ran 1.5 ps late at ss.

`clkdiv` divides k1 by two in a true single-phase clock flop whose input stage is a clocked NAND of the state and rstb. While rstb is low every rising k1 sets the state high, so c2g is held low and the bench knows the phase. The state node drives a phase splitter (a 4/4-fin inverter against a 3-fin pass gate) and two 8/10-fin drivers for c2g and c2gb. c2g leaves the lane as clk2g. A rising state waits for stage 2 to discharge and is the late edge, so the devices on that path (stage 2 pull-down and state pull-up) are 4 fins. The two devices of the state pull-down, which make the other edge, are 3 fins.

## Data path

`mux84` holds two C2MOS latches and a clocked-inverter 2:1 mux per lane. Lane i latches d(i) while c2g is high and d(i+4) while c2g is low, and the mux passes each latch while it holds. A word launched after the rising clk2g therefore appears on q(i) as d(i) during the following low half of c2g and as d(i+4) during the high half after it. q0 and q1 leave the mux directly (3/4 fins). q2 and q3 leave through four inverters each, so they change about 20 ps later than q0 and q1 at tt.

`mux41` retimes each lane in a C2MOS master-slave flop, then selects lane k through a three-high stack (8-fin PMOS, 6-fin NMOS) while k(k) is high and k(k+1) is low. The shared line drives a tapered output (3/3, 10/11, then 9/10 against a 10-fin pass gate, then 30/35 fins) that gives out and outb with matched delay.

| Lane | Retiming clock (pin) | Phase (degrees) | Window |
|---|---|---|---|
| 0 | k3 | 270 | k0 high, k1 low |
| 1 | k0 | 0 | k1 high, k2 low |
| 2 | kb2 | 0 | k2 high, k3 low |
| 3 | k1 | 90 | k3 high, k0 low |

The post mux41 is the same cell with its q inputs rotated by one lane (q3d, q0, q1, q2). q3d is q3 held for one more 4-UI cycle by a C2MOS flop on the rising k0 in `spice/serializer.spice`, so post is main delayed by exactly one UI for every bit.

## Timing

Each q lane changes a delay D(i) after the rising k1 that made the c2g edge. Two lanes have one-UI margins:

- Lane 0 of main samples q0 on k3, so its setup is 125 ps minus D(0). D(0) must stay below 85 ps at ss.
- Lane 3 samples on k1, and its hold is the delay of its input. That input is q3 in main and q2 in post, so D(2) and D(3) must both stay above 40 ps at ff.

Lanes 1 and 2 sample at phase 0 and keep about two UI on each side. Post lane 0 samples q3d on k3, and q3d changes after the next rising k0, so that hold is one UI plus the clock-to-output delay of the wrap-around flop. The four inverters on q2 and q3 separate the two bounds: they add delay where only the ff hold needs it and leave q0 fast for the ss setup.

The gearbox may launch the data from 0 to 200 ps after the rising clk2g at the lane pins. The serializer bench runs every even word at 0 ps and every odd word at 200 ps. The table gives the schematic figures of `signoff sim signoff/tx.toml serializer --corner tt|ss|ff -j 1` at commit 1011d41. The ss corner already uses rspread 1.2 and cspread 1.1, so its crossed point repeats the ss figures.

| Figure | tt | ss | ff | ff, rspread 1.2, cspread 1.1 |
|---|---|---|---|---|
| margin_min_ps | 64.5 | 48.4 | 50.6 | 52.7 |
| margin_setup_lane0_ps | 70.5 | 48.4 | 83.7 | 81.1 |
| margin_hold_lane0_ps | 75.0 | 80.6 | 71.7 | 72.7 |
| margin_setup_lane1_ps | 133.0 | 110.9 | 146.1 | 143.5 |
| margin_hold_lane1_ps | 109.4 | 126.7 | 98.9 | 101.2 |
| margin_setup_lane2_ps | 114.8 | 86.8 | 131.6 | 128.8 |
| margin_hold_lane2_ps | 109.5 | 126.9 | 99.0 | 101.3 |
| margin_setup_lane3_ps | 177.2 | 149.3 | 193.9 | 191.0 |
| margin_hold_lane3_ps | 64.5 | 87.3 | 50.6 | 52.7 |
| margin_setup_wrap_ps | 114.9 | 86.9 | 131.6 | 128.8 |
| margin_hold_wrap_ps | 127.1 | 149.9 | 113.1 | 115.2 |
| order_errors | 0 | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 | 0 |
| complement_errors | 0 | 0 | 0 | 0 |
| bits_checked | 96 | 96 | 96 | 96 |
| edge_2080_ps | 10.0 | 14.0 | 8.0 | 8.2 |
| clk_skew_ps | 0.17 | 0.16 | 0.14 | 0.14 |
| latency_ui | 7.34 | 7.46 | 7.27 | 7.26 |

At ss, D(0) spans 66 to 76 ps and D(2) and D(3) 87 to 100 ps. At ff, D(2) and D(3) start at 50.6 ps.

The latency runs from the rising clk2g at the pin to the start of d0 on main. In clock terms, d0 of a word launched on the clk2g edge that follows a rising k1 is sent in the UI that opens with the rising k0 seven UI after that k1 edge, plus the clock-to-output delay of mux41 (72 ps at ss, 54 ps at tt). clk2g now rises 0.41 to 0.70 UI after k1, earlier than with the former delay chain in clkdiv, so latency_ui reads 0.4 to 0.7 UI more than before while d0 leaves in the same UI.

The four cells and the wrap-around flop hold 267 transistors: clkbuf 24, clkdiv 19, mux84 80, two mux41 of 68 and the flop 8. The clock dummies add 24 gates.

## Testbench

`donbridge/serializer_bench.py` runs under `signoff sim signoff/tx.toml serializer --corner tt|ss|ff`. The clocks, rstb and d0..d7 come from PULSE and PWL sources through BUFx4_ASAP7_75t_L on a bench supply. Each output carries 32 predriver inputs (a 2-fin NMOS and a 2-fin PMOS each, written as one device line with m=32) and 32 wire loads, and clk2g drives one BUFx4_ASAP7_75t_L. A short first run finds the first clk2g edge after reset and the delays of the data buffers. The second run sends 12 words of PRBS7 with the launches described above.

| Figure | Meaning |
|---|---|
| margin_setup_laneN_ps, margin_hold_laneN_ps | worst setup and hold of lane N at its retiming clock, main and post together |
| margin_setup_wrap_ps, margin_hold_wrap_ps | the same for the wrap-around flop |
| margin_min_ps | 64.5 | 48.4 | 50.6 | 52.7 |
| order_errors | 0 | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 | 0 |
| complement_errors | 0 | 0 | 0 | 0 |
| bits_checked | 96 | 96 | 96 | 96 |
| latency_ui | 7.34 | 7.46 | 7.27 | 7.26 |
| edge_2080_ps | 10.0 | 14.0 | 8.0 | 8.2 |
| clk_skew_ps | 0.17 | 0.16 | 0.14 | 0.14 |
| window_early_ps, window_late_ps | launch window that the run used |

The transient uses gear integration with a maximum step of 2 ps and a reltol of 1e-4. At ff the default reltol stopped the run with "timestep too small" on the gate node of a bench clock buffer (see serializer-junction-areas.md).

## Limits of this work

- Mismatch was not run. A threshold offset in clkdiv or in a mux84 output stage moves D(0) and D(2) directly.
- The ss setup margin of lane 0 is 8.4 ps above its 40 ps target and is the smallest margin at any corner.
- The crossings of `make crossed` other than ff_high_rc were run once, on commit 71df7d7 before the dummy gates, with `signoff sim signoff/tx.toml serializer --corner ss --at temp=0` (and `--at rspread=0.8 --at cspread=0.9`, and `--corner ff --at temp=100 --at vdd=0.665`). The least margin was 54.0 ps at ss_cold, 52.6 ps at ss_low_rc and 59.8 ps at ff_hot_low, with no errors, edges of 13.4 ps or less and a skew of 1.23 ps or less. They were not run on the final cells.
- The launch window is stated with guard bands, and the bench does not run at the limits behind it. Those limits come from scratch decks of the earlier cells and are listed in serializer-launch-window.md. They were not measured again with junction areas.
