# Operating points

At 5f27fb2 every bench ran each of its decks with its first set of solver options, at every corner
and supply point where it was run (the lane at tt and ff). Since the predriver's quiet crossings
(d1bb824) three driver decks at the supply-split points needed the second set, and in run L
(32886f6, pull-ups at 16 fins, Cn 2.5 fF) one. The first set fails at random on about one driver
deck in 27 (see Supply-split points). Three parts of the design made
the search for the point hang on the solver's path: iref had no path to vss while vdd was low,
zq_comp's StrongARM could evaluate with cal_en low, and the package's supply node carried no
conductance of its own. Each is mended in its cell. A fourth, the predriver's cross-gated final
stage fed by the benches' kit buffers, is left as it is and described below.

## How ngspice looks for the point

ngspice tries plain Newton first, then dynamic gmin stepping, true gmin stepping, source stepping
and last a transient operating point. The kit's BSIM-CMG Verilog-A has no `$limit`, so a Newton step
is never clipped. A node whose conductance is small when the step is taken moves by volts, the next
device evaluation overflows, and every node of the matrix reads NaN. ngspice then blames the first
node of its matrix that is not held by a source. In the driver decks that is `xpackage.mid`, the
node after `quiet`, and in the zq_comp decks it is `rep`. With the decap instantiated ahead of the
package in a scratch copy of the failing ff deck, the same run blamed `die`, with the same gmin
trail. The name in "trouble with node" therefore says where the NaN was first noticed, not where it
came from.

Plain Newton fails on every driver deck for this reason, so gmin stepping does the work. Where gmin
stepping meets a fold it fails, and the point then depends on source stepping, which ramps every
source from zero and needs a DC path for every node at every supply level.

## iref while vdd is low (bias_dac)

iref runs through Mref, Mref2 and Mrefsw to vss. Mrefsw copies a leg switch, so its gate sits on
vdd, and while vdd is low nothing in bias_dac takes the bench's 25 uA. A DC sweep of bias_dac alone
(tt, iref held at 25 uA, vdd from 0.7 V down to 0) shows it: iref climbs to 2.52 V and the sweep
stops at vdd = 0.15 V with "Timestep too small ... trouble with node iref". The same happens inside
source stepping and the transient operating point, which scale vdd down. In the ff driver deck at
0.70 V source stepping stalled at 0.047% of the supplies, and an emulated source stepping of that
deck (every source scaled by one control voltage, swept in steps of 0.2%) took iref to 2.85 V and
moved the legs' switch nodes and the calibration sources' middle nodes by up to 0.5 V from one step
to the next. The mismatch bench's calibration sweeps with transmission-gate trims, which stopped at
iref once their points fell back to the transient operating point (term_ratio.md), most likely met
the same thing; they were not run again.

Mrefon, a 1-fin NMOS from sref to vss with its gate on iref, now carries iref whenever vdd is too
low for Mrefsw. The same sweep runs to vdd = 0 with iref at 0.566 V or less, and in the emulated
source stepping iref stays under 0.18 V at zero supply and no node moves by more than 30 mV from one
step to the next after the first. In operation Mrefon takes 0.44%, 0.49% and 0.39% of iref at tt, ss
and ff, and the current of the vbp replica moves by -0.023%, -0.029% and -0.019% (bias_dac alone, op
at each corner).

## zq_comp with cal_en low

The strobe reached the StrongARM whatever cal_en was, and cal_strobe comes through a kit buffer,
whose output is weak under gmin stepping. With cal_en low and inputs a few millivolts apart the
latch then has a metastable solution as well as its two stable ones. A DC sweep of cal_strobe on
zq_comp alone (ff, cal_en low, rep 1.25 mV below rext) took outn down to 0.38 V with outp 0.3 mV
above it, and needed gmin stepping twice. In the zqcomp bench at ff the operating points of
bisection runs 6 to 9 (rep 0.16 to 1.25 mV below rext) failed every solver step under the first
setting, and two comparator walks of the mismatch bench at tt needed the setting without plain
Newton.

