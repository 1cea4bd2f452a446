# Pad run

The pad run is the transistor run that the link model's bridge current is fitted on
(`lane.pad_run`, fitted in `padfit.fit`, see link_model.md). It is the lane top of
`spice/lane.spice` (clkbuf, clkdiv, serializer, driver, pads and decap) on the package, with
100 ohm across the pads in place of the channel and the far end. It starts as the lane does:
the serializer from its reset state, and the rest from an operating point with the serializer's
stand-in, but its reset ends at 1 ns where the lane's ends at 2 ns, so the first bit leaves the
gearbox pins about 1.3 ns into the run. The driver's segments are merged, with the four segments
whose tap pins step forming a group of their own (three groups in all).

| Bits | Tap code | Use |
|---|---|---|
| 0 to 7 | 8 | settling and the first window's history |
| 8 to 47 | 8 | first fit window, 40 bits |
| 48 to 63 | 8, then 12 | gap, with the tap step in its middle as the pads see it |
| 64 to 111 | 12 | second fit window, 48 bits |
| 112 to 119 | 12 | tail |

The codes are `lane.PAD_CODES`. The upper one is the top of the tap range, and the lower one
sits four codes below it, so the run steps four tap pins, as it did from 7 to 11 before the range
reached 12 (tap_range.md). The bits are the lane's PRBS7 from its bit 16 (PRBS7 from state 0x0C), so they start with three
zeros, the pads' level at rest. Every moving pattern (001, 110, 011, 100, 010, 101) occurs at
least four times in each window, and the fit stops the bench if one occurs fewer than three
times. The windows hold the bits that the windows of the earlier 144-bit run held from its bit
24 to 63 and from 80 to 127, at the same distance from the tap step.

## Two failures on the way

- The first deck drove the four stepping tap pins (tap7 to tap10) through kit buffers. Its
  operating point failed at tt from both of the lane's starts (gmin stepping, then source
  stepping, then ngspice's transient fallback, which the lane counts as failed), after 22 CPU
  seconds for the first start. The same deck with those pins on static sources converged at
  once (3.4 CPU seconds), and so did the buffered deck with the channel in place of the 100 ohm.
  The pins now sit on bench rails that step once, with a 10 ps edge. They stand for register
  outputs, which the lane holds on bench rails too.
- The tap step was first placed 4 UI after the gap's first launch, on the assumption that a bit
  reaches the pads 2 to 3 UI after its launch. The fit of the tt run found 385 ps, about 6 UI,
  so the step reached the pads during the last two bits of the first window. That run's fit at
  tap code 7 was still close to the later one (levels within 2%), but the step now sits 14 UI
  after the gap's first launch in a 16-bit gap, and the train bench checks that the fitted
  delays keep it at least 3 UI from either window (`train.check_tap_step`).

## A second window that was too short

The run had 144 bits with two 56-bit windows until 7aa2283. We first cut both windows to 40
bits (112 bits in all, PRBS7 from state 0x0B, commit 892e8f7). The tt lane bench then gave
model_agreement 2.2%, but ss gave 5.6% against 1.6% before: the ss fit at code 11 found a slow
part of 74 ps in place of 170 ps, and the model eye rose to 70.4 mV against the lane's 66.7 mV.

Refits of the pad runs of the sign-off run of 99e77bb on shorter windows of the same waveforms
(a scratch script over `pad_waves.npz` and `model.json` of each lane bench) showed why. At the
top code, which the lane is compared at, the fit at ss is poorly held by 32 to 40 bits, and
moves the model eye by up to 7% with the window's position. A 48-bit second window that starts
where the old one did kept the agreement, and a 40-bit first window moved the model eyes at
codes 7 to 10 by at most 2.5 mV.

| Corner | 56 + 56 bits | 40 + 48 bits (refit) | 40 + 40 bits at 24 to 63 and 80 to 119 (refit) |
|---|---|---|---|
| tt | 3.15% | 3.26% | 4.42% |
| ss | 1.56% | 0.39% | 0.06% |
| ff | 2.15% | 2.43% | 3.32% |
| ss, wire loads x2 | 4.50% | 3.92% | 5.22% |

