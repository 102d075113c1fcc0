* mixer_core: segmented Gilbert cell, slices of 1, 2, 4 and 8 units and a dummy

.subckt mixer_core vcc gnd rfp rfm lop lon ifmp ifmn vtail steer0 steer1 steer2 steer3 vrf vquad

* Array position rRcC, row 1 at the top:
*   8 4 2 8
*   1 8 8 4
*   4 8 8 D
*   8 2 4 8

* slice 8
Xr1c1 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr1c4 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr2c2 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr2c3 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr3c2 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr3c3 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr4c1 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit
Xr4c4 ifmp ifmn rfp rfm lop lon vtail steer3 gnd mixer_unit

* slice 4
Xr1c2 ifmp ifmn rfp rfm lop lon vtail steer2 gnd mixer_unit
Xr2c4 ifmp ifmn rfp rfm lop lon vtail steer2 gnd mixer_unit
Xr3c1 ifmp ifmn rfp rfm lop lon vtail steer2 gnd mixer_unit
Xr4c3 ifmp ifmn rfp rfm lop lon vtail steer2 gnd mixer_unit

* slice 2
Xr1c3 ifmp ifmn rfp rfm lop lon vtail steer1 gnd mixer_unit
Xr4c2 ifmp ifmn rfp rfm lop lon vtail steer1 gnd mixer_unit

* slice 1
Xr2c1 ifmp ifmn rfp rfm lop lon vtail steer0 gnd mixer_unit

* dummy, tail off and every other node on a quiet level
Xr3c4 vcc vcc vrf vrf vquad vquad gnd vrf gnd mixer_unit

* shared loads
XRloadp vcc ifmp gnd rppd w=30e-6 l=2.85e-6 m=1 b=0
XRloadn vcc ifmn gnd rppd w=30e-6 l=2.85e-6 m=1 b=0

.ends mixer_core
