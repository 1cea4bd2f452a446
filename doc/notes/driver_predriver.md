# Predriver switch-gate crossing

The predriver must turn the new switch of each pair on before it turns the old one off, so that the bridge's sources always have a path. A PMOS switch with its source near 0.48 V is already off when its gate passes about 0.25 V, and an NMOS switch with its source near 0.23 V when its gate falls below about 0.45 V. The PMOS gates must therefore cross near 0.15 V and the NMOS gates near 0.55 V or above, not at mid-rail.

## What failed

- The first final stage was a split-output inverter per half, with a 1.5 kohm resistor between the PMOS drain (gn) and the NMOS drain (gp). Driven straight from the 2-fin multiplexer, whose edges took 15 to 20 ps, the resistor added only about 4 ps of skew. The full driver at tt (scratch transient, 0.8 ns) showed PMOS-pair crossings at 0.32 to 0.36 V and NMOS-pair crossings at 0.45 to 0.48 V. Both switches of a side were nearly off at each edge, the top node jumped from 0.48 to 0.59 V, and the bridge supply current dipped from 4.0 to 2.4 mA.
- Replacing the resistor by a gate device from the other half (gp rises only once gpb is low, gn falls only once gnb is high) moved the crossings to 0.23 and 0.55 V. The rising PMOS-gate edge then ran through two PMOS in series from the weak multiplexer, and took 18 ps (20-80%) at tt and 26 ps at ss against the 15 ps allowed.

## Fix

Two inverters (P4/N6) taper the multiplexer outputs into the cross-gated final stage (pass devices P10/N5). The final stage was first P20/N12 and now has 16-fin pull-ups on gn and gnb and 12-fin pull-downs on gp and gpb, which set the crossings for a quiet vddb (below). The sizes were set on a one-cell bench (one predriver, one bridge cell, a 1/32 load) and checked on the full driver.

The driver bench now reads the crossings itself, over its tap-0 PRBS run, where the 32 segments form one group (figures `pmos_crossing_low_v` to `gate_edge_2080_ps`, from `donbridge/switch_gates.py`). The edge is the slowest 20-80% transition of gp, gpb, gn or gnb over the run, between 20% and 80% of the die supply. It is gp's rise, which stalls near 0.15 V until gpb has fallen, so it reads longer than the one-cell bench did. The table is from `signoff sim signoff/tx.toml driver --corner C -j 1` at c52077b, schematic, at each corner's own supply, with the 20-fin pull-ups. The present sizes are attempt 4 below.

| Corner | PMOS-pair crossing | NMOS-pair crossing | Worst 20-80% edge |
|---|---|---|---|
| tt | 0.197 to 0.213 V | 0.622 to 0.638 V | 15.6 ps |
| ss | 0.150 to 0.199 V | 0.541 to 0.593 V | 21.6 ps |
| ff | 0.217 to 0.238 V | 0.656 to 0.669 V | 12.4 ps |

The cost is 26 transistors a predriver, where 14 were aimed for: 14 for the static multiplexer of both polarities at the input budget, 4 for the taper and 8 for the cross-gated stage.

## Crossings for a quiet vddb

While both NMOS switches of a cell conduct, bot is pulled towards the high pad, and while both PMOS switches conduct, top is pulled towards the low pad. Both excursions couple onto vbp, top through Msrcpb's gate-drain capacitance (about 68 fF for 32 cells) and bot through Cn (74 fF). vbp is held to vddb by its decoupling, so the charge of both flows through vddb. At a level step top and bot move against each other and Cn cancels the charge (bridge_current.md). At a data edge only their mean moves charge, so the crossings should make the bot rise of the NMOS overlap and the top dip of the PMOS overlap equal in size and time. The worst window phase of `bridge_var_tap0_pct` lands on that charge.

With the 20-fin pull-ups the NMOS pair crossed at 0.62 to 0.64 V at tt and both NMOS switches stayed fully on for about 15 ps. bot rose by 66 mV while top dipped by only 21 mV, after first rising by 30 mV, and the mean of the two rose by 38 mV.

| Readout, tap code 0, own supply | tt | ss | ff |
|---|---|---|---|
| top rise / fall (mV) | 30.3 / 20.6 | 24.6 / 43.6 | 36.8 / 23.0 |
| bot rise / fall (mV) | 65.7 / 1.8 | 64.1 / 2.9 | 68.7 / 2.7 |
| mean of top and bot, rise / fall (mV) | 37.9 / 3.3 | 31.3 / 2.8 | 43.2 / 2.9 |

Each excursion is the largest departure from the node's settled level (its time-weighted median) over the 127 measured bits. The figures are the bench's own readout at c52077b.

### Search