The figures are model_error_pct, the model's side refitted and the lane's eye that of each lane
bench (schematic). The run now holds the 40-bit and 48-bit windows, 120 bits in all.

## CPU time

The train and lane benches of commit b531aee run the following in place of those of e8aa503.

- The pad run sends 120 bits in place of 144.
- The pad run holds the serializer's reset until 1 ns in place of the lane's 2 ns. It starts,
  as the lane does, with the serializer in its reset state and the driver at its operating
  point, so the longer reset settles nothing that the fit sees. The 1 ns are four clock
  periods, so clk2g keeps its phase and its first edge comes exactly 1 ns earlier, which the
  run checks (`lane.reset_shift`, `lane.measure_edges`).
- One serializer run (`lane.serializer_start`) gives the launch timing and the reset state. Its
  data pins stay low until 1.25 ns, the end of the span that the starting moment is taken from,
  and toggle after it, still under reset. At tt it gave the reset state of the separate reset
  run exactly and clk2g's first edge within 0.1 fs. The lane bench's lane reuses the pad run's,
  so the bench runs it once in place of two launch and two reset runs.
- The static run reads its levels from the operating point that its first AC sweep keeps
  (`.option keepopinfo`) and not from an op analysis of its own. Each of its analyses finds its
  operating point by about 3000 Newton iterations of gmin stepping, so it now does three in
  place of four.
- A set of solver options that failed once is not tried first again in the same bench. KLU
  failed every driver transient at ff (step, prbs0 and prbs11), about 7 CPU seconds each.
- The train bench bisects zq_comp's trip points within half a trim step, where the four
  decisions of its check run must already lie, to 20 uV or finer as before. That is 10 runs
  a swap state at tt and ss (11 at ff) in place of 13.
- The driver bench runs its tap AC at the corner's own supply alone (driver.md).

The runs are `signoff sim signoff/tx.toml BENCH --corner C --at wire_scale=1 -j 1`, two at a
time on a machine shared with other work, schematic. Each ngspice run's CPU seconds are the
bench's progress lines (DONBRIDGE_PROGRESS), rounded to a second. The load of the machine moved
the same deck's CPU time by up to 70% (the unchanged prbs0 run at tt took 10 and 18 CPU seconds),
so the Newton iterations, which do not depend on it, are given for the pad transient. All runs
were faster than in the sign-off run of 99e77bb, where up to eight benches shared the machine
(the pad run took 256 to 316 CPU seconds there).

| ngspice runs (CPU s) | lane tt, e8aa503 | lane tt, b531aee | lane ss, e8aa503 | lane ss, b531aee | train tt, e8aa503 | train tt, b531aee |
|---|---|---|---|---|---|---|
| zq_comp checks and bisection | 43 | 26 | 38 | 31 | 38 | 38 |
| static | 19 | 12 | 13 | 9 | 17 | 12 |
| step | 6 | 5 | 8 | 5 | 5 | 5 |
| launch and reset, or start | 48 | 29 | 51 | 28 | 43 | 29 |
| pad operating point | 7 | 6 | 8 | 5 | 5 | 6 |
| pad transient | 192 | 135 | 184 | 130 | 167 | 151 |
| prbs0 and prbs11 | | | | | 21 | 34 |
| launch and reset for the lane | 45 | | 41 | | | |
| lane operating point | 7 | 7 | 5 | 5 | | |
| lane transient | 242 | 248 | 222 | 239 | | |
| all ngspice runs | 609 | 468 | 570 | 452 | 296 | 275 |
| pad transient, Newton iterations | 25756 | 20349 | 24039 | 19019 | 25756 | 20349 |

| Bench point (CPU s of ngspice) | e8aa503 | b531aee | Change |
|---|---|---|---|
| lane, tt (cpu_s_per_bit times 208) | 609 | 471 | -23% |
| lane, ss | 569 | 451 | -21% |
| train, tt (train_cpu_s) | 300 | 275 | -8% |

