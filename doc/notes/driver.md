# Driver

The driver is a segmented constant-current H-bridge of 32 bridged-switch current-source (BSCS) unit cells, each steered by its own predriver. A trimmed termination with a centre tap senses the output common mode, and a symmetrical OTA (cmfb) holds it at vcmref by moving the gate of the bridge's NMOS sources. The PMOS sources take their gate from a replica in bias_dac, which mirrors the bench reference current on the 4-bit bias code. The arrangement follows the BSCS driver with resistor-sensed common-mode feedback in "Characterization of SLVS driver and receiver in a 65 nm CMOS technology for High Energy Physics applications", sections 2 and 3.1.

spice/driver.spice holds two levels. `driver_core` brings the CMFB loop out on two pins (vbn_ota from the OTA, vbn to the bridge), and `driver` joins them. The loop-gain bench puts its probe between the two pins, so both benches simulate the same netlist.

## Cells

| Cell | Transistors | Key sizes | Why |
|---|---|---|---|
| predrv | 26 | inputs 2 fins, rail gates 6, taper P4/N6, final P16/N12, pass P10/N5 | input load budget, and a final stage that overlaps each switch pair with crossings set for a quiet vddb |
| bridge_cell | 9 | PMOS source 2 x 192 fins, NMOS source 3 x 96, PMOS switch 64, NMOS switch 48, drain-side source and PMOS switches in a well on 320 kohm and 0.3 pF, Cn 2.5 fF from vbp to bot | 125 uA with the sources saturated at ss, about 30 mV per switch, top-node junction charge kept off vddb, vbp charge cancelled |
| term | 12 | fixed 78.96 ohm, legs 3655 to 100 ohm, NMOS switches 215 to 860 fins at ctap, 20 pF | 0.93/200 of the replica, switch share equal to the replica's |
| cmfb | 10 | input pair 192 fins, degenerated mirrors, B = 1/4, Cc = 40 pF | offset, diodes saturated at ss, crossover under 1 MHz |
| bias_dac | 47 | iref 25 uA, 1 fin per 0.25 mA step, vbp replica 1/256 of the bridge on vddb, 16 pF from vbp to vddb | code steps by fin count, vbp held against the top-node steps |
| zq_replica | 6 | fixed 16.98 kohm, legs 786 to 21.5 kohm, switches 1 to 4 fins at rep | 200 x a 50 ohm half, the reference leg for term and cal_replica, not placed in the driver |
| vcm_divider | 0 | 2 x 100 kohm from vdd to vss, 2 pF on the tap | vcmref = vdd/2 at every rspread, 3.5 uA (driver_common_mode.md) |
| decap | 0 | 100 pF, and 200 pF with 1.3 ohm | 300 pF, die impedance peak near 445 MHz with Q 1.9 (tt), 1.5 (ss) and 2.6 (ff) behind bench/package.spice |
| tcoil | 0 | L1 = L2 = 0.56 nH, k = 1/3, Cb = 75 fF, 3.5 ohm a half | constant-resistance coil for the tap's 600 fF (tcoil.md) |
| esd | 0 | 150 fF | ESD at the coil's centre tap |
| pad | 0 | 50 fF | bond pad at the pin |

A lane carries 32 x (26 + 9) = 1120 transistors in the predrivers and bridge, and 69 in term, cmfb and bias_dac.

### Predriver

The first stage is a static 2:1 multiplexer built from four 2-fin inverters on switched rails. Rails A (gated by sel low) feed the inverters of main and mainb, rails B (sel high) those of postb and post, so each input pin presents exactly one 2-fin NMOS and one 2-fin PMOS gate. Two inverters (P4/N6) taper the complementary outputs into the final stage.

The final stage has two halves, one for the switches on txp (gp, gn) and one for txn (gpb, gnb). In each half the input inverter pulls gp down and gn up directly. The opposite edges pass through a gate device driven by the other half: gp can only rise once gpb is low, and gn can only fall once gnb is high. Each switch pair therefore turns its new switch on before the old one turns off, so neither source ever sees both of its switches open. The pull-ups of gn and gnb are sized so that the NMOS pair overlaps about as long as the PMOS pair, which keeps the mean of top and bot still at an edge (driver_predriver.md). The driver bench prints the crossings over its tap-0 PRBS run.

### Bridge cell

