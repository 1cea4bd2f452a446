# Tap range

Cells 0 to 11 of the bridge can join the inverted post tap, each on its own tap pin, so the tap
code runs from 0 to 12. With 32 equal cells the de-emphasis at code n is 20 log10(32 / (32 - 2n)),
10.10 dB at code 11 and 12.04 dB at code 12, a step of 1.94 dB. Code 13 would step 2.50 dB past
the specification's 2 dB, so 12 is the last code that one more cell can add.

The range ended at 11 until training was seen to stop at that clamp at tt, ss, ff and ss with
doubled wire loads, with the link model's eye still rising at 11 (design-review V3). One cell
more lets the search show where the eye turns over.

## Step from 11 to 12 on transistors

Before the change we checked the step on the driver. Each figure is the differential level at
the pads at a DC operating point, with main and post held, on the driver with its T-coils and
pads into 100 ohm, supplied through the package onto the decap, as `driver_bench.py` builds it.
main, mainb, post and postb come from DC sources through kit buffers, and the trim code is the
bench's own (the DC sweep's code nearest 10 kohm: 32, 49 and 16). The transition level has
main = 1 and post = 0, the de-emphasized level main = 1 and post = 1.

| Corner | Transition (mV) | De-emphasized at 11 (mV) | At 12 (mV) | De-emphasis at 11 (dB) | At 12 (dB) | Step (dB) |
|---|---|---|---|---|---|---|
| tt | 199.09 | 62.94 | 50.38 | 10.00 | 11.94 | 1.93 |
| ss | 195.59 | 62.56 | 50.09 | 9.90 | 11.83 | 1.93 |
| ff | 204.02 | 64.56 | 51.68 | 9.99 | 11.93 | 1.93 |

The figures are from the schematic, on spice/driver.spice of c6c7c2f, run as one command bench
added to a scratch copy of signoff/tx.toml (`signoff sim ... --corner C --at wire_scale=1 -j 1`),
which the project does not keep. The runs took 78, 72 and 100 CPU seconds at tt, ss and ff. The
transition level is the same at both codes, as it must be, since every cell then steers with the
main tap.

Every code sits about 0.1 dB below the ideal figure. The de-emphasized level is a little high
because the vddb current rises with the top nodes' lower level in that state (4.13 to 4.26 mA at
tt, code 11), which is the sources' output conductance of bridge_current.md.

With the driver bench's 1 Tohm shunt the first operating point at tt (main = 1, post = 0) failed
gmin and source stepping and went on to ngspice's transient operating point, which had not ended
after 8 minutes and was stopped. The same deck without the shunt converged at every corner by
dynamic gmin stepping, as the driver bench's tap deck does.

## What changed

- `spice/driver.spice` and `spice/lane.spice`: pin tap11 on driver_core, driver and the lane top,
  with its 0.6 fF of wire load. `stimulus.TAP_CELLS` is 12, and every deck that lists the tap pins
  takes it from there.
- RTL: the tap code is clamped at 12 at every write and in the search, the search ends at 12, and
  the decoder drives tap[11:0]. The register map in datasheet.md and logic.md says so.
- Logic bench: an eye table with its best at 12, the top, beside the one with its best at 11,
  13 entries in every table, and the clamp case writes 12 and 13.
- Link model and plant: 13 tap codes. The driver PRBS runs of the train and driver benches run at
  tap codes 0 and 12.
- Pad run: `lane.PAD_CODES` is (8, 12). The top is the new top, and the span stays four codes, as
  when the fits and their interpolation were checked against the lane (link_model.md). It brackets
  the trained code and the two codes below it.

## Training after the change

`make plants` at 80f8d54 ran the train bench at each corner (`signoff sim signoff/tx.toml train
--corner C --at wire_scale=1 -j 1`). The eyes are the model's, on the lane's 208 bits, with the
terms fitted on the schematic's pad run at codes 8 and 12.

| Tap code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | -25.7 | -16.3 | -6.8 | 2.8 | 12.5 | 22.4 | 32.0 | 41.7 | 51.4 | 59.2 | 67.3 | 75.3 | 71.7 |
| ss (mV) | -40.8 | -30.5 | -20.0 | -9.5 | 1.1 | 11.7 | 22.4 | 32.9 | 43.3 | 53.3 | 62.4 | 67.6 | 64.4 |
| ff (mV) | -23.2 | -14.0 | -4.7 | 4.8 | 14.3 | 24.0 | 33.6 | 43.2 | 52.8 | 60.0 | 67.8 | 76.4 | 72.1 |

The RTL trained trim and tap codes 32 and 11 at tt, 50 and 11 at ss, and 17 and 11 at ff, with
cal_done set and no time-out. The eye now turns over at 11 at every corner and falls by 3.6, 3.2
and 4.3 mV at 12. Code 11 is interpolated between the fits at 8 and 12. When it was itself a fit
code (the plants of e209011, pad run at 7 and 11) the model gave 76.2 mV there at tt, 0.9 mV
from the interpolated 75.3 mV, which is small against the fall to code 12.

| Figure | tt | ss | ff |
|---|---|---|---|
| pad fit rms error at code 8 / 12 (mV) | 5.68 / 5.96 | 7.40 / 7.56 | 4.53 / 4.73 |
| bridge current variation, driver PRBS7 at tap 0 / 12 (%) | 9.47 / 14.46 | 1.62 / 7.66 | 8.30 / 10.68 |
| pad run (CPU s) | 217 | 207 | 225 |
| ngspice runs of the bench (CPU s) | 302 | 281 | 346 |

The bridge current row was missed at code 11 too (14.2, 7.5 and 10.1% in run G). The logic
bench (`signoff sim signoff/tx.toml logic -j 1` on these plants) passed all 56 cases.

The lane itself was not run after the change, at the trained code or at any other, nor was the
train bench at ss with doubled wire loads.
