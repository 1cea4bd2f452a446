# Mismatch

ASAP7 has no mismatch models, so the mismatch bench (`donbridge/mismatch_bench.py`) gives every transistor of the driver its own threshold offset and runs 20 fixed seeds at tt. Each seed is calibrated as the sequencer would calibrate it, with its own replica and its own comparator, and the driver is then run at that trim code. The rows common_mode_mismatch, impedance_mismatch and swing_mismatch take the worst seed.

## Offsets

- The device list comes from the netlist that signoff hands the bench and from spice/driver.spice. The bench walks the hierarchy below `xdrv` depth first, in netlist order, and finds 1241 transistors (1120 in the predrivers and bridge cells). It found 1251 before vcmref came from vcm_divider. An element it has no rule for, a model other than nmos_lvt or pmos_lvt, a device without nfin, or any m other than 1 stops the bench, since one offset must stand for exactly one device.
- Each device gets delvtrand = z × vt_sigma / √nfin, with vt_sigma from SIGNOFF_VT_SIGMA (0.025 V for the rows) and z a normal draw of numpy's `default_rng` seeded with the seed and a key made from the device's path. A device therefore keeps its offset when others are added, removed or resized.
- The seeds are seed01 to seed20 (1 to 20) in tests/cases/mismatch_seeds.toml. A file with another count, a repeated seed or a name that cannot name a figure stops the bench.
- The offsets are set with `alter @n.PATH[delvtrand]`. A scratch operating point of one 2-fin nmos_lvt and one 2-fin pmos_lvt at tt showed that delvtrand = +20 mV gives exactly the drain current of 20 mV more |Vgs|, so it is a threshold offset of that size. Its sign does not matter for a symmetric draw.
- All 32 segments run on their own. Merged segments would give one offset to several cells and were not used.

## Calibration of a seed

The sequencer sweeps tc up from 0 in each cal_swap state and keeps the first code that reads below after at least one that read above, then takes floor((CODE_A + CODE_B) / 2) (doc/notes/calibration.md). The bench reproduces this in three steps.

1. Replica sweep. bias_dac and cal_replica run with the bench's iref and rext, cal_en high and the seed's offsets in all three blocks. A DC sweep of a code source drives tc through one behavioural bit source a pin and gives rep and rext at all 64 codes in both cal_swap states. zq_comp's inputs draw no DC current and are left out of this deck.
2. Comparator walk. zq_comp with the seed's offsets runs in the zqcomp bench's deck and strobe timing (16 ns a strobe, inputs changed 12.5 ns before it), with rep and rext driven to the seed's levels from the sweep. The deck reads cmp_out after each strobe and moves one code up or down until two neighbouring codes read differently, starting where rep first falls below rext (cal_swap 0) or where the first state's trip point, reversed, falls (cal_swap 1). The bench checks every decision against cmp_out in the raw file, that the decisions fall with the code, and that no lower code lies closer to rext than the last code that read above, since the sweep from 0 could stop there first.
3. The trim is the floor of the mean of the two codes. The comparator offset in the table below is half the difference of the two trip points, each taken at the middle of its bracket, so its resolution is about half a trim step (2.2 mV at tt).

## Driver figures

The driver runs with its pads into 100 ohm, data held at 1 and at 0 from DC sources through kit buffers, de-emphasis off and bias code 8. An AC run at 1 MHz with a differential current at the pads gives the impedance, with the 100 ohm taken out, and an operating point gives the pads.

| Figure | Meaning |
|---|---|
| vcm_mv | pad common mode, the state farther from 350 mV, worst seed |
| zdiff_ohm | differential impedance, the state farther from 100 ohm, worst seed |
| swing_mvppd | differential pad voltage in state 1 minus state 0, lowest seed |
| SEED_code_a, SEED_code_b, SEED_trim | codes of the two sweeps and the trim |
| SEED_offset_mv, SEED_vcm_mv, SEED_zdiff_ohm, SEED_swing_mvppd | the seed's comparator offset and figures |
| vcm_nominal_mv, top_sat_margin_nominal_mv | the driver without mismatch at trim 32 |
| top_sat_margin_ss_mv, vcm_ss_mv, trim_ss, ss_seed | the seed with the highest common mode, calibrated and run at ss |
| sweep_cpu_s, walk_cpu_s, driver_cpu_s, ss_cpu_s, mismatch_cpu_s | CPU seconds of each part and of the whole bench |