The strobe's first stage is now a NAND of cal_strobe and cal_en (Mstbp2 and Mstbn2, Mstbn widened to
4 fins against the series device), so with cal_en low the latch sits in reset for any strobe level.
The same sweep keeps outn at vdd, and the four bisection decks converge by gmin stepping.

## The package

The package was the inductor from quiet to mid and the resistor from mid to die. At DC quiet was
reached only by the supply source and the inductor, and neither puts a conductance on the matrix
diagonal, so gmin stepping, which adds gmin where the diagonal has an entry, had nothing to hold
there, and the lane note records KLU refusing a .nodeset on quiet for the same reason. Under KLU the
driver bench lost its operating point at ff (klu_operating_point.md). The resistor now sits at quiet
and the inductor at die. Both keep their values, 50 mohm and 0.5 nH from the specification, and in
series their order changes nothing between quiet and die.

## Effect on the operating points

Scratch operating points (not kept) of nine decks that `signoff sim` wrote at 34a2275 (the driver
bench's six ff points and its ff tap deck, the train bench's static run at tt, the deemph bench at
ff), each with its analysis replaced by `op` and the netlist edited as listed. The count is of runs
that found no point.

| Netlist | SPARSE | SPARSE, 1 Tohm shunt | KLU | KLU, 1 Tohm shunt |
|---|---|---|---|---|
| as at 34a2275 | 4 of 9 | 2 of 9 | 6 of 9 | 5 of 9 |
| resistor at quiet | 2 of 9 | 0 of 9 | 1 of 9 | 3 of 9 |
| Mrefon | 1 of 9 | 2 of 9 | 0 of 9 | 0 of 9 |
| both | 0 of 9 | 0 of 9 | 0 of 9 | 0 of 9 |

With zq_comp's NAND as well (commit 80dc050), the driver bench's seven ff decks, run as the bench
runs them, still failed at one deck under SPARSE, at two with the shunt and at three under KLU with
the shunt, while KLU without the shunt found every point, most of them by source stepping after gmin
stepping had failed. On the twelve tt and ss driver decks and the four train decks at tt, KLU and
SPARSE with the shunt found every point. The driver, deemph, train and mismatch benches therefore
try KLU without the shunt first and SPARSE with it second (`stimulus.DRIVER_ATTEMPTS`).

## The predriver's final stage (not changed)

In the ff driver deck at 0.70 V, dynamic gmin stepping stalls near 3.2e-5 S and 2.9e-5 S and fails
at 4.41e-6 S. The trail is the same before and after the three fixes above, and with iref held by a
voltage source. An emulated gmin sweep of that deck (a conductance of 10^-x S from every node to
ground, x swept from 2 to 11) shows where: only predriver nodes jump, at 7.3e-5, 6.6e-5 and 9.2e-6
S. The kit buffers on main, mainb, post and postb spread each output over about 30 extracted nodes,
each with its own gmin, so at 1e-4 S main and mainb sit at 0.26 and 0.24 V. With both inputs near
mid-rail the cross-gated final stage (driver_predriver.md) takes a state of its own and flips as
gmin falls. With the data pins on ideal sources the jumps vanish and the point takes 1300 Newton
iterations instead of 3900. The DC answer itself is unique: nodesets that put gp, gn, gpb and gnb in
each of four other states all led back to the same point.

The fold is on the solver's path, not in the circuit's answer, and with the fixes above source
stepping completes where gmin stepping stops. A predriver whose final stage cannot latch with its
inputs at mid-rail, or bench buffers that are not extracted, would remove it.

## Comparator transients

