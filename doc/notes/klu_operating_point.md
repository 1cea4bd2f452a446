# KLU lost the operating point at ff

The driver bench found no operating point at ff (all three supplies) and at tt with 0.665 V in
the first whole sign-off run: gmin stepping, source stepping and the transient operating point
all failed, the last at the package's inner node. The same deck with the default SPARSE solver
converged at every point in about the same time, so the driver bench no longer sets KLU. The
lane deck keeps KLU for its transient, where SPARSE needed eight times the Newton iterations.

## The lane

The lane's operating point now runs with the default solver as well, in its own run with the
serializer held at its reset state (lane_operating_point.md). KLU stays in the lane transient,
whose own operating point starts with every lane net held at the default solver's answer and
only settles the devices' internal nodes, the bench buffers and the channel. At tt the two took
804 and 35 Newton iterations (commit 6bef7c4). The serializer bench and the lane's short
serializer runs start with `uic` and keep KLU, since they have no operating point.

## zq_comp's reset device

The 8-fin reset device that zq_comp gained on cal_en (calibration.md) moved two more operating
points over the edge, both with trouble at the package's inner node xpackage.mid after gmin and
source stepping had failed.

| Deck | Failed with | Converged with | CPU s |
|---|---|---|---|
| train bench static run, tt | SPARSE without the shunt | KLU without the shunt, same levels to six digits | 8, against about 230 for SPARSE with the shunt |
| driver bench transient, ff at 0.70 V and ff with vddb 35 mV above vdd (run J, a6bd93f) | SPARSE with the 1 Tohm shunt | SPARSE without the shunt | 6 (operating point and 1 ns) |

With the reset device taken out of the netlist, the static run's SPARSE operating point
converged again in 4.5 CPU seconds. The static run therefore tries KLU without the shunt first,
and the driver bench's transient keeps the shunt and retries without it. The other 16 driver
points converged at the first attempt in run J. Both are solver choices, and neither changes
the circuit.
