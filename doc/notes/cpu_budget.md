# CPU budget of the sign-off run

The whole `signoff run signoff/tx.toml` of run I (commit 6a326f2) took 148.7 CPU minutes against
the 150 that CI allows, and 29.8 minutes wall. The logic's flow bench and its layout fault still
have to fit, so we cut the cost of the driver, cmfb and serializer benches without touching what
their rows judge. Every figure below is from the schematic.

## Where the time goes

The folders of run I give each bench point's wall time. Their sum is 166 minutes against the
148.7 CPU minutes of the run, so with every bench sharing the machine a point's wall time
overstates its CPU time by about a tenth.

| Bench | Points | Seconds in run I |
|---|---|---|
| lane | 4 | 2967 |
| train | 4 | 1690 |
| serializer | 4 | 1045 |
| driver | 18 | 895 |
| cmfb | 3 | 534 |
| deemph | 3 | 333 |
| mismatch | 1 | 324 |
| zqcomp | 3 | 199 |
| logic | 1 | 154 |
| fault replica_fins (train at tt, ss, ff) | 3 | 1335 |
| fault post_swap (deemph at tt, ss, ff) | 3 | 341 |
| fault cmp_read_early (logic) | 1 | 144 |

## Savings

| Bench | Change | Commit |
|---|---|---|
| driver | the 32 segments run merged at tap code 0 | ba1390b |
| cmfb | both loop-gain runs merged, recovery run of 24 us in place of 40 us | bfd162c |
| serializer | 9 words in place of 12 | 8c450a7 |
| serializer | reset released at 1 ns in place of 2 ns | b499cb3 |

### Driver

With de-emphasis off every segment sits at the same tap level, so `segments.includes` merges all
32 into one predriver and one bridge cell with every element's m scaled by 32, as the lane and
train benches already do. A segment whose lines differed from the others would keep a group of
its own, so the worst-cell margins still read every distinct cell. Without mismatch the merge is
exact up to the solver's tolerance. Run again alone, run I's 32-cell deck at tt spent 25 of its
40 seconds of analysis in the operating point (1310 Newton iterations, gmin stepping).

We ran `signoff sim signoff/tx.toml driver --corner C -j 1` at ba1390b for tt, ss and ff, all six
points of each. Against run I, every judged figure moved by at most 0.41 mV:

| Figure | Largest change, 18 points | Point |
|---|---|---|
| swing_mvppd | +0.41 mV (397.73 to 398.14) | tt |
| vcm_mv | +0.012 mV | tt |
| top_sat_margin_mv | -0.18 mV (88.56 to 88.38) | tt |
| bottom_sat_margin_mv | -0.14 mV | tt |
| bridge_current_ma | +0.005 mA (4.122 to 4.127) | tt |
| tap_cap_4g_ff, tap_cap_8g_ff | none | every point that runs it |

These changes are at the two points of tt's own supply (tt and tt with vdd = 0.7), and every
other point moved by 0.03 mV at most. There the merged operating point went through source stepping where the 32-cell one had converged by gmin stepping, and the two
solutions differ by about the default reltol of 1e-3 (0.4 mV of a 398 mV swing). We hold the
bench to 0.5 mV on every figure in mV. The unjudged bridge_current_step_pct (about 0.05%) moved
by up to 0.002 points and vdd_current_ua by up to 0.5%.

Each point still measures every figure. A point at the corner's own supply (tt with vdd = 0.7,
for example) gets the same SIGNOFF_* variables as the corner's plain point, and only its folder
and the first line of its header differ, so the bench cannot tell from its environment which rows
will read it. The merged points cost 4 to 18 CPU seconds, which leaves little to gain by
skipping figures.

| Driver bench, CPU seconds | Before | After |
|---|---|---|
| 18 points, ngspice (driver_cpu_s, signoff sim) | 895 (run I, wall) | 164 |
| tt point with the tap run, whole process, back to back | 63.6 | 20.6 |
| tt point at 0.665 V, whole process, side by side | 42.9 | 9.1 |

### CMFB

Both loop-gain decks take the merged driver that the recovery run already used. The recovery run
now stops at 24 us. That still places the 4 us final window after the 16.4 us that the row cmfb_recovery allows,
so a recovery beyond the row's limit reads as a figure. In run I the ctap and vddb current of
the recovery runs did not move between 10 us and 40 us at any corner (less than 1 uV and 0.001%).
The time step stays at 5 ns, which sets the resolution of recovery_us.

`signoff sim signoff/tx.toml cmfb --corner C -j 1` at bfd162c printed every figure of run I to
the six digits printed at tt and ss. At ff crossover_mhz_driver and pm_deg_lane moved in the
sixth digit. The recovery run's 24 us take 4862 time points in place of about 8060.

| CMFB bench, CPU seconds | Before | After |
|---|---|---|
| tt, ss and ff (cmfb_cpu_s, signoff sim) | 534 (run I, wall) | 157 |
| tt, whole process, back to back, twice | 101.4 and 170.8 | 60.5 and 80.8 |

### Serializer

The second run sent 12 words of PRBS7, alternately at the early and late end of the launch
window. With nine words every data pin is still launched at the same window ends in the same edge
directions as with twelve, since the last three words add no pair of window end and direction
that the first nine lack. We cut the run I waveforms of all four points (tt, ss, ff and ff with
slow passives) to nine words and measured them again: every margin, order, post and complement
figure was that of twelve words, and the worst margins all lay in the first eight words. Only
bits_checked (72 in place of 96, against MIN_BITS of 64), latency_ui (0.002 UI) and clk_skew_ps
(up to 0.03 ps of 0.37, limit 1.5) moved, as they average over the bits.