A strobe decision regenerates in about 20 ps. The latch's nodes hold well under 1 fC, while
ngspice's default charge tolerance (chgtol) is 10 fC, so the step control did not act on them: about
one bisection run in 22 at a corner stopped on "timestep too small" at the regeneration (blamed on
rep, the first node), and went through with chgtol=1e-16. That setting now comes first
(`comparator.TRANSIENT_OPTIONS`). The trip points and delays agree with the old setting within 0.3
mV and 1 ps. The mismatch bench's walks, whose inputs sit a trim step or more apart, were tried with
the old setting first (04dd7a5): both walks of seed07 stopped about 75 ps after a strobe, so the
walks keep the same order.

## Solver retries

`spice.run_with_options` runs a deck once for each set of options in turn, counts every run after
the first as a retry, and names the node that ngspice blamed. Every bench prints the count as
solver_retries, and the rows in "PROJECT ROWS: SOLVER" of signoff/tx.toml hold it at 0.

## Runs

Schematic runs of `signoff sim signoff/tx.toml BENCH --corner C -j 1`, which runs every point of the
bench at that corner, before at 34a2275 and after at 5f27fb2, whose cells and benches are those of
fa4a9a8 but for comments. The serializer ran at 04dd7a5 (the same serializer bench and cells), the
train bench at tt at 96e6031 (the same netlists and benches), and the lane as `signoff sim
signoff/tx.toml lane --corner C --at wire_scale=1 -j 1` at 83ccc5f (tt) and fa4a9a8 (ff). CPU
seconds are the bench's own count of ngspice's time (`*_cpu_s`, for the lane cpu_s_per_bit times
bits_simulated). The machine was shared with other runs, and the same deck's CPU time moved by up to
40% from one run to the next with its iterations unchanged, so only large differences mean anything.

| Bench | Points | solver_retries before | after | CPU s before | after |
|---|---|---|---|---|---|
| driver | tt: own supply, 0.665, 0.70, 0.735 V, vddb -35 and +35 mV | 0 at every point | 0 at every point | 3 to 5 a point | 5 to 12 a point |
| driver | ss: the same six points | 0 at every point | 0 at every point | 3 to 5 a point | 3 to 5 a point |
| driver | ff, own supply (0.735 V) | 0, and 1 that the old loop did not count (tap deck) | 0 | 40 | 6 |
| driver | ff, 0.665 V | 0 | 0 | 3 | 5 |
| driver | ff, 0.70 V | 1 | 0 | 10 | 2 |
| driver | ff, 0.735 V | 0, and 1 not counted (tap deck) | 0 | 36 | 5 |
| driver | ff, vddb 35 mV below vdd | 0 | 0 | 6 | 3 |
| driver | ff, vddb 35 mV above vdd | 1 | 0 | 12 | 5 |
| deemph | tt, ss, ff | 0, 0, 0 | 0, 0, 0 | 43, 41, 52 | 51, 55, 69 |
| zqcomp | tt, ss, ff | 0, 1, 5 | 0, 0, 0 | 22, 22, 32 | 50, 40, 56 |
| cmfb | tt, ss, ff | 1, 0, 1 | 0, 0, 0 | 28, 22, 29 | 46, 38, 36 |
| mismatch | tt, vt_sigma = 0.025 | 2 | 0 | 117 | 217 |
| serializer | tt, ss, ff | not printed | 0, 0, 0 | 76, 61, 57 | 76, 73, 73 |
| serializer | ff, rspread 1.2, cspread 1.1 | not printed | 0 | 71 | 89 |
| train | tt, ss, ff | 1, 0, 4 | 0, 0, 0 | 143, 127, 188 | 211, 147, 231 |
| train | wire loads x2 at tt, ss, ff | 1, 0, 4 | 0, 0, 0 | 141, 136, 200 | 206, 162, 224 |
| lane | tt | not run (1 in design review Y3) | 0 | | 378 |
| lane | ff | not run | 0 | | 375 |

