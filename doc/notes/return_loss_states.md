# Return loss in both driver states

The return-loss rows (return_loss_4g, return_loss_8g and return_loss_8g_wire2x) read the train bench's `rl_4g_db` and `rl_8g_db`. The driver's capacitance at the coils' centre taps depends on its state, and the T-coils are sized for one value (tcoil.md), so the bench reads the return loss in two states and each row takes the worse:

| State | Tap code | Data | Run |
|---|---|---|---|
| de-emphasis off | 0 | main = post = 1 | the static run's first AC sweep, whose network the link model keeps |
| top code, a run of equal bits | 12 | main = post = 1 | an operating point and impedance sweep of its own (`train.return_loss_run`) |

At the top code with main equal to post, the 12 post cells steer against the 20 main cells, so the pads sit at the de-emphasized level and the switches and top nodes move to other operating points. The tap capacitance falls (732 to 658 fF at tt, design-review finding Y6), and the coils then see less capacitance than they were sized for.

The bench prints each state (`rl_4g_tap0_db`, `rl_4g_tap12_db`, `rl_8g_tap0_db`, `rl_8g_tap12_db`) beside the worse of the two under the rows' names. `train.return_loss_figures` takes the worse, and its tests give unequal values in both orders and a missing or garbled state.

## Figures

`signoff sim signoff/tx.toml train --corner C --at wire_scale=1 -j 1` at 8afbd9e, schematic, in dB:

| Corner | up to 4 GHz, tap 0 | tap 12 | 4 to 8 GHz, tap 0 | tap 12 | Rows (worse) |
|---|---|---|---|---|---|
| tt | 39.13 | 28.76 | 21.44 | 16.63 | 28.76 / 16.63 |
| ss | 26.17 | 20.50 | 16.25 | 13.00 | 20.50 / 13.00 |

Both states meet the specification's 10 and 7 dB with margin. The ff corner and the ss point with doubled wire loads were not run with the second state. The tap-0 figures are those of the bench before the change.

## With the quiet well

With the quiet well and the coils sized for 600 fF (tcoil.md) the tap capacitance moves the other way between the states, and the tap-12 state is the better one at every corner but ss from 4 to 8 GHz. `signoff sim signoff/tx.toml train --corner C -j 1` at d1bb824, schematic, which also runs the doubled wire loads, in dB:

| Corner | up to 4 GHz, tap 0 | tap 12 | 4 to 8 GHz, tap 0 | tap 12 | Rows (worse) |
|---|---|---|---|---|---|
| tt | 25.48 | 32.13 | 25.37 | 28.21 | 25.48 / 25.37 |
| ss | 38.94 | 28.42 | 25.18 | 18.78 | 28.42 / 18.78 |
| ff | 20.18 | 23.08 | 19.07 | 22.40 | 20.18 / 19.07 |
| ss, wire loads doubled | 34.47 | 30.09 | 28.28 | 20.20 | 30.09 / 20.20 |

## Solver

At tt the tap-12 operating point first failed under KLU without the shunt (trouble at xpackage.mid after gmin stepping, 11 CPU seconds), where SPARSE without the shunt converged in 4. The sweep tried SPARSE first, then KLU, then SPARSE with the shunt. It now takes the option sets of the other driver decks in their order (`stimulus.DRIVER_ATTEMPTS`) and counts every set after the first as a solver retry. At d1bb824 it converged at its first set at every corner and at the doubled wire loads. It costs 4.4 CPU seconds at tt and 2.8 at ss.
