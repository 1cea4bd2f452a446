# Termination against the calibration replica

Calibration trims `cal_replica` until it matches rext, and the termination takes the same code. Every term leg is 0.93/200 of its `zq_replica` leg, and `cal_replica` is `zq_replica` with every resistor divided by 10 and every switch ten times wider, so a term half is 0.93/20 of the calibration replica on every code as long as each switch takes the same share of its leg in both cells. The train bench sweeps the 64 codes with `cal_replica` at ical (as `zq_comp` sees it) and one term half with 100 mV across it from ctap at 350 mV. It prints the ratio of the term half to the replica over 20 at the trained code (`term_ratio`) and its spread over the codes (`term_ratio_spread_pct`). Design review R7 asks for 2% at every corner.

The switches are NMOS, and the spread is 6.3% at tt, 11.4% at ss and 2.7% at ff (runs G and H, at 99e77bb and 699c085). At the trained codes the ratio is 0.939, 0.953 and 0.933, and the impedance row is met. The row stands in `signoff/pending`.

## Cause

We traced the sweep on transistors with scratch DC runs: the train bench's replica deck with the voltages of every leg node printed, at the netlists of e8aa503, run by hand at each corner's model, temperature, supply and rspread. The runs are not kept. The table follows the most significant leg that is on, for the p half of the termination.

| Corner | Code | rep (mV) | Replica switch Vgs (mV) | Replica switch Vds (mV) | Its share of the leg | Term switch share | Ratio |
|---|---|---|---|---|---|---|---|
| tt | 1 | 584 | 242 | 126.5 | 21.7% | 1.6% | 0.926 |
| tt | 8 | 522 | 334 | 155.6 | 29.8% | 13.6% | 0.905 |
| tt | 32 | 350 | 391 | 40.7 | 11.6% | 13.6% | 0.939 |
| tt | 63 | 245 | 474 | 19.7 | 8.0% | 13.6% | 0.962 |
| ss | 8 | 644 | 318 | 296.9 | 46.1% | 18.9% | 0.887 |
| ss | 16 | 577 | 320 | 231.2 | 40.1% | 18.9% | 0.871 |
| ss | 50 | 347 | 369 | 51.2 | 14.7% | 18.9% | 0.953 |
| ss | 63 | 301 | 400 | 36.2 | 12.0% | 18.9% | 0.971 |

Two effects set the spread.

- At a fixed ical, rep follows the replica's resistance, from 584 mV at code 1 to 245 mV at code 63 at tt (703 to 301 mV at ss). The replica switch sits at the rep end, so its source follows rep, while a term switch keeps its source at ctap. On the low codes the replica NMOS is left with little gate drive and takes 30 to 46% of its leg, and the ratio falls to 0.905 at tt and 0.871 at ss. On the high codes rep is below the common mode and the ratio rises to 0.962 and 0.971. This accounts for most of the spread.
- With rep held at 350 mV on every code, the spread is still 1.22%, 2.53% and 0.59% at tt, ss and ff. This is the drain voltage. A replica leg carries 350 mV and a term leg 100 mV, so the replica switch carries 3.6 times the current per fin (3.6 uA against 1.0 uA in bit 5 at tt) and drops 40.7 mV against 13.6 mV. Its source then sits 41 mV below the term switch's, and its share is 11.6% against 13.6% at tt and 14.9% against 18.9% at ss. The fixed part has no switch, so the ratio climbs from 0.930 at code 0 to 0.9415 at tt and 0.954 at ss on the highest codes.

At the code that calibration reaches, rep is within a trim step of 350 mV, so the impedance follows the second effect. The train bench prints the first as well, and both had to go.

## Attempts

All figures in this table are spreads of the p half over the 64 codes from the scratch DC runs, with the PMOS gates driven by ideal sources. The first column has the replica at ical, as in the train bench, the second has rep held at 350 mV. The transmission-gate cells with their inverters give 0.97, 1.51 and 0.39% at ical and 0.13, 0.25 and 0.04% at 350 mV.

| Change | Spread at ical, tt / ss / ff | Spread at 350 mV, tt / ss / ff |
|---|---|---|
| none (NMOS switches, e8aa503) | 6.30 / 11.40 / 2.68% | 1.22 / 2.53 / 0.59% |
| replica switches at the term's current per fin (cal_replica 35, 35, 35, 35, 70 and 140 fins), with each replica resistor taking up the term switch's drop at tt (79.6, 39.6, 19.6, 9.57, 4.78 and 2.39 kohm) | 3.05 / 8.52 / 0.70% | 0.19 / 2.74 / 1.23% |
| NMOS switches twice as wide in all three cells | 4.39 / 9.18 / 1.44% | 0.39 / 0.81 / 0.18% |
| NMOS switches four times as wide | 3.05 / 7.13 / 0.75% | 0.10 / 0.15 / 0.05% |
| replica switches at the vss end | 4.90 / 8.00 / 3.04% | 4.89 / 7.97 / 3.02% |
| transmission gates, PMOS as wide as the NMOS (kept) | 0.97 / 1.47 / 0.39% | 0.13 / 0.25 / 0.04% |

- Matching the current density gives the replica switch the term's conditions at the common mode, but the resistor that takes up the difference follows rspread and the switch does not, so the match holds at tt alone. It leaves the rep swing over the codes untouched.
- Wider NMOS switches shrink both shares, but a switch whose source sits at 600 mV still turns off.
- A replica switch at vss works at full gate drive, far from the term's conditions at ctap.

A term of NMOS switches twice as wide beside transmission-gate replicas also stays under 2% (0.76, 1.36 and 0.74% at ical), but its match at 350 mV rests on an NMOS tracking a gate pair over the corners (1.00% at ff). We kept one switch in all three cells.

## Transmission gates, not merged

Transmission gates with 4 + 4-fin inverters in all three cells (branch `termratio2`, merged there onto the design of fafed87 at 5c74294) bring the spread to 0.969%, 1.51% and 0.392% at tt, ss and ff, with the impedance within 1.2 ohm of the NMOS design and every driver, cmfb, train and zqcomp row that was run still holding. Two benches stop on that design, though, so it is not in the product.

- The mismatch bench's calibration sweeps stop: 16 of its 40 sweeps end early with "Timestep too small" at node iref, the first at code 42 of seed01, and one without any offset at code 5. Once an inverter drives the PMOS gate, every sweep point falls back to gmin stepping from scratch, and that fails on some codes. With the NMOS cal_replica, or with the PMOS gates driven from ideal sources, the sweep runs through in under a second a seed. rshunt, itl2 = 200, igcmod = 0 and ramps of tc in steps of 0.1 to 0.5 code were tried. The cheapest that reaches every code costs about 400 CPU seconds for the 40 sweeps.
- The deemph bench at ff finds no operating point in either of its attempts, with trouble at xpackage.mid. It converges with the NMOS cells, with only cal_replica or only term reverted, with ideal inverters in cal_replica, or with gate tunnelling off (igcmod = 0). The operating point is marginal, and the added devices push it over.

The next step is an operating point that does not hang on the inverters, for example a sweep that carries each code's solution to the next, before the gates can land.

