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
| tap0..tap10 | in | thermometer de-emphasis code, cells 0 to 10 on the inverted post tap |
| t0..t5 | in | termination and replica trim code |
| b0..b3 | in | bias code, 2.0 mA + 0.25 mA a step, default 8 (4.0 mA) |
| cal_en, cal_swap | in | calibration currents on, and their legs exchanged |
| iref | in | bench reference current, 25 uA |
| rext | in/out | 1 kohm calibration reference (icala flows out here) |
| clk2g | out | 2 GHz clock for the gearbox |
| txp, txn | out | differential output with pads |
| vdd, vddb, vss | supply | clocks, serializer, predrivers and bias on vdd, bridge on vddb |

cal_strobe and cmp_out join the lane top with the calibration comparator, which is not built yet.
The bias DAC's vbp replica sits on vddb, the rail of the sources it biases.

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | nominal | nominal |
| ss | ss | 0.665 V | 100 C | +20% | +10% |
| ff | ff | 0.735 V | 0 C | -20% | -10% |

Every local net carries 0.15 fF of estimated wire, scaled with the capacitors, and nets that
span the cells carry 0.15 fF for each device they reach. The channel,
package, reference resistor and far end are bench parts and do not move with the corner.

## Lane

The lane bench first repeats the train bench's block runs, except its driver PRBS runs, and the
RTL's training on the link model at the corner, and then sends 208 bits of PRBS7 (32 settling bits, one whole period of 127,
and a tail that covers the far-end latency) through the package, the pads, the 250 mm channel and
the far-end pads into 100 ohm floating, at the trim and tap codes that the RTL found and bias code
8. It slices the far-end difference at 0 V at its best phase. These are simulated bit counts: a
run of 142 bits proves no error rate.

| Figure | tt | ss | ss, wire loads x2 | ff | Source |
|---|---|---|---|---|---|
| trim and tap code, from the RTL on the model | 32, 11 | 50, 11 | 50, 11 | 17, 11 | model, run F |
| bits wrong / bits compared | 0 / 142 | 0 / 142 | 0 / 142 | 0 / 143 | schematic, run F |
| latency from word launch (UI) | 34.05 | 34.34 | 34.47 | 33.88 | schematic, run F |
| eye height (mV) | 59.6 | 52.9 | 44.4 | 61.9 | schematic, run F |
| eye width (UI) | 0.65 | 0.57 | 0.48 | 0.68 | schematic, run F |
| ripple on the die supply (mVpp) | 8.0 | 7.0 | 7.6 | 10.0 | schematic, run F |
| bridge current, UI-average variation (%) | 11.8 | 6.0 | 4.9 | 16.5 | schematic, run F |
| energy, vdd + vddb (pJ/bit) | 0.130 + 0.184 = 0.314 | 0.113 + 0.172 = 0.285 | 0.294 | 0.155 + 0.198 = 0.353 | schematic, run F |
| model eye over the lane's bits (mV) | 81.0 | 78.0 | 75.5 | 84.4 | model, run F |
| model against lane (%) | 35.8 | 47.5 | 70.0 | 36.3 | model and schematic, run F |
| operating point (CPU s) | 19 | 18 | 25 | 22 | run F |
| CPU seconds a simulated bit, every run of the bench | 1.54 | 1.64 | 1.76 | 1.66 | run F |

Run F is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit
31703e6, on this 8-core machine with every bench of the sign-off sharing it. The lane and train
benches run the driver's segments merged: the cells at one tap level run as one, with every
device multiplied by their number (`notes/ngspice_lane_speed.md`, where the tt lane with all 32
cells gives the same figures). The bridge-current
row is not met at any corner (`notes/bridge_current.md`), and neither is the model's agreement
with the lane (`notes/link_model.md`). The peak memory of a lane bench is 344 MB.

## Training and the link model

