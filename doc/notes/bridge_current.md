# Bridge current during PRBS

Every bridge cell steers its 125 uA all the time, so the vddb current should not depend on the data or on the tap code. The specification's bridge_current row holds the peak-to-peak of the vddb current averaged over each UI within 5% of its mean during PRBS. The lane reads it on its own PRBS7 bits, and the driver bench on the driver alone at tap codes 0 and 12 (0 and 11 before the tap range reached 12, see tap_range.md). Both now read the worst of 32 window phases over one whole PRBS7 period (bridge_current_figure.md). The attempts below ran before that change and name the bits and phases that they read.

## Driver PRBS run

At the time of the first attempts, `python -m donbridge.driver_bench --prbs` added two transients to the driver bench, one at tap code 0 and one at the top code, 12, with the tap pins set by the thermometer code. PRBS7 drives main, and post carries the same stream one UI later, each from a PWL source through a kit buffer. The run starts from the operating point with main at 1, which is also the state of the run of seven ones that PRBS7 begins with, so two bits settle it and the next 48 bits are measured. The load is the bench's 100 ohm at the pads, and the supply comes through the package onto the decap.

| Figure | Meaning |
|---|---|
| bridge_var_tap0_pct, bridge_var_tap12_pct | peak-to-peak of the UI averages of the vddb current in % of the mean, worst window phase |
| bridge_var_pct | the worse of the two tap codes |
| bridge_var_tap0_best_phase_pct, bridge_var_tap12_best_phase_pct | the same at the most favourable window phase |
| ripple_tap0_mvpp, ripple_tap12_mvpp, ripple_mvpp | peak-to-peak of the die supply over the measured bits |
| vsg_tap0_mvpp, vsg_tap12_mvpp | peak-to-peak of vddb minus vbp, the gate drive of the PMOS sources |
| bridge_prbs_tap0_ma, bridge_prbs_tap12_ma | mean vddb current over the measured bits |
| prbs_cpu_s | CPU seconds of both transients |

The UI averages come from measure.ui_average_variation_pct. The window start is moved across one UI in eight steps and the worst result is kept. A fixed phase would be arbitrary, because the bit boundary at the bridge lags the source by the buffer and predriver delays and the lane's windows are placed by its launch time. The spread between the phases turned out to be the largest effect of all (see below).

The vddb current contains the PMOS sources, the vbp replica, and the displacement current of every capacitance to vddb. The last includes the junctions of the PMOS devices, whose n-well is vddb, and the vbp decoupling capacitor.

## Causes

- vbp coupling (design-review L1 and T1). The drain-side source's gate-drain capacitance couples the top-node level steps onto vbp. With the replica on vdd and no decoupling, vddb minus vbp moved by 15.6 mV pp during PRBS at tap code 11 and 9.6 mV at tap code 0 (start row below, tt), and near weak inversion 1 mV is about 2% of the current. The fix is the replica on vddb and 16 pF from vbp to vddb (14.4 pF at ff), sized from the 6.8 fC a level step couples. vddb minus vbp now moves by 0.3 to 0.6 mV pp at every corner.
- Top-node junctions. With the junction rule, the drain of the 192-fin drain-side source (10.4 um of perimeter) and the sources of the two 64-fin switches give about 9 fF per cell from top to the n-well, which is vddb. At tap code 11 the top nodes step by 74 mV (main cells) and 140 mV (post cells) between run bits and transition bits, so about 25 fC moves through vddb in one UI. That is 0.4 mA, 10% of the mean.
- Transition events. At each data edge the top node first rises by about 25 mV while the old PMOS switch turns off, then falls by 35 to 60 mV as the pads cross, and recovers over about 80 ps. Through the same junctions the vddb current dips to about 2 mA and peaks near 6 mA within 20 ps. A window boundary that falls inside the event splits its two lobes between two UI averages. This sets the worst window phase at both tap codes.
- Output conductance. One 2 x 192-fin stack has 20 kohm at tt and 16.5 kohm at ss with its drain at 0.45 V. This is from a scratch ngspice DC sweep of one stack's drain from 0.30 to 0.55 V, its gate taken from a 1/8-size replica carrying 15.6 uA, with the headers of the driver bench's runs. At tap code 11 the mean top level changes by about 97 mV, which is 4% of the current at tt and 5% at ss.

## Charge balance on bot

The bot node of each cell mirrors its top node. At tap code 11 bot rises when top falls and by the same amount, because the pads move symmetrically about the common mode. A capacitor from bot to vddb therefore draws the opposite displacement current. Scratch runs of the PRBS deck of attempt 1 at tt and tap code 11, with a capacitor Cbal added to every cell in the run's netlist, gave:

| Cbal per cell | Worst phase (%) | Best phase (%) |
|---|---|---|
| none | 21.3 | 8.7 |
| 5 fF | 13.4 | 4.8 |
| 9 fF | 8.7 | 3.5 |
| 12 fF | 7.5 | 3.4 |
| 15 fF | 10.0 | 3.4 |
| 18 fF | 13.7 | 3.5 |

At tap code 0 the balance does not help, because the first lobe of a transition lifts top and bot together (a common-mode kick of about 10 mV at the pads) and only the second lobe moves them apart.

Note that Cbal loads the low pad through the on NMOS switches. 32 cells of 6 fF add about 0.19 pF to the pad at 8 GHz, on top of the junctions of the top and bot nodes, so the return loss must be checked with it.

## Attempts

