# T-coil at each output

Each output reaches its pin through a symmetric bridged T-coil. The 32 bridge cells and the ESD sit at the coil's centre tap, one termination half at its far end, and the bond pad at its input, which is the pin. Without the coil each pin carried about 816 fF, where 7 dB of return loss at 8 GHz allows about 400 fF, and shrinking the bridge could not reach that within the headroom at ss. A constant-resistance coil makes the capacitance at its tap look like a resistor to the line, so the capacitance that the coil cannot compensate is only what sits at its ends.

The design is the constant-resistance T-coil of Galal and Razavi, "Broadband ESD protection circuits in CMOS technology" (IEEE JSSC, 2003), used in a transmitter by Kossel et al. (IEEE JSSC, 2008).

## Cells

| Cell | Ports | Contents |
|---|---|---|
| tcoil | pad ctr term vss | R1 from pad, L1 to ctr, L2 from ctr, R2 to term, K between L1 and L2, Cb from pad to term |
| esd | p vss | 150 fF (cspread) |
| pad | p vss | 50 fF of bond pad (cspread) |

The specification's 200 fF of pad and ESD is split into 50 fF of bond pad at the pin and 150 fF of ESD at the centre tap. The ESD then protects the thin-oxide switch drains where they sit, and the coil compensates it with the bridge. The far end (bench/farend.spice) keeps its 200 fF on the line's end, with no spread.

In spice/driver.spice the bridge cells, the esd cells and the wire loads of the nets that span the cells are on ctrp and ctrn, the termination is on termp and termn, and Xcoilp and Xcoiln join them to txp and txn. The benches and spice/lane.spice place `pad` on txp and txn as before.

## Sizing

For a termination R and a capacitance C at the tap, the constant-resistance coil with damping ζ has L1 + L2 + 2M = R²C, k = (4ζ² − 1)/(4ζ² + 1) and Cb = C (1 − k) / (4 (1 + k)). We use ζ = 1/√2 for a maximally flat response, which gives k = 1/3 and Cb = C/8, and L1 = L2 = 3R²C/8.

C is the driver's own capacitance at the tap. The driver bench now ends with an AC run of the driver at its operating point (calibrated trim code, data state 1, at the corner's own supply with no supply split), with 1 A of differential current into ctrp and out of ctrn. The coil's two branch currents are taken out of the injected current at each tap, which leaves the admittance of what sits at the tap alone (bridge cells, ESD and wire), and twice its differential susceptance over ω is the capacitance of one tap (`driver_bench.tap_capacitance`).

The first coil was sized for 735 fF, the tap at tt when the top-side devices' well was vddb (0.69 nH and 92 fF, driver bench at 642a118 and 0e5be5f). The quiet well and Cn (bridge_current.md) lowered the tap, and so does the driver state. At tap code 12 with main equal to post (a run of equal bits) the twelve post cells drive against the others, and the tap is about 60 fF lower. The return-loss rows read data 1 at tap code 0 (design-review Y6), so we measured the second state with a scratch AC run of the same tap deck at tap code 12 with main = post = 1.

| Corner | Data 1, tap code 0 | Equal bits, tap code 12 |
|---|---|---|
| tt | 673.1 fF | 609.2 fF |
| ss | 660.7 fF | 594.6 fF |
| ff | 689.6 fF | 634.3 fF |

These are at 8 GHz, and 4 to 7 fF higher at 4 GHz. The first column is the driver bench's tap_cap_8g_ff (`signoff sim build/prbs.toml driver --corner C --at vdd=V --at vddb_split=0 -j 1` at 01c45c3, schematic), the second the scratch run on the same netlist at the trim codes that the bench found (32, 49 and 16).

The inductance spreads with lspread, so the two ends are ss in the second state (595 fF against an inductance 10% high) and ff in the first (690 fF against 10% low). A scratch sweep put the coil for each C into the netlist of cd5ff84 and ran the train bench's static AC deck (driver and pad, as the return-loss rows read it) in both states. The least return loss from 4 to 8 GHz, in dB:

