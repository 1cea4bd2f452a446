# Serializer: junction areas push the q change out at ss

Commit 4680317 gave every device junction areas and perimeters from its fin count. With them the serializer bench misses five rows at ss, while tt and ff still pass.

| Figure at ss | 5546081 | 4680317 | Limit |
|---|---|---|---|
| margin_min_ps (lane 0 setup) | 43.0 | 18.5 | >= 40 |
| order_errors | 0 | 13 | 0 |
| post_errors | 0 | 7 | 0 |
| complement_errors | 0 | 2 | 0 |
| edge_2080_ps | 14.1 | 15.9 | <= 15 |

Run: `signoff sim signoff/tx.toml serializer --corner ss` at 5546081 and at 91e8f96 (the serializer sources of 4680317), schematic. serializer.md has every figure at the three corners.

## Cause

The junction capacitance slows the path from the rising k1 through clkdiv and mux84 to the q lanes. Lane 0 samples on k3, so its setup is about 125 ps less D, the delay from k1 to the q change. Read from the bench figures as lane 3's hold and 125 ps less lane 0's setup, D now runs from 98 to 107 ps at ss, beyond the 85 ps that a 40 ps setup allows. The mux41 output stage also carries more capacitance, and its 20-80% edge at ss grows past 15 ps.

The short setup does not explain every bit error. In the raw file of the ss run the wrong bits on main fall in all eight positions of the word, not only in those of lane 0 (d0 and d4). The mux84 latches at the ends of the launch window and the slower mux41 edges are both open suspects, and neither has been run on its own.

## Fix

Not made yet. Shortening the clkdiv delay chain moves every corner together, but D spreads from 56 ps at ff to 107 ps at ss. That is wider than the 45 ps between 40 and 85 ps, so a shorter chain alone cannot meet both ends. The fix has to narrow the corner spread of D as well as its value, and the mux41 output stage needs more drive at ss.
