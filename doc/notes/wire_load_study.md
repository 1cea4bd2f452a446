# Wire-load study

Nothing analog is drawn on ASAP7, so the lane is judged with estimated wire loads
(junction_and_wire_loads.md). The study doubles every wire load on the bridge, its output nets
ctrp and ctrn included, and on the predrivers (wire_scale = 2), and reruns the whole lane bench:
block runs, the pad run, training on the link model, and the transistor lane at the codes found.
The serializer's and the clock tree's loads stay at their estimate.

## Results

Schematic, `signoff sim signoff/tx.toml lane --corner C --at wire_scale=S -j 1` at commit 39975a9,
one run a point. Every run simulated 208 bits and compared 142 at the far end with no error. The
return loss is the driver and pad's, differential, after calibration.

| Figure | tt, x1 | tt, x2 | ss, x1 | ss, x2 |
|---|---|---|---|---|
| far-end eye height (mV) | 73.9 | 69.5 | 66.7 | 58.0 |
| far-end eye width (UI) | 0.71 | 0.75 | 0.65 | 0.57 |
| return loss to 4 GHz (dB) | 39.4 | 35.4 | 26.8 | 29.0 |
| return loss from 4 to 8 GHz (dB) | 21.4 | 23.0 | 16.4 | 17.3 |
| trained trim and tap codes | 32, 11 | 32, 12 | 50, 11 | 50, 11 |
| ripple on the die supply (mVpp) | 8.0 | 8.5 | 7.0 | 7.5 |
| energy (pJ/bit) | 0.314 | 0.324 | 0.285 | 0.294 |
| model against lane, eye height (%) | 0.7 | 1.0 | 0.4 | 3.5 |

- Doubling the loads costs 4.4 mV of far-end eye at tt and 8.7 mV at ss, 6% and 13%. The ss eye
  stays 28 mV above the specification's 30 mV. We did not trace why ss loses twice as much.
- The return loss moves by 4 dB at most and stays at least 9 dB above both limits. Below 4 GHz
  it falls at tt and rises at ss, and from 4 to 8 GHz it rises at both corners.
- At tt the training moves to code 12 with the doubled loads. The lane figures above are at the
  codes that each run trained.
- The energy rises by 3%, from the added charge on the predriver and bridge nets.

The rows eye_height_wire2x and return_loss_8g_wire2x hold the ss figures in every sign-off run
(stretch rows, printed and gating nothing).
