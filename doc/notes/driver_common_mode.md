# Common mode over corners and supply

The CMFB holds ctap at vcmref, and vcmref is icm (35 uA) in the 10 kohm replica on the same trim code as the term. vcmref therefore depends on calibration, on icm, and on how well the replica follows the term.

## Mid trim code at ss and ff

With the trim fixed at the mid code, a scratch operating point at ss put vcmref at 425 mV and the pad common mode at 443 mV, because every resistor is 20% high. At ff it was 296 mV. This is the intended behaviour, since vcmref follows the calibration and not the supply, so the driver bench applies the code that calibration reaches at each corner. A DC sweep of the replica over all 64 codes picks the one nearest 10 kohm: 32 or 33 at tt, 47 to 49 at ss and 16 or 17 at ff.

## Replica and term did not track

The first term had the same 15% switch share in every leg, while the replica's 1-fin switches in the low bits had shares of 2 to 7%. At ff, where the switches are strongest, the code that made the term 50 ohm left the replica 3% high, and the driver bench gave 366 mV at ff and 0.735 V. Each term leg is now an exact scaled copy of the replica leg, resistor and switch (1 fin in the replica to 185 fins in the term).

## icm moved with the supply

icm came from a stacked PMOS pair whose drain sits at vcmref, so its drain voltage rose 70 mV with the supply, and the NMOS leg that feeds the PMOS diode saw the same step. icm moved 2.7% from 0.665 to 0.735 V. Both are now stacks of four, and icm moves 1.8% over the same range. The icm fin count (70) centres the corners, and the driver bench gives 340 to 362 mV at the pad over the nine corner and supply points (see driver.md).

## Error budget as built

- vcmref spans 339 to 360 mV over the nine points. icm is about 3% higher at ss than at tt, and half a trim step adds up to 0.7%.
- The pad common mode sits 0.7 to 2.2 mV above vcmref at the nine points (OTA systematic offset and term nonlinearity).

The OTA's random offset is estimated at about 6 mV (one sigma) from the device areas (see cmfb.md) and is not simulated here.
