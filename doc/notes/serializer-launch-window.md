# Serializer: data launch window

The gearbox launches d0..d7 after the rising clk2g at the lane pins. Latch A of each mux84 lane must catch d(i) before c2g falls, and latch B must hold d(i+4) of the previous word until c2g has risen.

We found the limits in a scratch deck of clkdiv and mux84 with ideal 10 ps data edges on the pins, stepping the launch time of each word.

| Corner | Data caught early by latch B | Last early launch that passed | Data missed by latch A | Last late launch that passed |
|---|---|---|---|---|
| tt | -8 ps | -6 ps | 240 ps | 235 ps |
| ss | -10 ps | -8 ps | 235 ps | 230 ps |
| ff | -8 ps | -6 ps | beyond 240 ps | 240 ps |

Up to these limits the q change time moved by less than 2 ps, so the handover margins do not shrink inside the window. The first phase splitter let c2gb fall 2.6 to 4.5 ps after c2g rose, which delays the closing of latch B. A 3/3-fin inverter in the splitter cut that lag to 1.5 ps or less at every corner. These limits were found after that change.

We state the window as 0 to 200 ps after the rising clk2g. That leaves 6 ps before the earliest failure and 30 ps before the latest. The serializer bench sends alternate words at the two ends and finds no order error at tt, ss or ff.
