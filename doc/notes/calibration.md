# Impedance calibration

Calibration trims a 1 kohm replica of the termination against the bench's 1 kohm reference resistor on pin rext. During calibration (cal_en high) `bias_dac` sends one ical of 350 uA into the replica's node rep and another into rext, so both sit near 350 mV, the common mode at 0.70 V, and the replica's switches work where the termination's do. The termination itself sits at vdd/2, 332 to 368 mV over the supply. `zq_comp` compares rep with rext on every cal_strobe, and the sequencer sweeps the replica's code tc[5:0] until the comparison turns. The termination takes trim[5:0], which keeps its value through the sweeps and takes the result at cal_done.

cal_swap exchanges the two ical sources inside `bias_dac` and the two inputs of `zq_comp`, which undoes the exchange at its output. cmp_out = 1 therefore means rep above rext in both states, while the comparator's offset and the ical mismatch change sign. The sequencer sweeps once in each state and keeps floor((CODE_A + CODE_B) / 2) (`doc/notes/logic.md`).

## Calibration replica

`cal_replica` is `zq_replica` (the 10 kohm reference leg) with every resistor divided by 10 and every switch ten times wider, so it is 20 times a termination half. Its legs are 78.6, 38.6, 18.6, 8.6, 4.3 and 2.15 kohm on 10, 10, 10, 10, 20 and 40 fins, beside a fixed 1698 ohm, all resistors times rspread. Each switch sits at the rep end. Its ratio to a termination half is set in `term` alone.

The two replicas have the same shape, so the calibration replica's sweep at ical equals the 10 kohm replica's at ical / 10 divided by ten. The train bench at tt gave the same 64 resistances as the plant file made from the old sweep, to five digits.

## Comparator

`zq_comp` is a StrongARM latch with an input exchange in front and a NOR hold latch behind.