Every attempt ran the driver bench with --prbs at one supply point per corner, with this command (the configuration differs from signoff/tx.toml only in the bench's --prbs):

```
sed 's|donbridge.driver_bench"|donbridge.driver_bench --prbs"|' signoff/tx.toml > build/prbs.toml
PATH=$PWD/.venv/bin:$PATH signoff sim build/prbs.toml driver --corner ss --at vdd=0.665 -j 1 --out build/prbs_ss
```

Figures are from the schematic, worst window phase, with the best phase in brackets.

| Attempt | Commit | Change | tt tap 0 | tt tap 11 | ss tap 0 | ss tap 11 | ff tap 0 | ff tap 11 | Top margin at ss, 0.665 V |
|---|---|---|---|---|---|---|---|---|---|
| start | 4680317 | vbp replica on vdd, no decoupling | 10.1 (5.5) | 29.0 (22.6) | | | | | +4.3 mV |
| 1 | eb1364b | replica on vddb, 16 pF vbp to vddb, fan-out wire loads | 9.7 (3.3) | 21.3 (8.7) | 16.3 (5.4) | 18.3 (8.3) | | | +4.2 mV |
| 2 | 54878e7 | stack 192, 192, 96 fins (less junction on top), Cbal 9 fF | 12.0 (1.7) | 6.0 (3.0) | 11.3 (2.1) | 4.9 (3.7) | 13.6 (1.8) | 6.9 (3.1) | -23.7 mV |
| 3 | 3666701 | stack 3 x 192 fins (more output resistance), Cbal 12 fF | 14.4 (2.0) | 8.1 (2.7) | 12.9 (1.7) | 5.6 (2.8) | 17.7 (2.0) | 9.9 (2.9) | -22.6 mV |
| 4 | f8c33bc | stack 2 x 192 fins as in attempt 1, Cbal 12 fF | 14.5 (2.0) | 7.5 (3.4) | 12.5 (1.9) | 5.4 (3.1) | 17.8 (2.0) | 9.5 (3.9) | +3.9 mV |
| 5 | 2c0bcbc | as attempt 4 with Cbal 6 fF | 12.4 (1.4) | 12.0 (4.4) | 13.9 (2.6) | 9.3 (4.0) | 12.6 (1.2) | 13.5 (5.0) | +4.0 mV |

The start row was run from a copy of 4680317 with this bench. Attempt 2 made the stack's output resistance no better (12.3 kohm at ss and 0.45 V), because the narrow drain device runs at twice the current density. Attempt 3 raised it by 1.4 times at tt and 1.1 times at ss, and both three-device stacks leave the drain-side source out of saturation at ss, 0.665 V, so the headroom_top row fails. A scratch run of a four-device stack of 384 fins (1.6 times the output resistance at ss) with 15 fF of Cbal gave 18.2% and 12.8% at tt, because its wide drain device adds junction on top, and its pads had not settled at ss within the bench's window.

## Result

The design keeps attempt 5, whose worst case over the corners is the lowest of the attempts that hold the ss headroom. Its bridge_var_pct is 12.4% at tt, 13.9% at ss and 13.5% at ff, against 21.3% and 18.3% (tt and ss) for attempt 1 and 29.0% (tt) at the start. The row stays unmet at the worst window phase. At the most favourable phase every corner is within 5.0%, so a lane whose windows happen to fall well can pass while the same lane at another launch phase fails.

Each PRBS run (both tap codes) took 236 CPU seconds at tt, 212 at ss and 239 at ff.

With vddb 35 mV below and above vdd at ss and 0.665 V (the same command with `--at vddb_split=-0.035` and `0.035`), the figure is 14.9% and 13.4%, and vddb minus vbp still moves by less than 0.4 mV pp. The mean current during PRBS is 3.89 and 4.15 mA at tap code 0.

One lane at ss on attempt 5 (`signoff sim signoff/tx.toml lane --corner ss --at wire_scale=1`, commit 2c0bcbc) read 15.0% for bridge_current_var_pct and 7.9 mVpp of ripple, against 21.1% before. That lane had 29 of 143 bits wrong, already at the pads, where zeros that follow a run of ones stay high. So its bridge saw a pattern other than PRBS7, and the figure is not a clean reading of the row.

What limits it is the junction charge of the top nodes at each transition, not vbp (now held to 0.6 mV) and not the output conductance. A larger source stack raises the output resistance but adds junction on top and costs the ss headroom, so the two fixes that the plan named pull against each other here. What is left to try:

- a predriver that turns the new PMOS switch on before the old one starts to turn off, which removes the first lobe of the transition event;
- smaller switches and a smaller drain-side source, which need the top stack's headroom that ss does not have today (driver_headroom.md).

## With the output T-coils

The T-coils put the bridge at each coil's centre tap (tcoil.md). In the sign-off run of 99e77bb (run G in the README, schematic) the lane reads 13.8% at tt, 8.7% at ss and 16.7% at ff at the trained codes, and the train bench's driver PRBS runs 14.2%, 7.5% and 10.1%, against 11.8%, 6.0% and 16.5% and 12.0%, 4.7% and 11.3% in the run of 31703e6 without the coils. The ss corner, which met the driver row before, now misses it too. The cause of the rise was not traced.

## Quiet well

Taking a driver PRBS7 run at tap code 12 (tt, 14.5%) apart by source showed that the junctions of the top-side PMOS devices to their n-well, which was vddb, carried 20.3% of the peak-to-peak, Cbal offset 13.4%, the source stack's channel current 4.4% and the bias block 5.2% (design-review Y1). BSIM-CMG puts the junction charges between source or drain and the body pin, so every top-node step drew about 8.3 fF of junction per cell through vddb.

The drain-side source Msrcpb and the switches Mswp and Mswpb now sit in an n-well of their own, the net well. Rwell holds it at vddb for DC and Cwell holds it to vss for AC, so the charge of a top-node step returns through Cwell to vss and the vddb current no longer sees it. Msrcpa stays in the vddb well, since its drain ps moves by about 2% of top. Cn from vbp to bot cancels the charge that Msrcpb's gate-drain capacitance puts on vbp, because bot steps against top by the same amount. Cbal is gone, because seen from vddb it acts as Cn does, and the two together would cancel the gate-drain charge twice over.

| Element | Value per cell | Reason |
|---|---|---|
| Rwell, vddb to well | 320 kohm (rspread) | 10 kohm for the 32 cells, 0.1 us with Cwell, a DC path firm enough for the operating point |
| Cwell, well to vss | 0.3 pF (cspread) | the largest top step moves the well by 4 mV |
| Cnwell, well to vss | 1.7 fF (cspread) | the well's own capacitance to the p-substrate, an estimate |
| Cw_well | 0.15 fF (cspread, wire_scale) | wire load |
| Cn, vbp to bot | 2.5 fF (cspread) | matched to the charge that top puts on vbp (2.3 fF until attempt 6) |

### Well capacitance

The kit has no well model, so the well's capacitance to the p-substrate is an estimate. Each device is one row of fins at the 27 nm fin pitch, as in the junction rule (junction_and_wire_loads.md), and takes two 54 nm gate pitches along its fins (its gate and a diffusion on each side). Msrcpb (192 fins, 5.18 um) fills one such column and the two 64-fin switches stacked fill a second, and the well tap takes one more gate pitch. With the design-rule manual's 27 nm enclosure of active by the well (rule ACTIVE.WELL.EN.1) on every side, the well is (5 x 54 + 54) nm by (5184 + 54) nm, that is 0.324 um by 5.238 um or 1.70 um². At 0.25 to 1.0 fF/um² it has 0.42 to 1.70 fF, and the cell takes the upper end. Either end is under 1% of Cwell, so the choice moves nothing that the benches read.

### Cwell

At tt the junctions on the well are 4.94 fF at Msrcpb's drain and 1.67 fF at each switch source on top, 5.22 fF at Msrcpb's source on ps, and 1.66 and 1.57 fF at the switch drains on the taps (`show` after `op` in the driver bench's deck, data state 1). A 140 mV top step, the largest at tap code 12, moves 8.3 fF x 140 mV = 1.16 fC, which shifts 0.3 pF by 3.9 mV. ps sits only 33 mV below vddb at tt (41 mV at ss and 30 mV at ff), and a well that fell with top would forward-bias that junction, so the well must move by a small part of it.

### Rwell

Rwell must be low enough for the well to follow vddb and high enough that an edge's charge goes through Cwell and not through vddb.

- The charge of one step leaves the well through Rwell over 0.1 us. A 3.9 mV step of the well drives 12 nA through 320 kohm, and 32 cells 0.4 uA, 0.01% of the bridge current. The corner is at 1.6 MHz, 80 times below PRBS7's first line at 126 MHz.
- The first choice, 3.2 Mohm (1 us), left the driver bench without an operating point at ff and 0.70 V under both of its option sets (gmin stepping, source stepping and the transient operating point failed at xpackage.mid). 1 Mohm failed in the same way, and 320 kohm and 32 kohm converged at the first set. We take the cause to be the stepping itself: its conductances pull the weakly held well towards vss, which forward-biases every junction in it. At 320 kohm every point of the driver bench converges, at ff with vddb 35 mV below vdd on the retry without the 1 Tohm shunt (the baseline took the retry at ff, 0.70 V).
- At power-up the well follows vddb within 1 mV in 0.4 to 0.8 us (below), far inside the 85.5 us of calibration and CM_WAIT before the tap search.

### Cn

Cn must match all the charge that a top step puts on vbp, which is Msrcpb's gate-drain charge plus what ps couples through Msrcpb's gate-source and Msrcpa's gate-drain capacitance. ps follows top by gds_b / (gm_b + gds_b + gds_a) of its step. From `show` after `op` at each corner's own supply:

| Corner | Msrcpb cgd | Msrcpb cgs + Msrcpa cgd | ps / top | Charge per volt of top |
|---|---|---|---|---|
| tt | 2.14 fF | 8.10 fF | 0.020 | 2.30 fF |
| ss | 2.08 fF | 7.56 fF | 0.036 | 2.35 fF |
| ff | 2.25 fF | 8.62 fF | 0.019 | 2.42 fF |

Cn was 2.3 fF until attempt 6 below, and is now 2.5 fF. Note that Cn spreads with cspread while the device capacitance barely moves, so at 2.3 fF Cn was 8% above what it cancels at ss and 14% below at ff, and at 2.5 fF it is 17% above at ss and 7% below at ff.

### Attempts

Each attempt ran the driver bench with --prbs at each corner's own supply with no split, and at ss with vddb 35 mV below vdd, through a copy of the configuration as before:

```
sed 's|donbridge.driver_bench"|donbridge.driver_bench --prbs"|' signoff/tx.toml > build/prbs.toml
PATH=$PWD/.venv/bin:$PATH signoff sim build/prbs.toml driver --corner ss --at vdd=0.665 --at vddb_split=0 -j 1 --out build/prbs_ss
```

The figures are from the schematic, worst window phase of eight over 48 bits, with the best phase in brackets. The baseline row is this command at 34a2275.

| Attempt | Commit | Change | tt tap 0 | tt tap 12 | ss tap 0 | ss tap 12 | ff tap 0 | ff tap 12 | ss, vddb 35 mV low, tap 0 / 12 |
|---|---|---|---|---|---|---|---|---|---|
| baseline | 34a2275 | vddb well, Cbal 6 fF | 11.75 (1.10) | 14.51 (6.67) | | | | | |
| 1 | d1268fc | quiet well with Rwell 3.2 Mohm, Cn 2.3 fF, no Cbal, coils for 600 fF | 3.93 (0.62) | 4.07 (3.85) | 4.47 (0.49) | 4.24 (3.85) | 4.35 (0.71) | 4.63 (4.34) | 4.86 / 5.37 |
| 2 | 01c45c3 | Rwell 320 kohm | 3.93 (0.63) | 4.08 (3.86) | 4.48 (0.49) | 4.25 (3.86) | 4.35 (0.72) | 4.65 (4.35) | 4.86 / 5.37 |
| 3 | b7fabab | Msrcpb 384 fins, Cn 4.6 fF | | | 7.90 (1.12) | 5.45 (4.77) | | | |
| 4 | 345e774 | Mcn, a 106-fin PMOS held off in a well of its own on bot, in place of Cn | 3.99 (0.63) | 4.01 (3.82) | 3.95 (0.49) | 4.21 (3.89) | no operating point | | 4.35 / 5.34 |
| 4, body on the quiet well | scratch | Mcn in the quiet well | 3.61 (0.62) | 3.80 (3.71) | 3.48 (0.51) | 3.98 (3.84) | no operating point | | 3.89 / 5.12 |
| 4, without Mcn's well | scratch | as 4 without Cnwell_cn | 4.06 (0.64) | 4.06 (3.84) | 4.05 (0.48) | 4.26 (3.91) | 5.08 (0.85) | 4.38 (4.06) | 4.45 / 5.38 |
| 5 | scratch | as 2 with Msrcpa at 384 fins and Mrepa at 48 | 4.05 (0.71) | 5.23 (4.95) | 4.53 (0.55) | 4.90 (4.54) | 4.56 (0.81) | 6.05 (5.70) | 4.86 / 5.87 |

What each attempt cost, from the same runs (top and bottom source margins, swing and tap capacitance at each corner's own supply), and the return loss from the train bench (`signoff sim signoff/tx.toml train --corner C --at wire_scale=1 -j 1`):

| Attempt | Top margin tt / ss / ff (mV) | Bottom margin tt / ss / ff (mV) | Top margin, ss, vddb 35 mV low | Swing tt / ss / ff (mVppd) | Tap capacitance at 8 GHz tt / ss / ff | Return loss to 4 GHz tt / ss / ff | 4 to 8 GHz |
|---|---|---|---|---|---|---|---|
| baseline | 88.5 / 20.0 / 128.3 | 84.7 / 32.5 / 119.5 | -9.6 | 397.9 / 393.0 / 405.2 | 732.1 fF at tt | 39.1 at tt, 24.9 at ff | 21.4 at tt, 24.9 at ff |
| 1 | 88.6 / 20.1 / 128.4 | 84.7 / 32.4 / 119.4 | -9.5 | 397.8 / 393.2 / 405.1 | 673.1 / 660.7 / 689.6 fF | 20.2 at ff | 19.1 at ff |
| 2 | 88.6 / 20.1 / 128.4 | 84.7 / 32.4 / 119.4 | -9.5 | 397.8 / 393.2 / 405.1 | 673.1 / 660.7 / 689.6 fF | 25.5 / 38.9 / 20.2 | 25.4 / 25.2 / 19.1 |
| 3 | 45.5 / -24.8 / 87.0 | 41.1 / -13.2 / 78.8 | -50.1 | 512.6 / 504.9 / 518.7 | 797.9 / 780.7 / 814.1 fF | 20.8 at ss | 20.6 at ss |
| 4 | 88.6 / 20.1 / 128.4 | 84.7 / 32.4 / 119.4 | -9.5 | 397.8 / 393.2 / 405.1 | 684.8 / 666.6 / 707.3 fF | 24.6 / 37.5 / 19.5 | 24.4 / 26.0 / 18.2 |
| 4, body on the quiet well | 88.6 / 20.1 / 128.4 | 84.7 / 32.4 / 119.4 | -9.5 | 397.8 / 393.2 / 405.1 | 752.7 / 728.4 / 779.7 fF | | |
| 4, without Mcn's well | 88.6 / 20.1 / 128.3 | 84.7 / 32.4 / 119.4 | -9.5 | 397.8 / 393.3 / 405.3 | 674.6 / 656.2 / 697.9 fF | 19.9 at ff | 18.7 at ff |
| 5 | 103.0 / 37.6 / 140.9 | 84.4 / 31.6 / 118.9 | +7.8 | 398.3 / 395.3 / 406.4 | 671.7 / 658.5 / 688.3 fF | 25.6 / 39.7 / no figure | 25.5 / 25.0 / no figure |

The baseline's figures at tt are from the command above at 34a2275, its margins and swings at ss and ff from run K (datasheet, the same cell), and its return loss from the train bench at 34a2275. Attempt 1's train bench ran at ff only, because the driver bench had already shown its failure at ff and 0.70 V. Attempt 3 ran the PRBS and the train bench at ss only, since its driver bench at ss had already missed five rows. The rows of attempts 4 and 5 are described in their own sections below. Those marked scratch ran on copies of the committed netlists with the change named, the variants of attempt 4 on 345e774's and attempt 5 on 33d2ea8's, whose cell is attempt 2's. Their margins, swings and tap capacitances are from the driver bench without --prbs (`signoff sim signoff/tx.toml driver --corner C -j 1`), which also gives the supply-split points, and the ff return loss of the variant without Mcn's well is from its lane run.

The train bench's own driver PRBS runs (one window phase, 40 bits), which the row bridge_current_driver reads, give at attempt 2 2.34 / 4.05% (tap codes 0 / 12) at tt, 0.68 / 3.91% at ss and 3.95 / 4.39% at ff, against 9.46 / 14.54% at tt and 5.20 / 10.58% at ff at 34a2275. With vddb 35 mV above vdd at ss the driver bench gives 4.26 (0.39) / 3.63 (3.21)%.

The best phases at tap code 12 sit within 0.3% of the worst, so what is left there is the source stack's channel current following the mean top level, as the review's breakdown predicted, and no capacitor removes it. At tap code 0 the worst phase is the edge event cut by the window, about 4% at the worst phase and under 1% at the best. The ss point with vddb 35 mV below vdd reads 5.37%, because the drain-side source runs 9.5 mV out of saturation there and its output resistance collapses; no row holds the bridge current at that point.

With every wire load on the bridge and the predrivers doubled (train bench at ss with `--at wire_scale=2`, no row), the train bench's PRBS runs give 8.72 / 4.51% at attempt 2 against 25.04 / 8.43% at 34a2275. The tap-code-0 figure is the edge event again: the slower predriver edges move it onto the train bench's single window boundary, and each pair of UI averages that it splits (3.85 and 4.21 mA) still sums to twice the mean.

### Power-up and a supply step

The cmfb bench's power-up run (the loop at rest with vbn at 0 and the supply up) also starts every cell's well at 0 V with a .ic, as a supply that rises much faster than the well would leave it. It prints well_settle_us, the time until every well stays within 1 mV of vddb, and well_forward_mv, the largest excess over the run of ps, top or a switch drain over its well. At attempt 2 (`signoff sim signoff/tx.toml cmfb --corner C -j 1` at 01c45c3, schematic):

| Corner | well_settle_us | well_forward_mv | power_up_us |
|---|---|---|---|
| tt | 0.59 | 695.0 | 47.7 |
| ss | 0.77 | 618.9 | 69.0 |
| ff | 0.42 | 732.2 | 36.7 |

The row cmfb_well_power_up holds well_settle_us to the 85.5 us that the sequencer spends on calibration and CM_WAIT before the tap search, the bar of cmfb_power_up. The largest forward bias is that of the first instant, the whole supply less ps's small drop with the bridge off, and no resistor changes it. The junctions first charge the well themselves (to 99 mV in 10 ns and 187 mV in 0.1 us at tt in attempt 1's run, the cmfb bench at 956f285), and Rwell does the rest. With 3.2 Mohm the well stayed more than 1 mV below vddb until 48.1, 66.5 and 37.2 us at tt, ss and ff, because the bridge's turn-on at the end of the loop's start pulled it down by about 6 mV through the top junctions, and it recovered with 1 us. At 320 kohm it follows within the start.

A supply that ramps leaves the well behind vddb by the ramp rate times the well's time constant (0.10 us at tt, 0.13 us at ss with the spreads, 0.07 us at ff). A ramp of 0.7 V in 3 us or slower keeps the lag under 31 mV at every corner, inside the 30 to 41 mV by which ps sits below vddb. The cmfb bench now also runs the supply up from rest in 10 us, with iref from a source that follows the bench rail and cannot exceed it, and prints the largest forward bias of a junction in a well over the ramp (ramp_forward_mv). The row cmfb_well_ramp holds it to one thermal voltage at 25 C (25.7 mV). At 11386d2 it read 6.75, 8.45 and 5.10 mV at tt, ss and ff (`signoff sim signoff/tx.toml cmfb --corner C -j 1`, schematic), and the datasheet states the 10 us ramp as the least.

A supply step was run once outside the benches: the quiet supply stepped by 35 mV in 100 ps at each corner's own supply with the data still (the driver bench's deck at 01c45c3, schematic). The die rail overshoots through the package to about 55 mV, ps follows it, and the well lags with Cwell. ps then rises above the well by at most 19.8 mV at tt, 10.6 mV at ss and 24.5 mV at ff for about 4 ns, and the well is back within 1 mV of vddb after 0.5 us. The worst of these is 1.04 thermal voltages (ff, 0 C), where a junction passes 1.8 times its saturation current (1.4e-17 A for Msrcpb's source at tt), so we count no junction as forward-biased there.

### Drain-side source widened (attempt 3)

With its drain junction in the quiet well, Msrcpb can be widened without moving the bridge current through its junction, for a lower Vdsat at ss where headroom_top_supply_split misses (-9.5 mV with vddb 35 mV below vdd at ss). Attempt 3 doubled it to 384 fins with Cn doubled. The bridge current rose by 28% at every corner (5.31, 5.22 and 5.37 mA), because vbp comes from bias_dac's replica, whose lower device stayed at 24 fins. So the stack ran at a higher current, its top margin fell to -24.8 mV at ss (-50.1 mV with vddb low), the bottom margin to -13.2 mV, the ss impedance to 89.8 ohm, and the tap capacitance rose to 781 fF at ss. Five driver rows and impedance missed at ss, bridge_current_supply_split at every corner, and the ff operating point at 0.70 V failed again, so the design went back to attempt 2 (580c514).

Two variants were run on the driver bench at ss and 0.665 V with vddb 35 mV below vdd, in scratch copies of the netlist:

| Stack (Msrcpa, Msrcpb fins) | Replica (Mrepa, Mrepb fins) | Top margin, vddb low | Top margin, no split | Bridge current, no split |
|---|---|---|---|---|
| 192, 192 (attempt 2) | 24, 24 | -9.5 mV | +20.1 mV | 4.07 mA |
| 192, 384 | 24, 48 | -13.1 mV | +16.9 mV | 4.14 mA |
| 144, 288 | 24, 24 | -18.8 mV | | 3.92 mA at vddb low |
| 384, 192 | 48, 24 | +7.8 mV | +37.6 mV | 4.09 mA |

With the replica's lower device widened in proportion the current holds, but the margin still falls. A wider drain-side source needs less gate drive at the same current, which lowers ps by more than its Vdsat falls, and at 100 C its Vdsat stays near 110 mV however wide it is (driver_headroom.md). The supply-side source, which runs in the linear region with 41 mV across it at ss, is the device to widen: at 384 fins with the replica's upper device at 48 fins it takes less of the stack, and the split margin becomes +7.8 mV. That needs bias_dac's Mrepa widened with it, and its cost in output resistance (a wider supply-side source has a higher drain conductance, which lowers the stack's output resistance) was measured as attempt 5 below.

No output resistance was bought in the source stack. Attempt 3 lost some: its tap-code-12 best phase at ss rose from 3.86% to 4.77%.

### Mcn, a canceller that tracks (attempt 4)

Cn is an ideal capacitor and spreads with cspread, while the charge that it cancels comes from Msrcpb's gate overlap and fringe and moves with the devices. Attempt 4 replaced it by Mcn, a PMOS with its gate on vbp and its source and drain on bot. vbp sits 0.190, 0.200 and 0.202 V above bot at tt, ss and ff, so Mcn is held off (its drain current is below 1e-24 A) and its gate charge is overlap and fringe, as Msrcpb's gate-drain charge is. `show` after `op` in the driver bench's deck gives 0.0226, 0.0211 and 0.0240 fF a fin from vbp to bot at tt, ss and ff. The largest bot step (140 mV at tap code 11) leaves Mcn at least 0.27 V short of conducting.

| Corner | Mcn, 106 fins | Charge per volt of top to cancel | Cn (2.3 fF with cspread) |
|---|---|---|---|
| tt | 2.39 fF (+4.0%) | 2.30 fF | 2.30 fF (0%) |
| ss | 2.24 fF (-4.7%) | 2.35 fF | 2.53 fF (+7.7%) |
| ff | 2.54 fF (+5.1%) | 2.42 fF | 2.07 fF (-14.5%) |

106 fins is the count that keeps the worst of the three errors smallest. The device tracks the overlap but not the share that ps couples (0.16 fF at tt and ff, 0.27 fF at ss), which is why ss falls short.

Mcn's junctions need a place to return. In the quiet well with Msrcpb and the switches, its source and drain put 4.9 fF a cell of junction on bot, which the on NMOS switch hands to the low tap, and the tap capacitance rose by 12% at tt (752.7 fF), 10% at ss and 13% at ff. Attempt 4 therefore draws Mcn in an n-well of its own tied to bot. Its source, drain and body are one net, so its junctions carry no charge, and bot sees only the gate charge and the well's capacitance to the p-substrate, estimated as Cnwell is (one column of two gate pitches and a tap, 0.216 by 2.916 um, 0.63 fF at 1.0 fF/um², Cnwell_cn). The taps rose by 1.7%, 0.9% and 2.6% at tt, ss and ff, within the 3% that leaves the coils' sizing alone (tcoil.md).

The lane met the row at every corner with attempt 4 (`signoff sim signoff/tx.toml lane --corner C --at wire_scale=1 -j 1` at 345e774, schematic):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bridge_current, lane (%) | 4.15 | 4.07 | 4.89 | <= 5 |
| bridge_current_driver, train bench, tap 0 / 12 (%) | 2.37 / 3.99 | 0.68 / 3.94 | 4.58 / 4.05 | <= 5 |
| ripple, lane (mVpp) | 8.08 | 7.03 | 10.16 | <= 35 |
| far-end eye height (mV) | 73.8 | 67.2 | 74.9 | >= 30 |
| bits checked, errors | 142, 0 | 142, 0 | 143, 0 | 0 errors |
| impedance, train bench (ohm) | 100.6 | 99.7 | 96.7 | 90 to 110 |

Each lane run took 299 to 312 CPU seconds, each train bench run 172 to 185 and each driver PRBS run 335 to 470, on a machine shared with other simulations. With the wire loads doubled (train bench at ss with `--at wire_scale=2`) the return loss is 33.5 dB to 4 GHz and 29.5 dB from 4 to 8 GHz, and the train bench's PRBS runs give 8.14 / 4.31%. The variant without Mcn's well capacitor read 4.89% in the lane at ff too. Both scratch variants also gave the quiet well 2.3 fF for Cnwell, which moves nothing that the benches read.

At the driver bench the canceller helps at tap code 12 and costs at tap code 0, where the first lobe of an edge lifts top and bot together and the canceller adds to the charge rather than cancelling it. In the variant without Mcn's well, the 0.47 fF more than Cn gives at ff raised tap code 0 from 4.35 to 5.08% and lowered tap code 12 from 4.65 to 4.38%, and 0.29 fF less at ss lowered tap code 0 from 4.48 to 4.05% and left tap code 12 where it was. The lane runs at tap code 11 and moved as tap code 12 did.

Attempt 4 was not kept. Every deck that holds Mcn prints singular-matrix warnings at Mcn's internal drain and thermal nodes during gmin stepping, whichever its body is, and none of the driver bench's decks at 33d2ea8 prints any. At ff the driver bench found no operating point with vddb 35 mV below vdd under either option set (gmin stepping, source stepping and the transient operating point failed, with the trouble at xpackage.mid), so the five supply-split rows at ff had no figure, and the --prbs run at ff failed at tap code 0. The body-on-well variant failed the --prbs run at tap code 12 in the same way. The variant without Mcn's well converged at every driver point and in the --prbs run at ff, though its netlist differs from 345e774 only in two capacitors, which are open at DC. We take this to be the solver's path of design-review Y3 and not a second state of the circuit, but the rows at ff are lost either way.

Rwell at 32 kohm (ffe1476), which converged where 320 kohm had failed in scratch runs of the failing decks, lost the operating point at tt and 0.665 V and in the --prbs run at ff at tap code 12 instead, and raised the lane at ff to 5.11%. Rwell went back to 320 kohm (3fcb572) and the cell back to attempt 2 (b9a112d).

### Supply-side source widened (attempt 5)

Attempt 5 widened Msrcpa to 384 fins and bias_dac's Mrepa to 48 fins, as in the last row of the table above, on attempt 2's cell. The current holds (4.13, 4.09 and 4.21 mA at tt, ss and ff), the top margin rises at every corner and headroom_top_supply_split is met at every corner and point:

| Corner | vddb 35 mV below vdd | no split | vddb 35 mV above vdd |
|---|---|---|---|
| tt | +72.0 mV | +103.0 mV | +134.3 mV |
| ss | +7.8 mV | +37.6 mV | +68.3 mV |
| ff | +110.0 mV | +140.9 mV | +171.9 mV |

The bottom margin falls by at most 1.3 mV (27.2 mV at ss with vddb 35 mV above vdd is the lowest), the swing moves by -0.8 to +3.4 mVppd over the driver bench's points, the tap capacitance falls by at most 0.3% and the bridge current with the supplies split stays within 3.8 to 4.4 mA (4.02 to 4.23, 3.95 to 4.20 and 4.10 to 4.33 mA at tt, ss and ff).

It costs output resistance. A scratch DC sweep of one stack's drain as in the output conductance bullet above (gate from a 1/8-size replica of the same widths carrying 15.6 uA, with the headers of the driver bench's runs at 33d2ea8 at each corner's own supply) gives:

| Corner | Drain at 0.45 V, 192 / 384 fins | Drain at 0.48 V, 192 / 384 fins |
|---|---|---|
| tt | 20.3 / 15.1 kohm | 18.5 / 14.2 kohm |
| ss | 16.5 / 13.9 kohm | 12.1 / 11.0 kohm |
| ff | 18.0 / 13.0 kohm | 17.5 / 12.8 kohm |
| ss, vddb 35 mV low | 11.3 / 10.4 kohm | 7.1 / 7.2 kohm |

The stack loses a quarter of its output resistance at tt and ff and 9 to 16% at ss. The bridge current follows the top level more, so tap code 12 rose to 5.23% at tt, 4.90% at ss and 6.05% at ff in the driver PRBS runs. The train bench's PRBS runs read 2.42 / 5.13% at tt, so bridge_current_driver misses there, and 0.73 / 4.59% at ss. Its return loss is 25.6 and 25.5 dB at tt and 39.7 and 25.0 dB at ss, and 35.0 and 28.0 dB at ss with the wire loads doubled. At ff the train bench stopped at its check that the bridge transfer is a resistance at 1 MHz (46.05 + 0.46j ohm, 1.01% imaginary against its 1%), and the driver bench found no operating point at ff and 0.70 V under either option set, so common_mode had no figure there. Attempt 5 was not kept, and no lane was run with it. Its driver PRBS runs took 157 to 180 CPU seconds each and its train bench runs 173 to 231.

### What failed

- Rwell at 3.2 Mohm (and 1 Mohm) left the driver bench without an operating point at ff and 0.70 V under both option sets, where the vddb well had converged on the retry. The stepping pulls the weakly held well towards vss and forward-biases every junction in it. Rwell is now 320 kohm, and every driver point converges.
- The train bench's static run at tt no longer converges under KLU at its first option set and takes the SPARSE retry (about 10 CPU seconds more). Scratch runs of that deck converge under KLU with any element between vddb and bot (Cbal, 0.001 fF, or 1e15 ohm), and fail without one whatever Cn, Rwell or the bodies are, so we take it to be KLU's ordering without Cbal's matrix entries and not a second state. The SPARSE retry gives the same return loss to 0.01 dB, and the train bench's solver_retries reads 2 at tt, against 1 at 34a2275. It is left to the option-retry work of design-review Y3.
- Widening the drain-side source raised the bridge current, as above.
- Mcn, the canceller drawn as a device, left the driver bench without an operating point at ff with vddb 35 mV below vdd and in the --prbs run at ff, as above. Its internal nodes give singular-matrix warnings during gmin stepping in every deck that holds it. The cell went back to Cn.
- Mcn in the quiet well put 4.9 fF of junction a cell on bot and raised the tap capacitance by 10 to 13%. Its own well on bot keeps the taps within 3%.
- Rwell at 32 kohm moved the lost operating points instead of curing them and raised the lane at ff to 5.11%.
- Widening the supply-side source met headroom_top_supply_split but cost a quarter of the stack's output resistance at tt and ff, and bridge_current_driver missed at tt.

### Lane at 5803ee0

Before the figure moved to 32 window phases and the predriver to 13-fin pull-ups, the cell of attempt 2 (01c45c3, restored at 580c514 and again at b9a112d) was run in the transistor lane at the trained codes (`signoff sim signoff/tx.toml lane --corner C --at wire_scale=1 -j 1` at 5803ee0, whose circuit is attempt 2's, schematic) and gave:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bridge_current, lane (%) | 4.17 | 4.05 | 5.48 | <= 5 |
| bridge_current_driver, train bench (%) | 4.05 | 3.91 | 4.39 | <= 5 |
| ripple, lane (mVpp) | 8.08 | 7.03 | 10.15 | <= 35 |
| far-end eye height (mV) | 74.4 | 67.6 | 75.8 | >= 30 |
| bits checked, errors | 142, 0 | 142, 0 | 143, 0 | 0 errors |

The train bench's figure, which the driver row read then, was one window phase over 40 bits, and the lane read one window phase as well. Over eight phases its ff run spans 4.47 to 5.48% (a scratch reading of the lane's raw file), and the lane's own phase is the worst of them.

Attempt 4's lane read 4.89% at ff on the same single phase and met the row at every corner (4.15, 4.07 and 4.89%). It was not kept, because with Mcn the driver bench lost its operating point at ff with vddb 35 mV below vdd, and with it five supply-split rows at ff.

### The edge event and the predriver

With the well quiet, two parts are left in the driver bench's figure. At tap code 12 the best window phase sits within a few tenths of the worst, so that figure is the stack's channel current following the mean top level. At tap code 0 the best phase is under 1% and the worst is the edge event cut by a window boundary. At an edge bot rises by about 65 mV and top by about 23 mV together, and their charge through Msrcpb's gate-drain capacitance and Cn lands on vbp, whose 16 pF returns it through vddb (about 6 fC an edge at tt). Cn therefore helps the level steps at tap code 12 and adds to the edge event at tap code 0. Scratch copies of the tap-0 and tap-12 PRBS decks at tt (the driver bench's decks at 11386d2, 20-fin predriver pull-ups, worst of 32 phases over 127 bits) gave:

