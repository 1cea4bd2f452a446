# De-emphasis bench

The bench `deemph` (`donbridge/deemph_bench.py`) runs the transistor driver for every tap code from 0 to the number of tap pins of `driver_core` (tap0 to tap10 today, so codes 0 to 11). The circuit is the driver bench's: package and decap, the calibrated trim code from the same replica sweep, bias code 8, the pads with their T-coils and ESD, 100 ohm across txp and txn, and the four data lines from kit buffers. The equal segments are merged as in the lane. Each tap segment keeps a group of its own and the segments tied to vss form one, which is exact without mismatch.

At each code we hold four states of (main, post), where post is the previous bit:

| State | main | post | Meaning |
|---|---|---|---|
| transition, positive | 1 | 0 | full level |
| transition, negative | 0 | 1 | full level |
| de-emphasized, positive | 1 | 1 | repeated bit |
| de-emphasized, negative | 0 | 0 | repeated bit |

Each level is half the difference of the two polarities' differential pad voltages, so an offset shared by both polarities drops out. The de-emphasis is 20 log10 of the transition level over the de-emphasized level. Both levels must be positive, or the bench stops.

## Printed figures

| Figure | Meaning |
|---|---|
| `db_codeK` | de-emphasis at code K |
| `min_db` | de-emphasis at code 0, the bottom of the range (row deemph_zero holds it within ±0.5 dB) |
| `max_db` | largest de-emphasis over the codes |
| `max_step_db` | largest change between neighbouring codes, in either direction |
| `reversals` | codes whose de-emphasis is not above the previous code's |
| `swing_mvppd_code0` | transition swing at code 0, for comparison with the driver bench |
| `deemph_cpu_s` | CPU seconds of every ngspice run of the bench |

Note that `min_db` is not the least value over the codes. A code that falls below code 0 is counted in `reversals` and `max_step_db`.

## Settled levels

The levels come from one ngspice run: one operating point, then a transient that holds each state for 0.6 ns and reads the mean over the last 0.25 ns. Odd codes visit the four states in reverse order, so every change moves exactly one data line or one tap pin. A state whose pads still move by more than 0.1% of its level over the window stops the bench.

We first stepped the states with alter and op. Every op of this driver needs dynamic gmin stepping, even when it starts from the previous state's solution, and costs about 20 CPU s at tt (1500 Newton iterations). At code 1 with main and post low, gmin and source stepping both failed and ngspice fell back to a transient operating point, which we stopped after 11 CPU minutes. A .dc sweep of the data sources fared no better, because each point after a change of state fell back to gmin stepping (255 CPU s for three codes). The 48 states would cost about 16 CPU minutes a corner that way.

The transient has its own failure. With a maximum step of 20 ps the step collapsed ("timestep too small", trouble with node xpackage.mid) about 70 ps after a change of state, at 41 ns of the 48 ns run at tt. Shorter runs of four codes on the unmerged driver collapsed the same way with maximum steps of 100 ps and 1 ns. The driver bench limits its step to 4 ps and has not shown it. Every change now carries breakpoints 20 to 200 ps after it, which restart the step small while the predrivers and the bridge switch, and the flat part of each hold runs at 25 ps.

At tt the transient levels of seven states at codes 0 and 1 agree with their operating points within 0.07 mV. A run with holds of 1 ns read over the last 0.4 ns gave the same de-emphasis within 0.005 dB at tt, ss and ff.

## Results

Schematic, `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/tx.toml deemph --corner CORNER --at wire_scale=1 -j 1` at e111176, one run for each corner. The trim codes were 32 at tt, 49 at ss and 16 at ff.

| Code | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| 0 | -0.001 | -0.001 | -0.001 |
| 1 | 0.551 | 0.544 | 0.550 |
| 2 | 1.139 | 1.126 | 1.139 |
| 3 | 1.775 | 1.757 | 1.774 |
| 4 | 2.461 | 2.437 | 2.460 |
| 5 | 3.211 | 3.183 | 3.209 |
| 6 | 4.031 | 3.997 | 4.030 |
| 7 | 4.941 | 4.904 | 4.939 |
| 8 | 5.959 | 5.916 | 5.957 |
| 9 | 7.115 | 7.069 | 7.112 |
| 10 | 8.449 | 8.400 | 8.448 |
| 11 | 10.030 | 9.977 | 10.028 |

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| deemph_zero (`min_db`) | -0.0005 dB | -0.0010 dB | -0.0008 dB | -0.5 to 0.5 dB |
| deemph_range (`max_db`) | 10.03 dB | 9.98 dB | 10.03 dB | at least 9 dB |
| deemph_step (`max_step_db`) | 1.581 dB | 1.577 dB | 1.580 dB | at most 2 dB |
| deemph_monotonic (`reversals`) | 0 | 0 | 0 | 0 |
| `swing_mvppd_code0` | 398.2 mV | 391.2 mV | 408.0 mV | |
| `deemph_cpu_s` | 61.4 | 58.5 | 68.9 | |

The largest step is the one from code 10 to code 11 at every corner. The top of the range lies 0.07 to 0.12 dB below the 10.1 dB of the plan's ideal ladder.

## Fault post_swap

`tests/faults/post_swap.patch` exchanges the post and postb pins of predriver 6 in `spice/driver.spice`. From code 7 up cell 6 then drives the post bit with the main tap's sign. We ran the bench on a patched copy of the worktree whose bench code differed from e111176 only in comments, one run for each corner, with the same command.

| Corner | Code 6 (dB) | Code 7 (dB) | `max_db` | `reversals` | CPU s |
|---|---|---|---|---|---|
| tt | 4.031 | 3.482 | 7.90 | 1 | 73.1 |
| ss | 3.997 | 3.456 | 7.86 | 1 | 75.3 |
| ff | 4.030 | 3.480 | 7.90 | 1 | 69.8 |

deemph_monotonic fails at every corner, and deemph_range fails with it. deemph_zero and deemph_step are still met.

## Operating point at ff

The sign-off run of 699c085 stopped the bench at ff: the transient's operating point failed gmin
and source stepping and then ngspice's transient operating point ("timestep too small" at
xpackage.mid), with the driver options' 1 Tohm shunt. The same deck without the shunt converges
by gmin stepping at tt, ss and ff (solver_retries 0, 102 to 113 CPU seconds a corner under load,
`signoff sim signoff/tx.toml deemph --corner C --at wire_scale=1 -j 1`). The bench now runs
without the shunt first and with it second, and prints solver_retries.
