# Logic flow

The logic top tx_top (gearbox, PRBS source and checker, sequencer and registers) goes through the stock ORFS flow of the asap7 platform in `$FLOW_HOME`: synthesis, floorplan, placement, clock tree, global and detailed routing and the final report. `make flow` runs it with `flow/config.mk` and `flow/constraint.sdc`, and keeps every work folder under `FLOW_WORK` (`build/flow` by default). The `flow` bench (`donbridge/flow_bench.py`) runs the same target in its own folder and prints the three rows from the flow's reports. The `flow_grt` bench (`flow_bench.py --stage grt`) stops the flow after global routing (`make flow FLOW_STAGE=grt`) and prints the setup slack there, which the layout fault reads (below).

## Flow settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's own front end stops at a `return` inside a function |
| VERILOG_DEFINES | -D KIT_CELLS | instantiates the kit buffer of clk500 (below) |
| ASAP7_USE_VT | LVT | with RVT cells d8 leaves the serializer's window at the slow corner |
| CORNER | WC | synthesis maps at the slow corner, the platform's default is the fast one |
| CORNERS | slow fast | SLOW_LIB_FILES and FAST_LIB_FILES are the platform's WC and BC NLDM lists |
| HOLD_SLACK_MARGIN | 10 ps | the repair aims above zero at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | routes without violations, and a sparser die was no faster (run C) |
| DONT_BUFFER_PORTS | 1 | a port buffer on clk500 makes the tree builder skip the clk500 net |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the repair after the tree runs once the SDC has been read again with the tree built |
| POST_GLOBAL_ROUTE_TCL | `flow/grt_slack.tcl` | writes the same report after global routing |
| POST_FINAL_REPORT_TCL | `flow/corner_slack.tcl` | writes the worst setup and hold slack of each corner |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | no IR-drop analysis in the final report |
| NUM_CORES | 4, with `override` | the same results as one thread in half the wall time, whatever NUM_CORES the make command line gives |

`flow/post_cts.tcl` sets `::clock_tree_built`, sources the SDC again (ORFS has unset SDC_FILE by then, so config.mk passes it as TX_SDC_FILE), repairs timing and legalises. With the tree built, the SDC propagates both clocks and the clk500 port delays take their reference pin from the tree.

## Constraints

The SDC is in ps and fF.

| Constraint | Value | Reason |
|---|---|---|
| clk2g | 500 ps on port clk2g | the lane's 2 GHz clock |
| clk500 | generated, clk2g divided by 4, on u_clk500_buf/Y | a generated clock on the divider register's own output stops the tree builder |
| clk500 to clk2g | multicycle, setup 3, hold 2 (-end) | the gearbox loads the word three clk2g cycles after clk500 rises |
| d8[*] | output delay max 300 ps, min 0, on clk2g | the serializer's launch window of 0 to 200 ps after the rising clk2g (R12) |
| clk500 inputs | delay max 400 ps, min 0 | register port, chk_word, chk_valid, fe_valid, fe_metric, cmp_out and data |
| clk500 outputs | delay max 400 ps, min 0 | word, rdata, tap, trim, tc, bias, the calibration and training outputs, fe_req |
| rstb | false path | asserts at once, and each domain releases it through its own synchroniser |
| derate | 0.95 early, 1.05 late | |
| loads and drivers | 4 fF on every output, BUFx2_ASAP7_75t_L on every input | |

The kit buffer u_clk500_buf (BUFx4_ASAP7_75t_L) sits between the divider and clk500 only when KIT_CELLS is defined. Icarus and a bare `read_slang` read the plain assign.

The word changes on the rising clk500 and the gearbox samples it at phase 0, three clk2g cycles later and one before the next rise. The setup check therefore moves to the third clk2g edge. The hold check must move back to the launch edge, and `-hold` counts the launching clock's cycles unless `-end` is given, which would move it by whole clk500 periods.

The serializer sees the same rising clk2g at its pins as the logic's clk2g port, so the d8 output delays count from the ideal edge at the port and the arrival includes the whole clk2g tree. A maximum of 500 - 200 ps ends the window at 200 ps, and a minimum of 0 starts it at the edge.

