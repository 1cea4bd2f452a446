# Common-mode feedback

The CMFB compares ctap with vcmref in a symmetrical OTA and drives vbn, the gate of the 32 bridge NMOS source stacks. ctap rising raises vbn through the directly mirrored side, which sinks more current from the bridge and pulls the common mode back down.

## Loop

The plant is the bridge: vbn moves the NMOS current, which flows into the common-mode node (the output resistance of all sources, ctap's 20 pF behind the two term halves, the pads and, in the lane, both open lines). The plant gain gm_N x R_cm is about 12, inferred from the measured crossover. The OTA output carries Cc = 40 pF to vss and sets the dominant pole, so the crossover is about gm_ota x 12 / (2 pi Cc), below the plant's pole with either load. The measured crossovers with the two loads differ by less than 4%.

A Miller capacitor from vbn to ctap would need only about 2 pF, but by estimate it closes a local loop through the plant whose unity gain lies near gm_N / C_cm, about 100 MHz, among the line resonances of the lane. It was not built.

## OTA

| Device | Size | Current |
|---|---|---|
| input pair | 192 fins | 0.5 uA each |
| diode loads | 256 fins over 200 kohm | 0.5 uA each |
| output mirrors (PMOS and NMOS) | 64 fins over 800 kohm | 0.125 uA each, B = 1/4 |
| tail | 4 fins, 1:1 from ibias | 1 uA |

The resistors degenerate the mirrors by about 0.1 V, which cuts their share of the offset by (1 + gm R), about 3.8, and raises the output resistance to an estimated 20 Mohm. The ratio B = 1/4 keeps the crossover under 1 MHz at ff with a 40 pF capacitor. From the device areas (25 mV for one fin, over the square root of the fins) the input-referred random offset is about 3.1 mV, one sigma: 2.6 mV from the input pair and 0.9, 0.9 and 1.2 mV from the three mirror pairs. With 16-fin loads and 4-fin mirrors it was about 7 mV, and one of the 20 mismatch seeds steered the first stage fully and left ctap at 279 mV. The loads and mirrors are now 16 times wider at the same currents (mismatch.md, attempt 5). At 2 nA a fin the loads run at the density of the first OTA's diodes below, and the systematic offset of the pad above vcmref rose from 1.4 to 4.2 mV at ss and 0.665 V.

## Loop-gain bench

donbridge/cmfb_bench.py runs the driver in data state 1 at the corner's calibrated trim code and breaks the loop at vbn with Middlebrook's double injection, both injections at one point as in Tian's method. A voltage source in series between vbn_ota (the OTA output with Cc) and vbn (the bridge gates) gives T_v = -v(vbn_ota) / v(vbn), and a current source into vbn_ota gives T_i = (1 - i) / i, with i the probe current towards vbn. The loop gain is (T_v T_i - 1) / (T_v + T_i + 2), computed in donbridge/loopgain.py, which also finds the first downward 0 dB crossing, the phase margin there (wrapped, so a loop that is positive at low frequency shows a negative margin) and the smallest gain margin at any later -180 degree crossing. The sweep runs from 1 Hz to 20 GHz, 20 points a decade. The two loads are the driver bench's (pads and 100 ohm floating) and the lane's (bench/channel.spice and bench/farend.spice at the pads).

## Recovery after calibration

At cal_done the trim code steps from the reset code (32) to the calibrated one while cal_en, cal_swap and tc fall. The cmfb bench runs that step as a 24 us transient with the data held still and reports the recovery time. The sequencer waits CM_WAIT × 256 clk500 cycles (16.4 us at reset) before the tap search, and the row cmfb_recovery holds the recovery under that wait at every corner. While vcmref came from the trimmed replica it stepped with the code, by 86 mV at ss, and the loop, which crosses over at 0.14 MHz there, took 7.9 us to recover. vcmref is now vdd/2 from vcm_divider and does not step, and the recovery is under 0.2 us at every corner (driver_common_mode.md). The run and its criterion are in `doc/notes/calibration.md`.

## What failed

- The first OTA ran 0.125 uA a side with 64-fin stacked diode loads. At ss and 100 C a scratch operating point showed less than 4 kT/q across the diodes, too little for weak inversion, and an offset of several millivolts between ctap and vcmref. The loads are now 16 fins at 0.5 uA with degeneration.
- With Cc = 20 pF a scratch run crossed over above 1 MHz at ff. Cc is now 40 pF.
- With the lane load at tt the operating point did not converge: dynamic gmin, true gmin and source stepping all failed and the run stayed for many minutes in the transient operating point. A 1 Tohm shunt on every node (rshunt) lets it converge. Both benches set it.
- None of these scratch runs is in the repository, so their figures are not given.

## Results

| Corner | Load | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|
| tt | driver | 0.41 | 87.7 | 49.8 |
| tt | lane | 0.40 | 83.9 | 46.9 |
| ss | driver | 0.14 | 89.5 | 59.4 |
| ss | lane | 0.13 | 88.8 | 56.3 |
| ff | driver | 0.58 | 86.9 | 48.8 |
| ff | lane | 0.57 | 81.8 | 45.5 |

Run: `signoff sim signoff/tx.toml cmfb --corner C -j 1` at 4368160, schematic, with the junction areas of 4680317.

The targets are a crossover of at most 1 MHz, 60 degrees of phase margin and 10 dB of gain margin with both loads. Before the junction areas, run B of doc/datasheet.md (`signoff run signoff/tx.toml` on a clean clone of 20d981f) gave the same crossovers, phase margins within 0.3 degrees and gain margins 8.5 to 10.7 dB higher (60.5, 68.6 and 59.4 dB with the driver load at tt, ss and ff).
