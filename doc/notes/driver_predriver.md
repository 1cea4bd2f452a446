# Predriver switch-gate crossing

The predriver must turn the new switch of each pair on before it turns the old one off, so that the bridge's sources always have a path. A PMOS switch with its source near 0.48 V is already off when its gate passes about 0.25 V, and an NMOS switch with its source near 0.23 V when its gate falls below about 0.45 V. The PMOS gates must therefore cross near 0.15 V and the NMOS gates near 0.55 V or above, not at mid-rail.

## What failed

- The first final stage was a split-output inverter per half, with a 1.5 kohm resistor between the PMOS drain (gn) and the NMOS drain (gp). Driven straight from the 2-fin multiplexer, whose edges took 15 to 20 ps, the resistor added only about 4 ps of skew. The full driver at tt (scratch transient, 0.8 ns) showed PMOS-pair crossings at 0.32 to 0.36 V and NMOS-pair crossings at 0.45 to 0.48 V. Both switches of a side were nearly off at each edge, the top node jumped from 0.48 to 0.59 V, and the bridge supply current dipped from 4.0 to 2.4 mA.
- Replacing the resistor by a gate device from the other half (gp rises only once gpb is low, gn falls only once gnb is high) moved the crossings to 0.23 and 0.55 V. The rising PMOS-gate edge then ran through two PMOS in series from the weak multiplexer, and took 18 ps (20-80%) at tt and 26 ps at ss against the 15 ps allowed.

## Fix

Two inverters (P4/N6) now taper the multiplexer outputs into the cross-gated final stage (P20/N12, pass devices P10/N5). The sizes were set on a one-cell bench (one predriver, one bridge cell, a 1/32 load) and checked on the full driver:

| Corner | PMOS-pair crossing | NMOS-pair crossing | Worst 20-80% edge |
|---|---|---|---|
| tt | 0.15 to 0.19 V | 0.60 to 0.64 V | 9.8 ps |
| ss | 0.11 to 0.13 V | 0.52 to 0.57 V | 13.9 ps |
| ff | 0.17 to 0.25 V | 0.64 to 0.69 V | 9.7 ps |

The top node now stays within 0.42 to 0.52 V. The cost is 26 transistors a predriver, where 14 were aimed for: 14 for the static multiplexer of both polarities at the input budget, 4 for the taper and 8 for the cross-gated stage.

## Simulation speed

The same runs first took 13 to 20 Newton iterations a time step. The default absolute current tolerance of 1 pA cannot be met with switches of several hundred fins and OTA branches at a fraction of a microamp. With abstol = 10 pA and gear the full driver takes 2.6 iterations a step. Both benches set these options. KLU halved the driver bench at tt (53 s to 27 s), but under it the driver bench's operating point failed at ff, so that bench keeps the default solver (see klu_operating_point.md). The lane deck needs abstol = 10 pA as well.
