# CMFB systematic offset at ff and 100 C

The common mode rose above 375 mV with fast devices at 0.735 V and 100 C when the bias code was at
the top of its range. The driver bench showed 375.04 mV at bias code 15 and 374.43 mV at code 8,
with vcmref at 367.3 mV (`signoff sim signoff/tx.toml driver --corner ff --at temp=100 --at
bias_code=15` and `=8`, schematic, on the tree of 755c2f5). The row common_mode_hot_bias now holds
that point at both codes. The bench's ff corner runs at 0 C, and it held bias code 8, so no row had
read this point before.

## Cause

The OTA held ctap 7.0 mV (code 8) to 7.6 mV (code 15) above vcmref, and the pads sit about 0.2 mV
above ctap. A scratch operating point of that deck at code 15 gave:

| Node | Voltage (mV) |
|---|---|
| n3, gate and drain of the diode Mdn | 155.6 |
| r5, source of Mdn | 122.5 |
| r6, source of Moutn | 136.9 |
| vbn, drain of Moutn and Moutp | 318.1 |
| n1 / n2, diode loads | 621.2 / 596.1 |

The NMOS mirror runs in weak inversion, and with low-threshold devices at ff and 100 C its diode
has only 33 mV, about one thermal voltage, from drain to source. A weak-inversion device there
still gains current with its drain voltage, and Moutn at vbn drew 12% more than Mdn, so the loop
settled with ctap high enough for Moutp to match it. The PMOS mirrors add to the same sign, since
Mmr's drain sits at n3 and Moutp's at vbn. The offset falls to 1.8 mV at ff and 0 C, where the
diode has more voltage, and it rises with the bias code because vbn rises with it.

## Attempts

| Attempt | Change | ff, 0.735 V, 100 C, code 15 / 8 (mV) | Result |
|---|---|---|---|
| 0 | none (755c2f5) | 375.04 / 374.43 | row missed |
| 1 | cascode Mcon on Moutn (16 fins), gate on a diode Mcdn (16 fins) stacked on Mdn | 369.12 / not run | not kept |
| 2 | cascode Mcas on Moutn (16 fins), gate from a bias branch that copies Mmr, Mcas and Mdn (4014e67) | 369.63 / 369.21 | kept |

Attempt 1 put a second Vgs on the diode side under Mmr. The mismatch bench at tt showed the cost
at 0.665 V. seed20 draws offsets that about double the OTA's tail current, through the 1-fin
ibias mirror in bias_dac and the 4-fin tail pair. Its common mode fell from 319.5 to 285.6 mV,
because Mmr was left with 0.2 mV from source to drain. The cmfb bench at ff also took a solver
retry in its recovery run (timestep too small at xpackage.mid, 22 ps after the code edge). With 8,
12, 20, 24 and 32 fins the same deck ran under the first option set, so that failure was not
traced further.

Attempt 2 keeps the diode side as it was and takes the cascode's gate from a separate branch at
the same current. A scratch sweep of Mcas's gate showed that a 5 mV shift moves ctap by 0.5 mV at
ff and 100 C and by 0.06 mV at tt, so the 16-fin cascode and bias devices add little to the
random offset at the mismatch bench's corner.

## Runs of attempt 2

Schematic, on the tree of 4014e67, `signoff sim signoff/tx.toml BENCH --corner C -j 1`:

| Run | Figure |
|---|---|
| driver, ff, 0.735 V, 100 C, code 15 / 8 | 369.63 / 369.21 mV |
| driver, common mode at 0.665 / 0.70 / 0.735 V, tt | 333.5 / 350.9 / 368.3 mV |
| driver, the same, ss | 333.8 / 351.1 / 368.5 mV |
| driver, the same, ff | 333.5 / 351.0 / 368.4 mV |
| driver, ss, vddb 35 mV below vdd | top source -7.3 mV (was -9.5), bridge current 5.25% (was 5.35%) |
| cmfb, tt / ss / ff, phase margin with the driver load | 86.0 / 88.9 / 84.8 deg |
| cmfb, tt / ss / ff, start from rest | 47.1 / 66.0 / 36.4 us |

The mismatch bench at tt with vt_sigma = 0.025 and `--at vdd=V` on the same tree, against the
same runs on the tree of 755c2f5:

| Supply | Worst seed low / high, 755c2f5 (mV) | Worst seed low / high, 4014e67 (mV) | Seeds outside 325 to 375 mV |
|---|---|---|---|
| 0.665 V | 319.5 (seed20) / 347.2 (seed18) | 316.9 (seed20) / 343.1 (seed18) | 1 and 1 |
| 0.70 V | | 337.7 (seed20) / 360.3 (seed18) | 0 |
| 0.735 V | 358.2 (seed20) / 381.3 (seed18) | 357.2 (seed20) / 377.5 (seed18) | 3 and 1 |

At tt and 0.70 V the pads now sit 1.0 mV above vcmref, where they sat 1.9 mV above it, and the
seeds with the highest common mode lose about 4 mV, so every seed moves down. The high end improves by 3.8 mV
and the low end loses 2.6 mV, where seed20's tail current still runs Mmr short of headroom.
common_mode_mismatch_supply stays pending with these figures.