For the slow corner the bench writes a header of its own from $SIGNOFF_HEADER and the ss corner of signoff/tx.limits.toml. The model file 7nm_TT.pm is replaced by the file of the corner's process (7nm_SS.pm), .temp by its temperature, and vdd, rspread, cspread, lspread, cwire and wire_scale by its values. Every other line is kept. The seed with the highest common mode at tt is the one that leaves the top stack the least headroom. It is calibrated again at ss with the same offsets and run in both data states, and the worst |Vds| - |Vdsat| of the 32 drain-side PMOS sources is printed.

## Results

These are the figures with vcmref from the trimmed replica, before attempt 4 below. Schematic, `signoff sim signoff/tx.toml mismatch --corner tt --at vt_sigma=0.025 -j 1` at 39f4a44. The bench took 186.9 CPU seconds: 11.6 for the replica sweeps, 63.4 for 40 comparator walks (109 strobes), 50.5 for the driver and 61.5 for the slow corner.

| Seed | Code A | Code B | Trim | Comparator offset (mV) | Common mode (mV) | Impedance (ohm) | Swing (mVppd) |
|---|---|---|---|---|---|---|---|
| seed01 | 29 | 38 | 33 | -9.7 | 380.1 | 98.3 | 437.7 |
| seed02 | 33 | 35 | 34 | -9.0 | 393.6 | 97.4 | 427.4 |
| seed03 | 31 | 35 | 33 | -22.2 | 392.0 | 99.6 | 400.1 |
| seed04 | 31 | 35 | 33 | -7.3 | 392.0 | 100.5 | 366.5 |
| seed05 | 33 | 33 | 33 | -0.6 | 364.7 | 100.9 | 336.5 |
| seed06 | 31 | 35 | 33 | -7.8 | 354.2 | 99.7 | 383.1 |
| seed07 | 33 | 31 | 32 | 5.3 | 283.9 | 99.7 | 363.6 |
| seed08 | 31 | 35 | 33 | 8.0 | 359.5 | 98.5 | 430.8 |
| seed09 | 34 | 37 | 35 | 1.7 | 407.3 | 96.6 | 406.2 |
| seed10 | 36 | 29 | 32 | 10.7 | 330.5 | 100.8 | 372.5 |
| seed11 | 37 | 27 | 32 | 20.4 | 259.6 | 98.9 | 360.2 |
| seed12 | 40 | 25 | 32 | 14.0 | 336.9 | 99.7 | 415.7 |
| seed13 | 32 | 32 | 32 | -1.0 | 280.7 | 100.2 | 337.2 |
| seed14 | 35 | 30 | 32 | -0.6 | 331.1 | 100.8 | 367.5 |
| seed15 | 33 | 30 | 31 | -0.9 | 252.5 | 99.0 | 387.2 |
| seed16 | 29 | 35 | 32 | -7.5 | 297.9 | 99.4 | 388.8 |
| seed17 | 32 | 33 | 32 | -4.8 | 346.2 | 100.8 | 377.5 |
| seed18 | 32 | 33 | 32 | -1.5 | 351.8 | 100.9 | 386.7 |
| seed19 | 35 | 31 | 33 | -2.4 | 365.7 | 100.7 | 360.5 |
| seed20 | 36 | 30 | 33 | -11.1 | 278.3 | 96.4 | 421.9 |