Data 1 (gp and gn low, gpb and gnb high) steers the PMOS source into ctrp and the NMOS source out of ctrn, so current leaves txp through the load. The cells' outputs are the centre taps of the two output coils (tcoil.md). The sources are stacks because the bridge's output resistance sits across the termination. A scratch run of one cell with single-device sources gave about 25 kohm at 125 uA, which across 32 cells would pull the differential impedance to about 89 ohm. The PMOS stack is wide so that its drain-side device stays saturated in the headroom left at ss (see driver_headroom.md).

The drain-side PMOS source and both PMOS switches sit in an n-well of their own (net well), held at vddb through Rwell and to vss through Cwell, so the junction charge of each top-node step returns to vss and not through vddb. Cn from vbp to bot cancels the charge that the drain-side source's gate-drain capacitance puts on vbp at a level step, because bot steps against top by the same amount (see bridge_current.md).

### Termination and vcmref

Each term half is a fixed resistor and six binary legs, each leg's NMOS switch at the ctap end. zq_replica is the same network at 200 times a 50 ohm half with its switches at rep. It is no longer placed in the driver, but the term and cal_replica are drawn as exact ratios of it, and the benches sweep it to find the calibrated code. vcmref is vdd/2 from vcm_divider (driver_common_mode.md). Every term leg is exactly 0.93/200 of the replica leg, resistor and switch alike, so that both see the same switch share at every code. The term's own half is 46.5 ohm when the replica is calibrated to 10 kohm, which puts the driver's differential impedance at 100 ohm with the coils' series resistance and the bridge's output resistance (see driver_impedance.md and tcoil.md).

The mid code is 32, where the replica is 10.00 kohm at rspread = 1 and the term half 46.8 ohm. Every step adds the same conductance, 1.25% of that of 10 kohm, which is a step of 2.1% in resistance at code 0 and 0.9% at code 63. Codes 0 to 63 span 16.98 to 7.09 kohm at rspread = 1, so calibration can reach 10 kohm for a resistor spread of 0.59 to 1.41.

### Bias

The bench reference current is iref = 25 uA into a 25-fin stacked NMOS diode. NMOS legs of one fin per 0.25 mA step (8 fins always on, then 1, 2, 4 and 8 on b0 to b3) draw the replica current from a stacked PMOS diode of 24 fins, which is 1/256 of the 32 bridge PMOS stacks and sets vbp. The replica sits on vddb, the rail of the sources that it biases, so a difference between vdd and vddb does not move the bridge current. Cvbp (16 pF) holds vbp to vddb against the charge that the sources' gate-drain capacitance couples from the top nodes. It was sized from 6.8 fC a level step for about 0.5 mV, which is 1% of the current, and keeps 14.4 pF at ff. A second NMOS leg (10 uA) feeds the PMOS diode vpb for ibias (1 uA) and the two calibration legs (350 uA each). The calibration legs are steered by two NAND gates: with cal_en high and cal_swap low leg A drives icala and leg B icalb, cal_swap high exchanges them, and cal_en low opens all four steering switches.

| Port | Direction | Use |
|---|---|---|
| iref | in | bench reference current, 25 uA |
| b0..b3 | in | bias code, 2.0 mA + 0.25 mA a step, default 8 |
| cal_en, cal_swap | in | calibration currents on, legs exchanged |
| vbp | out | gate of the bridge PMOS sources |
| icala, icalb | out | 350 uA each while cal_en is high |
| ibias | out | 1 uA OTA bias, a port added to the plan's list |
| vdd, vss | supply | |
| vddb | supply | the vbp replica and Cvbp, a port added to the plan's list |

Scratch operating points at tt give a bridge current of 2.15 mA at code 0, 3.87 mA at code 7, 4.11 mA at code 8 and 5.70 mA at code 15 (before the replica moved to vddb). The replica's 15.6 uA is now drawn from vddb, so the bench's vddb current includes it.

In driver.spice icala goes to the rext pin and icalb goes to vss, until the 1 kohm calibration replica is added.

## Testbench

donbridge/driver_bench.py runs the driver with its two pads and a decap, supplied through bench/package.spice from a quiet {vdd}, into 100 ohm floating at the pads. main, mainb, post and postb come from PWL sources through BUFx4_ASAP7_75t_L on a separate bench supply, so the 32 predrivers load real buffers. The pattern is 1 from the operating point, 0 from 0.3 ns and 1 again from 0.65 ns. Each state is read over the last 150 ps of its span, and the bench fails if the pad still moves by more than 1% of the swing there. All tap pins are low and the bias code is 8.

