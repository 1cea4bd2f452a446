# De-emphasis code for the fixed-code lane

Until the sequencer trains the tap, the lane bench runs one fixed tap code. We take the code whose
worst-case (peak-distortion) eye is largest on the channel's own pulse response, computed by
`python -m donbridge.deemph` from the exact RLGC line of `donbridge/channel.py`.

The estimate drives the full bridge current (32 x 125 uA) as an ideal 2-tap current with 15 ps
edges into 50 ohm a side, with 300 fF at the near end (200 fF pad, 100 fF of driver) and 200 fF at
the far end. For each code the eye is twice the main cursor less the sum of every other cursor,
at the best of 64 phases. It is a model figure, not a simulation of the transistors.

| tap code | de-emphasis (dB) | worst-case eye (mV) |
|---|---|---|
| 0 | 0.00 | -61.2 |
| 5 | 3.25 | 2.8 |
| 7 | 5.00 | 28.8 |
| 8 | 6.02 | 41.9 |
| 9 | 7.18 | 55.0 |
| 10 | 8.52 | 65.9 |
| 11 | 10.10 | 70.0 |
| 12 | 12.04 | 64.9 |

Run: `python -m donbridge.deemph`, model, at 4680317 for codes 0 to 11 and at f73e86a for code
12, after the tap range reached 12 (tap_range.md). It prints every code from 0 to 12.

The eye still grew at code 11, then the clamp of the tap decoder, so the lane ran code 11. On
this ideal pulse it falls at code 12. The plan's estimate of 55 mV at code 9 agrees with this
table. tests/test_deemph.py fails if an eye height leaves this table by more than 0.05 mV.

The lane now runs at the tap code that the RTL's training finds on the link model, whose eye is
the lane's own window eye and not this peak-distortion figure (`doc/notes/link_model.md`).
