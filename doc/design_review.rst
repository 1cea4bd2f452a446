Design review
=============

The lane plan was reviewed before design work by reviewers who had only the requirements, the
plan and the locked limits. Each finding below is a case that breaks the plan, worked step by step.
The plan was corrected for every finding, and no limit was eased. A second reading of the plan
added R11 to R14. The first transistor lane and the training plan were then reviewed in the same
way, which added L1 to L7 (the lane) and T1 to T5 (training and the link model). The trained
lane at three corners added V1 to V9, and the plan change that answered them added W1 to W5.
The mismatch bench added M1, and the review of the change that answered it added X1 to X5.
The built specification was then reviewed at three corners, which added Y1 to Y10, and the plan
change that answered them added Z1 to Z5.
The last column says what covers each finding today. Where nothing covers it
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
       codes that bracket the crossing. The zqcomp bench measures the transistor comparator's
       offset at every corner, and the train bench writes it into the plant. The mismatch bench
       calibrates each of 20 seeds with its own comparator (offsets of sigma 9.7 mV) and meets
       impedance_mismatch and swing_mismatch. common_mode_mismatch is unmet and pending, for a
       cause outside the calibration (``doc/notes/mismatch.md``).
   * - R3
     - The lane top had neither cal_swap nor a strobe pin, so the sequencer could not see or
       drive the swap.
     - major
     - cal_swap and cal_strobe are lane-top pins driven by tx_seq.
     - The logic bench checks that cal_swap differs between the two sweeps and that a strobe
       precedes every sample of cmp_out. cal_strobe, cmp_out and tc0..tc5 are pins of the lane
       top.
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
       itself is not met: one cell needs about 200 mV, and the bench's worst point keeps 3.4 mV
       with the T-coils, read at the coils' taps. It stands in ``signoff/pending``.
   * - R7
     - A termination switch beside the pad works at up to 482 mV and has 2 to 4 times the
       resistance of a replica switch at ground, so the termination lands 6 to 10% high.
     - major
     - Every switch sits at the common-mode end of its leg, and ical times rext is 350 mV.
     - The switches sit at ctap and rep in ``term``, ``zq_replica`` and ``cal_replica``. The
       train bench prints the ratio of a termination half to the calibration replica over 20 at
       the trained code (``term_ratio``) and its spread over the 64 codes
       (``term_ratio_spread_pct``). The spread is 6.3% at tt, not the 2% asked for, and stands
       in ``signoff/pending`` (``term_ratio_spread``).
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
     - ``zq_comp`` undoes its input exchange at cmp_out. The zqcomp bench decides at half a trim
       step above and below rext in both cal_swap states at every corner (row
       ``zqcomp_wrong_decisions``), and the logic bench's plant undoes the swap in the same way.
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
     - The driver bench's PRBS7 runs at tap codes 0 and 12 print ``driver.bridge_var_pct`` at
       every corner and supply split (project rows ``bridge_current_driver`` and
       ``bridge_current_driver_supply_split``), and the lane prints ``bridge_current_var_pct``
       (see Y1 and Y2). Both rows are met. The ss split point with vddb 35 mV below vdd is unmet
       and pending.
   * - L2
     - The lane's operating point runs under KLU with the serializer's dynamic nodes floating, takes
       about 10 CPU minutes at tt and fails at ff.
     - major
     - Operating points without KLU, a defined serializer state, KLU only in the transient.
     - The lane starts from a short serializer run under reset, solves its operating point
       without KLU with the serializer's stand-in (``bench/serializer_at_rest.spice``) at the reset
       levels, and runs its transient under KLU from both (``doc/notes/lane_operating_point.md``).
       The ff lane prints every figure, and the lane prints ``op_cpu_s``: 30, 34 and 35 CPU seconds
       at tt, ss and ff, one start each, in the sign-off run of 99e77bb (run G in the README).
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
     - ``signoff/pending`` lists ``common_mode_200mv``, ``calibration_in_lane`` and
       ``fault_layout`` against the flow. The return loss with doubled wire loads is the row
       ``return_loss_8g_wire2x`` of the train bench.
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
     - 16 pF from vbp to vddb in bias_dac, and Cn in each cell (Z1). The project row
       ``bridge_current_driver`` (driver bench, tap codes 0 and 12, every corner) and
       ``bridge_current`` are met (see L1 and Y1).
   * - T2
     - The lane measured 6.1 CPU seconds a bit, and two 10 ns driver runs in the train bench would
       take 18 minutes.
     - blocker
     - Short block runs in the train bench, a budget from measured costs, and the lane's cost per
       bit as the lever.
     - ``make bench-lane`` records the lane's CPU seconds a bit: 3.7 at tt in run G, every run of
       the bench counted, the pad run's 4.3 CPU minutes among them (1.54 in the run of 31703e6,
       before the pad run). The lane and train benches run the driver's equal segments merged, and
       the lane bench leaves out the train bench's driver PRBS runs
       (``doc/notes/ngspice_lane_speed.md``). Run G took 142.3 CPU minutes in all (README).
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
     - The logic bench's comparator decides on the rising cal_strobe after zq_comp's decision
       delay measured at ss (123 ps), twice that, and 5.9 ns, and holds its decision. The train
       bench's plant takes the delay that its own zq_comp run measures at the corner. The planted
       fault ``cmp_read_early`` reads cmp_out one cycle after the strobe and fails the bench.
   * - T5
     - The mean of the two crossings rounded up can land a step beyond both.
     - minor
     - floor((cA + cB) / 2).
     - The sequencer takes floor((cA + cB) / 2), and the logic bench's offset cases check that
       the result brackets the crossing.
   * - V1
     - Each pin carries 816 fF (pad and ESD, the bridge's top and bottom nodes behind the on
       switches, switch drains and gates, trim switches and wire), where 7 dB at 8 GHz allows
       about 400 fF. Return loss is 6.9 / 3.2 dB at tt.
     - blocker
     - A constant-resistance T-coil at each pin with the bridge and the ESD at its centre tap, the
       termination at its far end and the bond pad at its input, sized from the driver's own tap
       capacitance.
     - ``tcoil`` and ``esd`` (``doc/notes/tcoil.md``). The train bench reads return_loss_4g,
       return_loss_8g and impedance at tt, ss and ff, and return_loss_8g_wire2x at ss with
       doubled wire loads, all met in run G (the sign-off run of 99e77bb, README). The train bench with the inductance at the other end
       of its spread (ss with lspread 0.9, ff with 1.1) gave 24.4 and 20.3 dB from 4 to 8 GHz,
       once, outside CI. ``tests/test_tcoil.py`` checks the netlisted coil against a nodal
       calculation and fails with the coupling's sign reversed.
   * - V2
     - The link model is 36 to 48% optimistic because the pads' levels, edge delays and slow edge
       parts depend on the bit pattern at tap code 11, which the model does not hold.
     - major
     - Four pad levels, six edge delays and six slow parts keyed by the three-bit pattern, fitted
       on a serializer-fed driver run into 100 ohm at codes 7 and 11, and the coil's measured
       transfer from bridge current to pad.
     - Row model_agreement at tt, ss and ff (lane bench), met in run G, and at ss with doubled
       wire loads. ``tests/test_padfit.py`` fits a synthetic pad waveform with known levels,
       delays and slow parts and recovers them, and a garbled or missing run fails. The circuit
       fault replica_fins still moves model_eye.
   * - V3
     - Training ends at the top tap code (11) at every corner, so the search cannot show an
       optimum, and the lane's own best code has never been measured.
     - major
     - Run the tt lane at the trained code and one and two codes below it, and extend the range
       by one cell where the 2 dB step allows it if the best code lies at the clamp.
     - The range now runs to code 12 (cell 11 joins the post tap). The step from 11 to 12 is
       1.93 dB on the driver at tt, ss and ff (``doc/notes/tap_range.md``), and the deemph bench
       holds it in the row deemph_step. Training picks 11, where the model's eye turns over.
       ``make tapscan`` ran the tt lane at codes 12, 11, 10 and 9, and the lane's eye is largest
       at the trained code (``doc/notes/tap_scan.md``). The training plot shows fe_metric against
       the tap code.
   * - V4
     - A calibration that ends in a time-out at tt leaves the reset code 32, which is also the
       trained code, and no bench prints the sequencer's status.
     - minor
     - The train and lane benches print cal_done, cal_timeout and seq_timeout, and a time-out
       at a locked corner stops the bench.
     - The train and lane benches print ``cal_done``, ``cal_timeout`` and ``seq_timeout`` at every
       corner and stop with an error on a time-out (``tests/test_train.py`` checks the stop).
   * - V5
     - The PRBS checker locks onto an all-zero stream and never re-acquires after an errored
       seed word.
     - major
     - Seed only from a non-zero window, lock after several clean words, re-seed while unlocked.
     - Logic-bench cases for a clean stream, one error, an all-zero stream (must read unlocked),
       an errored seed word, a one-bit slip, the 8-bit drop threshold and saturation
       (``doc/notes/logic.md``).
   * - V6
     - Holding cal_en or fe_req high after training passes every training case.
     - major
     - Every training case ends by checking that cal_en, cal_swap, cal_strobe, fe_req and busy
       are low, and logic_timeout asks for all three out-of-range cases that passed.
     - Every training case checks the five ports and busy low at its end, and that cal_en falls
       on the edge that raises cal_done or cal_timeout. The bench counts only rext_high, rext_low
       and rext_open when they passed (``tests/test_logic_bench.py``), and logic_timeout asks for
       three. Cases at both ends of the trim range and with fe_valid high before fe_req.
   * - V7
     - The logic has no input for the user's 32-bit word, so the IP cannot send data.
     - blocker
     - A data input at clk500 with a select between it, the PRBS generator and the pattern.
     - Port ``data[31:0]`` and the SOURCE field CONTROL[4:3]. A logic-bench case sends eight
       known words and checks every bit on d8 at the gearbox's latency, and another checks that
       training sends PRBS7 while data is selected.
   * - V8
     - The flow's stock synthesis reads the RTL with a front end that stops at a ``return`` in a
       function.
     - major
     - SYNTH_HDL_FRONTEND = slang, clk500 as a generated clock and the word-to-gearbox path as a
       multicycle path.
     - SYNTH_HDL_FRONTEND = slang in ``flow/config.mk``, and the functions no longer use
       ``return``. The flow bench's rows setup_slack, hold_slack and route_violations, and the
       layout fault clk500_divide_by_2 (``doc/notes/flow.md``).
   * - V9
     - ``make lane`` shows nothing for minutes and ends in make's "Error 1" when a listed row is
       missed.
     - minor
     - Progress lines for each step and a last line that names the missed rows. The README says
       what the exit status means.
     - ``make lane`` (``donbridge/follow.py``) shows each ngspice run as it starts and ends and the
       training step, and ends with a line that names the missed rows and how many stand in
       ``signoff/pending``. ``tests/test_follow.py`` checks the summary. It was run from a fresh
       clone of 99e77bb at tt and ended with a line naming bridge_current (README).
   * - W1
     - Calibration never sees the coil's series resistance, so the pads read 112.7 ohm at tt and
       the ss top stack leaves saturation.
     - blocker
     - The coil's resistance is a stated rspread resistor in ``tcoil``, the term-to-replica ratio
       is derived again with it, and the top stack is measured at the tap.
     - ``tcoil`` has 3.5 ohm a half. The term legs are 0.93/200 of the replica legs
       (``tests/test_term_ratio.py``), which put the pads at 100.4 ohm at tt. Rows impedance and
       headroom_top at tt, ss and ff, with the stacks read at the coils' taps.
   * - W2
     - The sweep drags vcmref to 594 mV at tt and 713 mV at ss and saturates the common-mode loop,
       while the search starts 0.5 us after cal_done.
     - major
     - The sweep drives only the calibration replica on tc, the termination and vcmref take the
       result at cal_done, and the sequencer waits a recovery time measured at ss.
     - ``cal_replica`` on tc0..tc5 and the sequencer's CM_WAIT (16.4 us at reset then, 81.9 us
       since the start from rest was simulated, X4). The cmfb bench
       steps the trim at cal_done at every corner and holds the recovery within that wait (row
       cmfb_recovery, 7.9 us at ss). Logic-bench plants whose far end gives no eye until 7.9 or
       16.0 us after cal_done must still train to the right code.
   * - W3
     - The slow part of an edge depends on the pattern's top-node charge, so a line from code 0
       to code 11 puts the post-only slow part 25% low at code 9.
     - major
     - Key the slow part by pattern, fit at code 7 and at the top code, and keep the code-0 run
       for ripple and bridge current.
     - The pad run switches from code 8 to the top code 12 halfway, and the slow shares above the
       base are interpolated per unit of top-node charge (``doc/notes/link_model.md``). Row
       model_agreement at the trained code, and ``make tapscan``: 0.3 to 1.9% at the
       interpolated codes 9 to 11 on the tt lane (``doc/notes/tap_scan.md``).
   * - W4
     - With all 200 fF at the coil's input the bridge has no local clamp, and the 200 fF stays
       uncompensated.
     - major
     - 50 fF of bond pad at the input and 150 fF of ESD at the centre tap.
     - ``pad`` and ``esd`` and the return-loss rows (see V1).
   * - W5
     - The serializer-fed fit runs add about 25 CPU minutes to a sign-off that took 42 to 71.
     - minor
     - One fit transient that switches the code halfway, and CI's CPU minutes recorded against
       the 150 allowed.
     - The pad run has one operating point for both codes (3.7 to 4.6 CPU minutes a corner).
       Run I took 148.7 CPU minutes and 29.8 minutes of wall time (README).
   * - M1
     - The mismatch bench (20 seeds at tt, vt_sigma 25 mV for one fin) puts the output common
       mode at 252.5 mV on its worst seed, with a sigma of 47.5 mV and 11 seeds outside 325 to
       375 mV. vcmref was icm times the trimmed vcmref replica, and icm is iref mirrored twice
       near weak inversion. Mirror areas four times larger still leave a sigma of 24.8 mV.
     - major
     - vcmref is vdd/2 from an equal-resistor divider on vdd (``vcm_divider``), and icm and the
       vcmref replica are gone. vddb would put the ss split at 315 mV.
     - common_mode and common_mode_supply_split at tt, ss and ff, and common_mode_mismatch. The
       divider left one seed of 20 outside at 0.70 V (279.0 mV, the CMFB OTA's own offset), and
       the OTA's loads and output mirrors 16 times wider put every seed within 339.3 to
       364.3 mV (``doc/notes/mismatch.md``, attempts 4 and 5).
   * - X1
     - vcmref now follows vdd, so the supply alone moves the common mode by 17.4 mV either way,
       and only 6.6 to 8.4 mV is left for the OTA's offset. The 20 seeds shifted by that amount
       put 10 outside the limits at one end of the supply.
     - major
     - Take the supply term out of vcmref, for example by trimming the common mode at
       calibration against ical times 1 kohm, which zq_comp can compare under cal_swap.
     - Not fixed. The mismatch bench at 0.665 and 0.735 V (recorded runs, ``doc/notes/mismatch.md``)
       gave 249.4 and 391.4 mV on its worst seeds, with 6 and 4 seeds outside, and 319.5 and
       381.3 mV, with 1 and 3 outside, after the OTA's widening. It stands in
       ``signoff/pending`` (``common_mode_mismatch_supply``).
   * - X2
     - The mismatch bench runs only at 0.70 V, the one supply point where the divider's error is
       zero, so its row cannot show X1.
     - major
     - Run the seeds at the ends of the supply too.
     - The recorded runs of X1. They stay outside CI, which has about 10 CPU minutes to spare for
       them, and the row common_mode_mismatch holds 0.70 V as the specification locks it.
   * - X3
     - The top source is out of saturation at ss with vddb 35 mV below vdd (-7.4 mV), and no
       headroom row runs the supply split. The divider also moves the bottom stack's margin from
       +52 to +30 mV at ss and 0.665 V.
     - minor
     - Headroom rows with the split. A lower top-source Vdsat in the bridge is the design fix.
     - The project rows ``headroom_top_supply_split`` (unmet at ss, pending) and
       ``headroom_bottom_supply_split``.
   * - X4
     - With vcmref off the trim code the cal_done step is under the recovery bench's bands, so
       cmfb_recovery no longer stresses anything, and the loop is never started from rest,
       where the OTA slews vbn at about 5.7 mV/us at ss.
     - minor
     - A cmfb transient from vbn = 0 at ss, against the sequencer's calibration and wait time.
     - The cmfb bench starts the loop from vbn = 0 at every corner (row cmfb_power_up). It took
       47.7, 69.1 and 36.7 us at tt, ss and ff, against 20.0 us of calibration and wait, so
       CM_WAIT's reset value went from 32 to 160 (81.9 us), and the sum is 85.5 us.
   * - X5
     - The pending entry, the logic note and the calibration note still described vcmref on the
       trim code, and the term sweeps of the train bench and of ``stimulus.calibrated_trim``
       still hold the term at 350 mV at every supply.
     - minor
     - Correct the records, and bias the term sweeps at vdd/2.
     - The records are corrected. The term sweeps still sit at 350 mV. They feed only the
       figures term_ratio, term_ratio_spread_pct and term_half_ohm, which no row reads, and the
       impedance row comes from the closed-loop static run.
   * - Y1
     - The junctions of the top-side PMOS devices return to their n-well, vddb, so every top-node
       step moves about 8.7 fF of junction per cell through vddb (20.3% of a 14.5% figure at tt).
     - blocker
     - The drain-side source and both PMOS switches in a well of their own, held at vddb by
       Rwell (320 kohm) and to vss by Cwell (0.3 pF) in each cell, Cbal removed, and the T-coils
       sized again for the lower tap capacitance (L1 = L2 = 0.56 nH, Cb = 75 fF).
     - Rows ``bridge_current``, ``bridge_current_driver`` and
       ``bridge_current_driver_supply_split`` at tt, ss and ff, the return-loss rows, and the
       well's start from 0 V and a 10 us supply ramp in the cmfb bench (rows
       ``cmfb_well_power_up`` and ``cmfb_well_ramp``). ``tests/test_junctions.py`` checks that each
       device's junctions sit on its own body pin. ``doc/notes/bridge_current.md`` records five
       attempts. The lane's and the driver's rows are met at every corner (4.20 / 4.48 / 4.90%
       in the lane). The ss point with vddb 35 mV below vdd (5.35%) is unmet and pending.
   * - Y2
     - The driver bench's own PRBS runs and the train bench's runs, which the row read, disagreed
       (11.35 against 7.34% at ss).
     - major
     - One figure, read by one measurement: the worst of 32 window phases over one whole PRBS7
       period (``measure.ui_average_variation_by_phase``).
     - The row ``bridge_current_driver`` reads the driver bench, and the train bench no longer
       runs PRBS. ``doc/notes/bridge_current_figure.md`` records the comparison (the window phase
       was the whole disagreement), and ``tests/test_measure.py`` tests the phase sweep.
   * - Y3
     - Operating points hung on the solver's path: option retries in the train, driver and deemph
       benches, a retry in the lane, stopped calibration sweeps at iref.
     - major
     - A DC path for iref at every supply level (Mrefon in bias_dac), zq_comp's strobe gated by
       cal_en, the package's resistor at the supply node, and one retry helper
       (``spice.run_with_options``) that counts every retry.
     - Every bench prints ``solver_retries``, and the rows under "PROJECT ROWS: SOLVER" hold it
       at 0 at every corner and point (``doc/notes/operating_point.md``). In run L one deck still
       takes a retry, the driver bench's slow-pattern deck at tt with vddb 35 mV above vdd, so
       ``solver_retries_driver_supply_split`` is pending with its node.
   * - Y4
     - The calibration compares the replica far from the termination's operating point, so the
       term-to-replica ratio spreads by 6.3, 11.4 and 2.7% over the codes.
     - major
     - Read the ratio with rep at the common mode, and transmission gates where ss needs them.
     - Open. ``term_ratio_spread`` stands in ``signoff/pending`` until the row and the gates are
       built.
   * - Y5
     - vcmref = vdd/2 spends most of the common-mode window on the supply, and mismatch seeds
       leave it at the supply ends.
     - major
     - A common-mode trim inside the OTA after the impedance calibration (Z3, Z4).
     - Open. ``common_mode_mismatch_supply`` stands in ``signoff/pending``.
   * - Y6
     - The return loss was read in one driver state, while at the top code with main equal to
       post the tap capacitance moves.
     - minor
     - Read each return-loss row as the worse of the two states.
     - ``train.return_loss_figures`` takes the worse of tap code 0 and tap code 12 with main equal
       to post for ``return_loss_4g``, ``return_loss_8g`` and ``return_loss_8g_wire2x``, with tests
       in both orders (``doc/notes/return_loss_states.md``).
   * - Y7
     - The flow's fast corner is timed without its own parasitics.
     - major
     - Read the parasitics for each corner.
     - Open. hold_slack is still read from the flow's final report.
   * - Y8
     - clk500 leaves tx_top at the root of its tree, while the SDC times its ports against the
       mean leaf arrival.
     - major
     - Drive the port from a balanced leaf, or time the ports against the port's own edge.
     - Open. The datasheet does not yet state the port's timing.
   * - Y9
     - The logic bench leaves integrator behaviours unchecked (register writes during training,
       time-outs away from reset values, reset mid-training and more).
     - major
     - A case for each behaviour, written from the register map.
     - Open. ``logic_bench`` holds the cases it has.
   * - Y10
     - The flow and its rerun under the layout fault took most of CI's wall time on one thread.
     - minor
     - NUM_CORES = 4, and the fault ``clk500_divide_by_2`` aimed at a copy of setup_slack read
       after global routing.
     - The bench ``flow_grt`` and the row ``setup_slack_grt`` (+36.2 ps clean, -568.5 ps under the
       fault, ``doc/notes/flow.md``), and CI's recorded wall time and CPU minutes (README).
   * - Z1
     - Moving vbp's decoupling off vddb would make the sources follow the supply near the
       package resonance.
     - blocker
     - vbp stays decoupled to vddb, and Cn (2.5 fF) in each cell from vbp to bot cancels the
       drain-side source's gate-drain charge.
     - The ripple and supply-split rows, and the bridge-current rows as in Y1. Cn's size and its
       cost at the data edges are in ``doc/notes/bridge_current.md``.
   * - Z2
     - A longer source stack cannot buy much output resistance within the ss headroom.
     - major
     - Rest the figure on the quiet well and Cn, and record the headroom that any output
       resistance costs.
     - No output resistance was bought. Attempts 3 and 5 of ``doc/notes/bridge_current.md``
       record the drain-side and supply-side sources widened, with their top-stack and
       supply-split margins. ``headroom_top_supply_split`` is pending at ss (-9.5 mV).
   * - Z3
     - A supply-independent vcmref alone leaves the OTA's offset in the window.
     - major
     - A larger OTA input pair, or the offset trim of Z4.
     - Open, with Y5.
   * - Z4
     - An offset trim must keep the comparator's swap and sit inside the OTA.
     - major
     - The trim inside the OTA, read against the untrimmed vcmref in two swapped sweeps.
     - Open, with Y5.
   * - Z5
     - The term-to-replica spread is read where the calibration never works.
     - minor
     - Keep ical fixed, and read the spread with rep at the common mode over the codes that the
       corners cross at.
     - Open, with Y4.
   * - Z6
     - ctap 7.6 mV above vcmref at ff, 0.735 V and 100 C (375.0 mV, bias code 15).
     - minor
     - Cascode on the NMOS output mirror, biased by a copy of its diode side.
     - Row common_mode_hot_bias, 369.6 mV (``doc/notes/cmfb_offset.md``).
   * - Z7
     - The documents read the bridge current's 5% as every bias code's, and the ripple's window as
       opening at the driver.
     - minor
     - State bias code 8, and where the window opens.
     - README, datasheet and the lane bench's comment.

Crossed corners
---------------

ss at 0 degC, ff at 100 degC with the low supply, and passives against transistors are not locked
corners. The serializer, cmfb and driver benches were run there once, outside CI, by
``make crossed`` (``doc/notes/crossed_corners.md``). The serializer bench stopped at ff with slow
passives on a numerical fault of the bench, which was mended, and two project rows
(``serializer_*_ff_slow_passives``) hold that case in CI. Every other row was met at every crossing.
The lane was not run at the crossings.
