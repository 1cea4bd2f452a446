# Crossed corners

The locked corners move process, supply, temperature and passives together. We also ran the crossings that the specification's ranges allow, once and outside CI, on the shortest bench of each block: the serializer bench (clkbuf, clkdiv, mux84, mux41), the cmfb loop-gain bench and the driver bench (predrv, bridge_cell, term, cmfb, bias_dac, zq_replica, decap, pad, and since the T-coil esd and tcoil). `make crossed` runs them with `signoff sim` and `--at`, and collects the rows in `build/crossed/summary.txt`. The zqcomp bench (zq_comp) joined the set later. At ss_cold and ff_hot_low it made no wrong decision at half a trim step, started low, and took 120.4 and 83.0 ps to decide, with offsets and residuals within the bisection's 20 uV (`signoff sim signoff/tx.toml zqcomp` with the crossings' `--at` values at 90cb3d0, schematic). Its other two crossings were not run.

| Crossing | Process | vdd (V) | Temperature (C) | rspread | cspread |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 (driver also 0.70 and 0.735) | 0 | 1.2 | 1.1 |
| ff_hot_low | ff | 0.665 | 100 | 0.8 | 0.9 |
| ss_low_rc | ss | 0.665 (driver also 0.70 and 0.735) | 100 | 0.8 | 0.9 |
| ff_high_rc | ff | 0.735 (driver also 0.665 and 0.70) | 0 | 1.2 | 1.1 |

Since the output T-coils (tcoil.md), ss_low_rc and ff_high_rc also put the inductors at the same end of their spread as the capacitors (lspread 0.9 and 1.1). The results below predate that. Two further crossings put the inductors at the opposite end from the capacitors (next section).

## T-coils against the capacitors

The coils compensate the capacitance at their centre taps, so the crossing that stresses them
puts the inductors at the other end of their spread from every capacitor: ss_short_coil (ss with
lspread 0.9, capacitors at 1.1) and ff_long_coil (ff with lspread 1.1, capacitors at 0.9). `make
crossed` runs them on the driver, cmfb and train benches, the last for the return loss after
calibration. Schematic, at commit 7575547 (`make -j4` of the six `build/crossed/BENCH.CROSSING.txt`
targets).

| Figure | ss (lspread 1.1) | ss_short_coil | ff (lspread 0.9) | ff_long_coil | Limit |
|---|---|---|---|---|---|
| return loss to 4 GHz (dB) | 26.8 | 30.8 | 25.1 | 28.1 | >= 10 |
| return loss from 4 to 8 GHz (dB) | 16.4 | 24.0 | 25.0 | 20.5 | >= 7 |
| same, wire loads doubled (dB) | 17.3 | 26.3 | | 21.8 | >= 7 (stretch) |
| impedance after calibration (ohm) | 99.6 | 99.5 | 96.1 | 96.5 | 90 to 110 |
| model eye at the trained codes (mV) | 67.7 | 65.8 | 77.5 | 77.7 | >= 30 |
| swing at 0.665 V (mVppd) | 393 | 393 | 405 | 405 | >= 300 |
| common mode over the supplies (mV) | 333.8 to 368.4 | 333.8 to 368.5 | 333.4 to 368.2 | 333.4 to 368.2 | 325 to 375 |
| top / bottom source margin (mV) | 22.3 / 29.8 | 22.3 / 29.8 | 129.2 / 118.5 | 129.3 / 118.4 | >= 0 |
| CMFB phase margin, driver / lane (deg) | 89.4 / 88.6 | 89.4 / 88.6 | 86.8 / 81.3 | 86.8 / 81.3 | >= 60 |

The nominal columns are from the sign-off run of 99e77bb (return loss, impedance and model eye)
and from the driver and cmfb runs of cd51540 (swing, common mode, margins, phase margin), which
have the same coils. Every row that the three benches hold at the locked corners holds at both
crossings, except the two already missed there: bridge_current_driver (6.7% and 10.8%) and
headroom_top_supply_split at ss (-7.4 mV). The return loss from 4 to 8 GHz keeps at least 13 dB
above its limit. With the capacitors high and the inductors low it rises at ss (16.4 to 24.0 dB),
and with the capacitors low and the inductors high it falls at ff (25.0 to 20.5 dB).

## Serializer bench stopped at ff with slow passives

The first pass stopped the serializer bench at ff_high_rc after 7.48 ns with "timestep too small" on the gate node of the kit buffer that drives ck0 on the bench. Every other crossing passed. The same deck ran to the end with `method=gear`, and also with reltol=1e-4, but not without KLU, so the cause is trapezoidal ringing on that node and not the serializer itself. The bench now integrates with gear. Its margins moved by about 0.5 ps at the crossings that had passed before (49.8 ps against 50.2 ps at ss_cold).

Run: `make crossed` on the sources of ad0fd4d without its gear option (the serializer bench of 783d53b) for the first pass, and run C below for the second, schematic.

The case is held in CI by two project rows, `serializer_margin_ff_slow_passives` and `serializer_order_ff_slow_passives`, which run the serializer bench at ff with rspread = 1.2 and cspread = 1.1.

The lane takes its clk2g phase from the serializer's launch run, so the change moved the lane's stop time by a fraction of a picosecond. At ss it then rounded down in the deck, which carries six digits, the run ended more than the allowed part in a million before the stop time that the bench checks, and the sign-off run lost the ss lane. The lane now rounds its stop time up to a whole picosecond, as the serializer bench already did, and `tests/test_lane_stop.py` holds that case. That sign-off run still ended in SIGNOFF OPEN, because the lane's rows stand in `signoff/pending` for ff, and a pending row covers every corner of its row. The project rows `*_met_corners` now hold the lane's PRBS, eye and ripple figures at tt and ss alone, so a lost tt or ss lane fails CI.

## Results

Schematic, run C: `make -j 8 crossed` on the sources of commit ad0fd4d. Every row of the three benches was met at every crossing. Run C predates the junction areas of 4680317, with which the serializer already misses its rows at the locked ss corner (serializer-junction-areas.md), so these tables no longer hold for the current netlists.

| Serializer | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| least handover margin (ps) | 49.8 | 52.8 | 47.8 | 46.3 | >= 40 |
| order, post and complement errors (bits, of 96) | 0 | 0 | 0 | 0 | 0 |
| mux41 20-80% edge (ps) | 12.2 | 10.2 | 13.5 | 8.7 | <= 15 |
| clock skew after clkbuf (ps) | 0.88 | 0.84 | 0.99 | 0.69 | <= 1.5 |

| CMFB loop, driver / lane load | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| crossover (MHz) | 0.34 / 0.34 | 0.27 / 0.26 | 0.20 / 0.19 | 0.45 / 0.45 | <= 1 |
| phase margin (deg) | 88.2 / 85.0 | 89.1 / 87.4 | 89.5 / 88.4 | 87.5 / 83.5 | >= 60 |
| gain margin (dB) | 60.5 / 56.1 | 65.3 / 61.7 | 67.6 / 64.5 | 57.6 / 53.0 | >= 10 |

| Driver | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| swing at 0.665 V (mVppd) | 412.8 | 432.2 | 418.8 | 419.2 | >= 300 |
| common mode over the supplies run (mV) | 337.9 to 346.3 | 358.7 | 355.7 to 361.5 | 339.7 to 349.2 | 325 to 375 |
| top source margin at 0.665 V (mV) | 66.0 | 32.5 | 5.4 | 90.3 | >= 0 |
| bottom source margin at 0.665 V (mV) | 68.7 | 74.4 | 52.4 | 92.0 | >= 0 |
| bridge current at 0.665 V (mA) | 3.96 | 4.14 | 3.99 | 4.03 | |
| trim code at 0.665 V | 50 | 17 | 18 | 47 | 0 to 63 |

The top source margin is smallest at ss with fast passives (5.4 mV), close to the 4 mV of the locked ss corner in run B of doc/datasheet.md, because the headroom is set by the hot slow devices and the calibrated termination takes the resistor spread out. Cold slow devices have more room (66 mV). The lowest common mode is 337.9 mV at ss_cold and 0.665 V, 13 mV inside the limit. The trim codes stay 13 codes or more inside the ends of the range.

## Not run

The lane itself was not run at the crossings, since its ff operating point does not converge yet. The driver bench runs with every tap low, so these runs say nothing about the bridge current under PRBS at tap code 11. Fast devices at 100 C with the high supply were not run by any bench, and slow devices at 0 C with the high supply only by the driver bench.
