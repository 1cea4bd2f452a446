# donbridge

donbridge is a 16 Gb/s NRZ transmitter lane on ASAP7 low-threshold FinFETs at 0.7 V, designed at
transistor level. A 32-bit word at 500 MHz enters an RTL gearbox, which hands eight bits per 2 GHz
cycle to an 8:4 latch-mux stage and two quarter-rate 4:1 muxes on four 4 GHz phases. CMOS
predrivers steer 32 unit cells of a segmented constant-current bridged-switch current-source
(BSCS) bridge. Every unit cell steers its current all the time, and a de-emphasis code only moves
cells between the main and the inverted post-cursor stream, so the bridge is built to draw the
same current for every bit and every code (0 to 12 cells on the post tap). The lane does not show that yet within the
specification's 5% (see the results). Each output reaches its pin through a T-coil, with the
bridge and the ESD at the coil's centre tap and one half of the trimmed 100 ohm termination at
its far end. The termination's centre tap closes a common-mode loop around a symmetrical OTA that
holds it at vdd/2 from a resistor divider, and a bias DAC sets the bridge current from the bench
reference. The RTL sequencer calibrates the
trim against a transistor comparator and a 1 kohm replica, and trains the de-emphasis code on a
bit-by-bit link model fitted to transistor runs of the driver's pads. The transistor lane then
runs at the codes it found, through a 14 dB stripline channel to a far-end slicer.

```
 word[31:0] +-----------+ d0..d7   +-------+ q0..q3 +---------------+ main, post +-------------+ gp gpb gn gnb +------------------+ ctrp  +-------+  txp
 500 MHz -->| tx_gearbox|--------->| mux84 |------->| mux41 (main)  |----------->| 32 x predrv |-------------->| 32 x bridge_cell |------>| tcoil |--> pad --> channel --> far end
            |  (RTL)    | 2 GHz    +-------+        | mux41 (post)  |            +-------------+   tap0..11    +------------------+------>| tcoil |--> pad --> channel --> slicer
            +-----------+              ^ c2g        +---------------+                   ^                    vbp ^     vbn ^     ctrn  +-------+  txn
                 ^ clk2g               |                ^ k0..k3, kb0..kb3              | tap code            |         |      (esd)      | termp, termn
  ck0..ck270 --> clkbuf --> clkdiv ----+----------------+                  tx_seq, tx_regs, tx_prbs      bias_dac    cmfb <-- ctap <-- term (trim t0..t5)
  (4 GHz)                                                                  (RTL): trim, tc, tap, bias    b0..b3       ^
                                                                                ^ cmp_out                    |        vcmref <-- vcm_divider (vdd/2)
                                                                                +------ zq_comp <-- rep <-- cal_replica (tc0..tc5), rext pin
```

## Results

Every figure below comes from the transistor schematics in ngspice (no layout is extracted on
ASAP7), except those marked model, which come from the link model fed by transistor block runs
at the same corner. Limits are the specification's. Where a row is not met, or its bench is not
built yet, it stands in `signoff/pending`. All figures are from run G (below).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bits wrong / bits compared at the far-end slicer | 0 / >= 127 | 0 / 142 | 0 / 142 | 0 / 143 |
| Far-end eye height at the trained codes | >= 30 mV | 73.9 | 66.7 | 75.9 |
| Far-end eye width at the trained codes | >= 0.45 UI | 0.71 | 0.65 | 0.75 |
| Ripple on the die supply | <= 35 mVpp | 8.0 | 7.0 | 10.0 |
| Bridge current, UI-average variation in the lane | <= 5% | 13.8 (unmet) | 8.7 (unmet) | 16.7 (unmet) |
| Bridge current, driver PRBS7 at tap codes 0 and 11 (project row, now 0 and 12) | <= 5% | 14.2 (unmet) | 7.5 (unmet) | 10.1 (unmet) |
| Energy, 8:4 stage to pad | <= 0.7 pJ/bit (stretch 0.5) | 0.314 | 0.285 | 0.353 |
| Swing at the pad, de-emphasis off | >= 300 mVppd | 398 | 391 | 408 |
| Common mode, vdd 0.665 to 0.735 V | 325 to 375 mV | 343.8 to 348.1 | 356.6 to 361.3 | 340.1 to 349.0 |
| Differential impedance after calibration | 90 to 110 ohm | 100.4 | 99.6 | 96.1 |
| Return loss to 4 GHz / 4 to 8 GHz | >= 10 / >= 7 dB | 39.4 / 21.4 | 26.8 / 16.4 | 25.1 / 25.0 |
| Trim and tap codes found by the RTL against zq_comp and the model | | 32, 11 | 50, 11 | 17, 11 |
| Far-end eye height, model, at the trained codes | >= 30 mV | 76.2 | 67.7 | 77.5 |
| Eye height at 1e-12, model estimate | >= 20 mV (stretch) | 74.7 | 66.4 | 75.9 |
| Model against lane, eye height | <= 20% | 3.2 | 1.6 | 2.2 |
| Serializer handover margin | >= 40 ps (design target) | 65.2 | 47.9 | 50.9 |
| CMFB phase margin, driver / lane load | >= 60 deg (design target) | 87.7 / 83.9 | 89.5 / 88.8 | 86.9 / 81.8 |
| Common-mode recovery after cal_done | <= 16.4 us (CM_WAIT) | 0 | 7.9 | 1.1 |
| zq_comp decision delay / offset | <= 3 ns / 10 mV | 94 ps / -0.26 mV | 123 ps / 0.00 mV | 74 ps / 0.01 mV |
| Logic bench: failed cases, rext cases in cal_timeout, unknown bits after reset | 0, >= 3, 0 | 0 of 55, 3, 0 | | |
| Channel loss at 8 GHz (model) | 14 dB | 14.0 | | |