| Row | Worst seed | Figure | Limit | Result |
|---|---|---|---|---|
| common_mode_mismatch | seed15 | 252.5 mV | 325 to 375 mV | missed (11 of 20 seeds outside) |
| impedance_mismatch | seed20 | 96.4 ohm | 90 to 110 ohm | met |
| swing_mismatch | seed05 | 336.5 mVppd | at least 300 mVppd | met |

- Over the seeds the common mode has a mean of 337.9 mV and a standard deviation of 47.5 mV. The impedance stays within 96.4 to 100.9 ohm, and the swing has a mean of 386 mVppd and a standard deviation of 30 mVppd.
- The comparator offsets have a standard deviation of 9.7 mV, near the 8.8 mV that calibration.md estimates for the input pair alone. Five seeds lie beyond the ±10 mV of the zqcomp_offset row, which the exchange cancels: codes A and B lie up to 15 codes apart, and every trim lies between 31 and 35.
- Without mismatch the bench gives 347.7 mV and a top-source margin of +92.9 mV at tt from its operating points. The driver bench's transient at e8aa503 gives 347.6 mV and +92.3 mV.
- At ss, seed09 (407.3 mV at tt) calibrates to trim 53 and sits at 376.7 mV, where the top-source margin is -18.9 mV. The driver bench's worst ss point without mismatch keeps +3.4 mV (driver_headroom.md), so this seed's top sources leave saturation at ss.

## Why the common mode misses

vcmref was icm (35 uA) in the 10 kohm replica. Calibration trims the replica against rext, and cal_swap cancels the ratio of the two ical legs, but nothing trims icm itself. icm is iref mirrored twice, into the 10 uA leg (Mref and Mref2 of 25 fins against Mlegm to Mlegm4 of 20) and then from the PMOS diode (Mpda and Mpdb of 10 fins) to Micma to Micmd (70 fins). These devices run near weak inversion, where by estimate each millivolt of threshold difference moves icm by about 2.5%.

A scratch run of the bench's driver deck at 93e8745, in state 1 at each seed's trim, kept the offsets in one group of devices at a time. The standard deviations of the common mode over the 20 seeds were:

| Offsets kept in | Standard deviation (mV) |
|---|---|
| Mref, Mref2, Mrefsw | 23.5 |
| Mlegm to Mlegm4, Mswm | 15.7 |
| Mpda, Mpdb | 28.4 |
| Micma to Micmd | 9.1 |
| cmfb | 9.2 |
| vcmref replica | 3.8 |
| every other device | 4.1 |
| all devices | 46.3 |

## Attempts

Attempts 1 to 3 changed the fin counts in a copy of the project, kept every mirror ratio and current, and ran the whole bench with the command above. These changes are not in the design. Attempt 4 changed the reference itself, attempt 5 the CMFB OTA, and both are in the design.

| Attempt | What was changed | Worst common mode (mV) | Mean, standard deviation (mV) | Seeds outside | Without mismatch (mV) | Top margin at ss (mV) |
|---|---|---|---|---|---|---|
| 1 (d40bd60) | Mpda and Mpdb 10 to 40 fins, Mlegm to Mlegm4 20 to 80 and Mswm 40 to 160, so the vpb diode takes 40 uA | 275.2 | 338.8, 36.6 | 11 | 347.7 | -38.1 (seed03) |
| 2 (d40bd60) | 1, and every NMOS device that mirrors iref four times wider again (Mref and Mref2 100, Mrefsw 200, bias legs 4 to 32, Mlegm 320) | 283.9 | 336.8, 28.8 | 7 | 345.0 | -28.1 (seed03) |
| 3 (39f4a44) | 2, and every PMOS mirror from vpb four times wider (Mpda and Mpdb 160, Micm 280, Mibs 4, Mcala and Mcalb 1400), and in cmfb Mld1 and Mld2 64 fins, Mmr, Moutp, Mdn and Moutn 16 | 395.1 | 348.3, 24.8 | 6 | 356.1 | -40.4 (seed03) |
| 4 (cd51540) | vcmref from vcm_divider (vdd/2) instead of icm in the replica, every mirror at its size before attempt 1 | 279.0 (seed20) | 346.4, 18.6 (349.9, 9.9 without seed20) | 1 | 350.9 | +5.9 (seed18) |
| 5 (33d96a8) | 4, and in cmfb Mld1 and Mld2 256 fins, Mmr, Moutp, Mdn and Moutn 64 | 364.3 (seed18) | 352.3, 5.3 | 0 | 351.9 | +6.8 (seed18) |