| Cn per cell | tap 0 | tap 12 |
|---|---|---|
| 2.3 fF | 5.00 | 4.32 |
| 1.15 fF | 3.36 | 5.16 |
| none | 2.15 | 7.09 |

A capacitor from vbp to vss in place of Cn read 11.5%. Cn stayed at 2.3 fF at first, and the edge event is taken down at its source, the predriver's crossings, which set how far top and bot move together. The predriver's gn and gnb pull-ups went from 20 to 13 fins (driver_predriver.md, "Crossings for a quiet vddb", attempt 1), which halves the rise of the mean at tt and ff on the driver bench, and then to 16 fins, set on the lane's own edges (attempt 4).

### Cn at 2.5 fF (attempt 6)

With the pull-ups at 16 fins the lane's last miss was ff, whose best phase (4.33%) is the level term, and ff is where cspread takes Cn 14% below the charge that it cancels. Attempt 6 raised Cn to 2.5 fF, so that ff is 7% short, tt 9% over and ss 17% over (the charge per volt of top in the Cn table). A larger Cn adds to the edge event at tap code 0, which the 2.3 to 1.15 fF scan above puts at about 1.4 points a femtofarad at tt, so 0.2 fF was the step taken.

### Result

The design is attempt 2's cell with Cn at 2.5 fF (attempt 6, 56d01a7) and the predriver's pull-ups at 16 fins, set on the lane (driver_predriver.md, attempt 4, 718baa7). Every bench was run as `signoff sim signoff/tx.toml BENCH --corner C -j 1` (the lane with `--at wire_scale=1`), schematic, at d1bb824 (pull-ups 13 fins, Cn 2.3 fF), on the same netlist with the pull-ups at 16 fins, and with Cn at 2.5 fF as well. The lane ran at the trained codes (trim 32, 50 and 17, tap code 11) and checked 142, 142 and 143 bits with 0 errors in every run. Figures in % of the mean, worst of 32 window phases over 127 bits, best phase in parentheses where it was read:

