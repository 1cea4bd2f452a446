# Bridge current figure

The bridge should draw the same current from vddb whatever the data and the tap code. The rows bridge_current_driver and bridge_current_driver_supply_split hold the driver bench's figure `bridge_var_pct` within 5% of the mean, and the lane's row bridge_current holds the same measurement on the lane's own bits (`bridge_current_var_pct`). Both read one function, `measure.ui_average_variation_by_phase`: the vddb current is averaged over every whole UI of the window, the peak-to-peak of those averages is taken in % of their mean, and the window is slid over one UI in 32 steps. The worst step is the figure.

The worst phase is read because the bit boundary at the bridge is not known from the source. It lags the source by the bench buffer and predriver delays in the driver bench and by the launch time and the serializer in the lane, and these move with the corner. A fixed phase would be arbitrary, and at one phase the figure can be half of what it is at another (table below).

## Driver PRBS run

The driver bench runs two PRBS7 transients at every point where it runs at the corner's own supply, with no split and with vddb 35 mV below and above vdd. It does not run them at the other supply points.

| Item | Value |
|---|---|
| trim code | the bench's own, the zq_replica leg nearest 10 kohm |
| tap codes | 0 and 12, tap pins from the thermometer code |
| data | PRBS7 from state 0x7F on main, post one UI later, each from a PWL source through a kit buffer, first edge at 50 ps + 1 UI |
| start | operating point with main and post at 1, the state of the run of seven ones that PRBS7 begins with |
| bits | 2 settling bits, then 127 measured (one whole period, so every run length is in it) |
| load and supply | 100 ohm across the pads, package onto the decap, vddb split by SIGNOFF_VDDB_SPLIT |
| segments | merged by tap level (`segments.includes`) |
| solver | gear with the 1 Tohm shunt, then without it, largest step 2 ps |
| window phases | 32 over one UI (1.95 ps steps) |

The figures are `bridge_var_tap0_pct` and `bridge_var_tap12_pct` (worst phase), the same at the best phase, the die ripple and the source gate drive over the measured bits, the mean current, and `bridge_var_pct`, the worse tap code.

The point at vdd equal to the corner's own supply (tt at 0.70 V, ss at 0.665 V, ff at 0.735 V) gets the same environment as the corner's plain point, so it runs the transients too, and repeats the plain point's figures.

## Why the two benches disagreed

Before this change the driver bench's own PRBS runs (`--prbs`) read 11.35% at ss and 15.36% at ff, and the train bench's runs, which the row bridge_current_driver read, gave 7.34% and 10.58% on the same design. We ran variants of the driver deck at ss and ff and read each with the windows of each bench.

