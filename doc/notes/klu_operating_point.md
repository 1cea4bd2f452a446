# KLU lost the operating point at ff

The driver bench found no operating point at ff (all three supplies) and at tt with 0.665 V in
the first whole sign-off run: gmin stepping, source stepping and the transient operating point
all failed, the last at the package's inner node. The same deck with the default SPARSE solver
converged at every point in about the same time, so the driver bench no longer sets KLU. The
lane deck keeps KLU for its transient, where SPARSE needed eight times the Newton iterations.