| C | tt, state 1 | tt, state 2 | ss, state 1 | ss, state 2 | ff, state 1 | ff, state 2 | Worst |
|---|---|---|---|---|---|---|---|
| 580 fF | | | | 20.8 | 17.8 | | 17.8 |
| 600 fF | 25.6 | 27.7 | 25.3 | 18.8 | 18.8 | 22.1 | 18.8 |
| 620 fF | 28.1 | 23.9 | 22.2 | 17.2 | 20.0 | 23.6 | 17.2 |
| 640 fF | 30.0 | 21.2 | 20.0 | 15.8 | 21.3 | 25.4 | 15.8 |
| 680 fF | 22.5 | 17.6 | 16.8 | 13.7 | 24.2 | 26.9 | 13.7 |
| 735 fF, the first coil | 17.4 | 14.3 | 13.8 | 11.4 | 25.4 | 20.2 | 11.4 |

We chose C = 600 fF, which balances the two ends at 18.8 dB. Its worst up to 4 GHz is 19.9 dB (ff, state 1). With R = 50 ohm, L1 = L2 = 3R²C/8 = 0.5625 nH, drawn as 0.56 nH (M = 0.19 nH, 1.49 nH end to end), and Cb = C/8 = 75 fF. These values are in the cell, each beside its element.

The coil is ideal and scales with lspread (1.1 at ss, 0.9 at ff), and Cb with cspread. K is 0.3333. The dot of an ngspice inductor is its first node, so both halves are written from pad to term (L1 from a to ctr, L2 from ctr to b) and the coupling aids. tests/test_tcoil.py runs the netlisted cell in ngspice at the three corners' spreads and compares its input impedance with a nodal calculation of an aiding T-coil in numpy. They agree within 0.03 dB of return loss, and the same cell with L2's nodes swapped misses the calculation by more than 3 dB at 8 GHz.

## Series resistance

Each half has 3.5 ohm in series (R1 and R2, rspread). That was a Q of 9.9 at 8 GHz for the first coil's 0.69 nH, which we take as what a coil of this size in the top metal reaches with skin effect. The 0.56 nH coil keeps it (a Q of 8.0), because the termination ratio below was derived with it, and a smaller coil in the same metal would have less. One resistor stands for both the DC and the 8 GHz resistance, so the DC loss is on the high side.

The coil's own capacitance to the substrate is not modelled, because no dielectric stack for the top metals was at hand (the kit's model cards and netlists give none, and its design-rule manual, a PDF, was not read). vss carries only the 0.15 fF wire loads of the coil's two internal nets. A nodal calculation of the coil with up to 40 fF to the substrate (a quarter at each end, half at the tap) raises the return loss slightly in both bands, so leaving it out is the pessimistic side (test_coil_capacitance_to_the_substrate_costs_little).

## Termination ratio

Calibration trims the replica against rext and never sees the coil, so the coil's resistance adds to the termination. With the coil in place and the old ratio (every term leg 1.08/200 of its zq_replica leg), the train bench read 113.0 ohm at tt (`signoff sim signoff/tx.toml train --corner tt --at wire_scale=1 -j 1` at 642a118), against 100.3 ohm without the coil.

One side of the driver, seen from the pin at low frequency, is R1 + (R2 + Rt) ∥ Ro, with Rt the term half and Ro the bridge's output resistance on that side. At tt the term half at the trained code (32) was 54.36 ohm (driver bench, 642a118), so 113.0 ohm gives Ro = 633 ohm. For 100 ohm the term half must be 46.69 ohm, which is 1.08 × 46.69 / 54.36 = 0.928 of the old ratio's resistance. Every term leg, resistor and switch alike, is now 0.93/200 of its zq_replica leg, and each switch 200/0.93 times as wide (215 fins for one replica fin). The term half at code 32 is then 46.81 ohm. A 1 kohm calibration replica drawn as zq_replica with its resistors divided by 10 and its switch fins multiplied by 10 keeps this ratio, so the ratio lives in term.sch alone. tests/test_term_ratio.py checks every leg against it.

The top and bottom stacks are now measured at the taps, not at the pads (top_stack_mv and bottom_stack_mv of the driver bench), because the tap sits above the pad by the drop across R1 and above the termination by the drop across R2. The device margins of the rows headroom_top and headroom_bottom were always read on the devices themselves.

## Results of the first coil

Before is the design at 43d5e0b: the train rows from the sign-off run of 31703e6 (run F, whose driver is the same), the driver and cmfb rows from `signoff sim signoff/tx.toml BENCH --corner C --at wire_scale=1 -j 1` on an export of 43d5e0b. After is the same command at the commit given. Every figure is from the schematic.

