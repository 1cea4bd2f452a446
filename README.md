# donbridge

donbridge is a 16 Gb/s NRZ transmitter lane on ASAP7 low-threshold FinFETs at 0.7 V, designed at
transistor level. A 32-bit word at 500 MHz enters an RTL gearbox, which hands eight bits per 2 GHz
cycle to an 8:4 latch-mux stage and two quarter-rate 4:1 muxes on four 4 GHz phases. CMOS
predrivers steer 32 unit cells of a segmented constant-current bridged-switch current-source
(BSCS) bridge. Every unit cell steers its current all the time, and a de-emphasis code only moves
cells between the main and the inverted post-cursor stream, so the bridge is built to draw the
same current for every bit and every code (0 to 12 cells on the post tap). The top-side devices
of each cell sit in a quiet n-well of their own, and a small capacitor from vbp to each cell's
bottom node cancels the charge that the top node puts on vbp, so at the default bias code the
UI-average current stays within the specification's 5% at every corner (see the results). At bias
code 15 it exceeds 5% at ss and at ff hot. Each output reaches its pin
through a T-coil, with the bridge and the ESD at the coil's centre tap and one half of the
trimmed 100 ohm termination at its far end. The termination's centre tap closes a common-mode loop around a symmetrical OTA that
holds it at vdd/2 from a resistor divider, and a bias DAC sets the bridge current from the bench
reference. The RTL sequencer calibrates the
trim against a transistor comparator and a 1 kohm replica, and trains the de-emphasis code on a
bit-by-bit link model fitted to transistor runs of the driver's pads. The transistor lane then
runs at the codes it found, through a 14 dB stripline channel to a far-end slicer.

The logic top `tx_top` takes the user's 32-bit word at 500 MHz on `data`, or sends PRBS7 or a
pattern byte, and holds the register port, the calibration and training sequencer and a PRBS7
checker that locks by itself. It goes through the stock OpenROAD flow of the ASAP7 platform
(`flow/`), and its routed layout is timed at the slow and fast corners with a 5% derate.