With DONBRIDGE_VCMREF_MV set, the bench retaps vcm_divider in its decks for that vcmref and runs the tap's AC at every point (common_mode_200mv.md). It then also prints vcmref_target_mv.

At the corner's own supply and at both supply splits the bench also runs PRBS7 at tap codes 0 and 12, one whole period, and prints the UI-average variation of the vddb current at the worst of 32 window phases, the die ripple and the predriver's crossings (see bridge_current_figure.md).

At the corner's own supply, as signoff/tx.limits.toml gives it, and with no supply split, the bench ends with an AC run of the driver at its operating point that gives the capacitance at each coil's centre tap (tcoil.md). No row reads it, so the other supply points and the splits leave it out. Until bb6e2ca it ran at every point but the splits, 12 of the 18 points of a sign-off run. signoff runs the corner's own supply twice, once for the rows without a supply list and once as a point of the common_mode row, so the tap run now runs at 6 of the 18. In `signoff sim signoff/tx.toml driver --corner tt -j 1` at 7aa2283 it took 16 and 18 CPU seconds at those two points, and the bench's six points took 206 CPU seconds in all, with every figure as in the sign-off run of 99e77bb.

The corner parameter vddb_split (SIGNOFF_VDDB_SPLIT, 0 when unset) holds vddb that many volts above the die rail that feeds vdd, through the series source of the vddb current probe. The rows swing_supply_split, common_mode_supply_split and bridge_current_supply_split run it at -35 and +35 mV at every corner, and top_stack_mv then counts from vddb.

The trim code is the one that calibration would reach at the corner. A DC sweep of all 64 codes over zq_replica, with the common mode across it, picks the code nearest 10 kohm. This is code 32 at tt, 49 at ss and 16 at ff, and the term's impedance depends on it.

The saturation margins are |Vds| - |Vdsat| of the drain-side device of every source stack, in both data states, and the worst is printed. Vdsat is the model's own saturation voltage (the BSIM-CMG operating-point value vdssat), saved during the transient. The device at the supply end of each stack runs in the linear region by design, and its drop is counted in the headroom of the drain-side device.

| Figure | Meaning |
|---|---|
| swing_mvppd | differential swing at the pads, settled 1 minus settled 0 |
| vcm_mv | pad common mode in the state farther from 350 mV |
| top_sat_margin_mv, bottom_sat_margin_mv | worst saturation margin of the PMOS and NMOS sources |
| bridge_current_ma, bridge_current_step_pct | vddb current and its change between the data states |
| vdd_current_ua | predrivers, bias, replica and OTA at rest |
| top_stack_mv, bottom_stack_mv | die supply minus the high pad, and the low pad, the room for each stack |
| vcmref_mv, trim_code, replica_kohm, term_half_ohm | the calibration state that the figures were taken at |
| tap_cap_4g_ff, tap_cap_8g_ff | capacitance of one coil's centre tap to ground, at the corner's own supply alone |
| tap_rdiff_4g_ohm, tap_rdiff_8g_ohm | differential resistance of the bridge and ESD between the two taps, from the same AC run |
| vbn_mv | gate of the NMOS sources, the higher of the two data states |
| driver_cpu_s | CPU seconds of every ngspice run of the point |
| vddb_split_mv | vddb minus the die rail of vdd |

## Results

Schematic, from `signoff sim signoff/tx.toml driver --corner C` at commit 97eb611, which runs every supply point and both supply splits of the corner. The split is vddb minus vdd.

