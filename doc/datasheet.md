# donbridge TX lane datasheet

The lane is a 16 Gb/s NRZ transmitter on ASAP7 LVT FinFETs at 0.7 V. It takes eight bits per
2 GHz cycle from the gearbox, serializes them on four 4 GHz phases and sends them through a
32-cell constant-current BSCS bridge with a calibrated 100 ohm termination and de-emphasis on
one post-cursor tap. Every figure here is marked with where it comes from: the transistor
schematic in ngspice (schematic) or the Python model of the channel (model). Nothing is drawn on
ASAP7, so no figure comes from an extracted layout.

## Pins of the lane top

| Pin | Direction | Function |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | four 4 GHz clock phases |
| rstb | in | synchronous reset of the clock divider, active low |
| d0..d7 | in | eight data bits per 2 GHz cycle, d0 sent first, launched 0 to 200 ps after the rising clk2g |
| tap0..tap11 | in | thermometer de-emphasis code, cells 0 to 11 on the inverted post tap |
| t0..t5 | in | trim code of the termination and the vcmref replica, changed only at the end of calibration |
| tc0..tc5 | in | trim code of the 1 kohm calibration replica, swept during calibration |
| b0..b3 | in | bias code, 2.0 mA + 0.25 mA a step, default 8 (4.0 mA) |
| cal_en, cal_swap | in | calibration currents on, and their legs and the comparator's inputs exchanged |
| cal_strobe | in | the comparator decides on its rising edge and holds the decision until the next |
| iref | in | bench reference current, 25 uA |
| rext | in/out | 1 kohm calibration reference (one ical of 350 uA flows out here during calibration) |
| clk2g | out | 2 GHz clock for the gearbox |
| cmp_out | out | 1 when the calibration replica is above rext, in both cal_swap states |
| txp, txn | out | differential output, each through a T-coil to its 50 fF bond pad |
| vdd, vddb, vss | supply | clocks, serializer, predrivers, bias and comparator on vdd, bridge on vddb |

The bias DAC's vbp replica sits on vddb, the rail of the sources it biases.

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors | Capacitors | Inductors |
|---|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | nominal | nominal | nominal |
| ss | ss | 0.665 V | 100 C | +20% | +10% | +10% |
| ff | ff | 0.735 V | 0 C | -20% | -10% | -10% |

Every local net carries 0.15 fF of estimated wire, scaled with the capacitors, and nets that
span the cells carry 0.15 fF for each device they reach. The channel, package, reference
resistor and far end are bench parts and do not move with the corner.

## Output network

Each output has a symmetric T-coil (`tcoil`): 0.69 nH from the pin to the centre tap and 0.69 nH
on to one termination half, coupled at k = 1/3, with 92 fF bridging the pair and 3.5 ohm of
series resistance in each half. The 32 bridge cells and 150 fF of ESD (`esd`) sit at the centre
tap and 50 fF of bond pad (`pad`) at the pin. The coil is sized by the constant-resistance design
for 50 ohm from the driver's own tap capacitance, 735 fF at 8 GHz at tt (`notes/tcoil.md`). Each
termination leg is 0.93/200 of its vcmref replica leg, which puts the pins at 100 ohm at tt with
the coil's resistance in the path.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| tap capacitance at 8 GHz, one side (fF) | 732 | 718 | 746 | schematic, run G |
| differential impedance after calibration (ohm) | 100.4 | 99.6 | 96.1 | schematic, run G |
| return loss to 4 GHz / 4 to 8 GHz (dB) | 39.4 / 21.4 | 26.8 / 16.4 | 25.1 / 25.0 | schematic, run G |

With the inductance at the other end of its spread the return loss from 4 to 8 GHz was 24.4 dB
at ss (lspread 0.9) and 20.3 dB at ff (lspread 1.1), in single train-bench runs outside CI at
0e5be5f (`notes/tcoil.md`).

## Lane

The lane bench first repeats the train bench's block runs, except its driver PRBS runs, and the
RTL's training on the link model at the corner, and then sends 208 bits of PRBS7 (32 settling
bits, one whole period of 127, and a tail that covers the far-end latency) through the package,
the T-coils, the pads, the 250 mm channel and the far-end pads into 100 ohm floating, at the trim
and tap codes that the RTL found and bias code 8. It slices the far-end difference at 0 V at its
best phase. These are simulated bit counts: a run of 142 bits proves no error rate.

