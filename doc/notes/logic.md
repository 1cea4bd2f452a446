# Lane logic

The logic feeds the serializer and trains the lane. It runs on clk2g from the lane and on clk500, which the top divides from clk2g by four with a two-bit counter. Five SystemVerilog files in `rtl/` hold one module each.

| Module | Clock | Function |
|---|---|---|
| `tx_top` | both | resets, clock divider, data source, tap decoder, instances |
| `tx_gearbox` | clk2g | 32:8, loads a word when its phase counter is 0, d8[0] leaves first |
| `tx_prbs` | clk500 | PRBS7 (x^7 + x^6 + 1) words from seed 7f, and a checker with a saturating count |
| `tx_seq` | clk500 | calibration of the trim code, then the search for the tap code |
| `tx_regs` | clk500 | register port, read data one cycle after the address |

## Clocks and resets

rstb clears every flop asynchronously, so every output has its reset value while rstb is low, even with clk2g stopped (the lane's clkdiv holds c2g still during reset). Each domain releases through its own two-flop synchroniser. The clk500 divider and the gearbox count leave reset together, so the gearbox loads a word three clk2g cycles after clk500 rises and one cycle before the next rise.

The word is PRBS7 with bit 0 the earliest bit, the same sequence as `donbridge/prbs.py`, or the PATTERN register repeated four times when CONTROL bit 1 is set. The checker takes its first word after reset or a clear as the seed and then compares every bit with its own sequence, so each wrong bit counts once. The first word must therefore be clean.

## Ports of tx_top

| Port | Direction | Function |
|---|---|---|
| clk2g, rstb | in | 2 GHz clock from the lane, asynchronous reset (active low) |
| clk500 | out | clk2g / 4, the clock of the register port and the checker input |
| word[31:0] | out | word into the gearbox |
| d8[7:0] | out | d0..d7 to the serializer |
| chk_word[31:0], chk_valid | in | words into the PRBS checker, on clk500 |
| tap[11:0] | out | thermometer, cells 0 to n-1 join the post tap |
| trim[5:0], bias[3:0] | out | trim code of the termination, bias code |
| tc[5:0] | out | code of the calibration replica, which the sweep drives |
| cal_en, cal_swap, cal_strobe | out | calibration currents on, legs and comparator inputs exchanged, comparator strobe |
| cmp_out | in | asynchronous, 1 when rep is above rext in both swap states |
| fe_req | out | request for the far end's eye metric |
| fe_valid, fe_metric[7:0] | in | answer from the far end, metric held while fe_valid is high |
| cal_done, cal_timeout, seq_done, seq_timeout | out | training status |
| addr[4:0], wdata[7:0], wen, rdata[7:0] | in, out | register port |

## Registers

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | W, R | 0x00 | 0 start training (pulse, reads 0), 1 pattern source, 2 clear the checker (pulse, reads 0) |
| 0x1 | STATUS | R | 0x00 | 0 cal_done, 1 cal_timeout, 2 seq_done, 3 seq_timeout, 4 busy, 5 checker locked |
| 0x2 | TRIM | R | 32 | trim code in use |
| 0x3 | TAP | R, W | 9 | tap code in use; a write takes effect while training is idle and is clamped at 12 |
| 0x4 | BIAS | R, W | 8 | bias code [3:0] |
| 0x5 | TRIM_DEFAULT | R, W | 32 | trim code after a calibration time-out [5:0] |
| 0x6 | TAP_DEFAULT | R, W | 9 | tap code after a search time-out, clamped at 12 |
| 0x7 | SETTLE | R, W | 8 | clk500 cycles after each trim code change |
| 0x8 | DECIDE | R, W | 1 | clk500 cycles after the strobe, before the synchroniser's two |
| 0x9 | TAP_SETTLE | R, W | 16 | clk500 cycles after each tap code change |
| 0xA | CAL_LIMIT | R, W | 32 | calibration cycle limit in units of 256 clk500 cycles |
| 0xB | FE_LIMIT | R, W | 64 | limit of each handshake phase in units of 16 clk500 cycles |
| 0xC | ERRORS | R | 0 | checker error count, saturating at 255 |
| 0xD | CODE_A | R | 0 | crossing of the sweep with cal_swap low |
| 0xE | CODE_B | R | 0 | crossing of the sweep with cal_swap high |
| 0xF | PATTERN | R, W | 0x55 | pattern byte, sent as a 32-bit word of four copies |
| 0x10 | CM_WAIT | R, W | 32 | common-mode recovery after calibration in units of 256 clk500 cycles |

Writes to the read-only registers are ignored, and addresses 0x11 to 0x1F read 0. Writes take one clk500 cycle, and a read returns the register one cycle after its address.

## Sequencer

Writing 1 to CONTROL bit 0 clears the status and starts calibration with cal_en high.

- The sweeps drive tc, the code of the 1 kohm calibration replica. trim, which the termination takes, keeps its value through calibration and takes the result only at its end, so vcmref does not ride the sweep.
- Each sweep starts at tc = 0, the highest resistance, and steps the code up by one. The first sweep runs with cal_swap low and the second with cal_swap high.
- At every code the sequencer waits SETTLE + 1 cycles, raises cal_strobe for one cycle, then waits DECIDE + 2 cycles and one more before it uses the synchronised cmp_out. cmp_out passes two flops, so the comparator has (DECIDE + 2) clk500 cycles from the rising strobe to decide, 6 ns with the reset values. The previous decision is never read. One code takes SETTLE + DECIDE + 5 cycles, 14 with the reset values.
- A crossing is the first code that reads below (0) after a code that read above (1). The result is floor((CODE_A + CODE_B) / 2), which always lands on one of the two codes that bracket the offset-free crossing. Rounding up can land a step beyond them.
- A first code that already reads below (rext high or open), a sweep that reaches code 63 still above (rext low), or CAL_LIMIT × 256 cycles since the start ends calibration with cal_timeout and TRIM_DEFAULT on trim. Two full sweeps take 1792 cycles with the reset values, against a limit of 8192. A larger SETTLE needs a larger CAL_LIMIT.
- tc returns to 0 at either ending.

When vcmref rode on the trim code it stepped at the end of calibration (from about 440 to 355 mV at ss), and the common-mode loop took microseconds to follow. vcmref is now vdd/2 from vcm_divider and does not move at cal_done (doc/notes/driver_common_mode.md), but the term still takes the new trim there. The search therefore still starts CM_WAIT × 256 cycles after either ending of calibration, 16.4 us with the reset value, which is far longer than the recovery that the cmfb bench now measures (under 0.2 us at every corner). The loop's start from rest after power-up has not been simulated, and the wait is kept for it.

The search follows the wait. For each tap code from 0 to 12 it sets the code and waits TAP_SETTLE + 1 cycles. It then waits until both flops of the fe_valid synchroniser read low, so that an answer still standing from the settling code is never taken, and raises fe_req. It samples fe_metric while the synchronised fe_valid is high, drops fe_req, and waits for fe_valid to fall. Each of the three waits has its own limit of FE_LIMIT × 16 cycles. A missed limit ends the search with seq_timeout, fe_req low and TAP_DEFAULT on the tap. Otherwise the highest metric wins, and a tie keeps the lower code, which has the larger main cursor. The tap code is clamped at 12 at every write (TAP, TAP_DEFAULT and the search), and the decoder turns it into tap[11:0].

## Bench

The cocotb bench in `tests/logic/` runs the RTL in Icarus with the link model's plant at both ends of the loops. `donbridge/plant.py` reads a plant file and models zq_comp and the far end as follows.

- The comparator decides only on the rising cal_strobe, decision_delay_ps later, holds the decision, and starts at 0 from reset.
- The calibration replica follows a new tc replica_settle_ps late.
- The far end answers 0 (a closed eye) until cm_recovery_ps after cal_en falls, as the driver's common mode recovers after the trim change.
- The far end answers each fe_req 40 ns later with fe_metric = min(255, eye rounded half up), and drops fe_valid 10 ns after fe_req falls. Between answers it drives 0xA5 on fe_metric, so a read outside the handshake shows.

Every calibration case also checks R3 and T4, and that trim holds still through calibration. cal_swap must be low at every strobe of the first sweep and high at every strobe of the second, and cal_en must be high at each strobe. Exactly one strobe must come between two reads of cmp_out, the read must be late enough for that strobe's decision to pass both flops, and the value read must be that decision.

The corner cases read `tests/cases/plant_tt.json`, `plant_ss.json` and `plant_ff.json` from the link model. The other calibration cases run on a reference plant made in `donbridge/plant.py` (an ideal ladder with 1 kohm at code 32 and no simulation behind it), with rext placed so that the offset-free crossing sits at a chosen fractional code. A comparator offset of n steps is n times the replica's voltage step at the crossing. The reference plant takes zq_comp's decision delay (123 ps) and the common-mode recovery (7.9 us) measured at ss, and every search case fails if a metric was taken before the recovery had passed.

| Cases | Count | Pass when |
|---|---|---|
| plant_tt, plant_ss, plant_ff | 3 | trim brackets the plant's crossing, CODE_A and CODE_B are the plant's own crossings, tap is the plant's best |
| rext_high (1.6 kohm), rext_low (700 ohm), rext_open | 3 | cal_timeout, trim 32 |
| cycle_limit (CAL_LIMIT = 1) | 1 | cal_timeout, trim 32 |
| crossing at 20.1, 20.5, 20.6, 20.9 with offsets 0, ±0.45 and ±3 steps | 20 | trim is one of the two bracketing codes |
| ical mismatch of ±1.5% at 20.6 | 2 | as above |
| decision delay of 123 ps (measured at ss), 246 ps and 5.9 ns at 20.6 with +0.45 step | 3 | as above |
| common-mode recovery of 7.9 us (measured at ss) and 16.0 us, eye best at code 0 | 2 | tap is the plant's best, no metric taken before the recovery |
| fe_valid never comes | 1 | seq_timeout, tap 9 |
| fe_valid with metric 255 during the tap settle, as a short pulse and held past it | 2 | tap is the plant's best |
| eye tables: best inside, at 0, at 11, at 12 (the top), a tie, flat, saturated, rounding, closed | 9 | tap is the plant's best, lowest code on a tie |
| PRBS7 words, gearbox order, pattern source | 3 | words and serial bits follow PRBS7 from a word's bit 0 |
| checker with 61 injected errors, then 320 errors and a clear | 2 | count exactly 61, then 255, then 0 |
| register reset values, writes and reads, tap clamp | 3 | every register and port as the map says, tc 0 after reset |
| reset with clk2g never started, and with clk2g stopped after a run | 2 | no unknown output bit, reset values back |

The 5.9 ns delay sits just inside the default wait of 6 ns. At 6.1 ns the same case times out, so the case stresses the wait.

## Results

The logic bench (`signoff sim signoff/tx.toml logic --corner tt -j 1`, commit 41bb895) ran the RTL in Icarus 13 under cocotb 2.1 on the plant model. It printed `failures = 3`, `cal_timeouts = 3` and `reset_unknown_bits = 0` over 55 cases. The three missed cases are plant_tt, plant_ss and plant_ff, whose committed plant files predate the key cm_recovery_ps and fail to load until `make plants` remakes them. Every other case passed. In a copy of the same commit whose plant_tt.json and plant_ss.json were the train bench's own plants of 41bb895 at tt and ss, both corner cases passed as well. The bench takes about 150 s of one core, most of it in the 16.4 us common-mode wait of each training case.

The fault `tests/faults/cmp_read_early.patch` makes the sequencer read cmp_out right after the strobe pulse. In a copy of ef1d03b (the same RTL and bench) the bench then missed 45 of 55 cases, since each read returns the previous decision.

Yosys 0.69 (`read_slang` of the five files, `synth -top tx_top`) reads and synthesises every module and infers no latch. Its only warning is ABC's remark that one network is combinational. We have not run the OpenROAD flow.