The spread fell from 47.5 to 36.6, 28.8 and 24.8 mV, less than 1/√area predicts from the table above for the widened groups (about 32, 24 and 17 mV, taking half the cmfb share for its wider mirrors in attempt 3). The specification's ±25 mV over 20 seeds needs a standard deviation near 10 mV. Going by these attempts, the iref, vpb and icm mirrors would need far more than 16 times their area, and the OTA a smaller offset. Attempt 3 also moved the common mode without mismatch by 8 mV. The row stays missed. A vcmref that does not rest on a mirrored copy of iref, or a trim of icm against rext, would remove the largest terms.

### Attempt 4: vcmref from a divider

Attempt 4 is in the design (cd51540). vcmref is vdd/2 from vcm_divider, two 100 kohm resistors with 2 pF (driver_common_mode.md), and the icm mirror (Micma to Micmd) and the vcmref replica are gone. Every other device is as before, and each keeps its offset, since the offsets are keyed by path. Schematic, `signoff sim signoff/tx.toml mismatch --corner tt --at vt_sigma=0.025 -j 1` at cd51540. The bench took 308.8 CPU seconds: 12.1 for the replica sweeps, 115.2 for the walks (109 strobes, 5 solver retries), 109.2 for the driver and 72.3 for the slow corner.

| Seed | Code A | Code B | Trim | Comparator offset (mV) | Common mode (mV) | Impedance (ohm) | Swing (mVppd) |
|---|---|---|---|---|---|---|---|
| seed01 | 29 | 38 | 33 | -9.7 | 351.3 | 98.1 | 440.5 |
| seed02 | 33 | 35 | 34 | -9.0 | 357.4 | 97.6 | 430.6 |
| seed03 | 31 | 35 | 33 | -22.2 | 358.0 | 99.5 | 402.4 |
| seed04 | 31 | 35 | 33 | -7.3 | 353.9 | 100.0 | 368.6 |
| seed05 | 33 | 33 | 33 | -0.6 | 343.1 | 100.5 | 337.8 |
| seed06 | 31 | 35 | 33 | -7.8 | 355.9 | 99.7 | 382.9 |
| seed07 | 33 | 31 | 32 | 5.3 | 358.4 | 101.6 | 357.8 |
| seed08 | 31 | 35 | 33 | 8.0 | 352.1 | 98.4 | 431.5 |
| seed09 | 34 | 37 | 35 | 1.7 | 336.5 | 96.7 | 411.3 |
| seed10 | 36 | 29 | 32 | 10.7 | 333.2 | 100.8 | 372.3 |
| seed11 | 36 | 27 | 31 | 18.9 | 345.7 | 102.6 | 355.6 |
| seed12 | 41 | 25 | 33 | 16.1 | 352.3 | 99.1 | 411.9 |
| seed13 | 32 | 32 | 32 | -1.0 | 342.2 | 101.7 | 332.7 |
| seed14 | 35 | 30 | 32 | -0.6 | 360.0 | 101.5 | 365.4 |
| seed15 | 33 | 30 | 31 | -0.9 | 337.8 | 102.0 | 379.2 |
| seed16 | 29 | 35 | 32 | -7.5 | 342.1 | 100.5 | 384.9 |
| seed17 | 32 | 33 | 32 | -4.8 | 347.6 | 100.8 | 377.4 |
| seed18 | 32 | 33 | 32 | -1.5 | 374.5 | 101.2 | 385.2 |
| seed19 | 35 | 31 | 33 | -2.4 | 346.3 | 100.3 | 361.8 |
| seed20 | 36 | 30 | 33 | -11.1 | 279.0 | 96.4 | 421.8 |

