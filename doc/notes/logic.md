# Lane logic

The logic feeds the serializer and trains the lane. It runs on clk2g from the lane and on clk500, which the top divides from clk2g by four with a two-bit counter. Five SystemVerilog files in `rtl/` hold one module each.

| Module | Clock | Function |
|---|---|---|
| `tx_top` | both | resets, clock divider, data input and source select, tap decoder, instances |
| `tx_gearbox` | clk2g | 32:8, loads a word when its phase counter is 0, d8[0] leaves first |
| `tx_prbs` | clk500 | PRBS7 (x^7 + x^6 + 1) words from seed 7f, and a checker that locks by itself and keeps a saturating count |
| `tx_seq` | clk500 | calibration of the trim code, then the search for the tap code |
| `tx_regs` | clk500 | register port, read data one cycle after the address |

## Clocks and resets

rstb clears every flop asynchronously, so every output has its reset value while rstb is low, even with clk2g stopped (the lane's clkdiv holds c2g still during reset). Each domain releases through its own two-flop synchroniser. The clk500 divider and the gearbox count leave reset together, so the gearbox loads a word three clk2g cycles after clk500 rises and one cycle before the next rise.

## Data source

The gearbox takes a 32-bit word on every clk500 cycle and sends bit 0 first. The SOURCE field of CONTROL (bits 4:3) picks the word:

| SOURCE | Word |
|---|---|
| 0 (reset), 3 | PRBS7, the same sequence as `donbridge/prbs.py` |
| 1 | the PATTERN register, four copies |
| 2 | the user's word on `data[31:0]` |

`data` is registered on the rising clk500, so it is timed as an input on that clock. A word sampled on one clk500 edge is loaded by the gearbox three clk2g cycles later. d8 then carries its bits 0 to 7 for one clk2g cycle, and bits 8 to 15, 16 to 23 and 24 to 31 on the three cycles after that.

While training runs (busy high), the word is PRBS7 whatever SOURCE says, because the far end cannot rank an eye on an idle user word. The selected source returns on the clk500 edge that raises seq_done or seq_timeout.

Two hazards follow from the register map:

- Every CONTROL write also writes SOURCE. A write that starts training or clears the checker must therefore carry the source wanted afterwards.
- A TAP write moves the tap code between two bits of the running stream. While user data flows it can corrupt a bit or two at the far end.

## PRBS checker

The checker compares each word on chk_word, taken on clk500 while chk_valid is high, with PRBS7. It keeps a window of the last seven bits and predicts the next 32 from it.

- While unlocked, the window takes the last seven bits of every word, so a word that breaks the prediction seeds the checker again. A word that matches counts as clean. An all-zero window never counts, because PRBS7 never holds seven zeros in a row, so a dead input stays unlocked.
- Lock comes after the seed word and four clean words. A clean stream locks on its fifth word, and one whose seed window holds a wrong bit locks on its sixth.
- Once locked, the window follows the checker's own sequence, so each wrong bit counts once in ERRORS, which saturates at 255. Nothing is counted while unlocked.
- A word with 8 or more wrong bits drops lock and seeds the checker from that word. After a one-bit slip every whole word has at least 10 of its 32 bits wrong (16 on average), while 8 errors in one word of a running link have no credible rate. The word's wrong bits are counted, so a slip still shows in ERRORS after the checker has locked again.
- A clear (CONTROL bit 2) zeroes the count and drops lock, and the next word seeds the checker.

## Ports of tx_top

| Port | Direction | Function |
|---|---|---|
| clk2g, rstb | in | 2 GHz clock from the lane, asynchronous reset (active low) |
| clk500 | out | clk2g / 4, the clock of the register port, the data input and the checker input |
| data[31:0] | in | user word on clk500, bit 0 sent first |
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
| 0x0 | CONTROL | W, R | 0x00 | 0 start training (pulse, reads 0), 2 clear the checker (pulse, reads 0), 4:3 SOURCE |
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
| 0x10 | CM_WAIT | R, W | 160 | common-mode recovery after calibration in units of 256 clk500 cycles |

Writes to the read-only registers are ignored, and addresses 0x11 to 0x1F read 0. Bits 1 and 5 to 7 of CONTROL are not stored and read 0. Writes take one clk500 cycle, and a read returns the register one cycle after its address. A CONTROL write always writes SOURCE along with its pulses.

## Sequencer

Writing 1 to CONTROL bit 0 clears the status and starts calibration with cal_en high.

- The sweeps drive tc, the code of the 1 kohm calibration replica. trim, which the termination takes, keeps its value through calibration and takes the result only at its end, so vcmref does not ride the sweep.
- Each sweep starts at tc = 0, the highest resistance, and steps the code up by one. The first sweep runs with cal_swap low and the second with cal_swap high.
- At every code the sequencer waits SETTLE + 1 cycles, raises cal_strobe for one cycle, then waits DECIDE + 2 cycles and one more before it uses the synchronised cmp_out. cmp_out passes two flops, so the comparator has (DECIDE + 2) clk500 cycles from the rising strobe to decide, 6 ns with the reset values. The previous decision is never read. One code takes SETTLE + DECIDE + 5 cycles, 14 with the reset values.
- A crossing is the first code that reads below (0) after a code that read above (1). The result is floor((CODE_A + CODE_B) / 2), which always lands on one of the two codes that bracket the offset-free crossing. Rounding up can land a step beyond them.
- A first code that already reads below (rext high or open), a sweep that reaches code 63 still above (rext low), or CAL_LIMIT × 256 cycles since the start ends calibration with cal_timeout and TRIM_DEFAULT on trim. Two full sweeps take 1792 cycles with the reset values, against a limit of 8192. A larger SETTLE needs a larger CAL_LIMIT.
- tc returns to 0 at either ending. cal_en, cal_swap and cal_strobe fall on the clk500 edge that raises cal_done or cal_timeout, so the two 350 uA calibration currents never flow outside calibration.

The offset moves the two sweeps' crossings in opposite directions, so a crossing near either end of the range can push one sweep off it. With the crossing at code 1.6, an offset of 1.5 steps still leaves one sweep crossing at code 1, but an offset of 3 steps makes the first code of the other sweep read below, which ends in cal_timeout. At code 61.4 the same offsets put one crossing at code 63, or take that sweep to code 63 still above. The usable range of rext therefore shrinks by the comparator's offset, in trim steps, at each end.

The search starts CM_WAIT × 256 cycles after either ending of calibration, 81.9 us with the reset value of 160. The wait is set by the common-mode loop's start from rest. After power-up vbn starts at 0 and the OTA slews it at about 5.7 mV/us, so ctap settles 69.1 us after the supply comes up at ss, against 47.7 us at tt and 36.7 us at ff (doc/notes/cmfb.md). A training that starts at power-up reaches the search after the two sweeps (1792 cycles) and the wait (40960 cycles), 42752 cycles or 85.5 us, which leaves 24% of margin over ss. The row cmfb_power_up holds the start under that sum. The reset value of 32 (16.4 us) covered only the recovery after cal_done.

The wait also covers that recovery. When vcmref rode on the trim code it stepped at the end of calibration (from about 440 to 355 mV at ss), and the loop took 7.9 us to follow. vcmref is now vdd/2 from vcm_divider and does not move at cal_done (doc/notes/driver_common_mode.md), and the recovery from the new trim is under 0.2 us at every corner. A training started later, with the loop already settled, can therefore run with a shorter CM_WAIT.

The search follows the wait. busy stays high through calibration, the wait and the search, and falls with seq_done or seq_timeout, so fe_req and busy are low whenever training is not running. For each tap code from 0 to 12 it sets the code and waits TAP_SETTLE + 1 cycles. It then waits until both flops of the fe_valid synchroniser read low, so that an answer still standing from the settling code is never taken, and raises fe_req. It samples fe_metric while the synchronised fe_valid is high, drops fe_req, and waits for fe_valid to fall. Each of the three waits has its own limit of FE_LIMIT × 16 cycles. A missed limit ends the search with seq_timeout, fe_req low and TAP_DEFAULT on the tap. A fe_valid that is high before the request and stays high keeps fe_req from ever rising, and one that never falls after an answer runs out the third wait. Both end in this way. Otherwise the highest metric wins, and a tie keeps the lower code, which has the larger main cursor. The tap code is clamped at 12 at every write (TAP, TAP_DEFAULT and the search), and the decoder turns it into tap[11:0].

## Bench

The cocotb bench in `tests/logic/` runs the RTL in Icarus with the link model's plant at both ends of the loops. `donbridge/plant.py` reads a plant file and models zq_comp and the far end as follows.

- The comparator decides only on the rising cal_strobe, decision_delay_ps later, holds the decision, and starts at 0 from reset.
- The calibration replica follows a new tc replica_settle_ps late.
- The far end answers 0 (a closed eye) until cm_recovery_ps after cal_en falls, as the driver's common mode recovers after the trim change.
- The far end answers each fe_req 40 ns later with fe_metric = min(255, eye rounded half up), and drops fe_valid 10 ns after fe_req falls. Between answers it drives 0xA5 on fe_metric, so a read outside the handshake shows.

Every calibration case also checks R3 and T4, and that trim holds still through calibration. cal_swap must be low at every strobe of the first sweep and high at every strobe of the second, and cal_en must be high at each strobe. Exactly one strobe must come between two reads of cmp_out, the read must be late enough for that strobe's decision to pass both flops, and the value read must be that decision.

Every training case ends by checking that cal_en, cal_swap, cal_strobe and fe_req are low, that busy is low in the sequencer and in STATUS, and that tc is 0. cal_en must rise and fall exactly once, on the clk500 edge that raises cal_done or cal_timeout. The case's record holds both cycle numbers.

The corner cases read `tests/cases/plant_tt.json`, `plant_ss.json` and `plant_ff.json` from the link model. The other calibration cases run on a reference plant made in `donbridge/plant.py` (an ideal ladder with 1 kohm at code 32 and no simulation behind it), with rext placed so that the offset-free crossing sits at a chosen fractional code. A comparator offset of n steps is n times the replica's voltage step at the crossing. The reference plant takes zq_comp's decision delay (123 ps) and the common-mode recovery (7.9 us) measured at ss, and every search case fails if a metric was taken before the recovery had passed.

| Cases | Count | Pass when |
|---|---|---|
| plant_tt, plant_ss, plant_ff | 3 | trim brackets the plant's crossing, CODE_A and CODE_B are the plant's own crossings, tap is the plant's best |
| rext_high (1.6 kohm), rext_low (700 ohm), rext_open | 3 | cal_timeout in the first sweep, trim 32, CODE_A and CODE_B 0 |
| cycle_limit (CAL_LIMIT = 1) | 1 | as above |
| crossing at 20.1, 20.5, 20.6, 20.9 with offsets 0, ±0.45 and ±3 steps | 20 | trim is one of the two bracketing codes |
| crossing at 1.6 and at 61.4 with offsets of ±1.5 steps | 4 | as above, with one sweep crossing at code 1 or 63 |
| crossing at 1.6 and at 61.4 with offsets of ±3 steps | 4 | cal_timeout in the sweep that the offset pushes off the range, trim 32, CODE_A the plant's when the second sweep times out |
| ical mismatch of ±1.5% at 20.6 | 2 | trim is one of the two bracketing codes |
| decision delay of 123 ps (measured at ss), 246 ps and 5.9 ns at 20.6 with +0.45 step | 3 | as above |
| common-mode recovery of 7.9 us (measured at ss) and 80.0 us, eye best at code 0 | 2 | tap is the plant's best, no metric taken before the recovery |
| fe_valid never comes | 1 | seq_timeout, tap 9, one fe_req at code 0 |
| fe_valid high from before training on | 1 | seq_timeout, tap 9, fe_req never raised |
| fe_valid never falls after the answer at code 0 | 1 | seq_timeout, tap 9 |
| fe_valid with metric 255 from before training until 18 us after calibration, 1.6 us into the first wait for it to clear | 1 | tap is the plant's best, fe_req never rises while fe_valid is high |
| fe_valid with metric 255 during the tap settle, as a short pulse and held past it | 2 | tap is the plant's best |
| eye tables: best inside, at 0, at 11, at 12 (the top), a tie, flat, saturated, rounding, closed | 9 | tap is the plant's best, lowest code on a tie |
| user data selected (word 0000ffff) through a whole training | 1 | three PRBS7 words in a row after every fe_req, the data word back after training |
| PRBS7 words, gearbox order, pattern source and SOURCE 3 | 3 | words and serial bits follow PRBS7 from a word's bit 0, the pattern on d8 |
| eight distinct words on `data` | 1 | every one of the 256 bits on its d8 line at the fixed latency |
| checker on 40 clean words, and with one wrong bit | 2 | locked with 0, and with exactly 1 |
| checker on 40 all-zero words, then 10 clean words | 1 | unlocked with 0, then locked with 0 |
| checker with a wrong bit in the first word, at bit 28 and at bit 3 | 1 | unlocked on the word before the sixth (bit 28) or fifth (bit 3), locked on it, 0 errors after 30 words |
| checker with a bit lost at a word boundary, then a bit repeated within a word | 1 | unlocked after each slip, locked again on the fifth word after it, count exactly the wrong bits of the words up to the drop |
| checker with 1 to 7 wrong bits in some words, then a word with 8 | 1 | locked with the exact count, then unlocked with 8 more |
| checker with 7 wrong bits in each of 40 words, a clear, then 10 clean words | 1 | locked with 255, then unlocked with 0, then locked with 0 |
| register reset values, writes and reads, tap clamp | 3 | every register and port as the map says, tc 0 after reset |
| reset with clk2g never started, and with clk2g stopped after a run | 2 | no unknown output bit, reset values back |

The 5.9 ns delay sits just inside the default wait of 6 ns. At 6.1 ns the same case times out, so the case stresses the wait.

The corner cases and the two recovery cases run with CM_WAIT at its reset value of 160, and the 80.0 us recovery sits just inside that wait (81.92 us). Every other training case writes CM_WAIT = 32 before the start to keep the bench short.

## Results

The logic bench (`signoff sim signoff/tx.toml logic -j 1`, commit b840884, CM_WAIT 160 at reset) ran the RTL in Icarus 13 under cocotb 2.1 on the plant model. It printed `failures = 0`, `cal_timeouts = 3` and `reset_unknown_bits = 0` over 74 cases, with the committed plant files of 699c085 in the corner cases. The corner cases ran 42118 to 43042 clk500 cycles and the two recovery cases 42230. It took 77.7 s of one core, against 69.6 s for the tree of d15e0bc (CM_WAIT 32) in the same conditions, and each of the five cases at the reset wait took 3.5 to 5.6 s (wall time in the results file) against 1.5 s or less for the others. The same command at fafed87 took 146 s for 56 cases, most of it in a clock that toggled from Python through the common-mode wait of each training case. The clock now toggles in cocotb's GPI layer. The train bench's RTL run shares the harness (`python -m donbridge.rtl tests/cases/plant_tt.json`) and gave trim 32 and tap 11 on the tt plant in 5.7 s, against 2.8 s with CM_WAIT 32. On the ss and ff plants it gave trim 50 and 17, tap 11 at both, in 6.7 and 6.1 s.

The fault `tests/faults/cmp_read_early.patch` makes the sequencer read cmp_out right after the strobe pulse. In a copy of b840884 with the patch the bench missed 58 of 74 cases, since each read returns the previous decision, and `cal_timeouts` fell to 0 because the three out-of-range cases failed. That run took 72.0 s, against 59.8 s on d15e0bc.

We also ran the following slips in copies of a62a1d0 (the RTL of 64a0f20), each against the cases named, not the whole bench. Every one failed at least one of its cases.

| Slip | Cases run | Failed |
|---|---|---|
| checker of fafed87 (seed from the first word) | the seven checker cases | dead, seed_error, slip, count |
| SLIP_BITS 9 | the seven checker cases | count |
| LOCK_WORDS 3 | the seven checker cases | seed_error, slip |
| slip word not counted | the seven checker cases | slip, count |
| cal_en left high at the end of calibration | seven training cases and data_input_order | all seven training cases |
| cal_en falling one cycle after cal_done | as above | all seven training cases |
| fe_req left high after a search time-out | as above | fe_valid_missing |
| no PRBS7 during training | as above | data_during_search |
| `data` not registered | as above | data_input_order |
| halves of the user word exchanged | as above | data_input_order, data_during_search |
| fe_req raised without waiting for fe_valid to clear | fe_valid_stale, fe_valid_stuck_high, fe_valid_early_held | all three |

Yosys 0.69 reads and synthesises the five files with `read_slang rtl/*.sv --top tx_top; synth -top tx_top` and infers no latch, and its `check` finds no problem. The functions assign their names in place of `return`, so Yosys's own front end (`read_verilog -sv`) reads and synthesises them too. The only warnings are ABC's remarks that a network is combinational (one with slang, one a module with the stock front end). The OpenROAD flow of the logic is described in flow.md.
