# KLU and the operating point

The driver, deemph, train and mismatch benches find their operating points under KLU, without the
1 Tohm shunt, and fall back on SPARSE with the shunt (`stimulus.DRIVER_ATTEMPTS`). KLU took about
half the CPU time of SPARSE on the driver bench's points at ff, and about as long on the deemph
bench's run. The lane deck keeps KLU for its transient, where
SPARSE needed eight times the Newton iterations, and finds its own operating point with SPARSE
and the serializer's stand-in (lane_operating_point.md).

## How KLU lost the point and got it back

In the first whole sign-off run the driver bench found no operating point under KLU at ff (all
three supplies) and at tt with 0.665 V: gmin stepping, source stepping and the transient operating
point all failed, the last at the package's inner node. SPARSE converged at every point in about
the same time, so the driver bench left KLU, and later the train bench's static run went back to
KLU first because its SPARSE point failed at tt once zq_comp had gained its reset device
(calibration.md). The driver bench's transient kept the shunt and retried without it, since the
shunted point failed at ff at 0.70 V and with vddb 35 mV above vdd (run J, a6bd93f).

These were solver paths, not answers: every converged run gave the same levels. The package's
supply node quiet then had no conductance of its own at DC, iref had no path to vss while vdd was
low, and zq_comp's latch could evaluate with cal_en low. With the three mended (operating_point.md),
KLU without the shunt found every point of the driver bench at tt, ss and ff, all supplies and
both supply splits, and every point of the deemph, train and mismatch benches, at the first try.

| Deck | Failed with, before | Converged with, before | First try since |
|---|---|---|---|
| train bench static run, tt | SPARSE without the shunt | KLU without the shunt | KLU without the shunt |
| driver bench transient, ff at 0.70 V and with vddb 35 mV above vdd (run J, a6bd93f) | SPARSE with the 1 Tohm shunt | SPARSE without the shunt | KLU without the shunt |
| driver bench tap deck, ff | SPARSE without the shunt | SPARSE with the shunt | KLU without the shunt |
