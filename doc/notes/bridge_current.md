# Bridge current during PRBS

Every bridge cell steers its 125 uA all the time, so the vddb current should not depend on the data or on the tap code. The specification's bridge_current row holds the peak-to-peak of the vddb current averaged over each UI within 5% of its mean during PRBS. The lane reads it at its own window phase. The driver bench reads it on the driver alone, at tap codes 0 and 12 (0 and 11 before the tap range reached 12, see tap_range.md), at every window phase.

## Driver PRBS run

`python -m donbridge.driver_bench --prbs` adds two transients to the driver bench, one at tap code 0 and one at the top code, 12, with the tap pins set by the thermometer code. PRBS7 drives main, and post carries the same stream one UI later, each from a PWL source through a kit buffer. The run starts from the operating point with main at 1, which is also the state of the run of seven ones that PRBS7 begins with, so two bits settle it and the next 48 bits are measured. The load is the bench's 100 ohm at the pads, and the supply comes through the package onto the decap.

| Figure | Meaning |
|---|---|
| bridge_var_tap0_pct, bridge_var_tap12_pct | peak-to-peak of the UI averages of the vddb current in % of the mean, worst window phase |
| bridge_var_pct | the worse of the two tap codes |
| bridge_var_tap0_best_phase_pct, bridge_var_tap12_best_phase_pct | the same at the most favourable window phase |
| ripple_tap0_mvpp, ripple_tap12_mvpp, ripple_mvpp | peak-to-peak of the die supply over the measured bits |
| vsg_tap0_mvpp, vsg_tap12_mvpp | peak-to-peak of vddb minus vbp, the gate drive of the PMOS sources |
| bridge_prbs_tap0_ma, bridge_prbs_tap12_ma | mean vddb current over the measured bits |
| prbs_cpu_s | CPU seconds of both transients |

The UI averages come from measure.ui_average_variation_pct. The window start is moved across one UI in eight steps and the worst result is kept. A fixed phase would be arbitrary, because the bit boundary at the bridge lags the source by the buffer and predriver delays and the lane's windows are placed by its launch time. The spread between the phases turned out to be the largest effect of all (see below).

The vddb current contains the PMOS sources, the vbp replica, and the displacement current of every capacitance to vddb. The last includes the junctions of the PMOS devices, whose n-well is vddb, and the vbp decoupling capacitor.

## Causes

- vbp coupling (design-review L1 and T1). The drain-side source's gate-drain capacitance couples the top-node level steps onto vbp. With the replica on vdd and no decoupling, vddb minus vbp moved by 15.6 mV pp during PRBS at tap code 11 and 9.6 mV at tap code 0 (start row below, tt), and near weak inversion 1 mV is about 2% of the current. The fix is the replica on vddb and 16 pF from vbp to vddb (14.4 pF at ff), sized from the 6.8 fC a level step couples. vddb minus vbp now moves by 0.3 to 0.6 mV pp at every corner.
- Top-node junctions. With the junction rule, the drain of the 192-fin drain-side source (10.4 um of perimeter) and the sources of the two 64-fin switches give about 9 fF per cell from top to the n-well, which is vddb. At tap code 11 the top nodes step by 74 mV (main cells) and 140 mV (post cells) between run bits and transition bits, so about 25 fC moves through vddb in one UI. That is 0.4 mA, 10% of the mean.
- Transition events. At each data edge the top node first rises by about 25 mV while the old PMOS switch turns off, then falls by 35 to 60 mV as the pads cross, and recovers over about 80 ps. Through the same junctions the vddb current dips to about 2 mA and peaks near 6 mA within 20 ps. A window boundary that falls inside the event splits its two lobes between two UI averages. This sets the worst window phase at both tap codes.
- Output conductance. One 2 x 192-fin stack has 20 kohm at tt and 16.5 kohm at ss with its drain at 0.45 V. This is from a scratch ngspice DC sweep of one stack's drain from 0.30 to 0.55 V, its gate taken from a 1/8-size replica carrying 15.6 uA, with the headers of the driver bench's runs. At tap code 11 the mean top level changes by about 97 mV, which is 4% of the current at tt and 5% at ss.

## Charge balance on bot

The bot node of each cell mirrors its top node. At tap code 11 bot rises when top falls and by the same amount, because the pads move symmetrically about the common mode. A capacitor from bot to vddb therefore draws the opposite displacement current. Scratch runs of the PRBS deck of attempt 1 at tt and tap code 11, with a capacitor Cbal added to every cell in the run's netlist, gave:

| Cbal per cell | Worst phase (%) | Best phase (%) |
|---|---|---|
| none | 21.3 | 8.7 |
| 5 fF | 13.4 | 4.8 |
| 9 fF | 8.7 | 3.5 |
| 12 fF | 7.5 | 3.4 |
| 15 fF | 10.0 | 3.4 |
| 18 fF | 13.7 | 3.5 |

At tap code 0 the balance does not help, because the first lobe of a transition lifts top and bot together (a common-mode kick of about 10 mV at the pads) and only the second lobe moves them apart.

Note that Cbal loads the low pad through the on NMOS switches. 32 cells of 6 fF add about 0.19 pF to the pad at 8 GHz, on top of the junctions of the top and bot nodes, so the return loss must be checked with it.