| Row | Worst seed | Figure | Limit | Result |
|---|---|---|---|---|
| common_mode_mismatch | seed20 | 279.0 mV | 325 to 375 mV | missed (1 of 20 seeds outside) |
| impedance_mismatch | seed20 | 96.4 ohm | 90 to 110 ohm | met |
| swing_mismatch | seed13 | 332.7 mVppd | at least 300 mVppd | met |

- Nineteen seeds lie within 333.2 to 374.5 mV, with a mean of 349.9 mV and a standard deviation of 9.9 mV. With seed20 the mean is 346.4 mV and the standard deviation 18.6 mV, against 47.5 mV with the icm reference.
- Without mismatch the bench gives 350.9 mV and a top-source margin of +90.1 mV at tt.
- The seed with the highest common mode at tt is now seed18 (374.5 mV). At ss it calibrates to trim 49 and sits at 353.6 mV, where the top-source margin is +5.9 mV. With the icm reference the worst seed at ss (seed09) had -18.9 mV.
- seed11 and seed12 now trim to 31 and 33 instead of 32, with code A one code away from before. The cause was not looked into. The impedance and swing rows barely move.

seed20 gave 278.3 mV with the icm reference and gives 279.0 mV now, so it does not follow vcmref. A scratch operating point of seed20 in data state 0, from the bench's own deck and nodesets, shows vcmref at 349.9 mV and ctap at 279.0 mV, with the OTA's first stage fully steered: n1 sits 4 mV above the tail, so Min1 is in the triode region, and n2 is 131 mV above n1. The seed's offsets in the OTA are +36.8 mV on Moutp (4 fins, 2.9 sigma) and +11.3 and -10.9 mV on the load diodes Mld1 and Mld2, all of which weaken the side that raises vbn. The first stage's gain is only about 4 (15 uS into the degenerated diode of about 250 kohm, by estimate), so an offset in the output mirrors is divided by little before it reaches the input, and this seed's offsets exceed what the input pair can correct. The row stays missed. The next step is in the OTA alone: wider output mirrors (attempt 3 used 16 fins for Mmr, Moutp, Mdn and Moutn) or more gain in the first stage. That was not simulated here. Attempt 5 below takes the first of these.

### Attempt 5: the OTA's own offset

Attempt 5 is in the design (33d96a8). The first stage of the OTA can move n2 against n1 by only about 130 mV, the full tail current of 1 uA through one degenerated diode load, and seed20's offsets in the loads and output mirrors needed more than that. Every offset-critical device of the second stage and the loads is therefore 16 times wider: Mld1 and Mld2 256 fins, and Mmr, Moutp, Mdn and Moutn 64 fins. Each keeps its current (0.5 uA in a load, 0.125 uA in a mirror), so the current densities, B = 1/4 and the resistors are unchanged, and the offset of each device falls by 4. The input pair stays at 192 fins. The lower current density lowers the load diodes' |Vgs|, which by estimate raises n1 and n2 by a few tens of millivolts and gives Min1 and Min2 more drain voltage. That was not measured.

Schematic, `signoff sim signoff/tx.toml mismatch --corner tt --at vt_sigma=0.025 --at wire_scale=1 -j 1` on the tree of 33d96a8. The bench took 269.2 CPU seconds: 16.4 for the replica sweeps, 128.3 for the walks (109 strobes, 4 solver retries), 59.3 for the driver and 65.2 for the slow corner.

| Seed | Code A | Code B | Trim | Comparator offset (mV) | Common mode (mV) | Impedance (ohm) | Swing (mVppd) |
|---|---|---|---|---|---|---|---|
| seed01 | 29 | 38 | 33 | -9.7 | 351.3 | 98.0 | 440.5 |
| seed02 | 33 | 35 | 34 | -9.0 | 358.7 | 97.7 | 430.4 |
| seed03 | 31 | 35 | 33 | -22.2 | 358.0 | 99.5 | 402.4 |
| seed04 | 31 | 35 | 33 | -7.3 | 353.7 | 100.0 | 368.6 |
| seed05 | 33 | 33 | 33 | -0.6 | 347.9 | 100.6 | 337.5 |
| seed06 | 31 | 35 | 33 | -7.8 | 356.4 | 99.7 | 382.9 |
| seed07 | 33 | 31 | 32 | 5.3 | 350.8 | 101.1 | 358.3 |
| seed08 | 31 | 35 | 33 | 8.0 | 352.8 | 98.4 | 431.4 |
| seed09 | 34 | 37 | 35 | 1.7 | 346.4 | 96.9 | 410.4 |
| seed10 | 36 | 29 | 32 | 10.7 | 351.7 | 101.3 | 370.9 |
| seed11 | 36 | 27 | 31 | 18.9 | 350.9 | 102.6 | 355.2 |
| seed12 | 41 | 25 | 33 | 16.1 | 355.3 | 99.2 | 411.7 |
| seed13 | 32 | 32 | 32 | -1.0 | 349.8 | 101.9 | 332.3 |
| seed14 | 35 | 30 | 32 | -0.6 | 357.7 | 101.4 | 365.6 |
| seed15 | 33 | 30 | 31 | -0.9 | 350.8 | 102.3 | 378.1 |
| seed16 | 29 | 35 | 32 | -7.5 | 348.6 | 100.6 | 384.4 |
| seed17 | 32 | 33 | 32 | -4.8 | 347.9 | 100.8 | 377.4 |
| seed18 | 32 | 33 | 32 | -1.5 | 364.3 | 101.1 | 385.8 |
| seed19 | 35 | 31 | 33 | -2.4 | 352.9 | 100.4 | 361.3 |
| seed20 | 36 | 30 | 33 | -11.1 | 339.3 | 98.7 | 416.0 |

| Row | Worst seed | Figure | Limit | Result |
|---|---|---|---|---|
| common_mode_mismatch | seed18 | 364.3 mV | 325 to 375 mV | met (20 of 20 seeds inside) |
| impedance_mismatch | seed09 | 96.9 ohm | 90 to 110 ohm | met |
| swing_mismatch | seed13 | 332.3 mVppd | at least 300 mVppd | met |

- Every seed lies within 339.3 to 364.3 mV, with a mean of 352.3 mV and a standard deviation of 5.3 mV. seed20 rose from 279.0 to 339.3 mV.
- Codes and trims are those of attempt 4 for every seed, since the OTA is not part of the calibration. The impedance and swing move by at most 2.3 ohm (seed20) and 5.8 mVppd (seed20).
- Without mismatch the bench gives 351.9 mV and a top-source margin of +89.2 mV at tt.
- seed18 still has the highest common mode at tt. At ss it calibrates to trim 49 and sits at 352.5 mV, with a top-source margin of +6.8 mV.
- The same area rule as in cmfb.md now gives about 3.1 mV input-referred for the OTA, one sigma, against about 7 mV before. The 20 seeds include every other device of the driver, so their 5.3 mV is not the OTA alone.

The wider devices add capacitance on n1, n2 and n3, so the loop was run again with `signoff sim signoff/tx.toml cmfb --corner C --at wire_scale=1 -j 1` on the same tree. The crossovers and phase margins move by less than 1 degree and 0.01 MHz from those of attempt 4 (driver_common_mode.md). The gain margins fall by 5 to 10 dB and stay above 35 dB. The tt run was not timed, and the ss figure was sampled from the process tree every half second.

