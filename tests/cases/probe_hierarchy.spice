* two levels of npn13G2 for the probe walker
.subckt pair out in tail gnd
XQ1 out in tail gnd npn13G2 Nx=1
XQ2 vcc_local in tail gnd npn13G2 Nx=2
XR1 tail gnd gnd rppd w=1e-6 l=2e-6 b=0 m=1
.ends pair

.subckt top vcc gnd a b
Xleft vcc a mid gnd pair
Xright vcc b mid gnd pair
XQ9 vcc a 0 gnd npn13G2 Nx=1
XQ10 vcc a a gnd npn13G2 Nx=1
.ends top