The bench starts from zero with the serializer under reset. It released the reset at 2 ns, the
lane's time, and the launch run toggled the data pins at 0.6 and 1.2 ns. It now releases it at
1 ns, four clock periods earlier, so clk2g keeps its phase, and toggles the pins at 0.3 and 0.6 ns.

| Serializer, 9 words, margin_min_ps | Reset at 2 ns | Reset at 1 ns |
|---|---|---|
| tt | 65.2024 | 65.2024 |
| ss | 47.8729 | 47.8735 |
| ff | 50.9107 | 50.9107 |
| ff, slow passives | 53.2936 | 53.2936 |

No margin at any of the four points moved by more than 0.004 ps, and order, post and complement
errors stayed 0 on 72 bits. edge_2080_ps and clk_skew_ps agreed within 0.001 ps and latency_ui
within 0.0001 UI. The runs are `signoff sim signoff/tx.toml serializer --corner C -j 1` on the
sources of 8c450a7 (reset at 2 ns) and of b499cb3.

| Serializer bench, CPU seconds | Before | After |
|---|---|---|
| tt, whole bench of fafed87 and of b499cb3, side by side | 259.7 | 182.8 |
| launch run at tt, wall, same pair | 61 | 34 |
| main run at tt, wall, same pair | 216 | 164 |

## Tried and not taken

- The pad run's maximum step. At tt a step of 3 ps and of 4 ps cut the pad transient's Newton
  iterations from 20352 to 15722 and 13717, and moved model_eye by -0.28 and -0.39 mV (74.51 mV
  in run I). The fitted terms moved more: the edge at tap code 8 from 10.3 ps to 12.3 and 13.5 ps,
  and the slow part of pattern 100 from 10.5% to 9.5% and 6.8%. Since the fit reads the edges
  themselves, the step stays at 2 ps. The run's length was cut before (pad_run.md), and its
  settling and tail bits are one word each.
- The de-emphasis bench's hold. In run I's ss waveform, a 0.2 ns window that ends 0.5 ns after
  each change of state (in place of 0.25 ns ending at 0.6 ns) sees the pads move by 1.7e-3 of
  their level, above the bench's settled share of 1e-3, so the hold stays. This also holds for
  the fault post_swap, which reruns that bench.

## Expected total

CPU time on this machine moves with its load by up to 70% (pad_run.md), so we scale the seconds
of run I by the ratio of each bench's runs made side by side or back to back, and take the
lower saving where two ratios disagree.

| Bench | Run I (s) | Ratio after to before | Saving (s) |
|---|---|---|---|
| driver, the 6 points with the tap run | 405 | 0.32 (tt) | 274 |
| driver, the other 12 points | 490 | 0.21 (tt at 0.665 V) | 387 |
| cmfb | 534 | 0.47 and 0.60 (tt) | 215 |
| serializer | 1045 | 0.70 (tt) | 309 |
| all three | 2474 | | 1185 |

At run I's ratio of CPU to wall time (0.9) the three benches give back about 18 CPU minutes, so
the whole run should take about 131 CPU minutes before the flow bench is added. The faults are not changed, since none of them
reruns the driver, cmfb or serializer bench. A whole sign-off run has not been made on these
commits.

## Run L

Run L (`.ci/run` on a clean clone of 32886f6, with the flow on four threads and the layout fault on
the flow to global routing) took 76.6 CPU minutes and 13.8 minutes wall for `signoff run`, and 14.9
minutes for the whole of `.ci/run`. The machine also ran up to three single-thread ngspice runs of
other work at the time. The spec checks took 650 s wall and the four faults 178 s after them. The
table gives each bench's points and the sum of their spans, from the first to the last file that
each point's folder holds, so each figure leaves out the time before the point's first file.

| Bench | Points | Seconds, sum of spans |
|---|---|---|
| lane | 4 | 1583 |
| train | 4 | 797 |
| driver | 18 | 538 |
| serializer | 4 | 355 |
| flow (four threads) | 1 | 348 |
| mismatch | 1 | 260 |
| flow_grt (four threads) | 1 | 159 |
| zqcomp | 3 | 137 |
| deemph | 3 | 134 |
| cmfb | 3 | 119 |
| logic | 1 | 74 |
| fault replica_fins | 1 | 174 |
| fault clk500_divide_by_2 | 1 | 139 |
| fault post_swap | 1 | 45 |
| fault cmp_read_early | 1 | 40 |

The lane's four points end at 479 s and the flow at 649 s, so the flow, which starts once a thread
set is free, sets the end of the spec checks, and replica_fins the end of the faults. On a machine
three times slower the run would take about 42 minutes.

Run M, the same circuits and benches on a clean clone of 24f097d with the machine otherwise idle,
took 70.8 CPU minutes and 11.6 minutes wall for `signoff run` (spec checks 558 s, faults 137 s)
and 12.6 minutes for `.ci/run`, and gave every figure of run L.

## Run O

Run O (`.ci/run` on a clean clone of 333f75a, with the CMFB OTA's output cascode and the driver
bench's two points at ff and 100 C) took 186.6 CPU minutes and 30.6 minutes wall for `signoff
run`, and 32.7 minutes for the whole of `.ci/run`. The machine ran about 2.7 times slower than in
run L. Benches whose circuits and decks did not change took that much longer: the serializer 181,
172 and 188 CPU seconds at tt, ss and ff against 68, 61 and 70, zq_comp 106, 93 and 112 against
41, 37 and 42, and the flow 1621 CPU seconds against 628. The driver bench's two new points took 6
and 7 CPU seconds, since they run the calibration sweep and the slow pattern alone.