| Corner | Crossover, driver / lane (MHz) | Phase margin, driver / lane (deg) | Gain margin, driver / lane (dB) | Recovery (us) | CPU seconds |
|---|---|---|---|---|---|
| tt | 0.419 / 0.412 | 86.9 / 83.0 | 41.4 / 37.5 | 0 | not recorded |
| ss | 0.147 / 0.142 | 89.2 / 88.3 | 51.2 / 46.4 | 0.00008 | 138 |
| ff | 0.604 / 0.595 | 85.9 / 80.4 | 39.6 / 35.8 | 0.150 | 154 |

The driver bench, `signoff sim signoff/tx.toml driver --corner C --at wire_scale=1 -j 1` on the same tree, meets every row at the three corners. It took 242, 227 and 354 CPU seconds at tt, ss and ff, against 279, 233 and 292 at cd51540.

| Corner | Common mode over 0.665, 0.7, 0.735 V (mV) | Common mode with split -35 / +35 mV (mV) | Swing (mVppd) | Top margin (mV) | Bottom margin (mV) |
|---|---|---|---|---|---|
| tt | 334.6, 351.9, 369.2 | 351.9 / 351.9 | 397.7 | 88.6 | 84.8 |
| ss | 336.6, 353.8, 371.0 | 336.4 / 336.6 | 393.0 | 20.0 | 32.5 |
| ff | 334.6, 351.9, 369.3 | 369.2 / 369.3 | 405.2 | 128.3 | 119.5 |

The swing and the margins are at each corner's own supply. The pad now sits 1.8 to 2.2 mV above vcmref at tt and ff and 3.6 to 4.2 mV above it at ss, against 1.0 to 1.4 mV with the narrower OTA devices. The loads now run at 2 nA a fin, the density of the first OTA's diodes in cmfb.md, and at ss and 100 C they are the likely source of the larger systematic offset. That was not traced. The highest common mode of the nine supply points is 371.0 mV at ss and 0.735 V, 4 mV inside the limit, where it was 368.4 mV. At ss and 0.665 V the top margin falls from 22.3 to 20.0 mV and the bottom margin rises from 29.8 to 32.5 mV.

### The seeds at the ends of the supply

vcmref = vdd/2 moves the common mode with the supply, 333.5 and 368.2 mV at 0.665 and 0.735 V
without mismatch, so the seeds keep only 8.5 and 6.8 mV of room at the two ends. We ran the
bench there too (schematic, `signoff sim signoff/tx.toml mismatch --corner tt --at vt_sigma=0.025
--at vdd=V -j 1` at ce4ede7, 280 and 314 CPU seconds). The locked row holds 0.70 V only, so these
runs are recorded here and not in CI.

| Supply | Worst seed | Common mode (mV) | Seeds outside 325 to 375 mV | Impedance, worst (ohm) | Swing, lowest (mVppd) |
|---|---|---|---|---|---|
| 0.665 V | seed20 | 249.4 | 6 (seed09, 10, 13, 15, 16, 20) | 94.9 | 328.9 |
| 0.70 V | seed20 | 279.0 | 1 (seed20) | 96.4 | 332.7 |
| 0.735 V | seed18 | 391.4 | 4 (seed03, 14, 18, 20) | 102.7 | 339.0 |

Over the three supplies 9 of the 20 seeds leave the limits somewhere. The divider removed the
mirrors' spread but spends 17.4 of the 25 mV on the supply, so the OTA's offset (sigma about
10 mV) must fall to about 2 mV, or the supply term must leave vcmref, for example by trimming the
common mode at calibration against ical times 1 kohm, which does not move with the supply. Neither
is built.

With attempt 5 in the design the same two runs (at 319719a, 343 and 388 CPU seconds) give:

| Supply | Worst seed | Common mode (mV) | Seeds outside 325 to 375 mV | Impedance, worst (ohm) | Swing, lowest (mVppd) |
|---|---|---|---|---|---|
| 0.665 V | seed20 | 319.5 | 1 (seed20) | 95.1 | 328.5 |
| 0.70 V | seed18 | 364.3 | 0 | 96.9 | 332.3 |
| 0.735 V | seed18 | 381.3 | 3 (seed02, 03, 18) | 102.9 | 338.4 |