The train bench measures the driver at the corner (unit-cell current, output admittance and edge,
supply sensitivity, the replica on every trim code, and PRBS7 runs at tap codes 0 and 11), builds
the bit-by-bit link model on the channel's own RLGC line, runs the RTL sequencer on it in Icarus,
and prints the codes it found with the model's eye (`notes/link_model.md`). The training trace at
tt is in `img/training_tt.png`.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| unit-cell current (uA) | 133.5 | 133.3 | 137.4 | schematic, run F |
| current edge, rise / fall (ps) | 4.5 / 5.0 | 12.5 / 13.0 | 0.5 / 1.0 | schematic, run F |
| differential impedance after calibration (ohm) | 100.3 | 96.6 | 98.4 | schematic, run F |
| return loss to 4 GHz / 4 to 8 GHz (dB) | 6.9 / 3.2 | 7.2 / 3.5 | 6.8 / 3.1 | schematic, run F |
| termination-to-replica ratio, spread over the codes (%) | 6.3 | 11.4 | 2.7 | schematic, run F |
| die ripple, driver PRBS7 (mVpp) | 6.2 | 5.3 | 7.5 | schematic, run F |
| bridge current variation, driver PRBS7 at tap 0 / 11 (%) | 8.0 / 12.0 | 2.5 / 4.7 | 11.3 / 9.4 | schematic, run F |
| model eye at the trained codes (mV) | 81.0 | 78.0 | 84.4 | model, run F |
| eye at 1e-12 with 300 fs rms jitter and the ripple (mV) | 79.1 | 76.6 | 82.1 | model estimate, run F |
| CPU seconds of the bench's ngspice runs | 35 | 42 | 56 | run F |

The comparator offset in the model is 0 and its decision delay a stated 400 ps until zq_comp is
built, and the 1 kohm calibration replica is modelled by the 10 kohm vcmref replica at a tenth of
the current. At ss with the wire loads doubled the return loss from 4 to 8 GHz is 3.4 dB. The
return loss misses the specification at every corner: the driver and pads show about 408 fF
differential at 8 GHz at tt.

## Driver and common-mode loop

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| swing at the pad, de-emphasis off (mVppd) | 428 | 420 | 438 | schematic, run F |
| common mode at 0.665 / 0.735 V (mV) | 344.0 / 348.2 | 357.0 / 361.5 | 340.2 / 349.1 | schematic, run F |
| top source saturation margin (mV) | 92 | 4.0 | 144 | schematic, run F |
| bottom source saturation margin (mV) | 80 | 53 | 97 | schematic, run F |
| bridge current, default code (mA) | 4.13 | 4.02 | 4.24 | schematic, run F |
| swing with vddb 35 mV below / above vdd (mVppd) | 418 / 436 | 404 / 432 | 428 / 448 | schematic, run F |
| bridge current with vddb 35 mV below / above vdd (mA) | 4.04 / 4.21 | 3.86 / 4.13 | 4.14 / 4.33 | schematic, run F |
| CMFB crossover, driver / lane load (MHz) | 0.41 / 0.40 | 0.14 / 0.13 | 0.58 / 0.57 | schematic, run F |
| CMFB phase margin, driver / lane load (deg) | 87.7 / 83.9 | 89.5 / 88.8 | 87.0 / 81.9 | schematic, run F |
| CMFB gain margin, driver / lane load (dB) | 48.1 / 46.2 | 57.4 / 55.2 | 46.6 / 44.7 | schematic, run F |

The nominal supply of each corner is given for the margins and the bridge current (ss at
0.665 V is the worst point). With vddb 35 mV below vdd at ss the top source's margin is -24.7 mV,
and no row holds that margin.

## Serializer

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| least handover margin (ps) | 65.2 | 47.9 | 50.9 | schematic, run F |
| serial order, post and complement errors | 0 | 0 | 0 | schematic, run F |
| mux41 20-80% edge into 32 predrivers and their wire load (ps) | 10.1 | 14.2 | 7.8 | schematic, run F |
| clock skew after clkbuf (ps) | 0.37 | 0.39 | 0.37 | schematic, run F |
| latency, clk2g to d0 on main (UI) | 7.30 | 7.43 | 7.23 | schematic, run F |

