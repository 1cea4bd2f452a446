# Serializer

The serializer turns the eight bits that the gearbox hands over in each 2 GHz cycle into the main and post-cursor streams at 16 Gb/s. It is built from four leaf cells in xschem (`clkbuf`, `clkdiv`, `mux84`, `mux41`) and the hand-written level `spice/serializer.spice`, which also holds the wrap-around flop of the post stream, the dummy gates that match the clock loads and the fan-out wire loads of the nets between the cells.

## Clocks

`clkbuf` buffers the four bench phases with two inverters on every path. Each phase first drives an isolating inverter (5/6 fins), which drives two output inverters (10/12 fins): one for k(j) and one for kb(j+2), which has the same phase. All eight outputs pass through the same two stages. k1 also clocks `clkdiv`, and kb0 and kb2 the wrap-around flop, so `spice/serializer.spice` adds dummy gates (2-fin pairs with source and drain on their own rail) that give every output the same 18 devices and the same fan-out wire load. Without them k1 ran 1.5 ps late at ss.

`clkdiv` divides k1 by two in a true single-phase clock flop whose input stage is a clocked NAND of the state and rstb. While rstb is low every rising k1 sets the state high, so c2g is held low and the bench knows the phase. The state node drives a phase splitter (a 4/4-fin inverter against a 3-fin pass gate) and two 8/10-fin drivers for c2g and c2gb. c2g leaves the lane as clk2g. A rising state waits for stage 2 to discharge and is the late edge, so the devices on that path (stage 2 pull-down and state pull-up) are 4 fins. The two devices of the state pull-down, which make the other edge, are 3 fins.

## Data path

`mux84` holds two C2MOS latches and a clocked-inverter 2:1 mux per lane. Lane i latches d(i) while c2g is high and d(i+4) while c2g is low, and the mux passes each latch while it holds. A word launched after the rising clk2g therefore appears on q(i) as d(i) during the following low half of c2g and as d(i+4) during the high half after it. q0 and q1 leave the mux directly (3/4 fins). q2 and q3 leave through four inverters each, so they change about 20 ps later than q0 and q1 at tt.

`mux41` retimes each lane in a C2MOS master-slave flop, then drives the shared line from lane k through a two-high stack (6-fin PMOS, 5-fin NMOS) while k(k) is high and k(k+1) is low. A NAND (4/2 fins) of k(k) and kb(k+1) opens the PMOS half, and a NOR (2/4 fins) of kb(k) and k(k+1) opens the NMOS half, so both halves open one gate delay after the clock edge. The line drives a tapered output (3/3, 13/14, then 12/13 against a 13-fin pass gate, then 40/46 fins) that gives out and outb with matched delay.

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

Lanes 1 and 2 sample at phase 0 and keep about two UI on each side. Post lane 0 samples q3d on k3, and q3d changes after the next rising k0, so that hold is one UI plus the clock-to-output delay of the wrap-around flop. The four inverters on q2 and q3 separate the two bounds. They add delay where only the ff hold needs it and leave q0 fast for the ss setup.

The gearbox may launch the data from 0 to 200 ps after the rising clk2g at the lane pins. The serializer bench runs every even word at 0 ps and every odd word at 200 ps. The table gives the schematic figures of `signoff sim signoff/tx.toml serializer --corner tt|ss|ff -j 1` at commit c30d47d. The ss corner already uses rspread 1.2 and cspread 1.1, so its crossed point repeats the ss figures.

| Figure | tt | ss | ff | ff, rspread 1.2, cspread 1.1 |
|---|---|---|---|---|
| margin_min_ps | 65.2 | 47.9 | 51.0 | 53.3 |
| margin_setup_lane0_ps | 70.2 | 47.9 | 83.4 | 80.8 |
| margin_hold_lane0_ps | 75.5 | 81.1 | 72.0 | 73.1 |
| margin_setup_lane1_ps | 132.6 | 110.3 | 145.8 | 143.2 |
| margin_hold_lane1_ps | 110.0 | 127.6 | 99.4 | 101.7 |
| margin_setup_lane2_ps | 114.2 | 85.9 | 131.0 | 128.3 |
| margin_hold_lane2_ps | 110.3 | 128.0 | 99.7 | 102.1 |
| margin_setup_lane3_ps | 177.0 | 148.7 | 193.9 | 191.2 |
| margin_hold_lane3_ps | 65.2 | 88.2 | 51.0 | 53.3 |
| margin_setup_wrap_ps | 114.3 | 86.0 | 131.0 | 128.3 |
| margin_hold_wrap_ps | 128.0 | 151.0 | 113.7 | 116.0 |
| order_errors | 0 | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 | 0 |
| complement_errors | 0 | 0 | 0 | 0 |
| bits_checked | 96 | 96 | 96 | 96 |
| edge_2080_ps | 10.0 | 13.8 | 7.9 | 8.2 |
| clk_skew_ps | 0.35 | 0.39 | 0.36 | 0.36 |
| latency_ui | 7.26 | 7.38 | 7.20 | 7.20 |