The driver bench was also run at ff with `--at vdd=0.70` and with `--at vddb_split=0.035`. The four
combinations of supply and split among those points that are not in the table (0.70 V with vddb 35
mV below and above vdd, 0.665 V and 0.735 V with vddb 35 mV above) gave 1, 1, 0 and 1 retries before
and 0 after. Every row that was met before is met after, and every judged figure moved by at most
0.3 mV, 0.01 dB or 0.01 ohm, the comparator's offset excepted (-0.26 to 0 mV at tt). The lane at ss,
with and without doubled wire loads, was not run.

Before, the train bench's retries at tt came from one bisection run of zq_comp that stopped at the
regeneration, and at ff from the static run and three transients, which failed under KLU with the
shunt. The zqcomp retries at ff were four operating points (bisection runs 6 to 9) and one stop at
the regeneration, and the mismatch retries two comparator walks whose operating points failed.

The comparator's charge tolerance costs CPU time wherever zq_comp runs: 1.5 to 1.8 times the time
points of each run, 18 to 28 CPU seconds a corner in the zqcomp bench, the same 22 bisection runs
again in every train and lane point, and about 70 CPU seconds in the mismatch bench's walks (36 to
108).

## Supply-split points

At d1bb824 the driver bench takes three solver retries, all on PRBS decks: tap code 12 at tt with
vddb 35 mV below vdd, and tap codes 0 and 12 at ff with vddb 35 mV above vdd. Under the first set
each of these decks fails every step of the operating point, and the second set converges. We found
no node that these decks have and their neighbours lack. The first set fails on about one driver
deck in 27 wherever the bench's points fall, and which decks fail changes when the split moves by
0.3 mV. Nothing in the circuit is changed, and the retries stay.

### Solver trail

The decks are those that `signoff sim signoff/tx.toml driver --corner C -j 1` wrote at d1bb824
(schematic). Scratch copies were run with the first set, the analysis cut to a 10 ps transient and
`set ngdebug` for the trail of the operating point.

| Deck | Gmin stepping stalls at | Source stepping | Transient operating point |
|---|---|---|---|
| tt, vddb 35 mV low, tap code 12 | 2.20e-5 S | converges at 25.8% of the supplies, fails at 38.8% and then again at 25.8% | NaN at its first time point |
| ff, vddb 35 mV high, tap code 0 | 4.87e-6 S | converges at 19.9%, fails at 29.7% and then again at 19.9% | the same |
| ff, vddb 35 mV high, tap code 12 | 3.21e-5 S | the same as tap code 0 | the same |

Plain Newton and true gmin stepping fail on every driver deck. The decks that pass at the same
points by source stepping (the slow-pattern decks, the splits of 0 and of the other sign) fail the
same large source step too, but there the Newton iteration stops on a singular matrix before any
node overflows. The step at the last converged level then goes through, and source stepping
completes in steps of 1 to 25%. In the three failing decks the large step runs on until every node
reads NaN, and the repeat at the last converged level, which starts from its own stored solution,
fails as well. Source stepping alone (`optran 0 0 1`) and the transient operating point alone
(`optran 0 0 0`) fail in the same way on the three decks, so the failure is not carried over from
gmin stepping. We did not find what keeps the NaN after ngspice has restored the node voltages and
the state vector. The node named in "trouble with node" is xpackage.mid, the first node of the
matrix, as before.

### Where each step stalls

Gmin stepping was emulated on the tt tap-12 deck with a conductance of 10^-x S from every circuit
node to ground, x swept from 2 to 12 under SPARSE. The kit buffers on main, mainb, post and postb
lose their levels under it, because each buffer's 2-fin first stage drives a net of about 60
extracted nodes. At 3e-5 S main and mainb read 0.31 and 0.29 V with their sources at 0.7 V and 0,
and the predrivers see nearly equal inputs. In the tap group gn and gnb then sit at 0.70 V and gp
and gpb at 0.52 V. Between 2.95e-5 and 2.88e-5 S they flip to the data state and the pads jump from
0.15 to 0.65 V. Swept back from the answer, the same deck falls at 3.2e-6 S into a state with all
four gates low, through the idle half of the predriver, whose shared rail vna joins a (through
Mmainn) and ab (through Mmainbn). The stalls of real gmin stepping on 18 decks fall into the same
two groups, 2.2e-5 to 3.5e-5 S and 3.3e-6 to 4.9e-6 S. Note that the fold needs neither the final
stage's cross-gating nor the shared rail: with both taken out in a scratch copy the stalls stayed
where they were.