Scratch copies of the driver bench's PRBS decks (from `signoff sim signoff/tx.toml driver --corner C -j 1` at 11386d2, merged segments, mostly the tap-0 deck at the corner's own supply) were run with the fins of the final stage, the pass devices and the taper changed in the merged predriver, and read with `measure.ui_average_variation_by_phase` as the bench reads them. About 250 such runs were made, 15 to 25 CPU seconds each, at tap codes 0 and 12. The gn and gnb pull-ups (Mgnp, Mgnbp) set the NMOS overlap, and alone they move the figure most (worst phase at tap code 0, %):

| Pull-up fins | 6 | 8 | 10 | 11 | 12 | 13 | 14 | 20 |
|---|---|---|---|---|---|---|---|---|
| tt | 6.53 | 3.95 | 2.27 | 1.92 | 2.08 | 2.48 | 2.99 | 5.00 |
| ss | | | 5.58 | 4.52 | 3.70 | 3.08 | | 4.81 |
| ff | | | 1.91 | 2.09 | 2.39 | 2.90 | | 5.24 |

Blank cells were not run. The best size moves with the corner: ss needs more NMOS overlap and ff less. We take the cause to be the gates' speed against the pads' edges, since the slowest gate edge is 1.7 times longer at ss than at ff (21.6 against 12.4 ps). A grid over the pull-ups (11 to 14 fins), the gp and gpb pull-downs (10 to 14) and the gn pass devices (4 to 8) at all three corners gave a worst corner of about 3.1% along a broad ridge with the pull-ups about 1.1 times the pull-downs. The PMOS pass devices (7 and 13 fins) and the taper (3 to 5 fins P, 5 to 8 fins N) did not lower it. The limit is ss, where the top dip of the PMOS overlap (about 60 mV) outgrows the bot rise.

### Attempts

Each attempt was run as `signoff sim signoff/tx.toml driver --corner C -j 1` for tt, ss and ff, which runs all six points of a corner. Figures are from the schematic, worst phase with the best phase in parentheses, in % of the mean.

| Sizes: pull-up, pull-down, pass P/N | Before, 11386d2 | Attempt 1, 464d54f | Attempt 2, 932a0ea | Attempt 3, 4f4a5f4 |
|---|---|---|---|---|
| fins | 20, 12, 10/5 | 13, 12, 10/5 | 12, 11, 10/5 | 11, 10, 10/5 |
| tt, tap 0 | 5.00 (0.75) | 2.48 (0.33) | 2.39 (0.34) | no operating point |
| tt, tap 12 | 4.32 (4.09) | 3.89 (3.66) | 3.90 (3.67) | no operating point |
| ss, tap 0 | 4.81 (0.64) | 3.08 (0.69) | 3.16 (0.68) | 3.36 (0.67) |
| ss, tap 12 | 4.47 (4.02) | 4.15 (3.52) | 4.19 (3.51) | 4.23 (3.50) |
| ff, tap 0 | 5.24 (0.84) | 2.90 (0.60) | 2.80 (0.59) | 2.71 (0.58) |
| ff, tap 12 | 5.12 (4.68) | 4.60 (4.23) | 4.63 (4.26) | 4.67 (4.30) |
| ss, vddb 35 mV low, tap 0 | 5.31 (0.89) | 3.62 (0.84) | 3.56 (0.85) | 3.67 (0.87) |
| ss, vddb 35 mV low, tap 12 | 5.71 (5.30) | 5.33 (4.72) | 5.37 (4.71) | 5.41 (4.71) |
| driver bench CPU s, tt / ss / ff | 162 / 168 / 178 | 246 / 183 / 192 | 202 / 201 / 302 | 93 / 173 / 181 |

Attempt 1 ran on the bench of dea2190, which adds the readouts and nothing else. At tt and ss its points also ran on 464d54f and gave the same bridge figures to the digits shown. Its ff CPU seconds cover the four points that ran, attempt 3's tt those of the two split points. The CPU seconds moved with the machine's load by more than the change: the scratch tap-0 deck took 17 to 19 CPU seconds for every size.

The readouts at tap code 0 and the corner's own supply, in mV for the excursions and V for the crossings:

