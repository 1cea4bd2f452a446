Design review
=============

The lane plan was reviewed before design work by reviewers who had only the requirements, the
plan and the locked limits. Each finding below is a case that breaks the plan, worked step by step.
The plan was corrected for every finding, and no limit was eased. A second reading of the plan
added R11 to R14. The first transistor lane and the training plan were then reviewed in the same
way, which added L1 to L7 (the lane) and T1 to T5 (training and the link model). The last column
says what covers each finding today. Where nothing covers it
yet, it says so and why, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 32 settling, 127 PRBS and 16 tail bits are 175 UI, but the far-end latency is about
       35 UI, so only about 110 bits reach the slicer and the PRBS rows fail on a perfect lane.
     - blocker
     - A tail of at least 48 bits (the lane runs 208). The bench fails when the latency and
       127 bits do not fit.
     - The lane bench prints ``latency_ui`` beside ``bits_checked``. ``tests/test_measure.py``
       has a window with a 16-bit tail that must fail and one with a 48-bit tail that must pass.
   * - R2
     - Stopping where both comparator polarities read "below" always lands low, by the offset
       plus a step, which moves the impedance to 89 ohm and the common mode to 305 mV.
     - blocker
     - One sweep for each polarity, each to its own crossing, and the rounded mean of the two
       codes. cal_swap also exchanges the ical legs. The trim is 6 bits of 1.25%.
     - The logic bench (row ``logic_bench``) sweeps comparator offsets of 0, +-0.45 and +-3 trim
       steps at crossings of 20.1, 20.5, 20.6 and 20.9 codes, and each must land on one of the two
       codes that bracket the crossing. zq_comp and the mismatch rows are still pending.
   * - R3
     - The lane top had neither cal_swap nor a strobe pin, so the sequencer could not see or
       drive the swap.
     - major
     - cal_swap and cal_strobe are lane-top pins driven by tx_seq.
     - The logic bench checks that cal_swap differs between the two sweeps and that a strobe
       precedes every sample of cmp_out. cal_strobe and cmp_out join the lane top with zq_comp,
       which is pending.
   * - R4
     - With rext high or open, the first code already reads "below" and calibration stops
       silently at 150 ohm.
     - major
     - A crossing counts only after a code that read "above". A first "below" ends in
       cal_timeout with the default trim.
     - The logic bench runs rext high, low and open, and each must end in cal_timeout with the
       trim at its default (row ``logic_timeout`` counts them).
   * - R5
     - The common-mode load is 68 pF of open lines in the lane and 0.56 pF on a driver bench, so
       a loop tuned on one bench rings or crawls on the other.
     - major
     - 20 pF from ctap to vss, and an OTA that sets the dominant pole, so the loop crosses at
       1 MHz or less with PM of 60 degrees and GM of 10 dB for both loads.
     - The cmfb bench, at every corner with both loads (rows ``cmfb_*``).
   * - R6
     - At ss the top stack has 167 mV, not the 175 mV planned, once ripple, common mode and
       swing are counted.
     - major
     - The top stack works in 140 mV and the bottom in 180 mV at ss, or the default code drops to 7.
     - The driver bench prints the saturation margin of the top and bottom sources at every
       corner (rows ``headroom_top`` and ``headroom_bottom``, at least 0 mV). The 140 mV budget
       itself is not met: one cell needs about 200 mV, and the bench's worst point keeps 4 mV.
       It stands in ``signoff/pending``.
   * - R7
     - A termination switch beside the pad works at up to 482 mV and has 2 to 4 times the
       resistance of a replica switch at ground, so the termination lands 6 to 10% high.
     - major
     - Every switch sits at the common-mode end of its leg, and ical times rext is 350 mV.
     - The switches sit at ctap and rep in ``term`` and ``zq_replica``. The train bench that
       prints the termination-to-replica ratio is not built yet.
   * - R8
     - With c2g from ck0, lane 3 captures the next half-word at tt and ff, and the line carries
       d0 d1 d2 d7 d4 d5 d6 d3.
     - blocker
     - clkdiv runs from k1, and each mux41 lane is retimed on a phase with at least 40 ps of
       margin on each side. Simulation moved lanes 0 to 3 to k3, k0, k0 and k1, and the post
       stream's wrap-around bit to a flop on k0.
     - The serializer bench at every corner prints each lane's handover margins and checks
       the serial order of a known pattern (rows ``serializer_*``).
   * - R9
     - With every resistor scaled, rext, the channel and the far end move with the corner, so
       the termination calibrates to 120 ohm at ss.
     - major
     - rspread and cspread apply inside the IP alone.
     - ``tests/test_bench_parts.py`` fails if the channel, package or far end use a spread.
       The lane bench's rext is a fixed 1 kohm.
   * - R10
     - A vcmref replica at 1 kohm draws 350 uA (0.245 mW), more than the whole bias budget.
     - minor
     - The vcmref replica is 10 kohm on 35 uA.
     - The lane bench prints the energy of vdd and vddb apart.
   * - R11
     - With cal_swap high zq_comp exchanges its inputs, so its raw output means the opposite.
       If both zq_comp and the RTL undo the inversion, or neither does, every good part ends in
       cal_timeout, and a model-only logic bench cannot see it.
     - major
     - cmp_out = 1 always means rep above rext, and zq_comp undoes the inversion itself. The
       transistor zq_comp is checked on both sides of the crossing in both swap states.
     - The logic bench's plant undoes the swap as zq_comp must, so cmp_out = 1 means rep above
       rext in both states. The transistor zq_comp is not built, and the rule is part of its
       pending entry.
   * - R12
     - No timing is agreed between the gearbox's d0..d7 and mux84. A bench that drives data at
       a phase of its own choosing passes while the joined path fails.
     - major
     - The window of d0..d7 after the clk2g edge at the lane pins is stated, becomes the flow's
       output delay, and the serializer bench drives the data at both ends of it.
     - The serializer bench prints ``window_early_ps`` and ``window_late_ps`` and runs the data
       at both. The flow's output delays wait for the flow, which is pending.
   * - R13
     - clkdiv's synchronous reset holds c2g still while rstb is low, so no RTL flop with a
       synchronous reset on clk2g sees an edge during reset.
     - major
     - The RTL resets asynchronously and releases synchronously, and its reset test runs with
       clk2g stopped while rstb is low.
     - The reset test in Icarus holds rstb low with clk2g stopped and fails on any unknown bit of
       any output (row ``logic_reset``).
   * - R14
     - The de-emphasis search steps codes without a handshake, so it can credit a code with a
       metric measured at an earlier one and keep the wrong code.
     - major
     - A four-phase fe_req/fe_valid handshake. The far end measures only after fe_req, which
       rises once the new code has settled, and holds fe_metric while fe_valid is high.
     - The logic bench answers fe_req with fe_valid after a delay, never, or early (fe_valid high
       before fe_req while a code settles), and checks the code that the search keeps.
   * - L1
     - At tap code 11 the top nodes follow the data, the sources' gate-drain capacitance couples
       the steps onto an undecoupled vbp, and UI averages of the vddb current step between 3.5 and
       4.2 mA (24.7% in the lane). The driver bench ties every tap low and shows 0.07%.
     - blocker
     - The vbp replica on vddb, about 13 pF from vbp to vddb, more output resistance in the source
       stack, and a driver-bench PRBS7 run at tap codes 0 and 11 at every corner.
     - The train bench's 48-bit driver PRBS7 runs at tap codes 0 and 11 print
       ``train.bridge_var_pct`` at every corner (project row ``bridge_current_driver``), and the
       lane prints ``bridge_current_var_pct``. Both are unmet and pending.
   * - L2
     - The lane's operating point runs under KLU with the serializer's dynamic nodes floating, takes
       about 10 CPU minutes at tt and fails at ff.
     - major
     - Operating points without KLU, a defined serializer state, KLU only in the transient.
     - The lane starts from a short serializer run under reset, solves its operating point
       without KLU with the serializer's stand-in (``bench/serializer_at_rest.spice``) at the reset
       levels, and runs its transient under KLU from both (``doc/notes/lane_operating_point.md``).
       The ff lane prints every figure, and the lane prints ``op_cpu_s``: 19, 18 and 22 CPU seconds
       at tt, ss and ff, one start each, in the sign-off run of 31703e6 (run F in the README).
   * - L3
     - No device has junction areas or perimeters, and the nets that span the 32 cells carry no
       wire load in the lane, so return loss and the eye are optimistic.
     - major
     - Junction areas from the fin count by one stated rule, and a fan-out wire load on every net
       that spans the cells, scaled by wire_scale on the bridge and predriver nets.
     - ``donbridge/junctions.py`` adds the four junction parameters to every device when the
       netlists are made, and ``tests/test_junctions.py`` checks every device against the rule.
       The fan-out loads are in ``spice/driver.spice`` and ``spice/serializer.spice``, and
       ``tests/test_serializer_loads.py`` recounts the serializer's from the cell netlists.
   * - L4
     - The pending list missed the 200 mV common-mode study, the return loss with doubled wire
       loads and the idealised trim code, and said that nothing on ASAP7 has a layout.
     - major
     - List every part not built. The layout fault comes with the logic's flow.
     - ``signoff/pending`` lists ``common_mode_200mv``, ``calibration_in_lane``,
       ``return_loss_wire2x`` with the train bench, and ``fault_layout`` against the flow.
   * - L5
     - The serializer bench's margins, skew, post and complement counts have no tests, its launch
       check passes when any one data pin toggles, and the de-emphasis pulse's factor of two is
       not caught.
     - minor
     - A known-answer test for each that fails on the old code.
     - ``tests/test_serializer_bench.py`` (known answers for every measurement, a data pin that
       never toggles), ``tests/test_deemph.py`` (the pulse's level and cursors) and
       ``tests/test_cmfb_bench.py`` (raw files left by an earlier run).
   * - L6
     - The lane bench imports the serializer and driver benches, and the cmfb bench imports the
       driver bench.
     - minor
     - One stimulus module that every bench uses, and the resistor stand-in as a file in bench/.
     - ``donbridge/stimulus.py`` holds the shared deck pieces and constants, and no bench imports
       another. The stand-in is ``bench/serializer_at_rest.spice``, which the lane's operating
       point runs in the serializer's place. ``measure.MeasureError`` is the one measurement error.
   * - L7
     - vbp is made on vdd and used on vddb. Each mV between the rails moves the bridge current by
       about 2.4%, and every bench joins both rails at one node.
     - major
     - The vbp replica on vddb.
     - The vbp replica sits on vddb. The driver bench runs with vddb 35 mV below and above vdd
       (rows ``swing_supply_split``, ``common_mode_supply_split`` and
       ``bridge_current_supply_split``).
   * - T1
     - Level steps of whole runs of bits couple 6.8 fC onto vbp, which moves a 1.2 pF vbp by
       5.7 mV, 11% of the current at tt.
     - blocker
     - About 13 pF on vbp, and 1.5 times the stack's output resistance within the ss headroom, or
       bridge_current carried as unmet after three recorded attempts.
     - The project row ``bridge_current_driver`` (train bench, tap codes 0 and 11, every corner),
       unmet and pending (see L1).
   * - T2
     - The lane measured 6.1 CPU seconds a bit, and two 10 ns driver runs in the train bench would
       take 18 minutes.
     - blocker
     - Short block runs in the train bench, a budget from measured costs, and the lane's cost per
       bit as the lever.
     - ``make bench-lane`` records the lane's CPU seconds a bit: 1.54 at tt in the sign-off run of
       31703e6, every run of the bench counted. The lane and train benches run the driver's equal
       segments merged, and the lane bench leaves out the train bench's driver PRBS runs
       (``doc/notes/ngspice_lane_speed.md``). That run took 59.9 CPU minutes in all (README).
   * - T3
     - A peak-distortion eye is not the lane's window eye, and the two pick different tap codes.
     - major
     - fe_metric, model_eye and the model side of model_error_pct apply the lane's own eye
       measurement to the model's waveform.
     - ``tests/test_model.py`` puts one model waveform through the model's eye and through
       ``measure.check_prbs`` and ``measure.eye`` directly, and gets the same figure.
   * - T4
     - A model comparator that follows the code continuously hides a sequencer that reads cmp_out
       before the new decision.
     - major
     - The model decides on the rising cal_strobe after zq_comp's measured delay and holds it.
     - The logic bench's comparator decides on the rising cal_strobe after a stated 400 ps and
       holds its decision, and cases at 400 ps, 800 ps and 5.9 ns must pass. The planted fault
       ``cmp_read_early`` reads cmp_out one cycle after the strobe and fails the bench. The
       measured delay waits for zq_comp.
   * - T5
     - The mean of the two crossings rounded up can land a step beyond both.
     - minor
     - floor((cA + cB) / 2).
     - The sequencer takes floor((cA + cB) / 2), and the logic bench's offset cases check that
       the result brackets the crossing.

Crossed corners
---------------

ss at 0 degC, ff at 100 degC with the low supply, and passives against transistors are not locked
corners. The serializer, cmfb and driver benches were run there once, outside CI, by
``make crossed`` (``doc/notes/crossed_corners.md``). The serializer bench stopped at ff with slow
passives on a numerical fault of the bench, which was mended, and two project rows
(``serializer_*_ff_slow_passives``) hold that case in CI. Every other row was met at every crossing.
The lane was not run at the crossings.