Four seeds still leave the limits at one end of the supply. Without mismatch the common mode is
334.7 and 369.3 mV there, so 5.7 mV is left at the top, less than two sigma of the 5.3 mV spread.

## What failed on the way

These are properties of the circuit that the bench met, not of the bench.

- The hold latch of zq_comp is bistable at DC, and the 1-fin start device holds it low only in part. With 5 mV on Mqp2 alone the operating point put q high, and cmp_out with it, which is the start state that the zqcomp_start row rejects. With seed08's offsets every solver step of the operating point failed. The walk therefore starts without offsets and sets them 1 ps into the run, 2 ns before the first strobe.
- At ss, seed09's calibration replica rises by 0.35 mV from code 31 to code 32 (0.27 mV with cal_swap high), which is a non-monotonic step at the MSB. Its crossing lies near code 50, so calibration does not meet it. A seed whose crossing lies at the MSB would stop the bench there, by the check in step 2.

### With the reset of zq_comp's hold latch

zq_comp now holds its hold latch in reset while cal_en is low (calibration.md, Start state). The walk drives cal_en low at its operating point and high 1 ns before the first strobe, and it still sets the seed's offsets 1 ps into the run. The latch therefore leaves reset in the state that the reset gives under the seed's offsets, not the one that a solver happened to find. An operating point with the offsets in place was tried for seed05 at cal_swap 1, and it failed under every solver setting of the zqcomp bench, at about 28 CPU seconds an attempt, while the same deck without offsets converged. It converged with a 10 Gohm shunt or under KLU. That is a weakness of the solver on this deck with its kit buffers, and the walk keeps the offsets out of its operating point for it.

Schematic, `signoff sim signoff/tx.toml mismatch --corner tt --at vt_sigma=0.025 --at wire_scale=1 -j 1` on the tree of 4543407 (reset of 8 fins). Every seed gives the figures of attempt 5 except seed11, whose code A moved from 36 to 37 (trim 32 instead of 31, offset 20.4 instead of 18.9 mV, 101.4 ohm, 353.0 mVppd), as in the runs at 39f4a44. seed08 calibrates to codes 31 and 35 and trim 33 as before. The rows stay met: 364.3 mV (seed18), 96.9 ohm (seed09) and 332.3 mVppd (seed13), with +6.8 mV of top-source margin at ss. The bench took 259.0 CPU seconds, of which 15.9 for the sweeps, 93.2 for the walks (109 strobes, 2 solver retries), 72.2 for the driver and 77.6 for the slow corner. A run with the 4-fin reset of attempt 1 (eb49f4b) gave the same figures in 522.7 CPU seconds, 314.7 of them for the driver. Its two driver decks took 12.9 and 22.0 CPU seconds when run again alone, so that run's driver time was not the circuit's, and it was not traced further.

## Bench notes

- An operating point of the driver from scratch takes dynamic gmin stepping, about 17 CPU seconds under SPARSE and 9 under KLU at tt. From nodesets of the operating point without mismatch, on every net including those inside the kit buffers, each seed's AC run and operating point took about 0.4 CPU seconds each. Without the buffers' nets every one fell back to gmin stepping, and so did an AC run that followed an operating point.
- Under KLU the seed's operating point at ss failed every solver step, so the slow corner starts under SPARSE.
- An operating point for every code of the calibration network took gmin stepping each time (about 0.25 CPU seconds a code). The DC sweep of a code source starts each point from the last.
- In the walk, a DC source altered while the run was stopped stepped at once and stopped the run on "timestep too small". The walk writes each new level into the source's PWL with its edge still ahead. A cal_swap edge in the same run also stopped it, so each state has its own run. Nodesets made the run stop at its first resume. With one seed's levels at cal_swap 1, the comparator's operating point without offsets failed under the zqcomp bench's options and converged with noopiter, which the walk tries next.