| Corner | vdd (V) | Split (mV) | Swing (mVppd) | vcm (mV) | Top margin (mV) | Bottom margin (mV) | Bridge (mA) | Top stack (mV) | Bottom stack (mV) | Trim code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.665 | 0 | 419 | 344.0 | 63 | 78 | 4.04 | 215 | 239 | 33 |
| tt | 0.7 | 0 | 428 | 347.8 | 92 | 80 | 4.13 | 244 | 241 | 32 |
| tt | 0.735 | 0 | 434 | 348.2 | 123 | 80 | 4.21 | 277 | 240 | 32 |
| tt | 0.7 | -35 | 418 | 347.7 | 60 | 84 | 4.04 | 212 | 243 | 32 |
| tt | 0.7 | +35 | 436 | 347.8 | 123 | 77 | 4.21 | 277 | 239 | 32 |
| ss | 0.665 | 0 | 420 | 357.0 | 4 | 53 | 4.02 | 202 | 252 | 49 |
| ss | 0.7 | 0 | 429 | 358.1 | 34 | 53 | 4.13 | 234 | 251 | 48 |
| ss | 0.735 | 0 | 438 | 361.5 | 62 | 55 | 4.22 | 263 | 252 | 47 |
| ss | 0.665 | -35 | 404 | 357.0 | -25 | 59 | 3.86 | 171 | 256 | 49 |
| ss | 0.665 | +35 | 432 | 357.0 | 34 | 48 | 4.13 | 234 | 249 | 49 |
| ff | 0.665 | 0 | 419 | 340.2 | 90 | 92 | 4.05 | 219 | 235 | 17 |
| ff | 0.7 | 0 | 430 | 347.0 | 115 | 97 | 4.14 | 245 | 240 | 16 |
| ff | 0.735 | 0 | 438 | 349.1 | 144 | 97 | 4.23 | 275 | 240 | 16 |
| ff | 0.735 | -35 | 428 | 349.1 | 113 | 101 | 4.14 | 243 | 242 | 16 |
| ff | 0.735 | +35 | 448 | 349.2 | 176 | 94 | 4.33 | 308 | 237 | 16 |

The limits are a swing of at least 300 mVppd and a common mode of 325 to 375 mV. The bridge current changes by less than 0.07% between the two data states at every point, and vdd draws 56 to 68 uA at rest.

With the replica on vddb a split moves the bridge current by 2 to 4% for 35 mV, through the sources' output conductance, where the replica on vdd moved it by about 2.4% for each mV. At ss with vddb 35 mV below vdd the top stack has 171 mV and the drain-side PMOS source leaves saturation (margin -25 mV), so the current falls by 3.9% and the swing to 404 mVppd. No row holds the saturation margin at a split.

The common-mode loop with the wire loads and Cbal in place, from `signoff sim signoff/tx.toml cmfb --corner C` at commit 97eb611 (schematic):

| Corner | Load | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|
| tt | driver | 0.410 | 87.7 | 48.1 |
| tt | lane | 0.402 | 83.9 | 46.2 |
| ss | driver | 0.137 | 89.5 | 57.4 |
| ss | lane | 0.132 | 88.8 | 55.2 |
| ff | driver | 0.578 | 87.0 | 46.6 |
| ff | lane | 0.568 | 81.9 | 44.7 |

## Wire loads

Nets that span the 32 cells carry 0.15 fF for each device that they reach, written in driver.spice as N x cwire x cspread x wire_scale. The nets inside a cell keep their own single cwire.

| Net | Devices reached | Load at tt |
|---|---|---|
| main, mainb, post, postb | 64, a 2-fin NMOS and PMOS gate in each predriver | 9.6 fF |
| tap0 to tap11 | 4, the select inverter and two rail gates of one predriver | 0.6 fF |
| vbp | 64, both PMOS sources of each cell | 9.6 fF |
| vbn | 96, the three NMOS sources of each cell | 14.4 fF |
| ctrp, ctrn | 64, one PMOS and one NMOS switch of each cell | 9.6 fF |

The driver bench before the loads (commit 4680317) and with them (commit eb1364b, which also moved the vbp replica to vddb and added Cvbp) gave:

| Corner | vdd (V) | Swing before (mVppd) | Swing with loads (mVppd) | vddb current before (mA) | vddb current with loads (mA) | vdd current before (uA) | vdd current with loads (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.7 | 427.3 | 427.7 | 4.100 | 4.127 | 72.8 | 57.6 |
| ss | 0.665 | 419.9 | 420.2 | 3.988 | 4.014 | 80.1 | 66.9 |

The loads carry no DC current, so the settled figures hardly move. The replica's 15.6 uA now counts in vddb and no longer in vdd, which accounts for about 60% of the rise in the vddb current. The remaining 0.3% was not traced.

## Open items

- The top stack does not work in the 140 mV that the plan allows at ss (see driver_headroom.md). At ss and 0.665 V the bench gives it 202 mV and a margin of +4 mV.
- The predrivers have 26 transistors against the 14 aimed for (see driver_predriver.md).
- The UI-average variation of the vddb current is within 5% on the driver bench at every corner, and above it with vddb 35 mV below vdd at ss and in the lane at ss and ff (see bridge_current.md).
- The junctions of the top and bot nodes load the coils' taps with about 660 to 690 fF, far beyond the 80 fF a side of the plan's return-loss budget. The T-coils absorb it, and the train bench measures the return loss in both tap states (return_loss_states.md).