The outside times the clk500 ports on clk500 as it leaves at the clk500 port, a leaf of the same tree. Their delays are therefore given against the mean clock arrival at the clk500 registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), which is plain `-clock clk500` until the tree is built. The 400 ps budgets are 20% of the period. cmp_out and fe_valid are asynchronous and pass two-flop synchronisers, but they keep the same bound as the synchronous ports.

## Results

The bench is run with `signoff sim signoff/tx.toml flow --corner tt -j 1`, since the row sits at tt and the flow times its own corners. Its figures come from the routed layout, with parasitics that OpenRCX extracted from it. Each slack is the worst of the slow and fast corners, and in every run below setup was set by the slow corner and hold by the fast one.

| Run | Setup slack (ps) | Hold slack (ps) | Route violations | CPU (s) |
|---|---|---|---|---|
| A: RVT cells, 40% utilization | -0.75 | 6.4 | 0 | 1195 |
| B: LVT cells, 40% utilization | 47.2 | 6.6 | 0 | 1266 |
| C: LVT cells, 30% utilization, density 0.45 | 46.9 | 7.4 | 0 | 1291 |
| D: the bench at 026fe85 | 44.2 | 5.8 | 0 | 1857 |
| E: the bench at 736f2a0 | 44.2 | 5.8 | 0 | 1526 |
| F: the bench at 86deed0, four threads | 43.2 | 9.6 | 0 | 569 |

- A ran `make flow` on the settings of 29ca393 with RVT cells (no ASAP7_USE_VT, u_clk500_buf a BUFx4_ASAP7_75t_R), on the RTL before the data port.
- B and C ran the ORFS target `finish` on the same RTL with the settings of 29ca393, C with CORE_UTILIZATION and PLACE_DENSITY changed in a configuration that includes flow/config.mk.
- D and E are the bench itself, on the RTL with the data port and the new checker. E follows the merge of main, which left the RTL and the flow unchanged, and its final DEF is the same as that of D.
- F is the bench on four threads, on the current RTL. It took 259 s of wall time.

CPU is the flow's own (flow_cpu_s of the bench, or the sum of the stage logs for A to C). A to E ran on one thread on an earlier machine, where D and E took 1866 s and 1529 s of wall time. On the machine of F the flow takes 538 CPU seconds on one thread (below). Detailed routing takes most of it. Pin access costs about 100 s in global routing and again in detailed routing, and the first two detailed-routing iterations 5 to 6 minutes each. In D and E three violations remained after the fourth iteration, and a stubborn-tiles iteration cleared them, which brought detailed routing to 21.8 and 16.8 minutes of CPU against 12 to 13 in A to C. The same routing took 5 minutes more in D, which ran at the same time as the fault run. C shows that a larger die does not shorten the iterations.

The routed layout of run F is in `doc/img/layout.png`, drawn by `make layout-image FLOW_WORK=...` (`flow/layout_image.py`, KLayout) from the flow's `6_final.gds`. It shows metal 1 to 7.

## Threads

ORFS takes NUM_CORES from the make command line over the design's config.mk, so config.mk sets it with `override`. `make flow`, both benches and a direct call of the ORFS makefile with flow/config.mk therefore run four threads.

We ran the flow to `finish` on the files of 86deed0 once on one thread, calling ORFS directly with a configuration that includes flow/config.mk and overrides NUM_CORES to 1, and once on four threads (run F). Every file in the results folder but the GDS and the SPEF was the same byte for byte: the database of each step up to 6_final.odb, 6_final.def, 6_final.v, the SDC of each stage including 6_final.sdc, and route.guide. So was every report, the corner slack and the detailed router's markers among them. 6_final.gds (and 6_1_merged.gds, of which it is a copy) differed only in the time stamps of its library and structure records, and 6_final.spef only in its `*DATE` line.

| Threads | Wall (s) | CPU (s) | Detailed routing, wall and CPU (s) |
|---|---|---|---|
| 1 | 538 | 538 | 367 and 367 |
| 4 | 259 | 569 | 128 and 384 |

