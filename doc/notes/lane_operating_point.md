# Lane start-up

## First start: `uic` with the driver's voltages

The first transistor lane started with `uic` and `.ic` lines for every driver net, taken from an
operating point with the serializer replaced by resistors. At tt it matched every bit, but the
eye was 2 mV high, the bridge drew 1.3 mA on average, and its UI-average current moved by 294%.

The cause was the first time step. The OSDI transistors' internal drain nodes cannot be given an
initial condition, so they start at 0 V, and the first step drew 1.45 A from vddb. That kick
threw vbp from 0.415 V to 1.01 V, and the bias took about 10 ns to pull it back, which is most of
the run.

## Second start: the transient's operating point under KLU

The `.ic` lines then stayed without `uic`, so that ngspice held the driver, channel and supply
while it looked for the serializer's state. Direct Newton, gmin stepping and source stepping all
failed on the serializer's dynamic nodes, which float at DC in one clock phase or the other, and
the transient operating point converged at tt and ss after about 10 CPU minutes. At ff it stopped
with "timestep too small" at xbufck0.n_m0_g, the gate node of a bench clock buffer, so the ff lane
gave no figure.

Two things made it slow. The floating nodes left Newton without a well-posed problem, and `.ic`
lines are dear in an operating point. On a lane deck whose 168 serializer nodes were held by
`.ic` lines, the operating point took 170 s for 1088 iterations, 158 s of it in matrix load, while
a transient iteration of the same deck loads in about 15 ms. With voltage sources in place of the
`.ic` lines it took 25 s for 998 iterations. ngspice clears the matrix row of every held node on
each load, which is the likely cost, and the old deck held 1200 driver nets.

The tt lane of commit 4680317 (junction areas, old start) gave the figures below. Its bridge
current moved by 70% between UI averages, which we read as the same kind of start-up upset as
the first one, and its eye is not comparable with later runs.

## Present start: the serializer from reset

The lane now starts in three runs.

1. A serializer run under reset with every data pin low for its first 1.25 ns (`start`,
   `uic`). The clocks run, so every dynamic node is driven at least once in each 250 ps cycle.
   In the last cycle of those 1.25 ns we take the moment at which all eight clkbuf outputs sit
   at their t = 0 levels and no serializer node moves fast within 10 ps either side, and read
   every serializer node there. With the cells of 6bef7c4 this was 1042, 1052 and 1038 ps at tt,
   ss and ff. The data pins then toggle once up and once down, and the run goes on to clk2g's
   first edge after the reset, which gives the launch timing. Until 892e8f7 the reset state and
   the launch timing came from two runs (`reset` and `launch`). The lane bench's lane takes this
   run from its pad run (pad_run.md).
2. The lane's operating point with the default solver (`lane_op`, SPARSE). A voltage source
   holds each serializer node at its reset value, so the dynamic nodes are defined without any
   `.ic` line. Direct Newton fails within a few iterations, so the run goes
   straight to gmin stepping (`noopiter`). Source stepping fails at tt.
3. The lane transient under KLU (`lane`). Every lane net and driver pin gets an `.ic` line from
   run 2, and the serializer nodes get their reset values again. The transient's own operating
   point then solves only the devices' internal nodes, the bench buffers and the channel, in
   about 35 iterations.

KLU refused a `.nodeset` on a net with no diagonal matrix entry, and ngspice stopped with "out
of memory" after the warning. The warning names no net; quiet, which only a source and the
package inductor reach, is one such net. The held nets are therefore the lane's own nets and
the pins txp, txn, clk2g, iref, rext, vdd_pin and vddb_pin. Nodesets instead of `.ic` lines on the same nets left the KLU
operating point at 447 iterations (tt), against 136 with `.ic` and 35 with `.ic` and `noopiter`.

The lane prints op_cpu_s: the CPU seconds of run 2, plus the share of run 3 that ngspice's own
timer gives its operating point. Until 892e8f7 it counted the reset run as well, about 14 CPU
seconds at tt. op_iterations adds the Newton iterations of both
operating points.

## Figures

Schematic runs of `signoff sim signoff/tx.toml lane --corner C --at wire_scale=1 -j 1` at the
commit named (the old start without `--at`, its first point), tap code 11, 208 bits simulated.