The train bench at tt at b531aee ran beside the fault check below and other work, and its
unchanged prbs and zq_comp runs took a third more than before. At the intermediate commit
7aa2283 (the same changes with the 2 ns reset) the train bench took 253 CPU seconds at tt and
282 at ff against 300 and 338 at e8aa503. At ff the train bench ran step, prbs0 and prbs11 under
KLU and again under SPARSE at e8aa503, and at 7aa2283 only the step run twice. Every figure of
the train bench at tt and ff other than the fitted terms and the model's eyes was the same to
the digits printed, except zq_comp's offset, which moved by 1 uV at tt and 17 uV at ff, and its
residual, by 21 uV at ff, about the bisection's resolution. The benches' Python and Icarus took
14 to 18 CPU seconds beside ngspice (`/usr/bin/time` on `signoff sim`).

The driver bench at tt (`signoff sim signoff/tx.toml driver --corner tt -j 1`, all six points,
at 7aa2283) ran its tap AC at 2 of the 6 points, 16 and 18 CPU seconds, in place of 4, and its
figures were those of the sign-off run of 99e77bb. Its six points took 206 CPU seconds. It was
not run at e8aa503.

The pad run, the serializer's start run included, took 247 and 171 CPU seconds in the tt lane
bench, and 243 and 163 at ss. Against the sign-off run of 99e77bb, the pad transient's 21% fewer
iterations and the start run save about 66 CPU seconds in each of the eleven pad runs (four
lane, four train and three replica_fins benches), 12 CPU minutes in all. The lane benches' second
launch and reset runs add 3.7 minutes, the six tap runs left out 2.4, the zq_comp bisections 1.8,
the static runs 0.9 and the KLU retries at ff 0.5, about 21 CPU minutes of a whole sign-off. This
is an estimate from the runs above scaled by 1.2 to the sign-off run's load, since no whole
sign-off was run.

The lane's own figures at tt and ss moved in the fifth digit at most (eye 73.9037 and 73.9058 mV
at tt, 142 bits compared with no error at both corners), since clk2g's first edge from the start
run lies 0.1 fs from the launch run's.

| Corner | Lane eye (schematic) | Model eye, e8aa503 | model_error_pct, e8aa503 | Model eye, after | model_error_pct, after |
|---|---|---|---|---|---|
| tt | 73.9 mV | 76.2 mV | 3.15% | 76.3 mV | 3.22% (b531aee) |
| ss | 66.7 mV | 67.7 mV | 1.56% | 67.0 mV | 0.40% (b531aee) |
| ff | 75.9 mV | 77.5 mV | 2.15% | 77.7 mV | 2.42% (7aa2283) |
| ss, wire loads x2 | 58.0 mV | 60.6 mV | 4.50% | 60.2 mV | 3.89% (7aa2283) |

The ff figures and those of ss with doubled wire loads (`--at wire_scale=2`) before the change
are from the sign-off run of 99e77bb, whose lane and train code is that of e8aa503. Every lane
matched all its compared bits. The 1 ns reset moved model_error_pct at tt and ss by 0.01 point,
so ff and ss with doubled wire loads were not run again at b531aee. At 7aa2283 their lane
benches took 503 and 457 CPU seconds of ngspice.

The fits at b531aee left 6.61 and 6.41 mV rms at codes 7 and 11 at tt, and 8.41 and 8.08 mV at
ss, against 5.77, 6.01, 7.53 and 7.63 mV on the 56-bit windows.

With replica_fins applied to a scratch copy of b531aee (`make netlist`, the train bench at tt),
the unit-cell current fell to 32.7 uA and model_eye to 18.5 mV, below the 30 mV of the row, as
it fell to 18.6 mV with the 144-bit run. Its pad fits left 2.86 and 2.61 mV rms.

## Not changed

The static run's first set of options (no 1 Tohm shunt) converged at every point of the runs
above and of the sign-off run of 99e77bb, so the retry that link_model.md records at 881c0a9
no longer occurs. Its operating points still need gmin stepping: a `.nodeset` of every node at
the converged solution left direct Newton failing and gmin stepping at about the same 3400
iterations, and the 1 Tohm shunt made gmin and source stepping fail at tt (40000 iterations).
The lane transient (208 bits) and the step and replica runs are as they were. The train bench's
driver PRBS runs were dropped later, when the row bridge_current_driver moved to the driver bench
(bridge_current_figure.md).
