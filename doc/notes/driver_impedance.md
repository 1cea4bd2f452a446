# Bridge output resistance and the termination ratio

The bridge's sources sit in parallel with the termination for a differential signal. With data 1, txp sees the PMOS stacks to vddb and txn the NMOS stacks to vss, so the bridge adds ro_P + ro_N of all 32 cells across the pads. At tt the operating point gives 18.3 kohm for one PMOS stack and 25 kohm for one NMOS stack, 1.35 kohm for the whole bridge.

## What failed

With term halves calibrated to 50 ohm, a scratch AC run of the driver (data 1, 1 A differential at the pads, the 100 ohm far end kept for DC and opened for AC by a 1 kH choke) gave 92.5 ohm at tt, 89.8 ohm at ss and 93.7 ohm at ff between 0.1 and 10 MHz. At ss the sources are least saturated and the bridge drops to about 860 ohm. The row impedance (90 to 110 ohm) would fail at ss, and the design target of 100 ohm +-4% would fail at every corner.

The NMOS source became a stack of three, which the bottom headroom allows, but that and the wider PMOS stack together moved tt only from 92.1 to 92.5 ohm.

## Fix

Every term leg is now 1.08/200 of the matching zq_replica leg, so the term half is 54 ohm when the replica is calibrated to 10 kohm (and the future 1 kohm calibration replica to rext). The same runs now give 100.4 ohm at tt, 97.5 ohm at ss and 100.0 ohm at ff. The 1 kohm calibration replica must keep the same ratio to the term, 20/1.08 of a term half, with its switches scaled the same way.

## Measuring it

The driver's impedance must be measured with its DC load in place. Without the 100 ohm far end the whole 4 mA runs through the termination, the pads swing twice as far, the sources leave saturation, and the same run reads 82 ohm.

## With the T-coil

The output coils add 3.5 ohm a half in series, which calibration does not see, and the bridge now sits at the coils' centre taps. With the 1.08 ratio the train bench read 113.0 ohm at tt. Every term leg is now 0.93/200 of its replica leg, and the train bench reads 100.4 ohm at tt, 99.6 ohm at ss and 96.1 ohm at ff. The derivation and the runs are in tcoil.md.