| Attempt, corner | PMOS crossing | NMOS crossing | Edge (ps) | top rise / fall | bot rise / fall | mean rise / fall |
|---|---|---|---|---|---|---|
| 1, tt | 0.151 to 0.168 | 0.561 to 0.582 | 14.5 | 22.2 / 38.9 | 43.2 / 3.5 | 16.7 / 2.1 |
| 1, ss | 0.099 to 0.155 | 0.465 to 0.536 | 20.6 | 16.5 / 63.4 | 37.4 / 21.6 | 10.1 / 24.9 |
| 1, ff | 0.164 to 0.184 | 0.593 to 0.614 | 11.3 | 27.1 / 40.4 | 48.4 / 3.3 | 19.6 / 0.9 |
| 2, tt | 0.152 to 0.171 | 0.556 to 0.578 | 15.4 | 22.6 / 37.5 | 41.4 / 5.0 | 16.1 / 2.6 |
| 2, ss | 0.099 to 0.155 | 0.459 to 0.531 | 21.3 | 16.9 / 63.1 | 34.9 / 23.5 | 9.2 / 26.4 |
| 2, ff | 0.165 to 0.185 | 0.588 to 0.608 | 11.9 | 27.3 / 37.9 | 47.0 / 3.3 | 18.8 / 0.9 |
| 3, ss | 0.100 to 0.156 | 0.453 to 0.526 | 22.2 | 17.3 / 62.7 | 32.3 / 25.5 | 8.3 / 28.3 |
| 3, ff | 0.168 to 0.188 | 0.583 to 0.603 | 12.8 | 27.8 / 35.4 | 45.4 / 3.6 | 18.3 / 0.9 |

Each attempt halves the rise of the mean at tt and ff where it ran, and attempts 1 and 2 bring `bridge_current_driver` under 5% at all three corners. `bridge_current_driver_supply_split` would still miss at ss with vddb 35 mV low, where the best phase at tap code 12 is already 4.7%. That point is dominated by the level steps, with the drain-side PMOS source 9.6 mV out of saturation (headroom_top_supply_split).

The other rows, where they were run with attempt 2:

| Bench, run at 932a0ea | Figures | Before |
|---|---|---|
| deemph, tt / ss / ff | min_db -0.0009 / -0.0011 / -0.0013, max_db 11.997 / 11.947 / 12.005, max_step_db 1.937 / 1.935 / 1.937, reversals 0 | the same to the digits shown (11386d2) |
| train, ss | zdiff 99.70 ohm, rl_4g 28.42 dB, rl_8g 18.78 dB, rl_8g at wire_scale 2 20.21 dB | |
| train, ff | zdiff 96.66 ohm, rl_4g 20.18 dB, rl_8g 19.08 dB, rl_8g at wire_scale 2 18.27 dB | |
| train, tt | no operating point for the tap-12 impedance sweep | zdiff 100.64 ohm, rl 25.47 / 25.36 dB (11386d2) |
| cmfb, tt / ss / ff | every row met | |
| mismatch, tt | vcm 364.3 mV, zdiff 97.05 ohm, swing 332.3 mV | |
| serializer, tt | margin_min 65.20 ps, edge_2080 10.05 ps, clk_skew 0.35 ps, no order, post or complement errors, 98.7 CPU s | |

The serializer bench loads mux41 with a 2-fin NMOS and PMOS pair per predriver input and holds no predriver, and no attempt changed the input devices, so its figures cannot move with these sizes. The lane was not run at tt, so the energy row was not read for the attempts. Their smaller final stages switch less capacitance than the present ones.

### Operating points

Each attempt first left a bench without a settled operating point where the 20-fin pull-ups had one, and the branch went back to the 20-fin stage (c52077b).

- Attempt 1: the driver bench's slow-pattern deck at ff with vdd at 0.70 V, and at ff with vddb 35 mV above vdd. Gmin stepping, source stepping and the transient operating point all failed (trouble at xpackage.mid), with and without the 1 Tohm shunt.
- Attempt 2: the train bench's tap-12 impedance sweep at tt, under all three of its option sets.
- Attempt 3: the driver bench's plain point at tt. Gmin and source stepping failed, and the transient operating point ended with the pads at 0.70 and 0.68 V and vbn at 0.21 V, a state in which the common-mode loop had not settled. The bench stopped on its own check (pad still moving in state one). A plain `op` on the same deck converged to the right state (pads at 0.451 and 0.252 V).

The failures do not follow the size. In the scratch grid 9 of 48 size sets had no operating point for the tap-0 PRBS deck at ff, scattered over the grid. We then tried the operating points of 14 size sets on the decks of the driver bench (all 18 points) and of the train, deemph and cmfb benches (36 decks), each set until its first failure. Only attempt 3 converged on all, and it then failed as above, because the check found no error where the transient operating point ended unsettled.

On five failing decks we tried three changes, each for diagnosis only. Leaving zq_comp out, holding vbn_ota with a source (which opens the common-mode loop), or tying the predriver's gated rails (vpa, vpb, vna, vnb) to their supplies through 100 Mohm each made three or four of them converge, and two changes together converged on the fifth. 100 Mohm on other nodes of the predriver (a, ab, a2, ab2) made one of three converge. The predriver's gated rails float when their half of the multiplexer is off and are held only by leakage, but no single change cures the failures, so we take the cause to be the weak DC paths of the driver as a whole (design-review finding Y3) rather than the predriver's sizes.

