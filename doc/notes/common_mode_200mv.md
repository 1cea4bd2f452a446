# Common mode at 200 mV

The CMFB loop holds the termination's centre tap at vcmref, which vcm_divider taps at vdd/2, by
moving vbn, the gate of the bridge's NMOS source stacks. The PMOS sources take a fixed vbp from the
bias DAC, so they set the bridge current. The NMOS sources must carry the same current, because
the common-mode node has no other DC path. We moved vcmref from 200 to 400 mV at 0.7 V to see
where each source runs out of headroom and what the bridge loses when it does.

## Study

The driver bench runs with vcm_divider retapped in the deck. Both of its resistors are altered
so that their ratio gives the wanted vcmref, and their sum stays at 200 kohm times rspread, so
the reference keeps its source resistance, its current and its filter. DONBRIDGE_VCMREF_MV sets
the tap in millivolts. `make cm-study` runs the bench at 200, 250, 300, 350 and 400 mV, at tt and
at ss, both at 0.7 V, and ss keeps its 100 C and its passives. Every point has the trim code that
the bench's DC sweep picks (32 at tt and 48 at ss), bias code 8, tap code 0 and the bench's slow
pattern (data 1, 0, 1 in one 1 ns transient). `make cm-plot` draws doc/img/common_mode.png from
the same runs.

Each point also runs the bench's AC run at the coils' centre taps, at the operating point with
data 1. The real part of the admittance gives the differential resistance between the taps of
what sits there, the bridge and the ESD. It is printed as tap_rdiff_4g_ohm and tap_rdiff_8g_ohm.

## Results

Schematic, `make cm-study` at 62c1078. Each point is
`DONBRIDGE_VCMREF_MV=V signoff sim signoff/tx.toml driver --corner C --at vdd=0.7 --at vddb_split=0 --at wire_scale=1 -j 1`.
The ten points took 646 CPU seconds of ngspice, 56 to 72 s each with the tap's AC run.

