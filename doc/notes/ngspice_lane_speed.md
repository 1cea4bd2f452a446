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