Attempt 1 has the lowest worst corner (3.08% at tap code 0 and 4.60% at tap code 12), and it became the design at d1bb824, until attempt 4 below. The decks that had failed converge under SPARSE without the shunt or under KLU with a 10 Gohm shunt, which the driver, deemph, train and mismatch benches now try third and fourth (`stimulus.DRIVER_ATTEMPTS`). Every set after the first counts as a solver retry and the rows of "PROJECT ROWS: SOLVER" hold the count at 0, so a deck that needs one shows as a missed row. At d1bb824 (`signoff sim signoff/tx.toml BENCH --corner C -j 1`, every bench at tt, ss and ff, schematic) every deck converged, and three of them at their second set: the tap-12 PRBS deck at tt with vddb 35 mV below vdd, and both PRBS decks at ff with vddb 35 mV above vdd (row solver_retries_driver_supply_split, operating_point.md). The bridge figures of attempt 1 above were read again on d1bb824 to the digits shown.

### Attempt 4, set on the lane

The sizes above were set on the driver bench, whose predrivers are fed by kit buffers. In the lane the serializer's mux41 feeds them, so the gates' edges and the crossings differ, and at d1bb824 the lane missed bridge_current at ss and ff while the driver bench met its row at every corner. The lane was run with the pull-ups at 13, 16 and 20 fins, on d1bb824 with Mgnp and Mgnbp changed (`signoff sim signoff/tx.toml lane --corner C --at wire_scale=1 -j 1`, schematic, at the trained codes, 142 or 143 bits with 0 errors in every run; 13 fins is the integrated run at d1bb824). Worst of 32 window phases in % of the mean, best phase in parentheses:

| Pull-up fins | tt | ss | ff |
|---|---|---|---|
| 13 | 4.51 (3.45) | 5.25 (3.47) | 5.05 (4.20) |
| 16 | 4.22 (3.61) | 4.45 (3.74) | 5.08 (4.33) |
| 20 | 4.33 (3.77) | 4.50 (3.99) | 5.48 (4.47) |

The lane's ss corner wants the larger pull-ups and its ff corner the smaller, and 16 fins has the lowest worst corner. The driver bench at 16 fins (`signoff sim signoff/tx.toml driver --corner C -j 1`, every point, on the same netlist):

| Point | tt, tap 0 / 12 | ss, tap 0 / 12 | ff, tap 0 / 12 |
|---|---|---|---|
| own supply (row bridge_current_driver) | 3.83 / 4.12 | 3.90 / 4.19 | 4.10 / 4.80 |
| vddb 35 mV below vdd | 3.96 / 4.48 | 4.42 / 5.36 | 4.19 / 4.94 |
| vddb 35 mV above vdd | 3.75 / 3.91 | 3.62 / 3.56 | 4.03 / 4.70 |

The gate crossings at tap code 0 and the corner's own supply are 0.173 to 0.191 V (PMOS pair) and 0.593 to 0.611 V (NMOS pair) at tt, 0.123 to 0.177 and 0.503 to 0.566 V at ss, and 0.187 to 0.210 and 0.627 to 0.646 V at ff, with the slowest 20-80% gate edge at 15.3, 21.1 and 12.1 ps.

The design takes 16 fins (718baa7). bridge_current_driver stays met at every corner, the split point at ss with vddb 35 mV below vdd still misses (5.36% against 5.33% at 13 fins), and the lane misses only at ff, by 0.08 points. With Cn at 2.5 fF as well (bridge_current.md, attempt 6) the lane meets the row at every corner. Every other row of the driver, train, deemph, cmfb and mismatch benches was met at 16 fins at every corner where they ran (train, deemph and cmfb at tt, ss and ff, mismatch at tt), with the return loss, impedance, de-emphasis and mismatch figures within 0.01 dB, 0.01 ohm and 0.2 mV of d1bb824's. The energy at tt is 0.310 pJ/bit against 0.307. Two decks took a solver retry at their first option set, with the trouble at xpackage.mid: the driver bench's slow-pattern deck at tt with vddb 35 mV above vdd, and the cmfb bench's recovery run at ff. At 13 fins it was three other decks of the driver bench, so the retries move with the size, as the scratch grid above found.

## Simulation speed

The same runs first took 13 to 20 Newton iterations a time step. The default absolute current tolerance of 1 pA cannot be met with switches of several hundred fins and OTA branches at a fraction of a microamp. With abstol = 10 pA and gear the full driver takes 2.6 iterations a step. Both benches set these options. KLU halved the driver bench at tt (53 s to 27 s), but under it the driver bench's operating point failed at ff, so that bench keeps the default solver (see klu_operating_point.md). The lane deck needs abstol = 10 pA as well.