| Run | Commit | Corner | Errors (bits) | Eye (mV) | Width (UI) | Ripple (mVpp) | Bridge current variation (%) | Energy (pJ/bit) | op_cpu_s | CPU s/bit | Peak memory (MB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| old start | 4680317 | tt | 0 of 143 | 16.7 | 0.39 | 7.37 | 70.3 | 0.251 | not printed | 6.89 | 552 |
| reset start, first serializer loads | 6bef7c4 | tt | 0 of 143 | 43.0 | 0.60 | 6.86 | 26.2 | 0.301 | 37.3 | 3.33 | 551 |
| serializer cells resized | d61e0c4 | tt | 0 of 142 | 44.2 | 0.59 | 6.74 | 31.0 | 0.303 | 37.6 | 3.41 | 549 |
| serializer cells resized | d61e0c4 | ss | 5 of 142 | -78.4 | 0 | 6.17 | 20.3 | 0.271 | 70.8 | 3.40 | 548 |
| serializer cells resized | d61e0c4 | ff | 0 of 143 | 51.1 | 0.61 | 8.15 | 36.8 | 0.341 | 42.0 | 3.38 | 551 |

Every corner now prints every figure, and the operating point takes 38 to 71 CPU seconds. At
d61e0c4 the two operating points took 824, 2570 and 1010 Newton iterations at tt, ss and ff.
The ss lane misses 5 bits: the serializer's outputs carry pulses of 22 to 50 ps at ss (see
serializer-junctions-and-loads.md), and the driver passes them to the channel.

## Two starts for gmin stepping

With the serializer cells of c30d47d the operating point run of step 2 failed at ss: gmin and
source stepping both failed, and ngspice fell back to its transient operating point, which had
run for more than ten CPU minutes when it was stopped. On the same decks, going straight to gmin
stepping worked at tt and ff and failed at ss, and a Newton start with a 1 Tohm shunt on every
node worked at ss and failed at tt and ff. The lane now tries the two starts in that order. Each
cuts ngspice's transient fallback to 2 ps (`optran`), and a run whose log shows that the fallback
started counts as failed, so the next start runs. The lane then printed op_attempts, and since
the starts went through `spice.run_with_options` a second start counts in the bench's
solver_retries with every other retry of its runs (operating_point.md).

| Corner | op_attempts | op_cpu_s |
|---|---|---|
| tt | 1 | 54 |
| ss | 1 | 43 |
| ss, wire loads x2 | 1 | 37 |
| ff | 2 | 121 |

From the sign-off run of 5542e8d (`.ci/run` on a clean clone). In a run of 290f2d3 the ss lane
needed both starts (126 CPU seconds), so which corner needs the second start moves with small
changes to the decks. The first start's failure costs about 80 CPU seconds, which puts ff a
second over the 2 minutes aimed at.

## The serializer's stand-in in the operating point

In the operating point of step 2 the serializer's devices stay in the deck even though a source
holds every one of their nets. ngspice reports singular matrices at their internal nodes, such as
the thermal node `#t` of mux84's devices and the internal drain `#di` of the dummy clock loads,
and gmin stepping converges from one start and not from another. We did not find why these
nodes go singular. The driver alone, with its inputs on static sources, reaches an operating
point at every corner in the driver and train benches.

Step 2 now runs `bench/serializer_at_rest.spice` in the serializer's place: main and post low,
mainb and postb high, clk2g low, through 1 kohm. The reset run must show these levels at the
starting moment, or the lane stops (`lane.check_at_rest`). Step 3 is unchanged: the serializer's
nets take their reset values, and the driver's nets the values of step 2. On the decks of the
sign-off run of 7417d4a, with the serializer's sources removed and the stand-in included, the
first start converged at every corner:

| Corner | CPU s | Newton iterations |
|---|---|---|
| tt | 17.0 | 987 |
| ss | 17.4 | 897 |
| ss, wire loads x2 | 13.5 | 897 |
| ff | 23.7 | 1203 |

With the driver's segments merged as well (ngspice_lane_speed.md), `signoff sim signoff/tx.toml
lane` at ea7500b gave op_cpu_s of 35.3 at tt and 25.7 at ff, one start each, against 54 and 121
in the sign-off run of 5542e8d. The lane's figures at tt did not move (ngspice_lane_speed.md,
Merged segments). In the sign-off run of 31703e6 the lane printed op_cpu_s of 19.4, 17.7, 24.9 and
21.9 at tt, ss, ss with doubled wire loads and ff, one start each.
