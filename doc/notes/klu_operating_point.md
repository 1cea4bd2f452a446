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