At ss, D(0) spans 67 to 77 ps and D(2) and D(3) 88 to 101 ps. At ff, D(2) and D(3) start at 51.0 ps.

The latency runs from the rising clk2g at the pin to the start of d0 on main. In clock terms, d0 of a word launched on the clk2g edge that follows a rising k1 is sent in the UI that opens with the rising k0 seven UI after that k1 edge, plus the clock-to-output delay of mux41 (68 ps at ss, 49 ps at tt). clk2g now rises 0.42 to 0.71 UI after k1, earlier than with the former delay chain in clkdiv, so latency_ui reads 0.3 to 0.6 UI more than before while d0 leaves in the same UI.

The four cells and the wrap-around flop hold 315 transistors: clkbuf 24, clkdiv 19, mux84 80, two mux41 of 92 and the flop 8. The clock dummies add 24 gates.

## Testbench

`donbridge/serializer_bench.py` runs under `signoff sim signoff/tx.toml serializer --corner tt|ss|ff`. The clocks, rstb and d0..d7 come from PULSE and PWL sources through BUFx4_ASAP7_75t_L on a bench supply. Each output carries 32 predriver inputs (a 2-fin NMOS and a 2-fin PMOS each, written as one device line with m=32) and 32 wire loads, and clk2g drives one BUFx4_ASAP7_75t_L. A short first run finds the first clk2g edge after reset and the delays of the data buffers. The second run sends 9 words of PRBS7 (72 bits) with the launches described above. The runs in the tables below sent 12 words.

| Figure | Meaning |
|---|---|
| margin_setup_laneN_ps, margin_hold_laneN_ps | worst setup and hold of lane N at its retiming clock, main and post together |
| margin_setup_wrap_ps, margin_hold_wrap_ps | the same for the wrap-around flop |
| margin_min_ps | 65.2 | 47.9 | 51.0 | 53.3 |
| order_errors | 0 | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 | 0 |
| complement_errors | 0 | 0 | 0 | 0 |
| bits_checked | 96 | 96 | 96 | 96 |
| latency_ui | 7.26 | 7.38 | 7.20 | 7.20 |
| edge_2080_ps | 10.0 | 13.8 | 7.9 | 8.2 |
| clk_skew_ps | 0.35 | 0.39 | 0.36 | 0.36 |
| window_early_ps, window_late_ps | launch window that the run used |

The transient uses gear integration with a maximum step of 2 ps and a reltol of 1e-4. At ff the default reltol stopped the run with "timestep too small" on the gate node of a bench clock buffer (see serializer-junction-areas.md).

## Limits of this work

- Mismatch was not run. A threshold offset in clkdiv or in a mux84 output stage moves D(0) and D(2) directly.
- The order check slices main at mid-UI and does not count short pulses. Read from the raw files of the runs above, the shortest pulse on main is 51.9 ps at ss, 56.4 ps at tt and 58.7 ps at ff (serializer-junction-areas.md). The bench prints no such figure.
- The ss setup margin of lane 0 is 7.9 ps above its 40 ps target and is the smallest margin at any corner.
- The crossings of `make crossed` other than ff_high_rc were run once on commit c30d47d with `signoff sim signoff/tx.toml serializer -j 1` and `--corner ss --at temp=0` (ss_cold), `--corner ss --at rspread=0.8 --at cspread=0.9` (ss_low_rc) and `--corner ff --at temp=100 --at vdd=0.665` (ff_hot_low). The least margin was 54.3 ps, 52.9 ps and 60.6 ps, with no errors, edges of 13.3 ps or less and a skew of 0.39 ps or less. ff_high_rc is the crossed point of the table.
- The launch window is stated with guard bands, and the bench does not run at the limits behind it. Those limits come from scratch decks of the earlier cells and are listed in serializer-launch-window.md. They were not measured again with junction areas.