The runs are at 34a2275, schematic. The driver bench's own runs are `signoff sim build/prbs.toml driver --corner ss -j 1` and `signoff sim build/prbs.toml driver --corner ff --at wire_scale=1 -j 1`, with `build/prbs.toml` the project's configuration with `--prbs` added to the driver bench's command. The other decks are scratch copies of the PRBS deck in build/, run by ngspice with the header and cells of those runs and the train bench's or the driver bench's trim code. The train deck is `train.prbs_run`'s (start 100 ps, 8 settling bits, segments merged, KLU at ss and SPARSE at ff, where KLU's operating point failed at trim code 17), run 3 bits longer so that every window phase fits. The long deck is the driver bench's deck with 2 + 127 + 2 bits, segments merged.

Figures are % of the mean, worst of the window phases named, or phase 0, where the windows start at the source's edges, as the train bench read them.

| Variant | ss, tap 0 | ss, tap 12 | ff, tap 0 | ff, tap 12 |
|---|---|---|---|---|
| train deck, train trim (50 ss, 17 ff), bits 8 to 47, phase 0: the train bench's figure | 2.12 | 7.34 | 5.20 | 10.58 |
| train deck, driver trim (49 ss, 16 ff), bits 8 to 47, phase 0 | 2.04 | 7.32 | 5.21 | 10.58 |
| train deck, train trim, bits 8 to 47, worst of 8 phases | 10.64 | 11.35 | 12.58 | 15.27 |
| driver deck as run by the bench, bits 2 to 49, phase 0 | 2.04 | 7.30 | 6.35 | 10.58 |
| driver deck as run by the bench, bits 2 to 49, worst of 8: the driver bench's figure | 10.88 | 11.35 | 12.43 | 15.36 |
| driver deck as run by the bench, bits 2 to 49, worst of 32 | 10.88 | 12.41 | 13.61 | 16.25 |
| long deck, bits 2 to 49, worst of 8 | 10.88 | 11.35 | 12.69 | 15.26 |
| long deck, bits 8 to 47, phase 0 | 2.04 | 7.32 | 5.21 | 10.58 |
| long deck, bits 2 to 128, worst of 8 | 10.93 | 11.59 | 12.93 | 15.70 |
| long deck, bits 2 to 128, worst of 32: the new figure | 10.93 | 12.67 | 13.88 | 16.83 |
| long deck, bits 2 to 128, worst of 64 | 10.96 | 12.67 | 13.91 | 16.92 |
| long deck, 32 segments apart, bits 2 to 128, worst of 32 | 10.93 | 12.67 | 13.69 | 16.79 |
| long deck, largest step 1 ps, bits 2 to 128, worst of 32 | | | 14.36 | 16.90 |

What each cause moves, from the table:

- Window phase. This is the whole disagreement. The train bench read one phase, with its windows on the source's edges, and at ss and ff that phase gives about two thirds of the worst. The same run read at its worst of 8 phases gives the driver bench's figure within 0.1.
- Bits measured and start state. Both benches start from the same operating point (main and post at 1) and send the same PRBS7 from the same state, so only the stretch of bits read differs. On one run, bits 8 to 47 against 2 to 49 move the figure by at most 0.2, and the whole period against 48 bits by 0.01 to 0.54 at 32 phases.
- Tap state. Both set the tap pins from the same thermometer code with the data at 1 at the operating point, so there is no difference to measure.
- Trim code. The train bench used the calibration replica's first code below rext (50 at ss, 17 at ff), the driver bench the zq_replica leg nearest 10 kohm (49, 16). The figure moves by at most 0.08.
- Merged segments and solver. At ss the merged deck under KLU gives the 32-segment deck's figures to the digits shown. At ff the two differ by up to 0.26 at 8 phases and 0.19 at 32.
- Phase resolution. The transition events in the vddb current last about 20 ps, and 8 phases (7.8 ps) missed the worst by up to 1.1 at tap code 12. 32 phases come within 0.09 of 64.
- Time step. With the largest step at 1 ps the ff figure at tap code 12 moves by 0.07, and at tap code 0 by 0.48, so the tap-0 figure at ff is resolved to about half a point. The row reads tap code 12 there.

## Choice

The row reads the driver bench's figure: the worst of 32 window phases over one whole PRBS7 period at tap codes 0 and 12. The train bench's single phase is the most favourable of the readings and depends on where the bench's source edges fall, so it is not a UI average that the bridge can be held to. The train bench no longer runs PRBS transients. Its ripple for the 1e-12 estimate comes from the pad run (see below).

## Figures after the change

The runs are `signoff sim signoff/tx.toml driver --corner C --at wire_scale=1 -j 1 --out build/after_driver_C` at 8afbd9e, schematic, which run every driver point of the corner. `bridge_var_pct` in %:

| Point | tt | ss | ff |
|---|---|---|---|
| own supply, no split (row bridge_current_driver) | 15.17 | 12.67 | 16.83 |
| vddb 35 mV below vdd (row bridge_current_driver_supply_split) | 15.47 | 13.09 | 17.08 |
| vddb 35 mV above vdd (row bridge_current_driver_supply_split) | 14.92 | 12.40 | 16.60 |
| tap code 0 alone, no split | 11.93 | 10.93 | 13.88 |
| best window phase, tap code 12, no split | 6.83 | 6.07 | 7.16 |

Both rows miss at every corner and point, for the cause in bridge_current.md: the junction charge of the top nodes at each data edge. At ff with vddb 35 mV above vdd the transient at tap code 0 failed its operating point with the shunt and ran without it, as the bench's own transient does there.

The lane reads its bridge current with the same phase sweep over its 127 PRBS bits. At tt (`signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1 -j 1` at 8afbd9e, schematic, trained codes trim 32 and tap 11, 0 errors in 142 bits) it reads 17.25% at the worst phase and 7.29% at the best, where the one phase that it read before, with its windows on the launch times, gives 14.03% on the same run. The lane was not run at ss and ff.

## Ripple for the 1e-12 estimate

The train bench took the die ripple from its own driver PRBS runs, the larger of tap codes 0 and 12. It now takes it from the pad run, which it makes anyway for the link model: the lane top with the serializer, package and decap, serializer-fed PRBS7, 100 ohm across the pads, the tap code stepped from 8 to 12 (pad_run.md). The ripple is the die supply's peak-to-peak over the second fit window (tap code 12, 48 bits) as the pads see it, the window's bits shifted by the fitted launch-to-pad delay. The first window is left out because it holds the die's ring as the data start from rest: at tt it reads 8.26 mV, and 6.0 mV over its bits from 16 on, where the second window reads 6.70 mV.

| Corner | Train PRBS runs, 34a2275 | Pad run, second window, 8afbd9e |
|---|---|---|
| tt | 6.15 mV | 6.70 mV |
| ss | 5.21 mV | 5.69 mV |

The pad run's ripple is the larger because it carries the serializer's current as well. The runs are `signoff sim signoff/tx.toml train --corner C --at wire_scale=1 -j 1`, on an export of 34a2275 and at 8afbd9e, schematic. The estimate itself (eye_1e12_mv, model) moved from 73.11 to 73.10 mV at tt and from 66.03 to 66.02 mV at ss.

## CPU seconds

Each figure is the bench's own count of ngspice CPU seconds (`driver_cpu_s`, `prbs_cpu_s`, `train_cpu_s`), from the runs above. Before is the bench as the sign-off configuration ran it, without PRBS runs (`signoff sim signoff/tx.toml driver --corner C --at wire_scale=1 -j 1` on an export of 34a2275).

| Driver bench, 6 points a corner | Before | After | PRBS runs |
|---|---|---|---|
| tt | 24.5 | 160.0 | 136.1 |
| ss | 20.6 | 148.9 | 128.8 |
| ff | 98.1 | 248.6 | 151.4 |
| all 18 points | 143.2 | 557.5 | 416.3 |

The PRBS runs cost 31 to 42 CPU seconds a point, 416 in all over the 12 points that run them (3 corners with the plain point, two split points and the vdd point at the corner's own supply). The vdd point repeats the plain point and costs 101 of them. With 48 measured bits in place of 127 the runs would cost about 40% as much, and the figure would read up to 0.6 lower (table above).

| Train bench | Before | After |
|---|---|---|
| tt, train_cpu_s | 173.0 | 140.1 |
| ss, train_cpu_s | 119.5 | 136.9 |
| tt, the two PRBS runs it made (rerun alone) | 12.0 | |
| ss, the two PRBS runs it made (rerun alone) | 12.5 | |
| tt, the impedance sweep at tap code 12 (rerun alone) | | 4.4 |
| ss, the impedance sweep at tap code 12 (rerun alone) | | 2.8 |

The bench totals move with the machine's load by more than the change: the pad run alone took 83.8 CPU seconds at ss before and 105.1 after on the same deck. The decks rerun alone one after the other give the change itself, about 8 to 10 CPU seconds less at each train point. The lane bench gains the tap-12 sweep and had no PRBS runs to lose.
