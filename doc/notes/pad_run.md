# Pad run

The pad run is the transistor run that the link model's bridge current is fitted on
(`lane.pad_run`, fitted in `padfit.fit`, see link_model.md). It is the lane top of
`spice/lane.spice` (clkbuf, clkdiv, serializer, driver, pads and decap) on the package, with
100 ohm across the pads in place of the channel and the far end. It starts as the lane does:
the serializer from its reset state, and the rest from an operating point with the serializer's
stand-in. The driver's segments are merged, with the four segments whose tap pins step forming
a group of their own (three groups in all).

| Bits | Tap code | Use |
|---|---|---|
| 0 to 7 | 8 | settling and the first window's history |
| 8 to 63 | 8 | first fit window, 56 bits |
| 64 to 79 | 8, then 12 | gap, with the tap step in its middle as the pads see it |
| 80 to 135 | 12 | second fit window, 56 bits |
| 136 to 143 | 12 | tail |

The codes are `lane.PAD_CODES`. The upper one is the top of the tap range, and the lower one
sits four codes below it, so the run steps four tap pins, as it did from 7 to 11 before the range
reached 12 (tap_range.md). The bits are the first 144 of the lane's PRBS7. Every moving pattern (001, 110, 011, 100, 010,
101) occurs at least three times in each window, and the fit stops the bench if one does not.

## Two failures on the way

- The first deck drove the four stepping tap pins (tap7 to tap10) through kit buffers. Its
  operating point failed at tt from both of the lane's starts (gmin stepping, then source
  stepping, then ngspice's transient fallback, which the lane counts as failed), after 22 CPU
  seconds for the first start. The same deck with those pins on static sources converged at
  once (3.4 CPU seconds), and so did the buffered deck with the channel in place of the 100 ohm.
  The pins now sit on bench rails that step once, with a 10 ps edge. They stand for register
  outputs, which the lane holds on bench rails too.
- The tap step was first placed 4 UI after the gap's first launch, on the assumption that a bit
  reaches the pads 2 to 3 UI after its launch. The fit of the tt run found 385 ps, about 6 UI,
  so the step reached the pads during the last two bits of the first window. That run's fit at
  tap code 7 was still close to the later one (levels within 2%), but the step now sits 14 UI
  after the gap's first launch in a 16-bit gap, and the train bench checks that the fitted
  delays keep it at least 3 UI from either window (`train.check_tap_step`).