The data may be launched 0 to 200 ps after the rising clk2g at the lane pins, and the bench runs
alternate words at both ends of that window. At ff with the slow corner's passives the least
margin is 53.3 ps.

## Crossed corners

Beyond the three locked corners, the serializer bench was run once on the present cells at ss
with 0 C, at ff with 100 C and 0.665 V, and at ss with fast passives (schematic, commit c30d47d,
`notes/serializer.md`): the least margins were 54.3, 60.6 and 52.9 ps with no errors. The cmfb
and driver benches were last run at the crossings before the junction areas and the present
driver (run C in `notes/crossed_corners.md`), and the lane was not run at the crossings.

## Wire loads

Every device carries junction areas from its fin count, and every net that spans the cells
carries 0.15 fF for each device it reaches (`notes/junction_and_wire_loads.md`). Doubling the
wire loads on the bridge and the predrivers at ss moves the far-end eye from 52.9 to 44.4 mV and
the return loss from 4 to 8 GHz from 3.5 to 3.4 dB (run F).

## Channel

The channel is the project's own RLGC stripline model, 14.0 dB down at 8 GHz (model), with a
16-section ladder and an ideal delay line behind it that match the exact line within 0.03 dB to
16 GHz (model, `donbridge/channel.py`). Its loss is plotted in `img/channel_loss.png`. No
compliance with a standard is claimed.

## Cost of a sign-off

Run F took 9.6 minutes of wall time for `signoff run` and 59.9 CPU minutes summed over every
bench and fault, as `/usr/bin/time` counts them. By the times of their ngspice runs, the four
lane benches (tt, ss, ff and ss with doubled wire loads) took about 23 CPU minutes, the
serializer bench 13, the driver bench 12, the cmfb bench 3, the train bench 3 and the planted
fault replica_fins 2.5. Two later runs of the same code took 62.7 and 70.4 CPU minutes. Run D of
commit 5542e8d, before the segments were merged, took 139.9.

## Not yet characterized

The de-emphasis bench on the driver, the mismatch bench, the calibration comparator zq_comp,
the 200 mV common-mode study and the logic's flow are not built yet. They are listed in
`signoff/pending`, with the rows above that are not met.

## Registers

The lane logic has sixteen 8-bit registers on clk500 (clk2g / 4). A read returns the register one
cycle after its address, and every register has the reset value below. The sequencer and the
bench that checks it are described in `notes/logic.md`.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0x0 | CONTROL | W, R | 0x00 | bit 0 starts training, bit 1 selects the pattern source over PRBS7, bit 2 clears the checker |
| 0x1 | STATUS | R | 0x00 | bits 0 to 5: cal_done, cal_timeout, seq_done, seq_timeout, busy, checker locked |
| 0x2 | TRIM | R | 32 | trim code in use |
| 0x3 | TAP | R, W | 9 | tap code in use, clamped at 11, written only while training is idle |
| 0x4 | BIAS | R, W | 8 | bias code, 2.0 mA + 0.25 mA a step |
| 0x5 | TRIM_DEFAULT | R, W | 32 | trim code after a calibration time-out |
| 0x6 | TAP_DEFAULT | R, W | 9 | tap code after a search time-out, clamped at 11 |
| 0x7 | SETTLE | R, W | 8 | clk500 cycles after each trim code change |
| 0x8 | DECIDE | R, W | 1 | clk500 cycles after the strobe, before the two synchroniser flops |
| 0x9 | TAP_SETTLE | R, W | 16 | clk500 cycles after each tap code change |
| 0xA | CAL_LIMIT | R, W | 32 | calibration limit, units of 256 clk500 cycles |
| 0xB | FE_LIMIT | R, W | 64 | limit of each handshake phase, units of 16 clk500 cycles |
| 0xC | ERRORS | R | 0 | PRBS7 checker errors, saturating at 255 |
| 0xD | CODE_A | R | 0 | crossing code of the sweep with cal_swap low |
| 0xE | CODE_B | R | 0 | crossing code of the sweep with cal_swap high |
| 0xF | PATTERN | R, W | 0x55 | pattern byte, sent four times a word |
