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

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | nominal | nominal |
| ss | ss | 0.665 V | 100 C | +20% | +10% |
| ff | ff | 0.735 V | 0 C | -20% | -10% |

Every local net carries 0.15 fF of estimated wire, scaled with the capacitors. The channel,
package, reference resistor and far end are bench parts and do not move with the corner.

## Lane

The lane bench sends 208 bits of PRBS7 (32 settling bits, one whole period of 127, and a tail
that covers the far-end latency) through the package, the pads, the 250 mm channel and the far-end
pads into 100 ohm floating, and slices the far-end difference at 0 V at its best phase. It runs
at tap code 11, bias code 8 and the trim code that calibration would reach. These are simulated
bit counts: a run of 143 bits proves no error rate.

| Figure | tt | ss | ss, wire loads x2 | ff | Source |
|---|---|---|---|---|---|
| bits wrong / bits compared | 0 / 143 | 0 / 143 | 0 / 143 | no figure | schematic, run B |
| latency from word launch (UI) | 33.47 | 33.50 | 33.53 | | schematic, run B |
| eye height (mV) | 62.0 | 58.9 | 54.4 | | schematic, run B |
| eye width (UI) | 0.76 | 0.58 | 0.56 | | schematic, run B |
| ripple on the die supply (mVpp) | 5.6 | 4.7 | 5.0 | | schematic, run B |
| bridge current, UI-average variation (%) | 24.7 | 21.1 | 21.7 | | schematic, run B |
| energy, vdd + vddb (pJ/bit) | 0.094 + 0.169 = 0.263 | 0.080 + 0.170 = 0.250 | 0.256 | | schematic, run B |
| trim code | 32 | 49 | 49 | | schematic, run B |

Run B is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit 20d981f. The ff lane found no
operating point in that run, so it has no figure. The bridge-current row is not met: the UI
averages of the bridge supply step between about 3.5 and 4.1 mA with the data.

## Driver and common-mode loop

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| swing at the pad, de-emphasis off (mVppd) | 427 | 420 | 438 | schematic, run B |
| common mode at 0.665 / 0.735 V (mV) | 343.9 / 348.1 | 357.0 / 361.5 | 340.1 / 349.0 | schematic, run B |
| top source saturation margin (mV) | 92 | 4 | 145 | schematic, run B |
| bottom source saturation margin (mV) | 80 | 53 | 97 | schematic, run B |
| bridge current, default code (mA) | 4.10 | 3.99 | 4.21 | schematic, run B |
| CMFB crossover, driver / lane load (MHz) | 0.41 / 0.40 | 0.14 / 0.13 | 0.58 / 0.57 | schematic, run B |
| CMFB phase margin, driver / lane load (deg) | 87.9 / 84.1 | 89.6 / 88.8 | 87.2 / 82.1 | schematic, run B |
| CMFB gain margin, driver / lane load (dB) | 60.5 / 55.7 | 68.6 / 64.8 | 59.4 / 54.6 | schematic, run B |

The nominal supply of each corner is given for the margins and the bridge current (ss at
0.665 V is the worst point).

## Serializer

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| least handover margin (ps) | 55.7 | 42.9 | 44.2 | schematic, run B |
| serial order, post and complement errors | 0 | 0 | 0 | schematic, run B |
| mux41 20-80% edge into 32 predrivers (ps) | 10.3 | 14.3 | 8.4 | schematic, run B |
| clock skew after clkbuf (ps) | 0.82 | 0.99 | 0.69 | schematic, run B |
| latency, clk2g to d0 on main (UI) | 6.84 | 6.78 | 6.88 | schematic, run B |

The data may be launched 0 to 200 ps after the rising clk2g at the lane pins, and the bench runs
alternate words at both ends of that window.

## Crossed corners

Beyond the three locked corners, the serializer, cmfb and driver benches were run once at ss with
0 C, at ff with 100 C and 0.665 V, and with the passives of the opposite corner on ss and on ff
(schematic, run C in `notes/crossed_corners.md`). Every row of those benches was met there. The
least figures were a handover margin of 46.3 ps (ff with slow passives), a top source margin of
5.4 mV (ss with fast passives) and a common mode of 337.9 mV (ss at 0 C and 0.665 V). The lane
was not run at the crossings.

## Channel

The channel is the project's own RLGC stripline model, 14.0 dB down at 8 GHz (model), with a
16-section ladder and an ideal delay line behind it that match the exact line within 0.03 dB to
16 GHz (model, `donbridge/channel.py`). Its loss is plotted in `img/channel_loss.png`. No
compliance with a standard is claimed.

## Not yet characterized

De-emphasis range and steps on a driver bench, calibrated impedance and return loss, mismatch,
the link model and its agreement with the lane, the logic's flow, and the calibration
comparator are not built yet. They are listed in `signoff/pending`.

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