| Row | Limit | Before tt / ss / ff | After tt / ss / ff | After, commit |
|---|---|---|---|---|
| return_loss_4g | >= 10 dB | 6.9 / 7.2 / 6.8 | 39.4 / 26.8 / 25.1 | 4986d24 |
| return_loss_8g | >= 7 dB | 3.2 / 3.5 / 3.1 | 21.4 / 16.4 / 25.0 | 4986d24 |
| return_loss_8g_wire2x (ss, wire_scale 2) | >= 7 dB | 3.4 | 17.3 | 0e5be5f |
| impedance | 90 to 110 ohm | 100.3 / 96.6 / 98.4 | 100.4 / 99.6 / 96.1 | 4986d24 |
| headroom_top | >= 0 mV | 91.7 / 4.0 / 144.4 | 92.3 / 3.4 / 146.1 | 0e5be5f |
| headroom_bottom | >= 0 mV | 80.4 / 52.9 / 97.4 | 80.6 / 51.8 / 99.0 | 0e5be5f |
| swing | >= 300 mVppd | 427.7 / 419.8 / 438.2 | 398.1 / 390.7 / 408.0 | 0e5be5f |
| common_mode, vdd 0.665 to 0.735 V | 325 to 375 mV | 344.0–348.3 / 357.0–361.5 / 340.2–349.2 | 343.8–348.1 / 356.6–361.3 / 340.1–349.0 | 0e5be5f |
| swing_supply_split | >= 300 mVppd | 418.0–436.4 / 403.5–431.7 / 428.3–448.0 | 389.2–406.3 / 375.4–401.8 / 398.7–417.0 | 0e5be5f |
| common_mode_supply_split | 325 to 375 mV | 347.7–347.8 / 357.0 / 349.1–349.2 | 347.6 / 356.5–356.7 / 349.0 | 0e5be5f |
| bridge_current_supply_split | 3.8 to 4.4 mA | 4.04–4.21 / 3.86–4.13 / 4.14–4.33 | 4.04–4.21 / 3.86–4.13 / 4.14–4.33 | 0e5be5f |
| cmfb_pm_driver / cmfb_pm_lane | >= 60 deg | 87.7 / 83.9, 89.5 / 88.8, 87.0 / 81.9 | 87.7 / 83.9, 89.5 / 88.8, 86.9 / 81.8 | 4986d24 (tt, ss), 0e5be5f (ff) |
| cmfb_gm_driver / cmfb_gm_lane | >= 10 dB | 48.1 / 46.2, 57.4 / 55.2, 46.6 / 44.7 | 48.1 / 46.7, 57.5 / 55.8, 46.6 / 45.2 | 4986d24 (tt, ss), 0e5be5f (ff) |
| cmfb_crossover_driver / _lane | <= 1 MHz | 0.41 / 0.40, 0.14 / 0.13, 0.58 / 0.57 | 0.41 / 0.40, 0.14 / 0.13, 0.58 / 0.57 | 4986d24 (tt, ss), 0e5be5f (ff) |

The commits after 4986d24 changed only the driver bench's tap run and the tests, so the train and cmfb figures stand for 0e5be5f too. The swing falls by about 7% because the coil's R1 sits between the bridge and the far-end load. The common mode does not move, since the CMFB holds ctap and the coil is only in series with the common-mode path, and the loop's crossovers, phase margins and gain margins stay within 1%, 0.2 degrees and 0.7 dB of their values without the coil.

The transistor lane at tt (`signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1 -j 1` at 0e5be5f, schematic) carries every bit with the coil: 0 errors in 142 bits compared, at the trained codes trim 32 and tap 10. Its far-end eye is 66.6 mV and 0.66 UI, against 59.6 mV and 0.65 UI at tap code 11 in run F. The ripple is 8.1 mV, the energy 0.314 pJ/bit and the bridge current's variation 13.6% (11.8% in run F). The model gives 93.5 mV on the same bits, 40.4% from the lane (35.8% in run F), which is the model's fit below. The bench took 1.90 CPU seconds a simulated bit over 208 bits (1.54 in run F). Both runs shared the machine with other simulations.

With every wire load on the bridge and the predrivers doubled, the ss return loss is 29.0 dB to 4 GHz and 17.3 dB from 4 to 8 GHz, against 26.8 and 16.4 dB with the loads as drawn (train bench at 0e5be5f and 4986d24). We take the cause to be the doubled loads' capacitance at the taps, which brings the ss tap's 718 fF nearer the 735 fF that the coil is sized for. The tap capacitance was not measured with the doubled loads.