## Attempts

Every attempt ran the driver bench with --prbs at one supply point per corner, with this command (the configuration differs from signoff/tx.toml only in the bench's --prbs):

```
sed 's|donbridge.driver_bench"|donbridge.driver_bench --prbs"|' signoff/tx.toml > build/prbs.toml
PATH=$PWD/.venv/bin:$PATH signoff sim build/prbs.toml driver --corner ss --at vdd=0.665 -j 1 --out build/prbs_ss
```

Figures are from the schematic, worst window phase, with the best phase in brackets.

| Attempt | Commit | Change | tt tap 0 | tt tap 11 | ss tap 0 | ss tap 11 | ff tap 0 | ff tap 11 | Top margin at ss, 0.665 V |
|---|---|---|---|---|---|---|---|---|---|
| start | 4680317 | vbp replica on vdd, no decoupling | 10.1 (5.5) | 29.0 (22.6) | | | | | +4.3 mV |
| 1 | eb1364b | replica on vddb, 16 pF vbp to vddb, fan-out wire loads | 9.7 (3.3) | 21.3 (8.7) | 16.3 (5.4) | 18.3 (8.3) | | | +4.2 mV |
| 2 | 54878e7 | stack 192, 192, 96 fins (less junction on top), Cbal 9 fF | 12.0 (1.7) | 6.0 (3.0) | 11.3 (2.1) | 4.9 (3.7) | 13.6 (1.8) | 6.9 (3.1) | -23.7 mV |
| 3 | 3666701 | stack 3 x 192 fins (more output resistance), Cbal 12 fF | 14.4 (2.0) | 8.1 (2.7) | 12.9 (1.7) | 5.6 (2.8) | 17.7 (2.0) | 9.9 (2.9) | -22.6 mV |
| 4 | f8c33bc | stack 2 x 192 fins as in attempt 1, Cbal 12 fF | 14.5 (2.0) | 7.5 (3.4) | 12.5 (1.9) | 5.4 (3.1) | 17.8 (2.0) | 9.5 (3.9) | +3.9 mV |
| 5 | 2c0bcbc | as attempt 4 with Cbal 6 fF | 12.4 (1.4) | 12.0 (4.4) | 13.9 (2.6) | 9.3 (4.0) | 12.6 (1.2) | 13.5 (5.0) | +4.0 mV |

The start row was run from a copy of 4680317 with this bench. Attempt 2 made the stack's output resistance no better (12.3 kohm at ss and 0.45 V), because the narrow drain device runs at twice the current density. Attempt 3 raised it by 1.4 times at tt and 1.1 times at ss, and both three-device stacks leave the drain-side source out of saturation at ss, 0.665 V, so the headroom_top row fails. A scratch run of a four-device stack of 384 fins (1.6 times the output resistance at ss) with 15 fF of Cbal gave 18.2% and 12.8% at tt, because its wide drain device adds junction on top, and its pads had not settled at ss within the bench's window.

## Result

The design keeps attempt 5, whose worst case over the corners is the lowest of the attempts that hold the ss headroom. Its bridge_var_pct is 12.4% at tt, 13.9% at ss and 13.5% at ff, against 21.3% and 18.3% (tt and ss) for attempt 1 and 29.0% (tt) at the start. The row stays unmet at the worst window phase. At the most favourable phase every corner is within 5.0%, so a lane whose windows happen to fall well can pass while the same lane at another launch phase fails.

Each PRBS run (both tap codes) took 236 CPU seconds at tt, 212 at ss and 239 at ff.

With vddb 35 mV below and above vdd at ss and 0.665 V (the same command with `--at vddb_split=-0.035` and `0.035`), the figure is 14.9% and 13.4%, and vddb minus vbp still moves by less than 0.4 mV pp. The mean current during PRBS is 3.89 and 4.15 mA at tap code 0.

One lane at ss on attempt 5 (`signoff sim signoff/tx.toml lane --corner ss --at wire_scale=1`, commit 2c0bcbc) read 15.0% for bridge_current_var_pct and 7.9 mVpp of ripple, against 21.1% before. That lane had 29 of 143 bits wrong, already at the pads, where zeros that follow a run of ones stay high. So its bridge saw a pattern other than PRBS7, and the figure is not a clean reading of the row.

What limits it is the junction charge of the top nodes at each transition, not vbp (now held to 0.6 mV) and not the output conductance. A larger source stack raises the output resistance but adds junction on top and costs the ss headroom, so the two fixes that the plan named pull against each other here. What is left to try:

- a predriver that turns the new PMOS switch on before the old one starts to turn off, which removes the first lobe of the transition event;
- smaller switches and a smaller drain-side source, which need the top stack's headroom that ss does not have today (driver_headroom.md).

## With the output T-coils

The T-coils put the bridge at each coil's centre tap (tcoil.md). In the sign-off run of 99e77bb (run G in the README, schematic) the lane reads 13.8% at tt, 8.7% at ss and 16.7% at ff at the trained codes, and the train bench's driver PRBS runs 14.2%, 7.5% and 10.1%, against 11.8%, 6.0% and 16.5% and 12.0%, 4.7% and 11.3% in the run of 31703e6 without the coils. The ss corner, which met the driver row before, now misses it too. The cause of the rise was not traced.
