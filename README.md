# donbridge

donbridge is a 16 Gb/s NRZ transmitter lane on ASAP7 low-threshold FinFETs at 0.7 V, designed at
transistor level. A 32-bit word at 500 MHz is serialized by an 8:4 latch-mux stage and two
quarter-rate 4:1 muxes on four 4 GHz phases, and CMOS predrivers steer 32 unit cells of a
segmented constant-current bridged-switch current-source (BSCS) bridge. Every unit cell steers its
current all the time, and a de-emphasis code only moves cells between the main and the inverted
post-cursor stream, so the bridge is built to draw the same current for every bit and every code.
The lane does not show that yet within the specification's 5% (see the results). The termination is a trimmed 100 ohm pair whose centre
tap closes a common-mode loop around a symmetrical OTA, and a bias DAC sets the bridge current
from the bench reference. The lane is judged through a 14 dB stripline channel at a far-end slicer.

```
 d0..d7 (from the gearbox, 2 GHz)
      |          c2g                main, post                gp gpb gn gnb
      v           |                    |                            |
  +-------+ q0..q3 +---------------+   |   +-----------------+      |    +-----------------+  txp
  | mux84 |------->| mux41 (main)  |---+-->| 32 x predrv     |------+--->| 32 x bridge_cell|--+--> pad --> channel --> far end
  +-------+        | mux41 (post)  |       +-----------------+  tap0..10 +-----------------+  +--> pad --> channel --> slicer
      ^            +---------------+                                      vbp ^     vbn ^   txn
      |                 ^ k0..k3, kb0..kb3                                    |         |
  clkdiv <--- k1 --- clkbuf <--- ck0 ck90 ck180 ck270 (4 GHz)           bias_dac    cmfb <-- ctap (term, trim t0..t5)
      |                                                                   b0..b3       ^
      +--> clk2g (to the gearbox)                                                      vcmref <-- zq_replica (icm)
```

## Results

Every figure below comes from the transistor schematics in ngspice (no layout is extracted on
ASAP7), from the run named in the last column. Limits are the specification's. Where a row is not
met, or its bench is not built yet, it stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 bits wrong at the far-end slicer | 0 | 0 | 0 | no figure (1) | schematic, run B |
| PRBS7 bits compared | >= 127 | 143 | 143 | no figure (1) | schematic, run B |
| Far-end eye height, tap code 11 (2) | >= 30 mV | 62.0 | 58.9 | no figure (1) | schematic, run B |
| Far-end eye width, tap code 11 (2) | >= 0.45 UI | 0.76 | 0.58 | no figure (1) | schematic, run B |
| Ripple on the die supply | <= 35 mVpp | 5.6 | 4.7 | no figure (1) | schematic, run B |
| Bridge current, UI-average variation | <= 5% | 24.7 (unmet) | 21.1 (unmet) | no figure (1) | schematic, run B |
| Energy, 8:4 stage to pad | <= 0.7 pJ/bit (stretch 0.5) | 0.263 | | | schematic, run B |
| Swing at the pad, de-emphasis off | >= 300 mVppd | 427 | 420 | 438 | schematic, run B |
| Common mode, vdd 0.665 to 0.735 V | 325 to 375 mV | 343.9 to 348.1 | 357.0 to 361.5 | 340.1 to 349.0 | schematic, run B |
| Serializer handover margin | >= 40 ps (design target) | 55.7 | 42.9 | 44.2 | schematic, run B |
| CMFB crossover, driver / lane load | <= 1 MHz (design target) | 0.41 / 0.40 | 0.14 / 0.13 | 0.58 / 0.57 | schematic, run B |
| CMFB phase margin, driver / lane load | >= 60 deg (design target) | 87.9 / 84.1 | 89.6 / 88.8 | 87.2 / 82.1 | schematic, run B |
| Channel loss at 8 GHz | 14 dB | 14.0 | | | model |

Run B is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit
20d981f; it ended in SIGNOFF OPEN, with every miss listed in `signoff/pending`. The lane bench simulates 208 bits of PRBS7 and compares 143 at
the far end, which proves no error rate.

1. The ff lane finds no operating point yet (see `signoff/pending`).
2. The tap code is fixed at 11, the best peak-distortion eye on the channel's pulse response
   (`doc/notes/deemphasis_code.md`), until the sequencer trains it.

With the wire loads on the bridge and the predrivers doubled, the ss eye is 54.4 mV high and
0.56 UI wide (run B). Energy splits into 0.094 pJ/bit on vdd and 0.169 pJ/bit on vddb at tt.
`make bench-lane` ran one tt lane in 6.07 CPU seconds a simulated bit (208 bits, every ngspice
run of the bench counted, the ten-minute operating point included) with a peak of 554 MB, on this
8-core machine while a sign-off ran beside it. The aim is 1.5 CPU seconds a bit and 2 GB, so the
lane is four times too slow: the 32 predrivers of 26 transistors each are most of its devices.

![far-end eye at tt](doc/img/eye_tt.png)

The eye above is the far end at tt, 143 bits at tap code 11, from the schematic lane of
`signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1`, whose figures equal run B's.

## Use

Two commands do all the set-up on a fresh machine (a Python venv in `.venv`, the xschem netlists
in `build/netlist`) and then run:

| Command | What it does |
|---|---|
| `make lane` | runs the block runs, the link model and the RTL's training, then the whole lane at the trained codes at tt (`CORNER=ss` or `ff` for the others), and prints its figures |
| `make test` | runs the unit tests of the measurements, the channel, the de-emphasis choice and the timing |

Other targets: `make signoff` runs the whole sign-off, `make bench-lane` records the CPU seconds
per simulated bit and the peak memory of one tt lane, `make crossed` runs the serializer, cmfb and
driver benches at the crossed corners (`doc/notes/crossed_corners.md`), `make plots` remakes the PNG plots in
`doc/img`, `make plants` reruns the train bench's block runs at tt, ss and ff and rewrites the
logic bench's plant files `tests/cases/plant_*.json`, and `make channel` regenerates
`bench/channel.spice` from its RLGC model.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
OSDI, xschem, GNU make and Python 3.11, with the ASAP7 kit in `$PDK_ROOT/asap7`. The Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed into `.venv` by `make setup`.
`signoff run signoff/tx.toml` ends in one verdict line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (clkbuf, clkdiv, mux84, mux41, predrv, bridge_cell, term, cmfb, bias_dac, zq_replica, decap, pad) |
| `spice/` | hand-written levels: serializer, driver and the lane top |
| `bench/` | channel (generated by `donbridge/channel.py`), package and far end |
| `donbridge/` | benches, measurements, the channel model and the de-emphasis choice |
| `signoff/` | `tx.toml`, the locked `tx.limits.toml` and `pending` |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests |
