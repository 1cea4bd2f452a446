# Common mode over corners and supply

The CMFB holds ctap at vcmref, and vcmref is vdd/2 from vcm_divider: two equal 100 kohm resistors from vdd to vss with 2 pF on the tap. Both resistors carry the same rspread, so the ratio, and with it vcmref, holds at every corner. vcmref no longer depends on the trim code or on any mirrored current.

## Divider

We feed the divider from vdd and not from vddb. The split rows hold vddb 35 mV away from vdd at each corner's own supply, and on vddb vcmref would move by half the split. At ss that is 0.630 V on vddb and 315 mV on vcmref, below the specification's 325 mV. On vdd the split does not move vcmref at all. The OTA, the term switches and the bias legs are on vdd as well.

Each resistor is 100 kohm, so the divider draws 3.5 uA at 0.7 V, a tenth of the 35 uA of icm that it replaces. Its only load is the gate of the OTA's input device Min1 (192 fins) and a 0.15 fF wire load, so a higher resistance would also hold the ratio. It would save little more, since vdd then draws about 26 uA at rest at tt, and it would leave vcmref more exposed to the charge that the input gate couples back from the OTA's tail. With 50 kohm at the tap the 2 pF puts the corner at 1.6 MHz, well below the PRBS7 line spacing of 126 MHz at 16 Gb/s, where the die ripple lies.

vcmref now follows vdd, from 332.5 mV at 0.665 V to 367.5 mV at 0.735 V. That uses 17.5 mV of the ±25 mV window at each end of the supply range, and leaves about 7 mV there for the OTA offset and the pad's offset above vcmref. The mismatch rows run at 0.70 V only. Note that a seed's OTA offset adds to this supply term in the same way, so a driver with mismatch at 0.665 V or 0.735 V has less room than the rows show.

The lower common mode at low supply gives the top PMOS stack the room that it lacked at ss and 0.665 V, and the bottom NMOS stack loses the same amount. At 0.735 V it is the other way round, where both have room to spare.

## Results with the divider

Schematic, `signoff sim signoff/tx.toml driver --corner C --at wire_scale=1 -j 1` at cd51540, which runs every supply point and both supply splits of the corner (split is vddb minus vdd). The three corners took 279, 233 and 292 CPU seconds.

| Corner | vdd (V) | Split (mV) | Swing (mVppd) | vcm (mV) | vcmref (mV) | Top margin (mV) | Bottom margin (mV) | Bridge (mA) | vdd current (uA) | Trim code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.665 | 0 | 391 | 333.4 | 332.4 | 73.0 | 68.0 | 4.06 | 26.2 | 33 |
| tt | 0.7 | 0 | 398 | 350.8 | 349.9 | 89.5 | 83.7 | 4.12 | 26.4 | 32 |
| tt | 0.735 | 0 | 402 | 368.2 | 367.4 | 106.3 | 99.9 | 4.18 | 26.7 | 32 |
| tt | 0.7 | -35 | 389 | 350.8 | 349.9 | 58.2 | 87.2 | 4.03 | 26.4 | 32 |
| tt | 0.7 | +35 | 406 | 350.9 | 349.9 | 121.1 | 80.6 | 4.21 | 26.4 | 32 |
| ss | 0.665 | 0 | 393 | 333.8 | 332.4 | 22.3 | 29.8 | 4.08 | 35.0 | 49 |
| ss | 0.7 | 0 | 400 | 351.1 | 349.9 | 38.9 | 45.5 | 4.14 | 35.0 | 48 |
| ss | 0.735 | 0 | 407 | 368.4 | 367.4 | 55.3 | 61.2 | 4.20 | 35.0 | 47 |
| ss | 0.665 | -35 | 381 | 333.7 | 332.4 | -7.4 | 34.9 | 3.95 | 35.0 | 49 |
| ss | 0.665 | +35 | 403 | 333.9 | 332.4 | 53.2 | 25.9 | 4.17 | 35.0 | 49 |
| ff | 0.665 | 0 | 391 | 333.4 | 332.4 | 97.1 | 87.4 | 4.07 | 25.4 | 17 |
| ff | 0.7 | 0 | 400 | 350.8 | 349.9 | 112.9 | 102.7 | 4.14 | 25.8 | 16 |
| ff | 0.735 | 0 | 405 | 368.2 | 367.4 | 129.2 | 118.5 | 4.20 | 26.4 | 16 |
| ff | 0.735 | -35 | 396 | 368.2 | 367.4 | 97.9 | 121.8 | 4.11 | 26.4 | 16 |
| ff | 0.735 | +35 | 415 | 368.2 | 367.4 | 160.7 | 115.2 | 4.30 | 26.4 | 16 |

Every row of the driver bench is met at the three corners. Against the icm reference (datasheet, run G) the changes are these:

- The pad common mode spans 333.4 to 368.4 mV over the nine supply points, where it spanned about 340 to 362 mV. It sits 1.0 to 1.4 mV above vcmref.
- At ss and 0.665 V the top margin rises from +3.4 to +22.3 mV and the bottom margin falls from +52 to +29.8 mV.
- With vddb 35 mV below vdd at ss the top margin is -7.4 mV instead of -25.2 mV, and the bridge current 3.95 mA instead of 3.86 mA. No row holds that margin.
- At ff with vddb 35 mV above vdd the bridge current is 4.30 mA instead of 4.33 mA.
- The swing moves by at most 3 mVppd, the trim codes are unchanged, and vdd draws about 31 uA less at rest.

The common-mode loop, from `signoff sim signoff/tx.toml cmfb --corner C --at wire_scale=1 -j 1` at cd51540 (schematic, 139, 114 and 150 CPU seconds at tt, ss and ff):

| Corner | Crossover, driver / lane (MHz) | Phase margin, driver / lane (deg) | Gain margin, driver / lane (dB) | Trim step at cal_done | vcmref step (mV) | Recovery (us) |
|---|---|---|---|---|---|---|
| tt | 0.413 / 0.406 | 87.6 / 83.8 | 48.3 / 46.9 | none (32) | -0.02 | 0 |
| ss | 0.147 / 0.142 | 89.4 / 88.6 | 56.6 / 54.9 | 32 to 49 | -0.02 | 0.00008 |
| ff | 0.598 / 0.589 | 86.8 / 81.3 | 46.7 / 45.4 | 32 to 16 | -0.02 | 0.147 |

The loop margins are within 1 degree and 1 dB of those with the icm reference, since the divider is outside the loop. The recovery at cal_done was 7.9 us at ss and 1.1 us at ff while vcmref stepped by 86 mV and -71 mV. Now only the term moves. At ss, ctap moves by 1.3 mV and the bridge current by 0.55%, both inside the recovery run's bands of 2 mV and 1%, so only the edge's own glitch of about 80 ps is counted. Before cal_done the bridge already draws 4.05 mA at ss, where the reset code's vcmref used to leave it at 3.4 mA.

Over the 20 mismatch seeds at tt the common mode had a standard deviation of 18.6 mV with the divider alone, and 9.9 mV without the one seed that the OTA could not hold (mismatch.md, attempt 4). With the wider OTA loads and mirrors of attempt 5 it is 5.3 mV, and every seed lies within 339.3 to 364.3 mV.

signoff holds a figure as misprinted when it looks like a missing unit prefix, so the cmfb bench lists recovery_us in as_printed. The limit is unchanged.

## Earlier reference: icm in the replica

Until the divider, vcmref was icm (35 uA from bias_dac) in a 10 kohm zq_replica on the same trim code as the term. vcmref then depended on calibration, on icm, and on how well the replica followed the term. The sections below describe that circuit. icm was iref mirrored twice near weak inversion, so its threshold mismatch set a common-mode spread of 47.5 mV over the mismatch seeds (mismatch.md), which no practical sizing of the mirrors removed.

### Mid trim code at ss and ff

With the trim fixed at the mid code, a scratch operating point at ss put vcmref at 425 mV and the pad common mode at 443 mV, because every resistor is 20% high. At ff it was 296 mV. This is the intended behaviour, since vcmref follows the calibration and not the supply, so the driver bench applies the code that calibration reaches at each corner. A DC sweep of the replica over all 64 codes picks the one nearest 10 kohm: 32 or 33 at tt, 47 to 49 at ss and 16 or 17 at ff.

### Replica and term did not track

The first term had the same 15% switch share in every leg, while the replica's 1-fin switches in the low bits had shares of 2 to 7%. At ff, where the switches are strongest, the code that made the term 50 ohm left the replica 3% high, and the driver bench gave 366 mV at ff and 0.735 V. Each term leg is now an exact scaled copy of the replica leg, resistor and switch (1 fin in the replica to 185 fins in the term).

### icm moved with the supply

icm came from a stacked PMOS pair whose drain sits at vcmref, so its drain voltage rose 70 mV with the supply, and the NMOS leg that feeds the PMOS diode saw the same step. icm moved 2.7% from 0.665 to 0.735 V. Both are now stacks of four, and icm moves 1.8% over the same range. The icm fin count (70) centres the corners, and the driver bench gives 340 to 362 mV at the pad over the nine corner and supply points (see driver.md).

### Error budget as built

- vcmref spans 339 to 360 mV over the nine points. icm is about 3% higher at ss than at tt, and half a trim step adds up to 0.7%.
- The pad common mode sits 0.7 to 2.2 mV above vcmref at the nine points (OTA systematic offset and term nonlinearity).

The OTA's random offset is estimated at about 6 mV (one sigma) from the device areas (see cmfb.md) and is not simulated here.