| Corner | vcmref (mV) | Pad common mode (mV) | Bottom margin (mV) | Top margin (mV) | Bottom stack (mV) | Swing (mVppd) | Bridge (mA) | vbn (mV) | Tap resistance at 4 GHz (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 199.9 | 201.5 | -65.6 | 206.8 | 92 | 410 | 4.31 | 350 | 194 |
| tt | 249.9 | 251.6 | -14.5 | 171.6 | 143 | 407 | 4.26 | 334 | 454 |
| tt | 299.9 | 301.8 | 35.3 | 131.5 | 194 | 402 | 4.20 | 330 | 792 |
| tt | 349.9 | 351.9 | 84.8 | 88.6 | 245 | 398 | 4.12 | 328 | 912 |
| tt | 399.9 | 402.6 | 133.4 | 43.3 | 297 | 395 | 4.03 | 325 | 852 |
| ss | 199.9 | 202.7 | -105.9 | 155.2 | 92 | 410 | 4.34 | 383 | 174 |
| ss | 249.9 | 253.1 | -49.5 | 118.8 | 143 | 408 | 4.28 | 347 | 313 |
| ss | 299.9 | 303.5 | -0.7 | 78.7 | 194 | 404 | 4.22 | 338 | 584 |
| ss | 349.9 | 353.8 | 48.1 | 36.6 | 245 | 400 | 4.14 | 334 | 740 |
| ss | 399.9 | 404.6 | 97.3 | -6.5 | 298 | 394 | 4.00 | 331 | 634 |

The margins are Vds - Vdsat of the drain-side device of the worst source in the 32 cells, and
the bottom stack is the lower tap's voltage. The tt point at 350 mV gives the figures of the drawn
divider in run H (398 mVppd, 351.9 mV, margins 88.6 and 84.8 mV, 4.12 mA), so retapping the
divider moves nothing else.

![Saturation margins, swing and tap resistance against vcmref](../img/common_mode.png)

## At 200 mV

- The bottom NMOS source leaves saturation, with -65.6 mV of margin at tt and -105.9 mV at ss and
  92 mV across the bottom stack. Interpolated between the points, it stays saturated down to a
  vcmref of 265 mV at tt and 301 mV at ss.
- The swing and the bridge current do not fall. At both corners the swing rises by about 3% and
  the current by about 5% (398 to 410 mVppd and 4.12 to 4.31 mA at tt), because the PMOS sources
  set the current and their stack now has 388 mV in place of 241 mV. Their output conductance
  adds the extra current.
- The CMFB loop keeps control. It raises vbn from 328 to 350 mV at tt and from 334 to 383 mV at
  ss until the bottom stacks, now in their linear region, carry the whole current. The pad sits
  1.6 mV above vcmref at tt and 2.7 mV at ss, no further than at mid-rail, so the loop is not at
  its rail.
- What the bridge loses is the output resistance of its bottom sources. Between the taps at 4 GHz
  it shows 194 ohm at tt and 174 ohm at ss, against 912 and 740 ohm at mid-rail. That resistance
  sits across the 100 ohm termination, so by a parallel estimate the pads' differential
  resistance at 4 GHz falls from about 90 to about 66 ohm at tt. The impedance and return-loss
  benches were not run at 200 mV.
- At 200 mV signoff sim reports the rows common_mode and headroom_bottom as missed.

## Why mid-rail

Between the supply and ground the bridge has two stacks in series with the load, the PMOS source
and switch above the high pad and the NMOS switch and source below the low pad. With about
400 mVppd each pad sits 100 mV from the common mode, so moving the common mode gives one stack
what it takes from the other. At 0.7 V the two saturation margins are equal at a vcmref of 352 mV
at tt and 344 mV at ss. At ss, the corner with the least room, both sources stay saturated from
301 to 392 mV, and 350 mV lies 49 mV above the lower edge and 42 mV below the upper one, with
margins of 48.1 mV (bottom) and 36.6 mV (top).

The bridge's resistance at the taps peaks there too, at 912 ohm at tt and 740 ohm at ss, where
both sources are saturated. It falls on either side, to 634 ohm at ss and 400 mV, where the top
source has left saturation, and to 174 ohm at 200 mV.

The room of both stacks shrinks with the supply, and vcmref = vdd/2 shares the loss between them.
A reference that held still over the supply would take the whole of it from the top stack. With
vcmref from the icm replica, which moved little with the supply, the top margin at ss and 0.665 V
was +3.4 mV. The divider raised it to +22.3 mV and lowered the bottom margin from +52 to
+29.8 mV, which left both sources room (driver_common_mode.md, cd51540). The
specification's window of 350 mV ±25 mV is centred on the same point.

## What failed

At tt with vcmref at 400 mV the tap's AC deck without the 1 Tohm shunt did not find its operating
point. gmin and source stepping failed, and the transient operating point ran for more than
8 minutes before the run was stopped. The same deck with the shunt converged at once. The study
therefore tries the shunt first, while sign-off keeps its own order.

## For the datasheet

The bridge was run at 0.7 V with vcmref moved from 200 to 400 mV by the ratio of vcm_divider
itself (schematic, `make cm-study` at 62c1078, notes/common_mode_200mv.md). At a 200 mV common
mode the bottom NMOS sources leave saturation (-65.6 mV at tt and -105.9 mV at ss). The PMOS
sources still set the current, so the swing (410 mVppd) and the bridge current (4.31 mA at tt)
hold, and the common-mode loop still regulates. The cost is output resistance. The bridge's
differential resistance between the coils' taps at 4 GHz falls from 912 to 194 ohm at tt, and it
loads the termination. The two sources' saturation margins are equal at 352 mV at tt and 344 mV
at ss, and at ss both stay saturated from 301 to 392 mV, so vcmref is set to vdd/2.
