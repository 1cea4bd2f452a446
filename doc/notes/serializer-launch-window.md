# Serializer: data launch window

The gearbox launches d0..d7 after the rising clk2g at the lane pins. Latch A of each mux84 lane must catch d(i) before c2g falls, and latch B must hold d(i+4) of the previous word until c2g has risen.

We found the limits in a scratch deck of clkdiv and mux84 with ideal 10 ps data edges on the pins, stepping the launch time of each word at tt, ss and ff. The early limit lay a few picoseconds before the rising clk2g and the late limit some way beyond 200 ps at every corner, and up to these limits the q change time hardly moved. The first phase splitter let c2gb fall several picoseconds after c2g rose, which delays the closing of latch B. A 3/3-fin inverter in the splitter cut that lag, and the limits were found after that change. The scratch deck is not in the repository, so its figures are not given here, and none of it was rerun with the junction areas of 4680317.

We state the window as 0 to 200 ps after the rising clk2g. The serializer bench sends alternate words at the two ends. It found no order error at tt, ss or ff at 5546081 (Run: `signoff sim signoff/tx.toml serializer --corner C` at 5546081, schematic). At 4680317 it finds 13 at ss, whose cause is not yet found (serializer-junction-areas.md).
