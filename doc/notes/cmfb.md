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
| output cascode Mcas | 16 fins | 0.125 uA |
| cascode bias (Mmrc, Mcb, Mdc) | copies of Mmr, Mcas and Mdn | 0.125 uA |
| tail | 4 fins, 1:1 from ibias | 1 uA |

The resistors degenerate the mirrors by about 0.1 V, which cuts their share of the offset by (1 + gm R), about 3.8, and raises the output resistance to an estimated 20 Mohm. The ratio B = 1/4 keeps the crossover under 1 MHz at ff with a 40 pF capacitor. From the device areas (25 mV for one fin, over the square root of the fins) the input-referred random offset is about 3.1 mV, one sigma: 2.6 mV from the input pair and 0.9, 0.9 and 1.2 mV from the three mirror pairs. With 16-fin loads and 4-fin mirrors it was about 7 mV, and one of the 20 mismatch seeds steered the first stage fully and left ctap at 279 mV. The loads and mirrors are now 16 times wider at the same currents (mismatch.md, attempt 5). At 2 nA a fin the loads run at the density of the first OTA's diodes below, and the systematic offset of the pad above vcmref rose from 1.4 to 4.2 mV at ss and 0.665 V.

The NMOS mirror runs in weak inversion, and at ff and 100 C its diode Mdn has only about 35 mV, about one thermal voltage, from drain to source. Its current there still depends strongly on that voltage. Moutn's drain therefore sits under the cascode Mcas, whose gate vcas comes from a bias branch that copies the diode side (Mmrc into the diode Mcb on top of the diode Mdc). vcas sits one Vgs of Mcas above a copy of n3, so Moutn works at Mdn's drain voltage and not at vbn's. The bias branch, and not a diode stacked on Mdn, carries the cascode's Vgs, so the diode side keeps its headroom when the tail current is high at 0.665 V. The PMOS mirrors still work at different drain voltages (n3 against vbn), which leaves about 1 to 2 mV of systematic offset at hot corners.

## Loop-gain bench

donbridge/cmfb_bench.py runs the driver in data state 1 at the corner's calibrated trim code and breaks the loop at vbn with Middlebrook's double injection, both injections at one point as in Tian's method. A voltage source in series between vbn_ota (the OTA output with Cc) and vbn (the bridge gates) gives T_v = -v(vbn_ota) / v(vbn), and a current source into vbn_ota gives T_i = (1 - i) / i, with i the probe current towards vbn. The loop gain is (T_v T_i - 1) / (T_v + T_i + 2), computed in donbridge/loopgain.py, which also finds the first downward 0 dB crossing, the phase margin there (wrapped, so a loop that is positive at low frequency shows a negative margin) and the smallest gain margin at any later -180 degree crossing. The sweep runs from 1 Hz to 20 GHz, 20 points a decade. The two loads are the driver bench's (pads and 100 ohm floating) and the lane's (bench/channel.spice and bench/farend.spice at the pads).

## Recovery after calibration

At cal_done the trim code steps from the reset code (32) to the calibrated one while cal_en, cal_swap and tc fall. The cmfb bench runs that step as a 24 us transient with the data held still and reports the recovery time. The row cmfb_recovery holds the recovery at every corner under 16.38 us, the reset wait of CM_WAIT before it was raised for the start from rest. While vcmref came from the trimmed replica it stepped with the code, by 86 mV at ss, and the loop, which crosses over at 0.14 MHz there, took 7.9 us to recover. vcmref is now vdd/2 from vcm_divider and does not step, and the recovery is under 0.2 us at every corner (driver_common_mode.md). The run and its criterion are in `doc/notes/calibration.md`.

## Start from rest

After power-up nothing has charged Cc, so vbn starts at 0 with the bridge's NMOS sources off, and ctap sits near the supply. The OTA's first stage is then fully steered, and its output can deliver only B times the tail current, 0.25 uA into Cc (44 pF at ss), so vbn slews at about 5.7 mV/us towards its operating value of about 334 mV at ss. The sequencer reaches the tap search after the two calibration sweeps (1792 clk500 cycles, 3.6 us) and CM_WAIT × 256 cycles (40960 cycles or 81.9 us at reset), 85.5 us after a calibration that starts at power-up.

The cmfb bench runs this start as power_up_us. It has the driver at the calibrated trim with calibration off and the data in state 1. vbn is held at 0 by .ic for the operating point and let go at the start of a 90 us transient. The figure is the time after which ctap stays within 2 mV and the bridge current within 1% of their final values, the bands of the recovery run. Nothing switches, so the run takes steps of up to 50 ns. A scratch run at ss with 5 ns steps (120 us, 221 CPU seconds) gave 69.06 us, and 50 ns steps gave 69.06 us as well.

| Corner | Start to settled (us) | vbn at the end (mV) | CPU seconds of the run |
|---|---|---|---|
| tt | 47.72 | 327.6 | 8.7 |
| ss | 69.06 | 333.7 | 8.5 |
| ff | 36.70 | 315.9 | 8.1 |

Schematic, `signoff sim signoff/tx.toml cmfb --corner C --at wire_scale=1 -j 1`, at tt and ff on the tree of a92ab46 and at ss on the tree of bca6a85, whose zq_comp has the 8-fin reset. At ss the tree of a92ab46 gave the same 69.06 us in 5.2 CPU seconds. The whole cmfb bench took 167, 148 and 192 CPU seconds at tt, ss and ff, and at ss it took 123 at fafed87, without this run. With the earlier reset value of CM_WAIT (32) the search started 19.97 us after power-up, and the row cmfb_power_up, then at 19.96 us, was missed at all three corners. At 20 us vbn has reached 144, 113 and 178 mV at tt, ss and ff, ctap still sits within 3 mV of the supply, and the bridge draws 37, 42 and 81 uA of its 4.1 to 4.2 mA.

The start is slow because the loop is slew-limited, not because of its bandwidth (crossover 0.14 MHz at ss). We kept the loop and raised CM_WAIT's reset value to 160 (0xA0), so the search starts 85.5 us after power-up and the row now holds the start under 85.5 us. The ss start (69.06 us) meets it with 24% of margin, and tt (47.72 us) and ff (36.70 us) with more. The same command at ss on the tree of 74fbbf0 gave 69.06 us again and printed the row as met. The whole bench took 76.1 CPU seconds there and the start 8.9. The cost is that the sequencer waits 81.9 us after every calibration, although the recovery after cal_done needs under 0.2 us. A training started with the loop already settled can write a smaller CM_WAIT first. A start-up path that charges Cc while cal_en is high, or a larger output current in the OTA only while ctap lies far above vcmref, would allow a short reset wait and keep the loop's small-signal design, but each needs its own loop and mismatch runs, and neither was simulated.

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
