# Tap code against the lane

Training picks the tap code whose far-end eye on the link model is largest. To see whether that
code is also the transistor lane's best, `make tapscan` runs the tt lane bench at the trained code,
at one code above it and at one and two codes below. Each run trains exactly as the lane bench
does, and then the lane runs at the trained code moved by DONBRIDGE_TAP_OFFSET (the bench prints
trained_tap_code and tap_offset beside its figures). CI never sets that variable.
`python -m donbridge.tapscan` collects the runs into the table below.

The model eye in the table is the model's at the same code, over the bits that the lane compared,
so the last column is the row model_agreement at each code. The pad run that the model is fitted
on steps from code 8 to code 12, so codes 9, 10 and 11 are interpolated between the two fits
(design-review W3).

## Results at tt

Schematic, `make tapscan` (`signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1 -j 1`
with DONBRIDGE_TAP_OFFSET = 1, 0, -1, -2). Offsets 0, -1 and -2 ran at commit 434bd50 and offset
+1 at 21b09ed, which differ only in the study variable's name and range. The trained codes were
trim 32 and tap 11 in every run. Every run simulated 208 bits and compared 142.

| Tap code | Lane eye (mV) | Lane width (UI) | Bits wrong / compared | Model eye (mV) | Model error (%) |
|---|---|---|---|---|---|
| 12 | 71.6 | 0.78 | 0 / 142 | 71.7 | 0.1 |
| 11 (trained) | 73.9 | 0.71 | 0 / 142 | 75.3 | 1.9 |
| 10 | 66.6 | 0.66 | 0 / 142 | 67.3 | 1.0 |
| 9 | 59.4 | 0.59 | 0 / 142 | 59.2 | 0.3 |

- The lane's eye height is largest at code 11, the trained code, and falls by 2.3 mV at 12 and by
  7.3 and 14.5 mV at 10 and 9. The model turns over at the same code.
- The model holds its agreement away from the codes it was fitted at: 0.3 to 1.9% at the three
  interpolated codes, and 0.1% at the fitted code 12.
- The eye width keeps growing to code 12 (0.78 UI), while the height falls. Training ranks by
  height, as the far end's metric is the eye height.

Each run took about 15 CPU minutes (block runs, the pad run, training and the lane).