CI's budget counts CPU seconds, not wall time. Four threads cost 6% more CPU than one and save half the wall time. The one-thread time is that of `/usr/bin/time` around the ORFS make, the four-thread time is the bench's flow_cpu_s, and each holds every stage.

## Problems met and their fixes

- `get_ports {data[*]}` on a design without that bus stops `read_sdc` with the message "stoi". The data port came from the RTL change of the `logic` branch, and the SDC names it only from that merge on.
- buffer_ports put a buffer on the clk500 output, and the tree builder then skipped the whole clk500 net ("already has clock buffer", CTS-0105). The BUFx4 drove 279 sinks, whose clock slew reached 0.54 ns. DONT_BUFFER_PORTS = 1 fixed it.
- With the clk500 port delays on plain `-clock clk500` after the tree, 116 endpoints missed hold by up to 170 ps, about the clk500 latency, and the hold repair stopped in OpenROAD with ODB-1200 (a buffer before a half adder's SN pin). Since the port delays count from the mean clock arrival, the repair after the tree has had 25 to 66 small misses to fix, with 38 to 161 buffers, and has not stopped.
- With input delays of 40% (800 ps), the checker's error count (XNOR and adder tree from chk_word) missed setup by 127 ps at the slow corner after the repair. The budgets are now 20%.
- With RVT cells (run A), d8 missed the window at the slow corner by 0.75 ps after routing: 68.9 ps of clock tree, 98.4 ps from the clock to the QN of the asynchronous-reset flop and 32.7 ps in the inverter, which repair had already sized up. With LVT added to the VT list the repair swapped only that inverter, which gave +0.33 ps at global routing. LVT cells alone (run B) gave 47.2 ps after routing.
- A multicycle path set for setup alone (no hold adjustment) was tried as the planted fault. The hold repair inserted 503 buffers at the clock tree stage and stopped the flow with RSZ-0060 (maximum buffer count), so that fault would be a crash, not a failed row.

## Fault

`tests/faults/clk500_divide_by_2.patch` declares clk500 as clk2g divided by 2, the width of the divider in place of its ratio, so every clk500 path is timed against 1000 ps. A fault reruns the bench of the row that it names. The whole flow under this fault took 1558 s of CPU on one thread in the run on 861bc0d below, most of it in detailed routing, so the fault is aimed at setup_slack_grt, a copy of setup_slack read after global routing by the `flow_grt` bench.

That bench runs the flow to the ORFS target `grt`. There `flow/grt_slack.tcl` writes the worst slack of each corner (`5_1_corner_slack.rpt`), timed on the parasitics that the flow estimated from the global routes for its last repair, with the SDC's 5% derate. The bench prints the worst setup slack over both corners in ns, names the corner on its standard error, and fails if the flow stops, a corner is missing or a value is not a finite number, or if the flow's own globalroute metric disagrees with the least of the corners.

| Run | Setup slack after global routing (ps) | Corner | CPU (s) | Wall (s) |
|---|---|---|---|---|
| G: flow_grt at 86deed0 | +36.2 | slow | 165 | 111 |
| H: flow_grt on a copy of 86deed0 with the fault applied | -568.5 | slow | 191 | 122 |

Both ran `signoff sim signoff/tx.toml flow_grt --corner tt -j 1`. G met setup_slack_grt and H missed it, with -16.3 ps at the fast corner too. On the clean design the slack after global routing is 7 ps below the routed one (36.2 against 43.2 ps in run F), and G's 5_1_grt.odb is the same as that of F.

In CI the flow bench, flow_grt and the fault's rerun of flow_grt take 925 CPU seconds together on this machine (569, 165 and 191 s in runs F, G and H). The fault's rerun of the whole flow, which the rerun of flow_grt replaces, was not timed on this machine. It took 1558 s of CPU on the earlier one.

Aimed at setup_slack itself, on a copy of 861bc0d, the flow bench printed a setup slack of -489.8 ps at the slow corner, a hold slack of 7.4 ps and no route violation under the fault, in 1558 s of CPU. Only setup_slack was missed.