| Part | Devices | Why |
|---|---|---|
| input exchange | four transmission gates of 2 + 2 fins, swapb from a 2-fin inverter | rep and rext reach inp and inn crossed while cal_swap is high |
| input capacitors | 100 fF on inp and on inn, times cspread | take the latch's kickback, which would otherwise shift the light rep node (about 15 fF) more than rext (200 fF of pin) |
| strobe buffer | inverters of 2 and 6 fins | drives the tail and four reset gates from the pin |
| StrongARM | tail 16, input pair 16, cross-coupled NMOS 8 and PMOS 8, reset PMOS 4 fins | input pair sized for about 8.8 mV sigma by area, which the exchange cancels |
| output buffers | two 2-fin inverters on outp and outn | equal loads on the latch whatever the hold latch holds |
| hold latch | NOR pair, PMOS 8 + 8 in series, NMOS 2 fins | keeps the decision until the next strobe |
| start device | 1-fin NMOS from q to vss, gate at vdd | tips an operating point taken with cal_en high (as in the cmfb bench's recovery run) towards q low |
| reset | 8-fin PMOS from vdd to qb, gate at cal_en | holds qb high and q low while cal_en is low, so cmp_out starts at 0 whatever the latch's offsets |
| output | transmission-gate mux of q and qb on cal_swap, inverters of 2 and 4 fins | undoes the exchange and drives the pin |

Every internal net carries the 0.15 fF wire load, and every device has junction areas.

The start device draws about 30 uA at ss and 60 uA at ff while the hold latch holds q high during calibration. The last decision of the swapped sweep leaves q high, but cal_en falls at the end of calibration and the reset clears q. In scratch runs of the zqcomp deck at ss and ff, where a strobe set q to 0.58 and 0.65 V and cal_en then fell, q was back at 0 within 1 ns, and the cell then drew 0.1 uA and 8 nA from vdd.

The random offset of the input pair is an estimate from the device areas (25 mV for one fin), since the kit has no mismatch models. The exchange cancels it in the mean, and 5 sigma (44 mV) still keeps both sweeps inside the trim range at ss, where the crossing sits near code 50 and a step is 3.6 mV.

## Benches

The zqcomp bench (`donbridge/zqcomp_bench.py`, measurements in `donbridge/comparator.py`) feeds rep from a current source into 1 kohm with 15 fF and rext with ical into 1 kohm with 200 fF. cal_swap and cal_strobe come from PWL sources through kit buffers, and a kit buffer loads cmp_out. cal_en comes from a PWL source through 1 kohm. It is low at the operating point, as the sequencer leaves it, and rises 1 ns before the first strobe. One transient strobes four times, 16 ns apart, with rep half a trim step above and below rext in both cal_swap states, ordered so that cmp_out moves at every strobe. Half a trim step is 0.5 × 1.25% × 350 mV / rspread. The bench counts wrong decisions, checks that cmp_out is low before the first strobe (also in the start runs below), and takes the longest delay from the strobe's rising mid-rail crossing to cmp_out's. The offset comes from a bisection of rep minus rext over ±20 mV in 11 steps (20 uV) in each swap state, one short transient a step, after both ends of the range have been checked. With the trip points T0 (cal_swap low) and T1 (high), the offset is (T1 - T0) / 2 and the residual, which the mean does not cancel, is (T0 + T1) / 2. The train bench runs the same code at its own corner and writes the offset and the delay into the plant. It stops on a wrong decision at half a trim step, so its bisection searches only within half a step, to 20 uV or finer (10 runs a swap state at tt and ss, 11 at ff, since 7aa2283).

The cmfb bench adds a transient of cal_done: the trim code steps from 32 to the calibrated code while cal_en, cal_swap and tc fall, with the data held in state 1 and the 32 segments merged at tap code 0. Recovery ends when ctap stays within 2 mV and the vddb current within 1% of their values over the last 4 us of a 24 us run.

## Results

All figures are schematic, from ngspice at commit 41bb895 (the cmfb run at ff at 90cb3d0, with the same sources) with `signoff sim signoff/tx.toml BENCH --corner C --at wire_scale=1 -j 1`, except the trained codes, which the RTL found on the link model fed by the train bench's own block runs.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| wrong decisions at half a trim step, both swap states | 0 | 0 | 0 | zqcomp |
| cmp_out before the first strobe | 0 | 0 | 0 | zqcomp |
| half a trim step (mV) | 2.19 | 1.82 | 2.73 | zqcomp |
| decision delay at half a trim step (ps) | 94.0 | 123.1 | 74.5 | zqcomp |
| offset (mV) | -0.264 | 0.000 | 0.010 | zqcomp |
| residual offset (mV) | 0.000 | 0.010 | 0.000 | zqcomp |
| vcmref before minus after cal_done (mV) | 0.0 | 85.8 | -70.8 | cmfb |
| common-mode recovery (us) | 0 | 7.86 | 1.08 | cmfb |
| trained trim and tap codes (model) | 32, 11 | 50, 11 | | train |
| differential impedance at the trained code (ohm) | 100.3 | 96.6 | | train |
| term half against replica / 20 at the trained code | 1.090 | 1.107 | | train |
| its spread over the 64 codes (%) | 6.29 | 11.4 | | train |
| cal_done, cal_timeout, seq_timeout | 1, 0, 0 | 1, 0, 0 | | train |

The offset and delay are the same in the train bench's runs at tt and ss. The bisection's resolution is 20 uV, so offsets of 0 and 0.01 mV mean below it.

The cmfb runs step the trim to the code whose zq_replica leg is nearest 10 kohm (32 at tt, 49 at ss, 16 at ff), not to the code that the RTL finds, which is one code apart at ss (`signoff/pending`, calibration_in_lane). ss is the slowest corner. The row cmfb_recovery holds every corner to 16.4 us, CM_WAIT's reset value of 32 at the time, which was about twice that recovery. CM_WAIT now resets to 160 for the loop's start from rest (logic.md). At tt the calibrated code is the reset code, so vcmref does not step and the recovery is 0. These figures are from the replica reference. vcmref now comes from vcm_divider and does not step at any corner (driver_common_mode.md). Before cal_done at ss, the reset code's vcmref of 441 mV holds ctap at 443 mV, where the bridge draws 3.4 mA, and the bridge is back at 4.0 mA once ctap has followed vcmref to 356 mV.

## Start state

The hold latch is bistable whenever cal_en is high, since its inputs s and r are both low between strobes. Before the reset was added, only the 1-fin start device chose its state at the operating point, and the state that the operating point found depended on the solver's path. With 20 mV of threshold offset on Mqp2 alone, a scratch run of the zqcomp bench's check deck at tt found q and cmp_out high, and in the mismatch bench's walk 5 mV did the same. With seed08's offsets every solver step failed. The reset holds qb high and q low while cal_en is low, which is where the sequencer leaves it after reset and after every calibration, so the latch has one state there. cal_en rises with the first settle count, 18 ns before the first strobe, and the latch keeps q low until the strobe decides.

The zqcomp bench checks the start in three runs, and zqcomp.start_state is the highest of the three:

- the check run, from its operating point with cal_en low
- two runs from power-up, with every hold-latch device offset by 4 sigma (25 mV over the square root of its fins) towards q high in one and towards q low in the other

A power-up run ramps vdd and the bench supply from 0 to the corner's supply in 0.5 ns with every node at 0 (uic), and cmp_out must stay below vdd/2 from the end of the ramp to the first strobe. During the ramp cmp_out can follow the supply part of the way (to about 0.25 V at ss), which is no logic level yet. A positive delvtrand makes a device stronger, so towards q high means stronger Mqp1, Mqp2, Mqbn1 and Mqbn2 and weaker Mqn1, Mqn2, Mstart, Mqbp1, Mqbp2 and Mreset. The power-up runs need no operating point, which with offsets on the latch failed to converge in many scratch runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| cmp_out before the first strobe, from the operating point | 0 | 0 | 0 |
| the same from power-up, 4 sigma towards q high / towards q low | 0 / 0 | 0 / 0 | 0 / 0 |
| wrong decisions at half a trim step | 0 | 0 | 0 |
| decision delay at half a trim step (ps) | 96.2 | 126.0 | 76.0 |
| offset (mV) | -0.264 | -0.039 | 0.000 |
| residual offset (mV) | 0.000 | 0.049 | -0.010 |
| solver retries | 0 | 1 | 5 |
| CPU seconds of the bench | 62.8 | 61.9 | 80.0 |

Schematic, `signoff sim signoff/tx.toml zqcomp --corner C --at wire_scale=1 -j 1` on the tree of 4543407. At fafed87, before the reset, the same command gave 94.0 ps and -0.264 mV at tt in 54.4 CPU seconds, and the Results below (41bb895) have 123.1 and 74.5 ps at ss and ff. The delay is 1.5 to 2.9 ps longer with the reset, which adds its drain to qb. That cause was not checked. With the 4-fin reset the delays were 95.1, 124.7 and 75.3 ps.

We ran the offsets that had failed (5 and 20 mV on Mqp2, both signs) and the bench's pattern at several sizes in the zqcomp bench's check deck, with a single strobe at half a trim step above rext and cal_swap low. These were scratch runs, not kept in the project, on the headers and netlists of the bench runs above and of the run at fafed87. "Operating point" is the bench's start from an operating point, and "power-up" the start of its power-up runs. A 1 means that cmp_out was high before the first strobe.

| Offsets | Before the reset, tt | Reset of 4 fins, tt / ss / ff | Reset of 8 fins, tt / ss / ff |
|---|---|---|---|
| Mqp2 +5 mV or -5 mV, operating point | 0, 0 | 0, 0 at each | 0, 0 at each |
| Mqp2 +20 mV, operating point | 1 | 0 at each | 0 at each |
| Mqp2 ±5 and ±20 mV, power-up | 0 | 0 at each | 0 at each |
| every latch device 3 sigma towards q high, power-up | 1 | 0 / 0 / 0 | 0 / 0 / 0 |
| the same at 4 sigma | 1 | 0 / 0 / 0 | 0 / 0 / 0 |
| the same at 6 sigma | 1 | 0 / 1 / not solved | 0 / 0 / 0 |
| the same at 8 sigma | 1 | 1 / 1 / 1 | 0 / 0 / 0 |
| the same at 10 sigma | 1 | 1 / 1 / 1 | 0 / 1 / 0 |
| every latch device 2 to 10 sigma towards q low, power-up | 0 | 0 at each | 0 at each |

The 5 mV case of the mismatch walk did not put q high in this deck, and 20 mV did, so the operating point's outcome depends on the deck as well as on the offset. With the 4-fin reset the margin at ss lay between 4 and 6 sigma on every latch device at once, so the reset is now 8 fins. It holds the start at 8 sigma at every corner and at 10 sigma at tt and ff, which leaves a factor of 2 over the bench's 4 sigma at ss, the weakest corner. The pattern puts every one of the ten devices at its limit in the worst direction at once, so a random draw reaches it far less often than a single device reaches 8 sigma. The reset costs 1.5 to 2.9 ps of decision delay.


## What failed

The first five items below come from scratch runs of the cell alone, which are not kept in the project.

- The first hold latch was a NAND pair driven straight from the StrongARM outputs. Its input devices load outp and outn differently in each state, and a scratch run decided wrongly at ±2 mV. Two inverters now buffer the latch outputs.
- Without the input capacitors, the kickback moved rep (15 fF) ten times more than rext (200 fF), and rep read low at +2 mV. The 100 fF capacitors behind the exchange gates took it.
- With ngspice's default truncation tolerance, the steps across the 20 ps decision were long enough to turn a 2 mV input into a wrong decision. A bare latch tripped 0.48 mV off with 20 ps steps and within 0.2 uV with 0.5 ps steps. The benches set trtol=1, which trips within about 10 uV.
- Runs stopped on "timestep too small" 22 ps after PWL edges while the comparator had no wire loads or junction areas, and the kit buffers stopped with a TSTEP of 1 ps. With the loads, the areas and a TSTEP of 10 ps the check runs go through, and the few bisection runs near the trip point that still stop are repeated with chgtol=1e-16 or the trapezoidal method (`solver_retries`).
- With no skew the hold latch had no operating point at all, and with weak skews (a 4-fin NMOS gated by qb, or stacks of two or four 1-fin devices) the operating point landed high at one corner or another. The 1-fin start device put it low at tt, ss and ff.
- The hold latch's start state depended on the solver (Start state above). Attempt 1 added a 4-fin reset from cal_en, which held the start at 4 sigma on every latch device at all three corners but not at 6 sigma at ss. Attempt 2 widened it to 8 fins.
- With cal_en from a fourth kit buffer, the comparator deck's operating point failed in 14 of 22 scratch runs at ff (rep - rext from -20 to +20 mV, both swap states, the first solver setting), and in 1 with cal_en through 1 kohm. The benches drive cal_en through 1 kohm, and an operating point that fails is repeated with noopiter and a 10 Gohm shunt before the next transient setting.
- The cmfb recovery run stopped at tt on "timestep too small" 49 ps after the code edge with 5 ns steps. It runs again with trtol=1, which went through.