Run G predates the tap range of 0 to 12, vcmref from vcm_divider, the wider CMFB OTA, the
deemph and mismatch benches and the supply-split headroom rows. The rows that those changes
moved or added were run since on single benches, each at the commit named (schematic,
`signoff sim signoff/tx.toml BENCH --corner C --at wire_scale=1 -j 1`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Swing at the pad, de-emphasis off | >= 300 mVppd | 397.7 | 393.0 | 405.2 | driver, 33d96a8 |
| Common mode, vdd 0.665 to 0.735 V | 325 to 375 mV | 334.6 to 369.2 | 336.6 to 371.0 | 334.6 to 369.3 | driver, 33d96a8 |
| Top / bottom source margin, vddb 35 mV below and above vdd | >= 0 mV | 58.2 / 80.6 | -7.4 (unmet) / 25.9 | 97.9 / 115.2 | driver, cd51540 |
| CMFB phase margin, driver / lane load | >= 60 deg (design target) | 86.9 / 83.0 | 89.2 / 88.3 | 85.9 / 80.4 | cmfb, 33d96a8 |
| Common-mode recovery after cal_done | <= 16.4 us (CM_WAIT) | 0 | 0.00008 | 0.150 | cmfb, 33d96a8 |
| De-emphasis at code 0 | -0.5 to 0.5 dB | -0.0005 | -0.0010 | -0.0008 | deemph, e111176 |
| De-emphasis range, codes 0 to 11 | >= 9 dB | 10.03 | 9.98 | 10.03 | deemph, e111176 |
| De-emphasis, largest step / reversals | <= 2 dB / 0 | 1.581 / 0 | 1.577 / 0 | 1.580 / 0 | deemph, e111176 |
| Common mode under mismatch, worst of 20 seeds at 0.70 V | 325 to 375 mV | 364.3 | | | mismatch, 33d96a8 |
| Impedance under mismatch, worst seed | 90 to 110 ohm | 96.9 | | | mismatch, 33d96a8 |
| Swing under mismatch, lowest seed | >= 300 mVppd | 332.3 | | | mismatch, 33d96a8 |

The margins with the supply split are the worst of the two splits at each corner's own supply.
The deemph bench at e111176 ran the driver with tap pins tap0 to tap10. Code 12 gives 11.94,
11.83 and 11.93 dB at tt, ss and ff, a step of 1.93 dB, in DC operating points of the driver of
c6c7c2f run outside the bench (`doc/notes/tap_range.md`). The mismatch runs add `--at
vt_sigma=0.025`. At 0.665 and 0.735 V the seeds leave the common-mode window (worst 249.4 and
391.4 mV at ce4ede7, before the wider OTA), which stands in `signoff/pending`
(`doc/notes/mismatch.md`).

Run G is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit
99e77bb; it ended in SIGNOFF OPEN, with every miss listed in `signoff/pending`. The signoff
run took 22.2 minutes of wall time on this 8-core machine and 142.3 CPU minutes summed over every
bench and fault (from `/usr/bin/time`, which `.ci/run` prints), against 59.9 CPU minutes for run F
of 31703e6 before the T-coil, zq_comp and the pad run. The lane bench simulates 208 bits of PRBS7
and compares 142 or 143 at the far end, which proves no error rate, and the model's 1e-12 figure
is an estimate with 300 fs rms random jitter and the measured ripple as a bounded supply term
(`doc/notes/link_model.md`).

The logic bench runs once, in Icarus, with no transistor corner. With the wire loads on the
bridge and the predrivers doubled, the ss lane keeps every bit with an eye of 58.0 mV and 0.57 UI,
and its return loss from 4 to 8 GHz is 17.3 dB (`doc/notes/junction_and_wire_loads.md` has the
rule for the loads). Energy splits into 0.131 pJ/bit on vdd and 0.183 pJ/bit on vddb at tt. The
tt lane bench (block runs, the pad run, training and lane, every ngspice run counted) took 3.7 CPU
seconds a simulated bit over 208 bits with a peak of 367 MB, and its operating point 30 CPU
seconds (29 to 35 at the other corners), while the whole sign-off shared the machine. The pad
run that the model is fitted on took 4.3 to 5.3 CPU minutes in each train and lane bench. The lane and
train benches run the driver's 32 segments as one group for each tap level, every device
multiplied by the group's size (`doc/notes/ngspice_lane_speed.md`). The driver and cmfb benches
run all 32 segments.

![far-end eye at tt](doc/img/eye_tt.png)

The eye above is the far end at tt at the trained codes (trim 32, tap 11), 142 bits, from the
schematic lane of `signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1` (`make plots`)
at commit 99e77bb (eye 73.9 mV, 0.71 UI). The training trace of the same run (both calibration sweeps and
the tap search on the model) is in `doc/img/training_tt.png`.

## Use

Two commands do all the set-up on a fresh machine (a Python venv in `.venv` with the packages of
`requirements.txt`, the xschem netlists with junction areas in `build/netlist`) and then run:

| Command | What it does |
|---|---|
| `make lane` | runs the block runs, the pad run and the link model, the RTL's calibration and training, then the whole lane at the trained codes at tt (`CORNER=ss` or `ff` for the others), and prints its figures |
| `make test` | runs the unit tests of the measurements, the model, the channel, the plant, the de-emphasis choice and the timing |

`make lane` took 11 minutes of wall time at tt after the set-up, from a fresh clone of 99e77bb.
Each ngspice run is shown as it starts and ends, and so is the training step. The bench's figures
and signoff's verdict on each row follow, and the last line of its own says whether the lane ran
to the end and names the rows that it missed, with how many of them stand in `signoff/pending`
(at 99e77bb: "lane at tt ran and missed 1 of 12 rows, 1 of them listed in signoff/pending:
bridge_current"). `make lane` exits 0 when every row of the lane at that corner is met. When a
row is missed or the bench stopped with an error, `signoff sim` exits 1, make adds its own error
line and exits 2, so a lane whose only misses are the listed ones still fails.

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | runs the whole sign-off |
| `make bench-lane` | records the CPU seconds per simulated bit, the operating point's CPU seconds and the peak memory of one tt lane |
| `make crossed` | runs the serializer, cmfb, driver and zqcomp benches at the crossed corners, and the driver, cmfb and train benches at the two coil crossings, where the inductors sit at the other end of their spread from the capacitors (`doc/notes/crossed_corners.md`) |
| `make tapscan` | runs the tt lane at the trained tap code, one code above it and one and two codes below it, and tabulates the lane's and the model's eyes (`doc/notes/tap_scan.md`) |
| `make plots` | remakes the PNG plots in `doc/img` |
| `make plants` | reruns the train bench's block runs at tt, ss and ff and rewrites the logic bench's plant files `tests/cases/plant_*.json` |
| `make channel` | regenerates `bench/channel.spice` from its RLGC model |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
OSDI, xschem, Icarus Verilog 13, GNU make and Python 3.11, with the ASAP7 kit in
`$PDK_ROOT/asap7`. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) are
installed into `.venv` by `make setup`. `signoff run signoff/tx.toml` ends in one verdict line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (clkbuf, clkdiv, mux84, mux41, predrv, bridge_cell, tcoil, esd, pad, term, cmfb, vcm_divider, bias_dac, zq_replica, cal_replica, zq_comp, decap) |
| `spice/` | hand-written levels: serializer, driver and the lane top |
| `rtl/` | the logic: tx_gearbox, tx_prbs, tx_seq, tx_regs and tx_top |
| `bench/` | channel (generated by `donbridge/channel.py`), package, far end, and the serializer's stand-in for the lane's operating point |
| `donbridge/` | benches (lane, train, serializer, cmfb, driver, deemph, zqcomp, mismatch, logic), measurements, the link model, the stimulus pieces, the merged-segment driver netlist, the channel model, the RTL runner and the tap scan's table (`tapscan.py`) |
| `signoff/` | `tx.toml`, the locked `tx.limits.toml` and `pending` |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests, the cocotb cases of the logic (`tests/logic`), plant files and the mismatch seeds (`tests/cases`) and planted faults (`tests/faults`) |