| Figure | tt | ss | ss, wire loads x2 | ff | Source |
|---|---|---|---|---|---|
| trim and tap code, from the RTL against zq_comp and the model | 32, 11 | 50, 11 | 50, 11 | 17, 11 | model, run G |
| bits wrong / bits compared | 0 / 142 | 0 / 142 | 0 / 142 | 0 / 143 | schematic, run G |
| latency from word launch (UI) | 34.11 | 34.42 | 34.56 | 33.94 | schematic, run G |
| eye height (mV) | 73.9 | 66.7 | 58.0 | 75.9 | schematic, run G |
| eye width (UI) | 0.71 | 0.65 | 0.57 | 0.75 | schematic, run G |
| ripple on the die supply (mVpp) | 8.0 | 7.0 | 7.5 | 10.0 | schematic, run G |
| bridge current, UI-average variation (%) | 13.8 | 8.7 | 7.0 | 16.7 | schematic, run G |
| energy, vdd + vddb (pJ/bit) | 0.131 + 0.183 = 0.314 | 0.114 + 0.171 = 0.285 | 0.294 | 0.155 + 0.198 = 0.353 | schematic, run G |
| model eye over the lane's bits (mV) | 76.2 | 67.7 | 60.6 | 77.5 | model, run G |
| model against lane (%) | 3.2 | 1.6 | 4.5 | 2.2 | model and schematic, run G |
| eye at 1e-12 with 300 fs rms jitter and the lane's ripple (mV) | 74.7 | 66.4 | 60.3 | 75.9 | model estimate, run G |
| operating point (CPU s) | 30 | 34 | 29 | 35 | run G |
| CPU seconds a simulated bit, every run of the bench | 3.7 | 3.5 | 3.4 | 3.7 | run G |

Run G is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit
99e77bb, on this 8-core machine with every bench of the sign-off sharing it. The lane and train
benches run the driver's segments merged: the cells at one tap level run as one, with every
device multiplied by their number (`notes/ngspice_lane_speed.md`). The bridge-current row is not
met at any corner (`notes/bridge_current.md`). The peak memory of a lane bench is 368 MB.

## Training and the link model

The train bench measures the driver at the corner (the output admittance at the pins and the
coil's transfer from the bridge current to the pins, the code-0 levels, supply sensitivity, the
calibration replica on every code of tc, zq_comp's offset and decision delay, and PRBS7 runs at
tap codes 0 and 12), and fits the pattern-keyed levels, edge delays and slow edge parts of the
bridge current on a serializer-fed run of the lane top into 100 ohm that switches from tap code 8
to 12 halfway (the pad run). It builds the bit-by-bit link model on the channel's own RLGC line,
runs the RTL sequencer on it in Icarus, and prints the codes it found with the model's eye and
the sequencer's flags (`notes/link_model.md`, `notes/calibration.md`). The training trace at tt
is in `img/training_tt.png`.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| cal_done, cal_timeout, seq_timeout | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | model, run G |
| bridge current at code 0, both states (uA) | 4272 | 4266 | 4395 | schematic, run G |
| levels at code 11, L(0,0) / L(0,1) (uA) | -1345 / 4563 | -1507 / 5955 | -1312 / 4551 | fit of the schematic, run G |
| edge t_e at code 7 / 11 (ps) | 8.7 / 14.1 | 15.8 / 21.8 | 9.6 / 12.9 | fit of the schematic, run G |
| pad fit rms error at code 7 / 11 (mV) | 5.8 / 6.0 | 7.5 / 7.6 | 4.6 / 4.8 | fit of the schematic, run G |
| termination half against the calibration replica / 20, at the trained code | 0.939 | 0.953 | 0.933 | schematic, run G |
| that ratio's spread over the 64 codes (%) | 6.3 | 11.4 | 2.7 | schematic, run G |
| die ripple, driver PRBS7 (mVpp) | 6.1 | 5.2 | 7.4 | schematic, run G |
| bridge current variation, driver PRBS7 at tap 0 / 11 (%) | 9.5 / 14.2 | 1.6 / 7.5 | 8.3 / 10.1 | schematic, run G |
| model eye at the trained codes (mV) | 76.2 | 67.7 | 77.5 | model, run G |
| eye at 1e-12 with 300 fs rms jitter and the ripple (mV) | 74.8 | 66.5 | 76.0 | model estimate, run G |
| CPU seconds of the bench's ngspice runs | 418 | 390 | 477 | run G |

The ratio's spread over the codes is not within the 2% that the termination's tracking budget
assumes, and stands in `signoff/pending`. Near the codes that calibration reaches it moves the
impedance by the figures above.

## Calibration

A 1 kohm calibration replica (`cal_replica`, whose every leg is 20/0.93 times a termination
half's) on its own code tc is compared with rext by `zq_comp`, a StrongARM latch behind an input exchange, with
a hold latch and an output that undoes the exchange. The sequencer sweeps tc once in each
cal_swap state and keeps floor((CODE_A + CODE_B) / 2), which the termination and the vcmref
replica take at cal_done. vcmref then steps from the reset code's level to the calibrated one,
and the sequencer waits CM_WAIT x 256 clk500 cycles (16.4 us at reset) before the tap search
(`notes/calibration.md`).

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| wrong decisions at half a trim step, both cal_swap states | 0 | 0 | 0 | schematic, run G |
| decision delay at half a trim step (ps) | 94 | 123 | 74 | schematic, run G |
| offset / residual after the exchange (mV) | -0.26 / 0.00 | 0.00 / 0.01 | 0.01 / 0.00 | schematic, run G |
| vcmref step at cal_done (mV) | 0 | 86 | -71 | schematic, run G |
| common-mode recovery after cal_done (us) | 0 | 7.9 | 1.1 | schematic, run G |

The cmfb bench steps the trim to the code whose vcmref replica is nearest 10 kohm (32, 49 and 16
at tt, ss and ff), which differs from the calibrated code by one at ss and ff. The input pair's
random offset is an estimate (no mismatch model in the kit), about 8.8 mV at one sigma, and the
exchange cancels it in the mean.

## Driver and common-mode loop

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| swing at the pad, de-emphasis off (mVppd) | 398 | 391 | 408 | schematic, run G |
| common mode at 0.665 / 0.735 V (mV) | 343.8 / 348.1 | 356.6 / 361.3 | 340.1 / 349.0 | schematic, run G |
| top source saturation margin (mV) | 92 | 3.4 | 146 | schematic, run G |
| bottom source saturation margin (mV) | 81 | 52 | 99 | schematic, run G |
| top and bottom stack at the coils' taps (mV) | 245 / 241 | 201 / 251 | 277 / 241 | schematic, run G |
| bridge current, default code (mA) | 4.13 | 4.02 | 4.24 | schematic, run G |
| swing with vddb 35 mV below / above vdd (mVppd) | 389 / 406 | 375 / 402 | 399 / 417 | schematic, run G |
| bridge current with vddb 35 mV below / above vdd (mA) | 4.04 / 4.21 | 3.86 / 4.13 | 4.14 / 4.33 | schematic, run G |
| CMFB crossover, driver / lane load (MHz) | 0.41 / 0.40 | 0.14 / 0.13 | 0.58 / 0.57 | schematic, run G |
| CMFB phase margin, driver / lane load (deg) | 87.7 / 83.9 | 89.5 / 88.8 | 86.9 / 81.8 | schematic, run G |
| CMFB gain margin, driver / lane load (dB) | 48.1 / 46.7 | 57.5 / 55.8 | 46.6 / 45.2 | schematic, run G |

The nominal supply of each corner is given for the margins and the bridge current (ss at
0.665 V is the worst point). With vddb 35 mV below vdd at ss the top source's margin is -25.2 mV,
and no row holds that margin.

## Serializer

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| least handover margin (ps) | 65.2 | 47.9 | 50.9 | schematic, run G |
| serial order, post and complement errors | 0 | 0 | 0 | schematic, run G |
| mux41 20-80% edge into 32 predrivers and their wire load (ps) | 10.1 | 14.2 | 7.8 | schematic, run G |
| clock skew after clkbuf (ps) | 0.37 | 0.39 | 0.37 | schematic, run G |
| latency, clk2g to d0 on main (UI) | 7.30 | 7.43 | 7.23 | schematic, run G |

The data may be launched 0 to 200 ps after the rising clk2g at the lane pins, and the bench runs
alternate words at both ends of that window. At ff with the slow corner's passives the least
margin is 53.3 ps.

## Crossed corners

Beyond the three locked corners, the serializer bench was run once at ss with 0 C, at ff with
100 C and 0.665 V, and at ss with fast passives (schematic, commit c30d47d, `notes/serializer.md`):
the least margins were 54.3, 60.6 and 52.9 ps with no errors. zq_comp was run at ss with 0 C and
at ff with 100 C and 0.665 V (schematic, 90cb3d0) with no wrong decision. The cmfb and driver
benches were last run at the crossings before the junction areas and the present driver (run C in
`notes/crossed_corners.md`), and the lane was not run at the crossings.

## Wire loads

Every device carries junction areas from its fin count, and every net that spans the cells
carries 0.15 fF for each device it reaches (`notes/junction_and_wire_loads.md`). Doubling the
wire loads on the bridge and the predrivers at ss moves the far-end eye from 66.7 to 58.0 mV and
the return loss from 4 to 8 GHz from 16.4 to 17.3 dB (run G).

## Channel

The channel is the project's own RLGC stripline model, 14.0 dB down at 8 GHz (model), with a
16-section ladder and an ideal delay line behind it that match the exact line within 0.03 dB to
16 GHz (model, `donbridge/channel.py`). Its loss is plotted in `img/channel_loss.png`. No
compliance with a standard is claimed.

## Cost of a sign-off

Run G took 22.2 minutes of wall time for `signoff run` and 142.3 CPU minutes summed over every
bench and fault, as `/usr/bin/time` counts them, against 150 allowed. The four lane benches (tt,
ss, ff and ss with doubled wire loads) took 3.4 to 3.7 CPU seconds a simulated bit over 208 bits,
about 50 CPU minutes in all, and the four train benches 6.5 to 8.0 CPU minutes each by their
ngspice runs. The pad run takes 4.3 to 5.3 CPU minutes of each train and lane bench, and the
planted fault replica_fins reruns the train bench at three corners. Run F of 31703e6, before the
T-coil, zq_comp and the pad run, took 59.9 CPU minutes.

## Not yet characterized

The de-emphasis bench on the driver, the mismatch bench, the 200 mV common-mode study and the
logic's flow are not built yet. They are listed in `signoff/pending`, with the rows above that
are not met.

## Registers

The lane logic has seventeen 8-bit registers on clk500 (clk2g / 4), on a 5-bit address. A read returns the register one
cycle after its address, and every register has the reset value below. The sequencer and the
bench that checks it are described in `notes/logic.md`.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0x0 | CONTROL | W, R | 0x00 | bit 0 starts training, bit 1 selects the pattern source over PRBS7, bit 2 clears the checker |
| 0x1 | STATUS | R | 0x00 | bits 0 to 5: cal_done, cal_timeout, seq_done, seq_timeout, busy, checker locked |
| 0x2 | TRIM | R | 32 | trim code in use |
| 0x3 | TAP | R, W | 9 | tap code in use, clamped at 12, written only while training is idle |
| 0x4 | BIAS | R, W | 8 | bias code, 2.0 mA + 0.25 mA a step |
| 0x5 | TRIM_DEFAULT | R, W | 32 | trim code after a calibration time-out |
| 0x6 | TAP_DEFAULT | R, W | 9 | tap code after a search time-out, clamped at 12 |
| 0x7 | SETTLE | R, W | 8 | clk500 cycles after each trim code change |
| 0x8 | DECIDE | R, W | 1 | clk500 cycles after the strobe, before the two synchroniser flops |
| 0x9 | TAP_SETTLE | R, W | 16 | clk500 cycles after each tap code change |
| 0xA | CAL_LIMIT | R, W | 32 | calibration limit, units of 256 clk500 cycles |
| 0xB | FE_LIMIT | R, W | 64 | limit of each handshake phase, units of 16 clk500 cycles |
| 0xC | ERRORS | R | 0 | PRBS7 checker errors, saturating at 255 |
| 0xD | CODE_A | R | 0 | crossing code of the sweep with cal_swap low |
| 0xE | CODE_B | R | 0 | crossing code of the sweep with cal_swap high |
| 0xF | PATTERN | R, W | 0x55 | pattern byte, sent four times a word |
| 0x10 | CM_WAIT | R, W | 32 | wait after calibration before the tap search, units of 256 clk500 cycles |
