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
| start device | 1-fin NMOS from q to vss, gate at vdd | the operating point finds q low, so cmp_out starts at 0 |
| output | transmission-gate mux of q and qb on cal_swap, inverters of 2 and 4 fins | undoes the exchange and drives the pin |

Every internal net carries the 0.15 fF wire load, and every device has junction areas.

The start device draws about 30 uA at ss and 60 uA at ff while the hold latch holds q high, which it does after every calibration (the last decision of the swapped sweep). That is under 3 fJ a bit at 16 Gb/s.

The random offset of the input pair is an estimate from the device areas (25 mV for one fin), since the kit has no mismatch models. The exchange cancels it in the mean, and 5 sigma (44 mV) still keeps both sweeps inside the trim range at ss, where the crossing sits near code 50 and a step is 3.6 mV.

## Benches

The zqcomp bench (`donbridge/zqcomp_bench.py`, measurements in `donbridge/comparator.py`) feeds rep from a current source into 1 kohm with 15 fF and rext with ical into 1 kohm with 200 fF. cal_swap and cal_strobe come from PWL sources through kit buffers, and a kit buffer loads cmp_out. One transient strobes four times, 16 ns apart, with rep half a trim step above and below rext in both cal_swap states, ordered so that cmp_out moves at every strobe. Half a trim step is 0.5 × 1.25% × 350 mV / rspread. The bench counts wrong decisions, checks that cmp_out is low before the first strobe, and takes the longest delay from the strobe's rising mid-rail crossing to cmp_out's. The offset comes from a bisection of rep minus rext over ±20 mV in 11 steps (20 uV) in each swap state, one short transient a step, after both ends of the range have been checked. With the trip points T0 (cal_swap low) and T1 (high), the offset is (T1 - T0) / 2 and the residual, which the mean does not cancel, is (T0 + T1) / 2. The train bench runs the same code at its own corner and writes the offset and the delay into the plant. It stops on a wrong decision at half a trim step, so its bisection searches only within half a step, to 20 uV or finer (10 runs a swap state at tt and ss, 11 at ff, since 7aa2283).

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

The cmfb runs step the trim to the code whose zq_replica leg is nearest 10 kohm (32 at tt, 49 at ss, 16 at ff), not to the code that the RTL finds, which is one code apart at ss (`signoff/pending`, calibration_in_lane). ss is the slowest corner, and CM_WAIT's reset value of 32 (16.4 us) is about twice its recovery. The row cmfb_recovery holds every corner to that wait. At tt the calibrated code is the reset code, so vcmref does not step and the recovery is 0. These figures are from the replica reference. vcmref now comes from vcm_divider and does not step at any corner (driver_common_mode.md). Before cal_done at ss, the reset code's vcmref of 441 mV holds ctap at 443 mV, where the bridge draws 3.4 mA, and the bridge is back at 4.0 mA once ctap has followed vcmref to 356 mV.

## What failed

The first five items below come from scratch runs of the cell alone, which are not kept in the project.

- The first hold latch was a NAND pair driven straight from the StrongARM outputs. Its input devices load outp and outn differently in each state, and a scratch run decided wrongly at ±2 mV. Two inverters now buffer the latch outputs.
- Without the input capacitors, the kickback moved rep (15 fF) ten times more than rext (200 fF), and rep read low at +2 mV. The 100 fF capacitors behind the exchange gates took it.
- With ngspice's default truncation tolerance, the steps across the 20 ps decision were long enough to turn a 2 mV input into a wrong decision. A bare latch tripped 0.48 mV off with 20 ps steps and within 0.2 uV with 0.5 ps steps. The benches set trtol=1, which trips within about 10 uV.
- Runs stopped on "timestep too small" 22 ps after PWL edges while the comparator had no wire loads or junction areas, and the kit buffers stopped with a TSTEP of 1 ps. With the loads, the areas and a TSTEP of 10 ps the check runs go through, and the few bisection runs near the trip point that still stop are repeated with chgtol=1e-16 or the trapezoidal method (`solver_retries`).
- With no skew the hold latch had no operating point at all, and with weak skews (a 4-fin NMOS gated by qb, or stacks of two or four 1-fin devices) the operating point landed high at one corner or another. The 1-fin start device put it low at tt, ss and ff.
- The cmfb recovery run stopped at tt on "timestep too small" 49 ps after the code edge with 5 ns steps. It runs again with trtol=1, which went through.
