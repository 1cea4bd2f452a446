# Lane start-up

The first transistor lane started with `uic` and `.ic` lines for every driver net, taken from an
operating point with the serializer replaced by resistors. At tt it matched every bit, but the
eye was 2 mV high, the bridge drew 1.3 mA on average, and its UI-average current moved by 294%.

The cause was the first time step. The OSDI transistors' internal drain nodes cannot be given an
initial condition, so they start at 0 V, and the first step drew 1.45 A from vddb. That kick
threw vbp from 0.415 V to 1.01 V, and the bias took about 10 ns to pull it back, which is most of
the run.

The lane now starts from a true operating point. The `.ic` lines stay, but without `uic`, so
ngspice holds the driver, channel and supply at their values while it finds the serializer's
state. gmin and source stepping fail on the serializer's dynamic nodes, and the transient
operating point then converges at tt and ss in about 10 CPU minutes. At ff it still fails under
KLU, which is listed in `signoff/pending`. With this start the tt eye is 62 mV high and the
bridge draws 3.9 mA.
