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