```
 data[31:0] +-----------+ d0..d7   +-------+ q0..q3 +---------------+ main, post +-------------+ gp gpb gn gnb +------------------+ ctrp  +-------+  txp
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

Every figure below comes from the transistor schematics in ngspice, except those marked model,
which come from the link model fed by transistor block runs at the same corner, and the logic's
slack, which comes from its routed layout with OpenRCX extraction. Nothing analog is drawn on
ASAP7. Limits are the specification's, and the project rows and design targets are marked. Where
a row is not met it stands in `signoff/pending`. All figures are from run O, and
`doc/rows.md` lists every sign-off row with its figure at each point of that run.

| Row | Limit | tt | ss | ff | Result |
|---|---|---|---|---|---|
| PRBS7 bits wrong / bits compared at the far-end slicer | 0 / >= 127 | 0 / 142 | 0 / 142 | 0 / 143 | met |
| Far-end eye height at the trained codes | >= 30 mV | 75.5 | 69.0 | 76.5 | met |
| Far-end eye width at the trained codes | >= 0.45 UI | 0.73 | 0.66 | 0.75 | met |
| Ripple on the die supply, over the first PRBS7 period after 32 settling bits, from their launch at the lane's pins; later periods read higher | <= 35 mVpp | 7.9 | 6.8 | 9.9 | met |
| Bridge current, UI-average variation in the lane, worst of 32 window phases | <= 5% | 4.19 | 4.37 | 4.90 | met |
| Bridge current, driver PRBS7 at tap codes 0 and 12 (project row) | <= 5% | 4.07 | 4.13 | 4.73 | met |
| Bridge current, driver PRBS7, vddb 35 mV below / above vdd (project row) | <= 5% | 4.42 / 3.99 | 5.25 / 3.85 | 4.87 / 4.63 | missed at ss (vddb below) |
| Energy, 8:4 stage to pad | <= 0.7 pJ/bit (stretch 0.5) | 0.310 | | | met |
| Swing at the pad, de-emphasis off | >= 300 mVppd | 398 | 394 | 405 | met |
| Common mode, vdd 0.665 to 0.735 V | 325 to 375 mV | 333.5 to 368.3 | 333.8 to 368.5 | 333.5 to 368.4 | met |
| Common mode at 0.735 V and 100 C, bias code 8 / 15 (project row) | 325 to 375 mV | | | 369.2 / 369.6 | met |
| Common mode, vddb 35 mV below / above vdd (project row) | 325 to 375 mV | 350.9 / 350.9 | 333.7 / 333.8 | 368.3 / 368.4 | met |
| Top / bottom source saturation margin (project rows) | >= 0 mV | 89.5 / 83.9 | 22.4 / 29.8 | 129.2 / 118.6 | met |
| Top source margin, vddb 35 mV below / above vdd (project row) | >= 0 mV | 58.2 / 121.1 | -7.3 / 53.3 | 97.8 / 160.6 | missed at ss (vddb below) |
| Bottom source margin, vddb 35 mV below / above vdd (project row) | >= 0 mV | 87.3 / 80.7 | 34.9 / 25.9 | 122.0 / 115.3 | met |
| Differential impedance after calibration | 90 to 110 ohm | 100.6 | 99.7 | 96.7 | met |
| Return loss to 4 GHz / 4 to 8 GHz, worse of two driver states | >= 10 / >= 7 dB | 25.2 / 25.1 | 28.7 / 18.9 | 20.1 / 18.9 | met |
| De-emphasis at code 0 | -0.5 to 0.5 dB | -0.001 | -0.001 | -0.001 | met |
| De-emphasis range, largest over codes 0 to 12 | >= 9 dB | 12.00 | 11.95 | 12.01 | met |
| De-emphasis, largest step between codes | <= 2 dB | 1.94 | 1.94 | 1.94 | met |
| De-emphasis, codes not above the previous | 0 | 0 | 0 | 0 | met |
| Trim and tap codes found by the RTL against zq_comp and the model |  | 32, 11 | 50, 11 | 17, 11 |  |
| Far-end eye height, model, at the trained codes | >= 30 mV | 74.4 | 68.9 | 77.8 | met |
| Eye height at 1e-12, model estimate, with the die ripple over the first PRBS7 period after 32 settling bits, from their launch at the lane's pins; later periods read higher | >= 20 mV (stretch) | 73.9 | 68.5 | 77.4 | met (stretch) |
| Model against lane, eye height | <= 20% | 1.4 | 0.2 | 1.7 | met |
| Serializer handover margin | >= 40 ps (design target) | 65.2 | 47.9 | 50.9 | met |
| CMFB phase margin, driver / lane load | >= 60 deg (design target) | 86.0 / 82.2 | 88.9 / 88.1 | 84.8 / 79.4 | met |
| Common-mode loop from rest (vbn = 0) until settled (project row) | <= 85.5 us (calibration and CM_WAIT) | 47.1 | 66.0 | 36.4 | met |
| Quiet well from 0 V until within 1 mV of vddb (project row) | <= 85.5 us | 0.59 | 0.77 | 0.42 | met |
| Forward bias in a quiet well, supply ramp from rest in 10 us (project row) | <= 25.7 mV | 6.7 | 8.5 | 5.1 | met |
| Common-mode recovery after cal_done (project row) | <= 16.38 us | 0 | 0 | 0.168 | met |
| zq_comp decision delay / offset | <= 3 ns / 10 mV | 96 ps / 0.00 mV | 127 ps / 0.00 mV | 76 ps / 0.00 mV | met |
| Solver retries, every bench and point (project rows) | 0 | 1 (driver, PRBS7 at tap code 12) | 0 | 0 | missed at tt |
| Common mode, impedance and swing, worst of 20 mismatch seeds at 0.70 V | 325 to 375 mV, 90 to 110 ohm, >= 300 mVppd | 337.7 mV, 97.1 ohm, 332.2 mVppd |  |  | met |
| Logic bench: failed cases, rext cases in cal_timeout, unknown bits after reset | 0, >= 3, 0 | 0 of 74, 3, 0 |  |  | met |
| Logic flow: worst setup / hold slack over the slow and fast corners, extracted layout | >= 0 / >= 0 ns | 0.0432 / 0.0096 |  |  | met |
| Logic flow: detailed-route violations | 0 | 0 |  |  | met |

Run O is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit
333f75a on this 8-core machine, with an empty HOME. It ended in SIGNOFF OPEN with exit 0, with
every miss listed in `signoff/pending`, and CI's pytest run reported 1141 passed. Its signoff run
took 30.6 minutes of wall time (1837 s) and 186.6 CPU minutes summed over every bench and fault
(from `/usr/bin/time`, which `.ci/run` prints), and the whole of `.ci/run` 32.7 minutes. The
machine ran about 2.7 times slower than in the runs before: the serializer bench, whose circuit
and deck did not change, took 181 CPU seconds at tt against 68 in run L (32886f6), and the flow
bench 1621 CPU seconds on four threads against 628. Run L took 13.8 minutes of wall time and
76.6 CPU minutes for its signoff run, and run M, the same tree as run L on the idle machine, 11.6
minutes and 70.8 CPU minutes.
The lane bench simulates 208 bits of PRBS7 and compares 142 or 143 at the far end, which proves
no error rate, and the model's 1e-12 figure is an estimate with 300 fs rms random jitter and the
measured ripple as a bounded supply term (`doc/notes/link_model.md`).

The logic bench runs once, in Icarus, with no transistor corner, and the flow bench once, with
the slow and fast Liberty corners of the ASAP7 cells and a 5% derate (`doc/notes/flow.md`). The
four planted faults each turn a passing row into a failing one: replica_fins (calibration
replica fins, the model eye at ss), post_swap (post and postb exchanged on one predriver,
de-emphasis reversals at tt), cmp_read_early (the sequencer reads the comparator a cycle early,
the logic bench) and clk500_divide_by_2 (clk500 declared as clk2g / 2 in the constraints, setup
slack of the routed logic). The mismatch rows run 20 fixed seeds at tt and 0.70 V only
(`doc/notes/mismatch.md`). At 0.665 and 0.735 V, in recorded runs on the tree of 4014e67 outside CI,
the worst seeds give 316.9 and 377.5 mV with 1 seed outside the window at each end, which stands
in `signoff/pending` (`doc/notes/cmfb_offset.md`). With the wire loads on the bridge and the predrivers doubled, the ss lane keeps
every bit with an eye of 60.4 mV and 0.58 UI, and its return loss from 4 to 8 GHz is 20.4 dB
(run O, `doc/notes/wire_load_study.md`). Energy splits into 0.126 pJ/bit on vdd and 0.183 pJ/bit
on vddb at tt. At a 200 mV common mode the bottom sources leave saturation (-65.6 mV at tt and
-105.9 mV at ss), and the two sources' margins are equal near 350 mV, which is why vcmref is
vdd/2 (`doc/notes/common_mode_200mv.md`, `make cm-study` at 62c1078). The lane and train benches
run the driver's 32 segments grouped by tap level, every device multiplied by the group's size
(`doc/notes/ngspice_lane_speed.md`). The driver and cmfb benches merge all 32 segments into one
at tap code 0, the mismatch bench runs them apart, and the deemph bench merges only the segments
that never join the post tap.

![routed layout of the logic](doc/img/layout.png)

The routed layout of tx_top above (metal 1 to 7) is from the flow's four-thread run at 86deed0
(run F in `doc/notes/flow.md`, whose logic and flow files are those of run L), drawn by
`make layout-image`. Run O's flow gave 43.2 ps of setup slack at the slow corner and 9.6 ps of
hold slack at the fast corner with no route violation.

![far-end eye at tt](doc/img/eye_tt.png)

The eye above is the far end at tt at the trained codes (trim 32, tap 11), 142 bits compared of
208 simulated, from the schematic lane of run H (eye 73.9 mV, 0.72 UI). The training trace of the
same lane bench (both calibration sweeps, the tap search on the model and the far end's metric
against the tap code) is in `doc/img/training_tt.png`, and the link model's eye height against
the sampling phase at ss, bare and at 1e-12, is in `doc/img/margin_ss.png` (model, run H). The
three plots were made by `python -m donbridge.plots` with `--eye`, `--training` and `--margin`
from the lane bench's folders of run H (`build/signoff/tx/spec/lane/tt` and `lane/ss`).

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
| `make flow` | runs the logic through the OpenROAD flow into `build/flow` (about 10 CPU minutes on four threads) |
| `make layout-image` | draws `doc/img/layout.png` from the routed layout of the last `make flow` |
| `make cm-study` | runs the driver with vcmref from 200 to 400 mV at tt and ss (`doc/notes/common_mode_200mv.md`) |
| `make rows RUN=... LABEL=...` | writes `doc/rows.md`, every sign-off row with its figure at each point, from a whole run's folder |
| `make plants` | reruns the train bench's block runs at tt, ss and ff and rewrites the logic bench's plant files `tests/cases/plant_*.json` |
| `make channel` | regenerates `bench/channel.spice` from its RLGC model |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
OSDI, xschem, Icarus Verilog 13, GNU make and Python 3.11, with the ASAP7 kit in
`$PDK_ROOT/asap7`, and OpenROAD-flow-scripts in `$FLOW_HOME` with its OpenROAD and Yosys for the
logic's flow. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) are
installed into `.venv` by `make setup`. `signoff run signoff/tx.toml` ends in one verdict line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (clkbuf, clkdiv, mux84, mux41, predrv, bridge_cell, tcoil, esd, pad, term, cmfb, vcm_divider, bias_dac, zq_replica, cal_replica, zq_comp, decap) |
| `spice/` | hand-written levels: serializer, driver and the lane top |
| `rtl/` | the logic: tx_gearbox, tx_prbs, tx_seq, tx_regs and tx_top |
| `flow/` | the logic's OpenROAD flow: `config.mk`, `constraint.sdc`, the post-tree repair and corner slack scripts, and the layout drawing |
| `bench/` | channel (generated by `donbridge/channel.py`), package, far end, and the serializer's stand-in for the lane's operating point |
| `donbridge/` | benches (flow, lane, train, serializer, cmfb, driver, deemph, zqcomp, mismatch, logic), measurements, the link model, the stimulus pieces, the merged-segment driver netlist, the channel model, the RTL runner and the tap scan's table (`tapscan.py`) |
| `signoff/` | `tx.toml`, the locked `tx.limits.toml` and `pending` |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests, the cocotb cases of the logic (`tests/logic`), plant files and the mismatch seeds (`tests/cases`) and planted faults (`tests/faults`) |