Source stepping has no second state on its path. A sweep of every source scaled together (SPARSE,
0.2% steps) is smooth both ways. From the slopes at 25.8% the first Newton iterate of the step to
38.8% lifts vbn by 0.35 V, where the answer moves it by 0.13 V, to above the scaled supply of 0.27
V. No node's first iterate is larger, and bot in every cell falls by 0.23 V where the answer moves
it by 0.03 V. At 30% of the supplies vbn's driving-point resistance is 2.9 Mohm, against 6.2 kohm at
full supply, and the output network behind the NMOS sources reaches no supply at DC except through
the bridge (the pads and ESD are capacitors, and ctap drives only the CMFB's input gate). The other
high driving-point resistances at 30% are stack nodes with both devices off (bias_dac gc1 342 Mohm,
zq_comp sn 85 Mohm and tail 21 Mohm), cmfb n3 (2.9 Mohm) and the idle predriver halves' gated rails
(1.4 to 2.6 Mohm), each from `tf` at that node with every source at 30%.

### Failure rate

The three attempts each cleared the three decks, so every change was also run on 162 decks: the two
PRBS decks and the slow-pattern deck at tt, ss and ff, each with the split set to 18 values within
0.6 mV of -35, 0 and +35 mV, with the corner's trim code and pattern as the bench made them. The
count is of decks that failed every step under the first set.

| Netlist | Decks failed | Gmin stepping completed |
|---|---|---|
| d1bb824 | 6 of 162 | 82 |
| attempt 1, Rcmhold | 6 | 78 |
| attempt 2, enable devices of their own for each gated inverter | 8 | 68 |
| attempt 3, gated rails tied to their supplies through 100 Mohm | 8 | 76 |
| attempts 1 and 2 together | 10 | 75 |
| stack nodes of bias_dac and zq_comp to vss through 10 Mohm (diagnosis) | 17 | 64 |
| vbn through 100 kohm to 325 mV (diagnosis) | 13 | 65 |
| each pad through 100 kohm to 350 mV (diagnosis, bench) | 11 | 60 |
| data pins on ideal sources (diagnosis, bench) | 60 | 92 |
| d1bb824 with the third set (SPARSE, no shunt) first | 13 | 125 |

At d1bb824 the six are the three decks of the bench, the slow-pattern deck at tt 0.3 mV above vdd,
and at ss the tap-0 deck 0.2 mV below and the tap-12 deck 35.6 mV above. Every attempt, and the
holds on vbn and on the pads, cleared the bench's three decks and failed as many others or more.
With the data pins on ideal sources the gmin folds go, but all 54 tap-12 decks fail. Source stepping
stalls between half and full supply (at 64.8% in the tt deck with no split) on singular pivots at
devices of bias_dac (Mref), of the idle predriver half (Mpwrpa) and of zq_comp (Mx4p), where the
SPARSE sweep of the same deck shows nothing.

### Attempts

Attempt 1 (a26b921, taken out at a1cd584) put Rcmhold, 1 Mohm with rspread, from ctap to vcmref in
driver_core, a DC path for the output network that carries no current once the CMFB holds ctap at
vcmref. On 54 decks (tt and ff, nine splits each) it failed none, against 5 for d1bb824 (3 with 10
Mohm, 6 with 100 Mohm, 5 with 100 kohm), but on the 162 it failed 6. The driver bench, run at both
commits with the commands given after the table, still took two retries, at other decks:

| Figure | d1bb824 | Attempt 1 |
|---|---|---|
| solver_retries | 1 at tt with vddb low (tap 12), 2 at ff with vddb high (taps 0 and 12), 0 elsewhere | 1 at tt 0.735 V (slow pattern), 1 at ff with vddb high (tap 12), 0 elsewhere |
| bridge_current_driver, tt / ss / ff | 3.89 / 4.15 / 4.60% | 3.89 / 4.15 / 4.60% |
| bridge_current_driver_supply_split, worst | 5.33% (ss, vddb low) | 5.34% (ss, vddb low) |
| swing, tt / ss / ff | 397.6 / 393.1 / 405.0 mVppd | 397.6 / 393.1 / 405.0 mVppd |
| top margin, tt / ss / ff | 88.67 / 20.11 / 128.42 mV | 88.59 / 19.94 / 128.34 mV |
| bottom margin, tt / ss / ff | 84.82 / 32.59 / 119.52 mV | 84.91 / 32.78 / 119.61 mV |
| headroom_top_supply_split | -9.52 mV (ss, vddb low) | -9.67 mV (ss, vddb low) |
| term_half_ohm, tt / ss / ff | 46.81 / 47.48 / 46.66 ohm | 46.81 / 47.48 / 46.66 ohm |
| tap_rdiff_4g_ohm, tt / ss / ff | 1056.8 / 728.4 / 1049.6 ohm | 1056.9 / 728.6 / 1049.7 ohm |
| driver bench CPU s, tt / ss / ff | 171 / 152 / 194 | 172 / 152 / 191 |

The runs are `signoff sim signoff/tx.toml driver --corner C -j 1` for each corner, schematic, at
a1cd584 (whose tree is that of d1bb824) and at a26b921. The train bench (impedance row) and the
deemph bench were not run for attempt 1.

Attempt 2 (scratch) gave each of the four gated inverters of the predriver's multiplexer enable
devices of its own (eight in place of four, each at the 6 fins of the shared ones), so the idle half
no longer joins a and ab through a shared rail. Attempt 3 (scratch) tied the gated rails vpa, vpb to
vdd and vna, vnb to vss through 100 Mohm, as the predriver note had tried on five decks. Both
cleared the three decks and failed 8 of the 162, and neither was committed.

### What is left

The retries are not caused by the supply split. The failing step is source stepping's first large
step (25.8% to 38.8% of the supplies at tt, 19.9% to 29.7% at ff), whose Newton iteration overflows
to NaN in every node, after which the repeat at the last converged level and the transient operating
point fail too. Its first iterate moves vbn, which sits behind 2.9 Mohm there, 0.35 V past the
answer, and the output network behind the NMOS sources reaches no supply except through the bridge.
Before that step, gmin stepping stalls at the folds that the kit buffers cause when they lose their
levels. No circuit change we tried, including holds on each of the nodes named here, lowered the
rate of about one failing deck in 27, so the rows solver_retries_driver,
solver_retries_driver_supply and solver_retries_driver_supply_split stay pending with this cause
wherever they miss.

The decks that take the retry moved with every later change of the circuit, as that rate predicts.
With the predriver's pull-ups at 16 fins (Cn 2.3 fF) they were the driver bench's slow-pattern deck
at tt with vddb 35 mV above vdd and the cmfb bench's recovery run at ff, and with Cn at 2.5 fF as
well (run L) only the first of them, so only solver_retries_driver_supply_split misses there. The
lane bench took no retry at any corner in any of these runs, and its row now holds tt, ss and ff.

With the CMFB OTA's output cascode (4014e67) the retry moved again, to the driver bench's PRBS7
deck at tap code 12 at tt and 0.70 V, which is also the 0.70 V point of
solver_retries_driver_supply. Its first set fails gmin and source stepping and then the transient
operating point (`signoff sim signoff/tx.toml driver --corner C -j 1` at tt, ss and ff, with the
deck rerun alone under the first set). The split points took no retry at any corner. A first
version of that cascode, with a diode stacked on Mdn, made the cmfb bench's recovery run at ff take
one (cmfb_offset.md).
