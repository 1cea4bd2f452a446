.subckt farend inp inn vss
* PAD AND ESD
Cpadp inp vss 200f
Cpadn inn vss 200f

* TERMINATION
* Floating, with no centre tap, so the driver alone sets the common mode.
Rterm inp inn 100
.ends farend