| Figure | Corner | 13 fins, Cn 2.3 fF | 16 fins, Cn 2.3 fF | 16 fins, Cn 2.5 fF | Limit |
|---|---|---|---|---|---|
| bridge_current, lane | tt | 4.51 (3.45) | 4.22 (3.61) | 4.20 | <= 5 |
| | ss | 5.25 (3.47) | 4.45 (3.74) | 4.48 | |
| | ff | 5.05 (4.20) | 5.08 (4.33) | 4.90 | |
| bridge_current_driver, tap 0 / 12 | tt | 2.48 / 3.89 | 3.83 / 4.12 | 4.04 / 4.07 | <= 5 |
| | ss | 3.08 / 4.15 | 3.90 / 4.19 | 4.09 / 4.18 | |
| | ff | 2.90 / 4.60 | 4.10 / 4.80 | 4.28 / 4.73 | |
| driver, vddb 35 mV below vdd, worse tap | tt | 4.24 | 4.48 | 4.43 | <= 5 |
| | ss | 5.33 | 5.36 | 5.35 | |
| | ff | 4.74 | 4.94 | 4.88 | |
| driver, vddb 35 mV above vdd, worse tap | tt | 3.69 | 3.91 | 3.96 | <= 5 |
| | ss | 3.51 | 3.62 | 3.81 | |
| | ff | 4.51 | 4.70 | 4.63 | |
| ripple, lane (mVpp) | tt | 7.67 | 7.86 | 7.86 | <= 35 |
| far-end eye height, lane (mV) | tt | 76.7 | 75.7 | 75.5 | >= 30 |

bridge_current and bridge_current_driver are met at every corner. bridge_current_driver_supply_split misses at ss with vddb 35 mV below vdd (5.35%, 4.96% at the best phase), where the drain-side source runs 9.5 mV out of saturation (headroom_top_supply_split) and the stack's output resistance falls, so the level term at tap code 12 grows. The margins are thin: the lane keeps 0.10 points at ff and the driver bench 0.27 at ff. What is left in the figure is the source stack's channel current following the top level (the best phase, 3.6 to 4.5%) and the edge event that a window boundary splits.

With Cn at 2.5 fF every other row of the driver, train, deemph, cmfb, mismatch and lane benches was met at every corner where they ran (train, deemph and cmfb at tt, ss and ff, mismatch at tt). The return loss moved by at most 0.3 dB (train bench, worse state, up to 4 GHz / 4 to 8 GHz: 25.21 / 25.08 dB at tt, 28.66 / 18.95 dB at ss, 20.05 / 18.92 dB at ff), the impedance by at most 0.02 ohm, and the energy at tt is 0.310 pJ/bit. One deck still takes a solver retry, the driver bench's slow-pattern deck at tt with vddb 35 mV above vdd (operating_point.md).
