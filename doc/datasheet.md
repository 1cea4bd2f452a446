# donbridge TX lane datasheet

The lane is a 16 Gb/s NRZ transmitter on ASAP7 LVT FinFETs at 0.7 V. It takes eight bits per
2 GHz cycle from the gearbox, serializes them on four 4 GHz phases and sends them through a
32-cell constant-current BSCS bridge with a calibrated 100 ohm termination and de-emphasis on
one post-cursor tap of up to 12 cells. The termination's centre tap is held at vdd/2 by a
common-mode loop. Every figure here is marked with where it comes from: the transistor
schematic in ngspice (schematic), the Python model of the channel (model) or an extracted
layout. The logic's setup and hold slack come from its routed layout, with parasitics that
OpenRCX extracted from it. Nothing analog is drawn on ASAP7, so every figure of the lane itself
comes from the schematic or the model.

## Pins of the lane top

| Pin | Direction | Function |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | four 4 GHz clock phases |
| rstb | in | synchronous reset of the clock divider, active low |
| d0..d7 | in | eight data bits per 2 GHz cycle, d0 sent first, launched 0 to 200 ps after the rising clk2g |
| tap0..tap11 | in | thermometer de-emphasis code, cells 0 to 11 on the inverted post tap (codes 0 to 12) |
| t0..t5 | in | trim code of the termination, changed only at the end of calibration |
| tc0..tc5 | in | trim code of the 1 kohm calibration replica, swept during calibration |
| b0..b3 | in | bias code, 2.0 mA + 0.25 mA a step, default 8 (4.0 mA), bridge-current figures at code 8 only |
| cal_en, cal_swap | in | calibration currents on (cal_en low also resets zq_comp's hold latch), and their legs and the comparator's inputs exchanged |
| cal_strobe | in | the comparator decides on its rising edge and holds the decision until the next |
| iref | in | bench reference current, 25 uA |
| rext | in/out | 1 kohm calibration reference (one ical of 350 uA flows out here during calibration) |
| clk2g | out | 2 GHz clock for the gearbox |
| cmp_out | out | 1 when the calibration replica is above rext, in both cal_swap states |
| txp, txn | out | differential output, each through a T-coil to its 50 fF bond pad |
| vdd, vddb, vss | supply | clocks, serializer, predrivers, bias, comparator, CMFB and vcm_divider on vdd, bridge on vddb |

The bias DAC's vbp replica sits on vddb, the rail of the sources it biases. vcm_divider sits on
vdd so that a split between vdd and vddb does not move vcmref.

## Pins of the logic top

`tx_top` (rtl/) runs on clk2g from the lane and on clk500, which it divides from clk2g by four.
Every input and output below except clk2g, rstb and d8 is on clk500.

| Pin | Direction | Function |
|---|---|---|
| clk2g | in | 2 GHz clock from the lane's clk2g |
| rstb | in | asynchronous reset, active low, released on each clock through two flops |
| clk500 | out | clk2g / 4, the clock of the user's side |
| data[31:0] | in | user word, registered on the rising clk500, bit 0 sent first |
| word[31:0] | out | the word the gearbox takes (PRBS7, PATTERN or data) |
| d8[7:0] | out | d0..d7 to the lane, on the rising clk2g |
| chk_word[31:0], chk_valid | in | received words for the PRBS7 checker |
| tap[11:0] | out | thermometer tap code to tap0..tap11 |
| trim[5:0], tc[5:0], bias[3:0] | out | to t0..t5, tc0..tc5 and b0..b3 |
| cal_en, cal_swap, cal_strobe | out | to the lane's pins of the same names |
| cmp_out | in | from the lane, asynchronous, taken through two flops |
| fe_req | out | request for the far end's eye metric |
| fe_valid, fe_metric[7:0] | in | the far end's answer, metric held while fe_valid is high |
| cal_done, cal_timeout, seq_done, seq_timeout | out | training status, also in STATUS |
| addr[4:0], wdata[7:0], wen, rdata[7:0] | in, out | register port (see Registers) |

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors | Capacitors | Inductors |
|---|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | nominal | nominal | nominal |
| ss | ss | 0.665 V | 100 C | +20% | +10% | +10% |
| ff | ff | 0.735 V | 0 C | -20% | -10% | -10% |

Every local net carries 0.15 fF of estimated wire, scaled with the capacitors, and nets that
span the cells carry 0.15 fF for each device they reach. The channel, package, reference
resistor and far end are bench parts and do not move with the corner. The common-mode row also
runs every corner at 0.665, 0.70 and 0.735 V, and the supply-split rows hold vddb 35 mV below
and above vdd at the corner's own supply.

The lane's supplies, references and clocks, as the benches ran them:

| Condition | Value | Source |
|---|---|---|
| vdd and vddb | 0.665 to 0.735 V, vddb within 35 mV of vdd | corners and split rows |
| vdd current of the whole lane (clocks, serializer, predrivers, bias, CMFB) at 16 Gb/s | 2.89 mA at tt, 2.64 mA at ss, 3.27 mA at ff | lane energy of run L, schematic |
| vddb current of the bridge at bias code 8 | 4.19 mA at tt, 4.15 mA at ss, 4.29 mA at ff | lane energy of run L, schematic |
| iref | 25 uA into the bias DAC, sunk by an ideal bench source | every bench; other values not simulated |
| rext | 1 kohm to vss, 1% or better (the impedance follows rext one for one) | calibration |
| rext that calibration can reach | 861 to 1358 ohm at every corner (701 to 1698 at tt) | calibration replica sweep of the plants at ac06383, schematic |
| ck0..ck270 | 4 GHz, 50% duty, 62.5 ps apart with no skew at the sources, 10 ps edges | every transistor bench |
| phase skew after clkbuf | 0.35 to 0.38 ps | serializer bench, run L |
| clock jitter | none in the transistor runs (ngspice is noiseless); 300 fs rms random in the model's 1e-12 eye | model |
| temperature | 0 C (ff) to 100 C (ss), 25 C at tt | corners |

After power-up, hold rstb low while the four phases run, then release it. The lane's clkdiv holds
clk2g still during reset, and the logic leaves reset on each of its clocks through two flops. Training starts with a CONTROL
write of bit 0 and runs without further writes: calibration (two sweeps, about 1792 clk500
cycles or 3.6 us at the reset values), the common-mode wait CM_WAIT (81.9 us at reset), and the
search of tap codes 0 to 12 (`notes/logic.md`). Training therefore takes about 86 us (42118 to
43042 clk500 cycles on the three corner plants in the logic bench). STATUS then shows seq_done, or
a time-out flag with the default code in use. The user's data source returns
when training ends.

The reset wait covers the common-mode loop's start from rest, which settles 66.0 us after the
supply comes up at ss in run O (`notes/cmfb.md`), and the bridge's quiet well, which follows vddb
within 1 mV in under 0.8 us (`notes/bridge_current.md`). vdd and vddb must ramp from 0 to their
level in 10 us or longer, with iref drawn from a reference that rises with the supply, as the cmfb
bench runs them. No junction in a quiet well is then forward-biased by more than 8.5 mV at any
corner on the way up (row cmfb_well_ramp, at most one thermal voltage, 25.7 mV). When training is
started again later with the loop settled, CM_WAIT can be written lower before the start, since the
recovery after cal_done is under 0.2 us at every corner.

The benches drive the lane as follows (`donbridge/stimulus.py`).

| Input | Bench source |
|---|---|
| vdd, vddb | one quiet source at vdd through the package (0.5 nH, 50 mohm) onto the on-die decap, then separate probes to each rail |
| ck0..ck270 | pulse sources of 250 ps period, 10 ps linear edges and 50% duty, rising 62.5 ps apart from 100 ps (ck0 first), each through a BUFx4_ASAP7_75t_L on a bench rail at vdd |
| rstb | low until 2 ns (1 ns in the pad run), then a 10 ps edge, through the same kit buffer |
| d0..d7 | PWL sources with 10 ps edges through the same kit buffer, timed so that each pin crosses mid-rail at its launch time |
| iref | ideal 25 uA source from the bench rail |
| rext | 1 kohm to vss |

The four phases carry no skew at their sources, so the skew at the lane pins is that of the kit
buffers. The serializer bench measures it after clkbuf (see Serializer).

The driver bench gives the supply currents of the driver with the data held still (schematic,
run L, see Lane). vdd feeds the OTA, the term switches, the bias legs and the
divider here, and the 3.5 uA of the divider are part of it. The serializer and the clocks are
not in this bench, and their share of the lane's energy is under Lane.

| Figure | tt | ss | ff |
|---|---|---|---|
| vdd current of the driver at rest, at the corner's own supply (uA) | 26.3 | 34.3 | 26.2 |
| vddb current, default bias code (mA) | 4.12 | 4.07 | 4.20 |

## Output network

Each output has a symmetric T-coil (`tcoil`): 0.56 nH from the pin to the centre tap and 0.56 nH
on to one termination half, coupled at k = 1/3, with 75 fF bridging the pair and 3.5 ohm of
series resistance in each half. The 32 bridge cells and 150 fF of ESD (`esd`) sit at the centre
tap and 50 fF of bond pad (`pad`) at the pin. The coil is sized by the constant-resistance design
for 50 ohm and 600 fF, which lies between the driver's tap capacitance in its two states and
balances the return loss of ss and ff (`notes/tcoil.md`). The return-loss rows read the worse of
two driver states, tap code 0 and tap code 12 with main equal to post
(`notes/return_loss_states.md`). Each termination leg is 0.93/20 of the matching leg of the
1 kohm calibration replica, which puts the pins at 100 ohm at tt with the coil's resistance in
the path.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| tap capacitance at 8 GHz, one side, tap code 0 (fF) | 676 | 664 | 693 | schematic, run L |
| differential impedance after calibration (ohm) | 100.7 | 99.7 | 96.7 | schematic, run L |
| return loss to 4 GHz, tap code 0 / 12 (dB) | 25.2 / 31.8 | 38.1 / 28.7 | 20.1 / 22.9 | schematic, run L |
| return loss from 4 to 8 GHz, tap code 0 / 12 (dB) | 25.1 / 28.7 | 25.7 / 18.9 | 18.9 / 22.2 | schematic, run L |
| return loss to 4 GHz / 4 to 8 GHz, worse state (dB) | 25.2 / 25.1 | 28.7 / 18.9 | 20.1 / 18.9 | schematic, run L |

The tap capacitance is the driver bench's, and the impedance and return loss are the train
bench's. The coil crossings under Crossed corners were run on the first coil, before the quiet
well, and were not rerun. For the present coil a scratch sweep of the train bench's static AC
deck on the netlist of cd5ff84 gave 22.1 dB from 4 to 8 GHz at ss with lspread 0.9 and 24.8 dB at
ff with lspread 1.1, in the worse state (`notes/tcoil.md`).

## Lane

The lane bench first repeats the train bench's block runs and the RTL's training on the link model
at the corner, and then sends 208 bits of PRBS7 (32 settling bits, one whole period of 127, and a
tail that covers the far-end latency) through the package, the T-coils, the pads, the 250 mm
channel and the far-end pads into 100 ohm floating, at the trim and tap codes that the RTL found
and bias code 8. It slices the far-end difference at 0 V at its best phase. These are simulated bit
counts: a run of 142 bits proves no error rate. The bridge current is the vddb current averaged
over each UI of the 127-bit period, as peak-to-peak in % of the mean, with the windows slid over
one UI in 32 steps and the worst step kept (`notes/bridge_current_figure.md`).

| Figure | tt | ss | ss, wire loads x2 | ff | Source |
|---|---|---|---|---|---|
| trim and tap code, from the RTL against zq_comp and the model | 32, 11 | 50, 11 | 50, 11 | 17, 11 | model, run O |
| bits wrong / bits compared | 0 / 142 | 0 / 142 | 0 / 142 | 0 / 143 | schematic, run O |
| bits simulated | 208 | 208 | 208 | 208 | schematic, run O |
| latency from word launch (UI) | 34.09 | 34.39 | 34.53 | 33.94 | schematic, run O |
| eye height (mV) | 75.5 | 69.0 | 60.4 | 76.5 | schematic, run O |
| eye width (UI) | 0.73 | 0.66 | 0.58 | 0.75 | schematic, run O |
| ripple on the die supply, over the first PRBS7 period after 32 settling bits, from their launch at the lane's pins; later periods read higher (mVpp) | 7.9 | 6.8 | 7.4 | 9.9 | schematic, run O |
| bridge current, UI-average variation, worst of 32 window phases (%) | 4.2 | 4.4 | 4.1 | 4.9 | schematic, run O |
| the same at the best window phase (%) | 3.6 | 3.7 | 3.7 | 4.3 | schematic, run O |
| energy, vdd + vddb (pJ/bit) | 0.126 + 0.183 = 0.310 | 0.110 + 0.173 = 0.282 | 0.119 + 0.173 = 0.292 | 0.150 + 0.197 = 0.347 | schematic, run O |
| model eye over the lane's bits (mV) | 74.4 | 68.9 | 62.7 | 77.8 | model, run O |
| model against lane (%) | 1.4 | 0.2 | 3.7 | 1.7 | model and schematic, run O |
| eye at 1e-12 with 300 fs rms jitter and the lane's ripple, over the first PRBS7 period after 32 settling bits, from their launch at the lane's pins; later periods read higher (mV) | 73.9 | 68.5 | 62.4 | 77.4 | model estimate, run O |
| operating point (CPU s) | 11 | 8 | 11 | 8 | run O |
| CPU seconds a simulated bit, every run of the bench | 3.5 | 3.2 | 3.3 | 3.5 | run O |
| peak memory (MB) | 367 | 366 | 366 | 367 | run O |

Run O is `signoff run signoff/tx.toml`, run whole by `.ci/run` on a clean clone of commit 333f75a,
on this 8-core machine with every bench of the sign-off sharing it. The machine ran about 2.7
times slower than in run L (32886f6), so the CPU figures are high, and they move from run to run.
Tables marked run L are from run L, on the tree before the CMFB OTA's output cascode, and were not
redrawn. Of the sign-off rows that both runs read, those of the common-mode loop, the driver's
margins and the mismatch seeds moved most, and this datasheet gives them from run O or from the
benches' runs on the tree of 4014e67. Among the others the largest moves were the lane's
bridge-current variation at ss (4.48 to 4.37%), the driver's at ss (4.18 to 4.13%) and the lane's
eye width at ff (0.758 to 0.750 UI, one step of the eye's phase grid). The lane, train, driver and cmfb benches run the driver's
segments merged: the cells at one tap level run as one, with every device multiplied by their
number (`notes/ngspice_lane_speed.md`). `doc/rows.md`, generated by `make rows`, lists every
sign-off row with its figure at each point of run O. The bridge-current row is met at every
corner, and ff keeps the least margin (4.90% against 5%, `notes/bridge_current.md`). Training
picks tap code 11 at every corner, one below the top of the range, where the model's eye turns
over.

## Training and the link model

The train bench measures the driver at the corner (the output admittance at the pins and the coil's
transfer from the bridge current to the pins, the code-0 levels, supply sensitivity, the
calibration replica on every code of tc, zq_comp's offset and decision delay, and the return loss
at tap code 0 and at tap code 12 with main equal to post), and fits the pattern-keyed levels, edge
delays and slow edge parts of the bridge current on a serializer-fed run of the lane top into 100
ohm that switches from tap code 8 to 12 halfway (the pad run, 120 bits, `notes/pad_run.md`). It
builds the bit-by-bit link model on the channel's own RLGC line, runs the RTL sequencer on it in
Icarus, and prints the codes it found with the model's eye and the sequencer's flags
(`notes/link_model.md`, `notes/calibration.md`). The training trace at tt, with the far end's
metric against the tap code beside the search, is in `img/training_tt.png`, and the model's eye
height at ss against the sampling phase, bare and at 1e-12, in `img/margin_ss.png`. Both are from
the lane bench of run H (699c085), before the quiet well, and were not redrawn.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| cal_done, cal_timeout, seq_timeout | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | model, run L |
| trim and tap code | 32, 11 | 50, 11 | 17, 11 | model, run L |
| bridge current at code 0, both states (uA) | 4261 | 4282 | 4343 | schematic, run L |
| levels at code 12, L(0,0) / L(0,1) (uA) | -1045 / 4373 | -1221 / 5897 | -1093 / 4461 | fit of the schematic, run L |
| edge t_e at code 8 / 12 (ps) | 8.2 / 11.4 | 16.3 / 20.1 | 1.3 / 6.9 | fit of the schematic, run L |
| pad fit rms error at code 8 / 12 (mV) | 6.7 / 6.6 | 8.6 / 8.3 | 5.6 / 5.2 | fit of the schematic, run L |
| termination half against the calibration replica / 20, at the trained code | 0.939 | 0.953 | 0.933 | schematic, run L |
| that ratio's spread over the 64 codes (%) | 6.3 | 11.4 | 2.7 | schematic, run L |
| die ripple over the pad run's tap-12 window (mVpp) | 6.6 | 5.6 | 8.4 | schematic, run L |
| model eye at the trained codes (mV) | 74.4 | 68.8 | 77.8 | model, run L |
| eye at 1e-12 with 300 fs rms jitter and the ripple (mV) | 73.9 | 68.5 | 77.3 | model estimate, run L |
| pad run (CPU s) | 115 | 104 | 116 | run L |
| CPU seconds of the bench's ngspice runs | 157 | 140 | 161 | run L |

The train bench no longer runs the driver on PRBS7. The 1e-12 estimate takes its ripple from the
pad run, which carries the serializer's current as well, and the bridge-current rows of the
driver are read by the driver bench (see Driver and common-mode loop).

The ratio's spread over the codes is not within the 2% that the termination's tracking budget
assumes, and stands in `signoff/pending`. Near the codes that calibration reaches it moves the
impedance by the figures above.

## Calibration

A 1 kohm calibration replica (`cal_replica`, whose every leg is 20/0.93 times a termination
half's) on its own code tc is compared with rext by `zq_comp`, a StrongARM latch behind an input
exchange, with a hold latch and an output that undoes the exchange. The hold latch has a reset
device on cal_en, which holds it with cmp_out low while cal_en is low, as the sequencer leaves it
after reset and after every calibration. The sequencer sweeps tc once in each cal_swap state and
keeps floor((CODE_A + CODE_B) / 2), which the termination takes at cal_done. vcmref comes from
vcm_divider and does not move at cal_done, so only the termination steps. The sequencer then waits
CM_WAIT x 256 clk500 cycles (81.9 us at reset) before the tap search (`notes/calibration.md`).

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| wrong decisions at half a trim step, both cal_swap states | 0 | 0 | 0 | schematic, run L |
| start state of cmp_out | 0 | 0 | 0 | schematic, run L |
| start state from power-up, hold-latch offsets of 4 sigma towards q high / q low | 0 / 0 | 0 / 0 | 0 / 0 | schematic, run L |
| decision delay at half a trim step (ps) | 96 | 127 | 76 | schematic, run L |
| offset / residual after the exchange (mV) | 0.00 / 0.01 | 0.00 / 0.01 | 0.00 / 0.01 | schematic, run L |
| common-mode recovery after cal_done (us) | 0 | 0 | 0.168 | schematic, run O |
| common-mode loop's start from rest (us), limit 85.5 | 47.1 | 66.0 | 36.4 | schematic, run O |
| quiet well from 0 V until within 1 mV of vddb (us), limit 85.5 | 0.59 | 0.77 | 0.42 | schematic, run O |
| forward bias in a quiet well, supply ramp from rest in 10 us (mV), limit 25.7 | 6.7 | 8.5 | 5.1 | schematic, run L |

The start-state runs begin at power-up with every hold-latch device offset by 25 mV over the
square root of its fins, towards q high in one run and towards q low in the other
(`notes/calibration.md`).

The recovery is from the cmfb bench. It ends when ctap stays within 2 mV and the vddb current
within 1% of their final values. At ss the trim step moved them by 1.3 mV and 0.55% in the cmfb
run of cd51540, so only the edge's own glitch is counted. The cmfb bench steps the trim to the
code whose 10 kohm zq_replica leg is nearest 10 kohm (32, 49 and 16 at tt, ss and ff), which
differs from the calibrated code by one at ss and ff. The input pair's random offset is an
estimate (no mismatch model in the kit), about 8.8 mV at one sigma, and the exchange cancels it
in the mean. The mismatch bench measures it seed by seed (see Mismatch).

The start from rest is the cmfb bench's power_up_us, the row cmfb_power_up. After power-up vbn
starts at 0 with the bridge's NMOS sources off, and the OTA's output slews it towards its
operating point. The figure is the time until ctap and the bridge current stay within the bands
of the recovery run. The sequencer reaches the tap search 85.5 us after a calibration that starts
at power-up (3.6 us of sweeps and 81.9 us of CM_WAIT at its reset value of 160), so the start
must end before that. At ss it ends with 19.5 us to spare in run O (`notes/cmfb.md`). The
quiet wells start at 0 V in the same run and follow vddb within the loop's start
(`notes/bridge_current.md`).

## Driver and common-mode loop

vcmref is vdd/2 from vcm_divider (two 100 kohm resistors with 2 pF on the tap), and the OTA holds
the termination's centre tap there. The common mode therefore follows vdd, 17.5 mV either way
over the supply range (`notes/driver_common_mode.md`). The OTA's loads are 256 fins and its
output mirrors 64 fins at the currents of the narrower devices before them. A cascode holds the
NMOS output device at the drain voltage of its diode, with its gate biased by a copy of the diode
side (`notes/cmfb.md`).

In each bridge cell the drain-side PMOS source and the two PMOS switches sit in a quiet n-well of
their own. Rwell (320 kohm) holds the well at vddb for DC and Cwell (0.3 pF) holds it to vss for
AC, beside Cnwell (1.7 fF), an estimate of the well's own capacitance to the substrate. The
junction charge of each top-node step then returns to vss and not through vddb. Cn (2.5 fF) from
vbp to bot cancels the charge that the drain-side source's gate-drain capacitance puts on vbp,
because bot steps against top (`notes/bridge_current.md`). The predriver's final stage has 16-fin
pull-ups on gn and gnb. They set where the switch gates cross, and were chosen on the lane's own
edges (`notes/driver_predriver.md`).

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| swing at the pad, de-emphasis off (mVppd) | 397.6 | 393.5 | 405.2 | schematic, 4014e67 |
| common mode at 0.665 / 0.70 / 0.735 V (mV) | 333.5 / 350.9 / 368.3 | 333.8 / 351.1 / 368.5 | 333.5 / 351.0 / 368.4 | schematic, 4014e67 |
| vcmref at 0.665 / 0.70 / 0.735 V (mV) | 332.4 / 349.9 / 367.4 | 332.4 / 349.9 / 367.4 | 332.4 / 349.9 / 367.4 | schematic, 4014e67 |
| common mode with vddb 35 mV below / above vdd (mV) | 350.9 / 350.9 | 333.7 / 333.8 | 368.4 / 368.4 | schematic, 4014e67 |
| top source saturation margin (mV) | 89.5 | 22.4 | 129.2 | schematic, 4014e67 |
| bottom source saturation margin (mV) | 83.9 | 29.8 | 118.6 | schematic, 4014e67 |
| top and bottom stack at the coils' taps (mV) | 242 / 244 | 224 / 227 | 259 / 261 | schematic, 4014e67 |
| bridge current, default code (mA) | 4.12 | 4.07 | 4.20 | schematic, 4014e67 |
| vdd current of the driver at rest (uA) | 26.5 | 34.5 | 26.3 | schematic, 4014e67 |
| swing with vddb 35 mV below / above vdd (mVppd) | 389 / 406 | 381 / 403 | 396 / 414 | schematic, 4014e67 |
| bridge current with vddb 35 mV below / above vdd (mA) | 4.03 / 4.21 | 3.95 / 4.17 | 4.10 / 4.30 | schematic, 4014e67 |
| top / bottom source margin with vddb 35 mV below vdd (mV) | 58.2 / 87.3 | -7.3 / 34.9 | 97.8 / 122.0 | schematic, 4014e67 |
| top / bottom source margin with vddb 35 mV above vdd (mV) | 121.1 / 80.7 | 53.3 / 25.9 | 160.6 / 115.3 | schematic, 4014e67 |
| bridge current variation, driver PRBS7 at tap code 0 / 12 (%) | 4.1 / 4.1 | 4.1 / 4.1 | 4.3 / 4.7 | schematic, 4014e67 |
| the same, worse tap code, vddb 35 mV below / above vdd (%) | 4.4 / 4.0 | 5.3 / 3.8 | 4.9 / 4.6 | schematic, 4014e67 |
| die ripple, driver PRBS7 (mVpp) | 6.9 | 5.9 | 8.7 | schematic, 4014e67 |
| CMFB crossover, driver / lane load (MHz) | 0.422 / 0.414 | 0.149 / 0.145 | 0.607 / 0.597 | schematic, 4014e67 |
| CMFB phase margin, driver / lane load (deg) | 86.0 / 82.2 | 88.9 / 88.1 | 84.8 / 79.4 | schematic, 4014e67 |
| CMFB gain margin, driver / lane load (dB) | 43.6 / 40.0 | 52.6 / 48.1 | 42.0 / 38.4 | schematic, 4014e67 |

The driver bench runs two PRBS7 transients, at tap code 0 and at tap code 12, at every point at
the corner's own supply and temperature and the default bias code, with no split and with vddb
35 mV below and above vdd. Main carries
PRBS7 and post the same stream one UI later. The bench reads the bridge current over one whole
period of 127 bits at the worst of 32 window phases, as the lane does
(`notes/bridge_current_figure.md`). The row bridge_current_driver takes the worse tap code at the
corner's own supply and is met at every corner. bridge_current_driver_supply_split takes it at
the split points.

The margins, the swing and the bridge current are at each corner's own supply, so ss at 0.665 V
is the worst point. The pads sit 0.9 to 1.4 mV above vcmref at the corners' own temperatures.
The common mode is highest with fast devices at 0.735 V and 100 C, where the row
common_mode_hot_bias reads 369.2 mV at bias code 8 and 369.6 mV at bias code 15, 5.4 mV inside the
limit (schematic, 4014e67). With vddb 35 mV below vdd at ss the top source leaves saturation
(-7.3 mV), and the stack's output resistance falls with it, so the bridge current varies by 5.25%
there at tap code 12. The rows headroom_top_supply_split and
bridge_current_driver_supply_split hold that point and are not met. A lower top-source Vdsat in
the bridge is the fix still open, and the attempts so far are in `notes/bridge_current.md`.

Every bench prints solver_retries, which counts every run of a deck after its first set of
solver options, and the rows hold it at 0. At 4014e67 one deck took a retry: the driver bench's
PRBS7 deck at tap code 12 at tt, whose first set (KLU without the 1 Tohm shunt) found no operating
point (`notes/operating_point.md`). The rows solver_retries_driver and
solver_retries_driver_supply hold that point and are not met.

## Common mode against vcmref

The bridge was run at 0.7 V with vcmref moved from 200 to 400 mV by the ratio of vcm_divider
itself (schematic, `make cm-study` at 62c1078, notes/common_mode_200mv.md). At a 200 mV common
mode the bottom NMOS sources leave saturation (-65.6 mV at tt and -105.9 mV at ss). The PMOS
sources still set the current, so the swing (410 mVppd) and the bridge current (4.31 mA at tt)
hold, and the common-mode loop still regulates. The cost is output resistance. The bridge's
differential resistance between the coils' taps at 4 GHz falls from 912 to 194 ohm at tt, and it
loads the termination. The two sources' saturation margins are equal at 352 mV at tt and 344 mV
at ss, and at ss both stay saturated from 301 to 392 mV, so vcmref is set to vdd/2.
The margins, the swing and the tap resistance against vcmref at tt and ss are plotted in
`img/common_mode.png` (same run). The study ran before the quiet well, Cn and the present coils
and was not rerun, so its figures describe the design of 62c1078.

## De-emphasis

The deemph bench (`donbridge/deemph_bench.py`) runs the calibrated driver with its pads, T-coils
and 100 ohm load, and holds the four states of (main, post) at every tap code from 0 to 12. Each
level is half the difference of the two polarities, and the de-emphasis is the transition level
over the de-emphasized level in dB (`notes/deemph_bench.md`). The figures are from the schematic,
run L.

| Code | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| 0 | -0.001 | -0.001 | -0.001 |
| 1 | 0.555 | 0.547 | 0.556 |
| 2 | 1.147 | 1.132 | 1.150 |
| 3 | 1.787 | 1.767 | 1.790 |
| 4 | 2.477 | 2.450 | 2.481 |
| 5 | 3.230 | 3.199 | 3.235 |
| 6 | 4.053 | 4.018 | 4.059 |
| 7 | 4.966 | 4.928 | 4.972 |
| 8 | 5.986 | 5.944 | 5.993 |
| 9 | 7.144 | 7.100 | 7.151 |
| 10 | 8.481 | 8.434 | 8.488 |
| 11 | 10.063 | 10.014 | 10.071 |
| 12 | 12.000 | 11.949 | 12.008 |

| Row | tt | ss | ff | Limit | Result |
|---|---|---|---|---|---|
| deemph_zero, code 0 (dB) | -0.0010 | -0.0012 | -0.0014 | -0.5 to 0.5 | met |
| deemph_range, largest (dB) | 12.00 | 11.95 | 12.01 | >= 9 | met |
| deemph_step, largest step (dB) | 1.937 | 1.935 | 1.937 | <= 2 | met |
| deemph_monotonic, reversals | 0 | 0 | 0 | 0 | met |
| transition swing at code 0 (mVppd) | 397.7 | 393.4 | 405.2 | | |
| CPU seconds (run L) | 43.3 | 43.6 | 46.9 | | |

At ff the transient's operating point can fail with the driver options' 1 Tohm shunt ("timestep
too small" at xpackage.mid). Without the shunt it converges by gmin stepping, so the bench tries
that first. The largest step is the one from code 11 to code 12 at every corner.

The planted fault post_swap exchanges post and postb on predriver 6. At e111176 it dropped
code 7 below code 6 (3.48 against 4.03 dB at tt), so deemph_monotonic and deemph_range failed at
every corner. The fault run reruns the row deemph_monotonic_tt, the same count held at tt only,
and in run L it read one reversal.

## Mismatch

ASAP7 has no mismatch models, so the mismatch bench (`donbridge/mismatch_bench.py`) gives each of
the driver's 1249 transistors a threshold offset of z x 25 mV / sqrt(nfin) and runs 20 fixed
seeds at tt. Each seed is calibrated with its own replica and comparator, as the sequencer would
do it, and the driver then runs at that trim code with all 32 segments apart
(`notes/mismatch.md`). The rows take the worst seed.

| Row | Worst seed | Figure | Limit | Result |
|---|---|---|---|---|
| common_mode_mismatch | seed20 | 337.7 mV | 325 to 375 mV | met, 20 of 20 seeds inside |
| impedance_mismatch | seed09 | 97.1 ohm | 90 to 110 ohm | met |
| swing_mismatch | seed13 | 332.2 mVppd | >= 300 mVppd | met |

Schematic, on the tree of 4014e67 (the bench at tt with vt_sigma = 0.025). Over the seeds the
common mode has a mean of 350.7 mV and a standard deviation of 4.8 mV, and the highest is
360.3 mV (seed18). The exchange keeps every trim code within 31 to 35. The seed with the highest
common mode (seed18), calibrated again and run at ss, keeps +13.7 mV on its top sources.

The row holds 0.70 V only. At the ends of the supply, and at 0.70 V with the OTA's cascode, the
seeds were run outside CI, with `--at vdd=V` added to the bench's command, on the tree of 4014e67
(`notes/cmfb_offset.md`).

| Supply | Worst seed | Common mode (mV) | Seeds outside 325 to 375 mV | Impedance, worst (ohm) | Swing, lowest (mVppd) | Source |
|---|---|---|---|---|---|---|
| 0.665 V | seed20 | 316.9 | 1 | 95.2 | 328.4 | schematic, 4014e67 |
| 0.70 V | seed20 | 337.7 | 0 | 97.1 | 332.2 | schematic, 4014e67 |
| 0.735 V | seed18 | 377.5 | 1 | 103.1 | 338.3 | schematic, 4014e67 |

vcmref at vdd/2 spends about 17 mV of the 25 mV window on the supply, so the common mode under
mismatch at 0.665 and 0.735 V is not met, and stands in `signoff/pending`. Before zq_comp had
its reset device, the bench showed that the hold latch could start high with 5 mV of offset on
one device. The bench still sets the offsets 1 ps into its run, while cal_en holds the latch in
reset.

## Serializer

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| least handover margin (ps) | 65.2 | 47.9 | 50.9 | schematic, run L |
| serial order, post and complement errors | 0 | 0 | 0 | schematic, run L |
| mux41 20-80% edge into 32 predrivers and their wire load (ps) | 10.0 | 14.2 | 7.8 | schematic, run L |
| clock skew after clkbuf (ps) | 0.35 | 0.38 | 0.36 | schematic, run L |
| latency, clk2g to d0 on main (UI) | 7.29 | 7.42 | 7.22 | schematic, run L |
| CPU seconds (run L) | 68 | 61 | 70 | |

The bench sends 9 words (72 bits checked at each corner). The data may be launched 0 to 200 ps
after the rising clk2g at the lane pins, and the bench runs alternate words at both ends of that
window. At ff with the slow corner's passives the least margin is 53.3 ps (run L).

## Crossed corners

Beyond the three locked corners, the serializer bench was run once at ss with 0 C, at ff with
100 C and 0.665 V, and at ss with fast passives (schematic, commit c30d47d, `notes/serializer.md`):
the least margins were 54.3, 60.6 and 52.9 ps with no errors. zq_comp was run at ss with 0 C and
at ff with 100 C and 0.665 V (schematic, 90cb3d0) with no wrong decision. These runs came before
mux41's output stage was widened and before zq_comp gained its reset device and its strobe gate,
and they were not rerun.

The T-coils compensate the capacitance at their centre taps, so the crossing that stresses them
puts the inductors at the other end of their spread from every capacitor: ss_short_coil (ss with
lspread 0.9 and the capacitors at 1.1) and ff_long_coil (ff with lspread 1.1 and the capacitors
at 0.9). `make crossed` runs them on the driver, cmfb and train benches (schematic, commit
7575547, `notes/crossed_corners.md`).

| Figure | ss | ss_short_coil | ff | ff_long_coil | Limit |
|---|---|---|---|---|---|
| return loss to 4 GHz (dB) | 26.8 | 30.8 | 25.1 | 28.1 | >= 10 |
| return loss from 4 to 8 GHz (dB) | 16.4 | 24.0 | 25.0 | 20.5 | >= 7 |
| same, wire loads doubled (dB) | 17.3 | 26.3 | | 21.8 | >= 7 (stretch) |
| impedance after calibration (ohm) | 99.6 | 99.5 | 96.1 | 96.5 | 90 to 110 |
| model eye at the trained codes (mV) | 67.7 | 65.8 | 77.5 | 77.7 | >= 30 |
| swing at 0.665 V (mVppd) | 393 | 393 | 405 | 405 | >= 300 |
| common mode over the supplies (mV) | 333.8 to 368.4 | 333.8 to 368.5 | 333.4 to 368.2 | 333.4 to 368.2 | 325 to 375 |
| top / bottom source margin (mV) | 22.3 / 29.8 | 22.3 / 29.8 | 129.2 / 118.5 | 129.3 / 118.4 | >= 0 |
| CMFB phase margin, driver / lane (deg) | 89.4 / 88.6 | 89.4 / 88.6 | 86.8 / 81.3 | 86.8 / 81.3 | >= 60 |

The ss and ff columns are from the sign-off run of 99e77bb (return loss, impedance and model eye)
and the driver and cmfb runs of cd51540 (the rest). Every row that the three benches hold at the
locked corners holds at both coil crossings, except the two already missed there:
bridge_current_driver (6.7% and 10.8%) and headroom_top_supply_split at ss (-7.4 mV). The cmfb and
driver benches were last run at the four process, supply and temperature crossings before the
junction areas and the present driver (run C in `notes/crossed_corners.md`), and the lane was not
run at any crossing.

The coil crossings and the ss and ff columns beside them are from before the quiet well, Cn, the
present coils (they ran the first coil, 0.69 nH with 92 fF, sized for 735 fF) and the present
predriver, and were not rerun, so the table describes the design of 7575547. Its
bridge_current_driver figures were read in the train bench's driver PRBS runs at one window
phase, a figure that no row reads now. The present coil's return loss at the two crossings is
given under Output network.

## Wire loads

Every device carries junction areas from its fin count, and every net that spans the cells
carries 0.15 fF for each device it reaches (`notes/junction_and_wire_loads.md`). The study
doubles every wire load on the bridge, its output nets and the predrivers (wire_scale = 2) and
reruns the whole lane bench (`notes/wire_load_study.md`). Schematic, `signoff sim
signoff/tx.toml lane --corner C --at wire_scale=S -j 1` at 39975a9, one run a point, every run
208 bits simulated and 142 compared with no error. The study ran before the quiet well, Cn, the
present coils and the present predriver, and was not rerun, so its table describes that design.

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

Doubling the loads costs 4.4 mV of far-end eye at tt and 8.7 mV at ss (6% and 13%), and the
return loss moves by 4 dB at most. At tt the training moves to code 12 with the doubled loads.
The rows eye_height_wire2x and return_loss_8g_wire2x print the ss figures in every sign-off run
as stretch rows. In run L they were 60.4 mV (0.59 UI, 142 bits compared with no error) and
20.4 dB, with the return loss to 4 GHz at 30.3 dB and codes 50 and 11. Against the ss lane with
the loads as drawn in the same run (69.0 mV), doubling the loads cost 8.6 mV of far-end eye.

## Tap code

Training picks the tap code with the largest far-end eye on the link model. `make tapscan` runs
the tt lane at the trained code, one code above it and one and two codes below it
(`notes/tap_scan.md`). Schematic, `signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1
-j 1` with DONBRIDGE_TAP_OFFSET of 1, 0, -1 and -2, at 434bd50 and 21b09ed (offset +1). Every run
trained trim 32 and tap 11, simulated 208 bits and compared 142.

| Tap code | Lane eye (mV) | Lane width (UI) | Bits wrong / compared | Model eye (mV) | Model error (%) |
|---|---|---|---|---|---|
| 12 | 71.6 | 0.78 | 0 / 142 | 71.7 | 0.1 |
| 11 (trained) | 73.9 | 0.71 | 0 / 142 | 75.3 | 1.9 |
| 10 | 66.6 | 0.66 | 0 / 142 | 67.3 | 1.0 |
| 9 | 59.4 | 0.59 | 0 / 142 | 59.2 | 0.3 |

The lane's eye is largest at the trained code, and the model turns over at the same code. The
model keeps within 1.9% at codes 9 to 11, which it interpolates between the pad run's fits at 8
and 12. Each run took about 15 CPU minutes. The scan ran before the quiet well, Cn, the present
coils and the present predriver, and was not rerun. Training still picks tap code 11 at every
corner in run L.

## Channel

The channel is the project's own RLGC stripline model, 14.0 dB down at 8 GHz (model), with a
16-section ladder and an ideal delay line behind it that match the exact line within 0.03 dB to
16 GHz (model, `donbridge/channel.py`). Its loss is plotted in `img/channel_loss.png`. No
compliance with a standard is claimed.

## Cost of a sign-off

Run L took 13.8 minutes of wall time for `signoff run` (827.96 s) and 76.6 CPU minutes summed
over every bench and fault, as `/usr/bin/time` counts them, against 150 CPU minutes allowed and
the specification's aim of 30 minutes, so both are met. The whole of `.ci/run`, with the set-up
and the 1125 unit tests, took 891 s. The flow bench took 628 CPU seconds on four threads (347 s
of wall time), flow_grt 193 and the rerun of flow_grt under the fault clk500_divide_by_2 216, and
the rest of the run 59.3 CPU minutes. The machine also ran up to three other ngspice runs of one
thread each during run L, so these are the times of a shared machine. The benches' own CPU
figures below are from run L as well. Run M (`.ci/run` on a clean clone of 24f097d, the same circuits
and benches, the machine otherwise idle) gave every figure of run L to the last digit, and its
signoff run took 695.9 s of wall time and 70.8 CPU minutes, the whole of `.ci/run` 754 s.

| Bench | Points | CPU seconds | Figure summed |
|---|---|---|---|
| lane | tt, ss, ss with wire loads x2, ff | 325, 302, 295, 334 | cpu_s_per_bit x 208 bits |
| train | tt, ss, ss with wire loads x2, ff | 157, 140, 144, 161 | train_cpu_s |
| flow | tt | 628 on four threads (347 s of wall time) | flow_cpu_s |
| flow_grt | tt | 193 on four threads (159 s of wall time) | flow_cpu_s |
| serializer | tt, ss, ff, ff with slow passives | 68, 61, 70, 70 | serializer_cpu_s |
| deemph | tt, ss, ff | 43, 44, 47 | deemph_cpu_s |
| driver | 18 points | 495 in all, 33 to 45 at each of the 12 points that run PRBS7 (420 in those runs), 2 to 4 elsewhere | driver_cpu_s |
| mismatch | tt, 20 seeds | 199 | mismatch_cpu_s |
| cmfb | tt, ss, ff | 28, 28, 32, of which the start from rest 3, 3, 5 | cmfb_cpu_s |
| zqcomp | tt, ss, ff | 41, 37, 42 | zqcomp_cpu_s |
| logic | tt | not printed by the bench | |

The lane's figure covers every run of the bench, including the train bench's block runs that it
repeats. The pad run takes 1.7 to 2.0 CPU minutes of each train and lane bench. The flow is still
the largest single bench, and detailed routing takes most of its time (`notes/flow.md`).

Each planted fault reruns only the row it must fail, at that row's own points:

| Fault | Row | Bench rerun | Figure in run L |
|---|---|---|---|
| replica_fins | model_eye_ss | train at ss | 18.2 mV (158 CPU s) |
| post_swap | deemph_monotonic_tt | deemph at tt | 1 reversal (44 CPU s) |
| cmp_read_early | logic_bench | logic | 58 of 74 cases failed |
| clk500_divide_by_2 | setup_slack_grt | flow_grt | -568.5 ps (216 CPU s) |

## Not yet characterized

These rows stand in `signoff/pending`:

- bridge_current_driver_supply_split, the driver bench's bridge current variation at ss with vddb 35 mV below vdd (5.35% in run L, `notes/bridge_current.md`),
- headroom_top_supply_split, the top source at the same point (-9.5 mV in run L),
- solver_retries_driver_supply_split, one solver retry in the driver bench's slow-pattern deck at tt with vddb 35 mV above vdd (`notes/operating_point.md`),
- headroom_budget, the plan's top stack of 140 mV at ss, which one cell cannot meet,
- calibration_in_lane, the trim code of the driver and cmfb benches, which comes from a DC sweep and not from the RTL,
- term_ratio_spread, the termination ratio's spread over the 64 codes against the 2% budget,
- common_mode_mismatch_supply, the common mode under mismatch at 0.665 and 0.735 V.

## Registers

The lane logic has seventeen 8-bit registers on clk500 (clk2g / 4), on a 5-bit address. A read returns the register one
cycle after its address, and every register has the reset value below. The sequencer and the
bench that checks it are described in `notes/logic.md`.

SOURCE selects PRBS7 (0, the reset value, and 3), the PATTERN register (1) or `data` (2).
Training sends PRBS7 whatever SOURCE says and returns to the selected source when it ends. The
gearbox puts bits 0 to 7 of a user word on d0..d7 three clk2g cycles after the clk500 edge that
samples it, and the rest on the next three cycles.
Every CONTROL write also writes SOURCE, so a write that starts training or clears the checker
must carry the source wanted afterwards. A TAP write while user data flows can corrupt a bit or
two at the far end. The checker locks after a seed word and four clean words, never on an
all-zero input, and drops lock and seeds again after a word with 8 or more wrong bits. ERRORS
counts only while the checker is locked.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0x0 | CONTROL | W, R | 0x00 | bit 0 starts training, bit 2 clears the checker, bits 4:3 select the word's source (SOURCE) |
| 0x1 | STATUS | R | 0x00 | bits 0 to 5: cal_done, cal_timeout, seq_done, seq_timeout, busy, checker locked |
| 0x2 | TRIM | R | 32 | trim code in use |
| 0x3 | TAP | R, W | 9 | tap code in use, clamped at 12, written only while training is idle |
| 0x4 | BIAS | R, W | 8 | bias code, 2.0 mA + 0.25 mA a step, bridge-current figures at code 8 only |
| 0x5 | TRIM_DEFAULT | R, W | 32 | trim code after a calibration time-out |
| 0x6 | TAP_DEFAULT | R, W | 9 | tap code after a search time-out, clamped at 12 |
| 0x7 | SETTLE | R, W | 8 | clk500 cycles after each trim code change |
| 0x8 | DECIDE | R, W | 1 | clk500 cycles after the strobe, before the two synchroniser flops |
| 0x9 | TAP_SETTLE | R, W | 16 | clk500 cycles after each tap code change |
| 0xA | CAL_LIMIT | R, W | 32 | calibration limit, units of 256 clk500 cycles |
| 0xB | FE_LIMIT | R, W | 64 | limit of each handshake phase, units of 16 clk500 cycles |
| 0xC | ERRORS | R | 0 | PRBS7 checker errors, saturating at 255 |
| 0xD | CODE_A | R | 0 | crossing code of the sweep with cal_swap low |
| 0xE | CODE_B | R | 0 | crossing code of the sweep with cal_swap high |
| 0xF | PATTERN | R, W | 0x55 | pattern byte, sent four times a word |
| 0x10 | CM_WAIT | R, W | 160 | wait after calibration before the tap search, units of 256 clk500 cycles |

## Logic bench

The logic bench runs the RTL of `tx_top` in Icarus against the link model's plant files, in 74
cases that include the data input, the PRBS checker's lock and the check that the training ports
end idle (`notes/logic.md`).

| Row | Figure | Limit | Result |
|---|---|---|---|
| logic_bench, failed cases | 0 of 74 | 0 | met, run L |
| logic_timeout, out-of-range rext cases ending in the time-out flag | 3 | >= 3 | met, run L |
| logic_reset, output bits unknown after reset | 0 | 0 | met, run L |

## Logic flow

`tx_top` goes through the OpenROAD flow of the asap7 platform with LVT cells, from synthesis to
detailed routing, on four threads (`notes/flow.md`). The flow bench times the routed layout at the
slow and fast Liberty corners with parasitics that OpenRCX extracted from it, and prints the worst
of the two. Setup is set by the slow corner and hold by the fast one. The figures are from the
extracted layout in run L, and the corner figures from the flow's own corner report of that
run.

| Figure | Slow corner | Fast corner | Row | Limit | Result |
|---|---|---|---|---|---|
| setup slack (ps) | 43.2 | 119.1 | setup_slack, 43.2 | >= 0 | met |
| hold slack (ps) | 19.0 | 9.6 | hold_slack, 9.6 | >= 0 | met |
| detailed-router violations | | | route_violations, 0 | 0 | met |

The flow's reports give the size of the routed logic:

| Figure | Value |
|---|---|
| cells after synthesis | 1987 (293.8 um2), 352 of them flops (133.4 um2) |
| placed instances, fill excluded | 2680 (328.6 um2) |
| of which tap and tie cells | 248 and 354 |
| of which timing repair buffers | 187 |
| of which clock buffers and inverters | 28 and 13 |
| fill cells | 3295 |
| core and die area (um2) | 721.7 and 967.3 |
| utilization of the core | 45.5% |
| flow CPU and wall time, four threads (run L) | 628 s and 347 s |

The routed layout is drawn in `img/layout.png` (metal 1 to 7). It was drawn by `make
layout-image` from the final GDS of the flow bench's four-thread run at 86deed0 (run F in
`notes/flow.md`), whose slack was 43.2 ps for setup and 9.6 ps for hold. Run L did not redraw it.

The flow_grt bench runs the same flow only to global routing and prints the worst setup slack
there, timed on the parasitics that the flow estimated from the global routes. The row
setup_slack_grt holds it, and in run L it read 36.2 ps in 193 CPU seconds. The planted fault
clk500_divide_by_2 declares clk500 as clk2g divided by 2, so every clk500 path is timed against
1000 ps, and it must fail setup_slack_grt. In run L it read -568.5 ps. The fault reruns flow_grt
and not the whole flow, which saves detailed routing.
