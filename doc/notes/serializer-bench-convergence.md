# Serializer bench: convergence and run time

## Kit buffers stalled Newton

The first bench deck was slow at tt, with many Newton iterations for each time point. Removing parts of the deck showed that the BUFx4_ASAP7_75t_L cells on the data lines and rstb, together with the serializer, caused it. Raising the absolute current tolerance from the default 1 pA to 100 pA (abstol=1e-10) cut the iterations several times over.

## No operating point

Sparse 1.3 found no operating point for the deck, and KLU did. After the clkdiv change KLU failed too, at tt and at ff. The bench had started all four phases low, so every k and kb was low at DC. We start each phase at its steady level, so complementary clocks are complementary at the operating point. The ff operating point still failed, because the nodes of the divider and the C2MOS stages float at DC in one clock phase or the other. The bench now starts from zero with `uic` and lets the 2 ns reset settle every node.

## Launch delays read from the power-up

With `uic` the data pins cross mid-rail during the first picoseconds of the run. The first run measured the data buffer delays from those crossings, found a negative delay, and missed the launch targets, which the bench caught and reported. The delays are now measured only after each toggle of the first run.

## Stop time

A stop time rounded down to a whole picosecond in the deck made the run end a fraction of a picosecond before the stop time that the check in `donbridge/spice.py` expected, so the run was reported as short. The bench now rounds the stop time up.

## Step size

At ss a full run with a 2 ps maximum step gave figures within 0.25 ps of a 1 ps step (margin_min_ps 42.99 against 43.08, edge_2080_ps 14.09 against 13.99) in 139 CPU seconds instead of 226. The bench uses 2 ps.

Run: `signoff sim signoff/tx.toml serializer --corner ss` at 5546081, schematic, once as committed and once with `MAX_STEP` in `donbridge/serializer_bench.py` at 1 ps. These runs predate the gear integration of ad0fd4d and the junction areas of 4680317.