With the inductors at the other end of their spread, the train bench gives 29.9 dB to 4 GHz and 24.4 dB from 4 to 8 GHz at ss with lspread 0.9, and 27.5 and 20.3 dB at ff with lspread 1.1 (`signoff sim signoff/tx.toml train --corner C --at wire_scale=1 --at lspread=L -j 1` at 0e5be5f, schematic). The locked ss corner stays the worst case of those run, since its tap capacitance is the lowest and its inductance the highest. `make crossed` now crosses lspread with the passives too, on the serializer, cmfb and driver benches.

The driver PRBS runs that the train bench then made gave a larger bridge current variation with the coil: 14.2%, 7.5% and 10.1% at tt, ss and ff (4986d24), against 12.0%, 4.7% and 11.3% in run F, at one window phase. The cause was not traced. The train bench no longer makes those runs (bridge_current_figure.md).

## Results with the quiet well

The train bench at 01c45c3 (`signoff sim signoff/tx.toml train --corner C --at wire_scale=1 -j 1`, and `--at wire_scale=2` at ss), schematic, against run K (47f4feb, whose circuits and benches are those of 34a2275) and, for the doubled wire loads, the same command at 34a2275:

| Row | Limit | 34a2275, tt / ss / ff | 01c45c3, tt / ss / ff |
|---|---|---|---|
| return_loss_4g | >= 10 dB | 39.1 / 26.2 / 24.9 | 25.5 / 38.9 / 20.2 |
| return_loss_8g | >= 7 dB | 21.4 / 16.2 / 24.9 | 25.4 / 25.2 / 19.1 |
| return_loss_8g_wire2x (ss, wire_scale 2) | >= 7 dB | 17.2 | 28.4 |
| impedance | 90 to 110 ohm | 100.5 / 99.5 / 96.5 | 100.6 / 99.7 / 96.7 |
| model_eye | >= 30 mV | 74.3 / 66.7 / 76.0 | 75.2 / 68.5 / 75.8 |

The rows then read state 1 only, and now read the worse of both states (return_loss_states.md). In state 2 the scratch sweep above gives 27.7, 18.8 and 22.1 dB from 4 to 8 GHz at tt, ss and ff, and 32.5, 28.4 and 22.7 dB up to 4 GHz, so the worse state at each corner still meets both rows with 8.8 dB to spare. With the inductors at the other end of their spread the same scratch deck gives 22.1 and 25.7 dB from 4 to 8 GHz at ss with lspread 0.9 (states 1 and 2), and 27.3 and 24.8 dB at ff with lspread 1.1. The coils' values follow from the tap capacitance, so tests/test_tcoil.py, which reads them from the cell, holds without change.

## What failed

- The coil's resistance escaped calibration. With the old term ratio of 1.08 the pads read 113.0 ohm at tt (train bench at 642a118). The ratio is now 0.93, derived above, and the pads read 100.4 ohm at tt, 99.6 ohm at ss and 96.1 ohm at ff.
- An AC run of the tap placed after the transient in the driver bench's own deck lost its operating point. At tt with vddb 35 mV below vdd, gmin and source stepping failed where the transient's had converged, and ngspice fell back to a transient operating point of several minutes. The tap now has a deck of its own.
- That deck, with the 1 Tohm shunt on every node, failed gmin and source stepping in the same way at tt with vddb 35 mV above vdd, where the transient deck had converged by source stepping. Without the shunt it converged at once (as the train bench's static run had found with the segments merged). The tap deck starts without the shunt and keeps it for a second attempt.
- The link model's step fit lands on the edge of its search grid with the coil in place: a 40 ps edge (the largest tried) and a capacitance scale of 0.4 (the smallest) at tt, ss and ff, with the measured capacitance at 8 GHz at 9.3 fF, 21.8 fF and −10.8 fF (train bench at 4986d24). The model takes the driver as an admittance G + jωC at the pad, which the coil makes far from a capacitor. The fix is the model's own: the T-coil's transfer from the bridge current to the pad, measured by AC. It is not made here, so the model figures of these runs (model_eye 93.5, 96.5 and 91.0 mV at tt, ss and ff, trained tap code 10) rest on that fit. The link model has since taken the coil's transfer from an AC run at the centre taps, and its figures with the coil are in link_model.md.
