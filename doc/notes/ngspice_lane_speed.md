# Lane deck crawled in ngspice

The first lane deck, with the serializer and driver as stand-ins and the real channel, stalled
at a few picoseconds of simulated time. Two causes were found, one at a time, on short runs.

- Gear integration with an unloaded kit standard-cell output. The extracted ASAP7 cells have
  nodes of a few attofarads, and `method=gear` cut the step to femtoseconds on the clk2g load
  buffer, whose output drove nothing. A single BUFx4 took 64 s for 300 ps with gear and 0.6 s with
  the default trapezoidal rule. We keep the default rule, and every bench buffer output has a
  load (the clk2g buffer gets 2 fF).
- The SPARSE solver. On the same 1 ns deck SPARSE took 24,047 Newton iterations and 53 s, KLU
  3,062 iterations and 8.6 s. The lane deck sets `.option klu`.

With these fixed, the stand-in lane ran 208 bits at 0.6 CPU seconds a bit.

## Transistor lane

The first transistor lane measured 6.1 CPU seconds a simulated bit at tt, and 6.89 at commit
4680317 with junction areas (`signoff sim signoff/tx.toml lane --corner tt -j 1`), about 10
minutes of it in the operating point. With the start from the serializer's reset state
(lane_operating_point.md) the lane took 3.33 CPU seconds a bit at tt at commit 6bef7c4, and
3.41, 3.40 and 3.38 at tt, ss and ff at commit d61e0c4
(`signoff sim signoff/tx.toml lane --corner C --at wire_scale=1 -j 1`). Of the 694 CPU seconds
at 6bef7c4, the operating point took 37 s and the transient about 620 s, so the transient alone
costs about 3.0 CPU seconds a bit.

That transient has 10268 time points in 15.36 ns, with none rejected, and 35009 Newton
iterations, 3.4 a point. The 2 ps maximum step alone asks for 7680 points.

We tried three options on a 4.5 ns lane run at tt from the same operating point, in scratch runs
on the cells of 4680317. Every run took exactly 2894 time points, so the maximum step sets them
all, and the Newton iterations hardly moved.

| Option | Newton iterations |
|---|---|
| default (reltol 1e-3, vntol 1 uV, trapezoidal) | 9484 |
| vntol = 10 uV | 9128 |
| reltol = 2e-3 | 9290 |
| method = gear | 9538 |

The last two ran after the dummy clock loads went into `spice/serializer.spice`, so their
circuit differs slightly from the first two. None of the three is worth its loss of accuracy,
and the lane keeps the defaults. The maximum step stays at 2 ps, since the kit may need 1 ps or
less and the serializer bench found 2 ps within 0.25 ps of 1 ps at ss. A lane below 3 CPU
seconds a bit would need a longer step or fewer bits.

## Longer maximum step

The tt lane deck of the sign-off run of 7417d4a ran again outside signoff with its maximum step
at 2, 4 and 6 ps, the three runs at once, and the lane's own measurements read each waveform.

| Maximum step | Time points | Transient CPU s | Eye (mV) | Width (UI) | Bridge current variation (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|
| 2 ps | 10195 | 817 | 59.63 | 0.648 | 11.83 | 0.3139 |
| 4 ps | 6436 | 562 | 59.01 | 0.648 | 11.11 | 0.3143 |
| 6 ps | 5555 | 454 | 58.13 | 0.656 | 10.82 | 0.3147 |

The bridge current variation falls as the step grows, toward its limit, because the current's
spikes at the data edges are sampled more coarsely. A step that moves an unmet figure in its
favour is not a cure, so the step stays at 2 ps.

## Merged segments

Most of the lane's devices are in the 32 predrivers and bridge cells. With no mismatch in a run,
the cells whose tap pins sit at one level see the same inputs, so the lane and the train bench
now run each such group as one predriver and one bridge cell with every element's m multiplied
by the group's size (donbridge/segments.py): one group at tap code 0, two (11 and 21 cells) at
tap code 11. ngspice does not pass an instance's m to the OSDI devices inside it (a predriver
instance with m=2 drew 0.53 times the charge of two instances), so the scaled copies are written
out element by element. A cell whose line differs from the others stays in a group of its own.
The driver and cmfb benches ran all 32 cells until they too were merged (cpu_budget.md). At tap
code 0 all 32 form one group, and a cell whose lines differed would keep a group of its own, so
the worst-cell margins still cover every distinct cell.

The same tt runs with all 32 cells (sign-off run of 7417d4a) and with merged segments (`signoff
sim signoff/tx.toml lane --corner tt` and `train --corner tt` on the code of ea7500b):

| Figure | 32 cells | Merged |
|---|---|---|
| lane errors | 0 of 142 | 0 of 142 |
| lane eye (mV) | 59.6348 | 59.6348 |
| lane width (UI) | 0.648438 | 0.648438 |
| lane ripple (mVpp) | 8.00981 | 8.00992 |
| lane bridge current variation (%) | 11.8328 | 11.8329 |
| lane energy (pJ/bit) | 0.313867 | 0.313867 |
| lane latency (UI) | 34.0469 | 34.047 |
| train bridge current variation, tap 0 and 11 (%) | 8.055, 12.009 | 8.004, 12.022 |
| train zdiff (ohm), rl 4 GHz, rl 8 GHz (dB) | 100.317, 6.876, 3.225 | 100.317, 6.876, 3.225 |
| train model eye (mV) | 80.9849 | 80.9849 |
| lane transient CPU s | 871 | 301 |
| lane bench CPU s a bit | 6.12 | 1.90 |
| train bench CPU s of block runs | 328 | 47 |

The CPU figures are not measured alike: the sign-off run had up to eight runs at once, the merged
runs two, and the same 32-cell transient took 817 CPU s in the step runs above.

The train bench's PRBS runs differ in the third digit because their operating points took
different paths (gmin stepping with 32 cells, source stepping merged). At ff (`lane --corner ff
--at wire_scale=1` at ea7500b against the sign-off run of 7417d4a) the lane matched as closely
(eye 61.946 and 61.947 mV, 0 errors), but the step run's fitted current edges moved from 2.5 and
3 ps to 0.5 and 1 ps. The two step waveforms differ by at most 6.9 mV of a 232 mV swing, at the
rising edge, and the fit's minimum is shallow at ff, where the output capacitance sets the edge:
its rms error was 2.46 and 2.50%, and the model eye 84.40 and 84.42 mV. The train bench's driver
PRBS7 runs at ff moved most: 11.7 and 9.5% at tap codes 0 and 11 with 32 cells (sign-off run of
5542e8d) against 11.3 and 9.4% merged (sign-off run of 31703e6). The merged ff bench printed
solver_retries = 2: two of its runs went on to their second set of solver options. The lane
bench also no longer repeats the train bench's two driver PRBS runs, whose ripple and bridge current it
measures on the lane itself.

The merge cost one failure on the way. `make plants` at 3932641 stopped at ss: the train bench's
static run, with the segments merged, failed its operating point (gmin stepping, source stepping
and the transient operating point, "timestep too small" at xpackage.mid). The same deck
converged without the 1 Tohm shunt on every node (2775 iterations, 3.9 CPU s), and without it at
tt and ff too. The static run now starts without the shunt, and every driver run of the train
bench has a second set of options (train.attempts, at 177559f).
