# Source headroom and the vbp replica

## vbp replica gave twice the current

The first vbp replica was a self-cascode: the 1/256 copy of the bridge's PMOS stack with a narrow third device below it, meant to hold the copy's drain near the bridge's. The narrow device took almost all of the gate voltage, so the copy ran with 37 mV across it. The scratch operating point at tt gave 7.8 mA in the bridge and 790 mVppd. The replica is now a plain stacked diode (two devices of 24 fins), whose 1/256 ratio gives 4.1 mA at tt and 4.0 mA at ss.

## Top stack at ss

The PMOS source stack was first 2 x 96 fins with 48-fin switches. The driver bench at ss and 0.665 V gave a top-source margin of -18.7 mV: of the 224 mV between the die supply and the high pad, the switch took 42 mV and the supply-side device 50 mV, leaving 132 mV for a drain-side device whose Vdsat is 151 mV at 100 C. A 64-fin switch brought the margin to -10 mV. At 100 C the PMOS Vdsat of the model does not fall below about 110 mV even in deep weak inversion, so only a lower current density helps. With 2 x 192 fins the same run gave +18.5 mV and 4.04 mA. The term ratio change in driver_impedance.md later made the pads swing 5% further, and the final run at this point has 202 mV of top stack and +4 mV of margin.

## The 140 mV budget

A scratch run of one cell at 125 uA, with the top stack (source and switch) given exactly 140 mV from 0.6475 V, does not saturate: the margin is -129 mV at ss and 100 C and -51 mV at ss and 0 C, with 51 mV in the switch. The bottom stack in 180 mV keeps +13 mV at 100 C and +59 mV at 0 C. Bias code 7 was not simulated here. It lowers the current by 6%, which moves a weak-inversion Vdsat by a few mV at most. The top stack needs about 200 mV at ss, since the bench's run at 0.665 V has 202 mV and 4 mV of margin. The budget of 140 mV is therefore not met, and the default code stays 8.

## Three-device source stacks

Two stacks of three devices were tried for more output resistance (see bridge_current.md). Both left the drain-side source out of saturation at ss and 0.665 V, with the same 202 mV of top stack, because the two devices above it take more of the drop:

| Stack (fins, supply end first) | Output resistance at ss, drain at 0.45 V | Top margin at ss, 0.665 V |
|---|---|---|
| 192, 192 | 16.5 kohm | +4 mV |
| 192, 192, 96 | 12.3 kohm | -24 mV |
| 192, 192, 192 | 18.3 kohm | -23 mV |

The output resistance is from a scratch DC sweep of one stack fed by its own 1/8 replica, and the margins from the driver bench at commits 54878e7 and 3666701. The stack stays at two devices of 192 fins.

With the output T-coils the bridge sits at the coils' centre taps, which lie above the pads by the drop across the coils' series resistance. The driver bench now reads the stack voltages at the taps. With the term ratio of 0.93 (tcoil.md) the top stack at ss and 0.665 V is 201.4 mV and the margin +3.4 mV (`signoff sim signoff/tx.toml driver --corner ss --at wire_scale=1 -j 1` at 0e5be5f, schematic).

## Supply split

With vddb 35 mV below vdd at ss and 0.665 V the top stack has 189 mV at the taps and the top source's margin is -9.5 mV (`signoff sim signoff/tx.toml driver --corner ss -j 1` at 33d2ea8, schematic), so the project's row headroom_top_supply_split misses there. The plan joins vdd and vddb behind the package, so the split is a test of the replica's rail rather than an operating point.

The supply-side source is the device to widen for it, since it runs in the linear region and a wider drain-side source lowers ps by more than its Vdsat falls (bridge_current.md, attempt 3). With Msrcpa at 384 fins and bias_dac's Mrepa at 48 fins, so that the replica keeps its 1/8 ratio and the current holds, the same run on a scratch copy gives +7.8 mV, and the row is met at every corner and point. The stack then loses output resistance, measured by a scratch DC sweep of one stack's drain at each corner's own supply:

| Stack (Msrcpa, Msrcpb fins) | tt, drain at 0.45 V | ss, drain at 0.45 V | ff, drain at 0.45 V | Top margin at ss, vddb 35 mV low |
|---|---|---|---|---|
| 192, 192 | 20.3 kohm | 16.5 kohm | 18.0 kohm | -9.5 mV |
| 384, 192 | 15.1 kohm | 13.9 kohm | 13.0 kohm | +7.8 mV |

The bridge current's variation rose with it (train bench 5.13% at tt, driver PRBS 6.05% at ff), so the stack stays at two devices of 192 fins (bridge_current.md, attempt 5).
