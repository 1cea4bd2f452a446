# Junction areas and fan-out wire loads

Every device now carries junction areas and perimeters from its fin count, and every net that
spans the 32 cells or the serializer's lanes carries an estimated wire load.

## The rule

A device is one row of nfin fins at the 27 nm fin pitch, and each source or drain diffusion is
half a contacted gate pitch (27 nm of the 54 nm CPP) long. Its junction is that rectangle:

| Parameter | Value |
|---|---|
| asej, adej | nfin x 27 nm x 27 nm |
| psej, pdej | 2 x (nfin x 27 nm + 27 nm) |

`donbridge/junctions.py` adds the four parameters to every device when `make netlist` writes the
xschem netlists, and the few devices in `spice/serializer.spice` carry them written out.
`tests/test_junctions.py` checks every device of every netlist against the rule. The kit's model
cards set no junction parameters, so BSIM-CMG's defaults apply, and the perimeter term dominates.

The wire load is 0.15 fF (cwire) for each device that a net reaches, scaled by cspread:

| Nets | Devices reached | Scaled by wire_scale |
|---|---|---|
| main, mainb, post, postb | 64 | yes |
| vbp, ctrp, ctrn | 64 | yes |
| vbn | 96 | yes |
| tap0 to tap11 | 4 | yes |
| k0 to k3, kb0 to kb3, clk2g, c2gb | 18 | no |
| q0 to q3, q3d | counted in `tests/test_serializer_loads.py` | no |

## What moved at tt

| Figure | Before (run B, 20d981f) | After (efe1baa) |
|---|---|---|
| Far-end eye height | 62.0 mV (tap 11, fixed) | 59.4 mV (tap 11, trained) |
| Far-end eye width | 0.76 UI | 0.65 UI |
| Swing at the pad (driver bench) | 427 mVppd | 427.7 mVppd |
| Energy, 8:4 stage to pad | 0.263 pJ/bit | 0.312 pJ/bit |

Before is run B, the sign-off run of 20d981f on a clean clone. After is
`signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1` at efe1baa for the lane and
`signoff sim signoff/tx.toml driver --corner tt` for the swing, both on the schematic. The two
columns differ in more than the loads: the serializer cells were resized because the loads broke
their timing at ss (`serializer-junction-areas.md`), the driver gained the vbp decap and its
replica on vddb (`bridge_current.md`), and the lane now starts from the serializer's reset state
(`lane_operating_point.md`). Of the 0.049 pJ/bit rise, 0.035 is on vdd (0.094 to 0.129
pJ/bit), which feeds the clocks, the serializer and the predrivers, whose loads and cells grew, and
0.014 is on vddb (0.169 to 0.183 pJ/bit), the bridge and its vbp replica. The runs do not split the
vdd share between the loads and the larger cells. The swing did not move, because the loads sit
on nets whose level is set by the bridge current and the termination.
