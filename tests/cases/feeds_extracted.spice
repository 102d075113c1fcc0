* two feed nets and their neighbours, for the capacitance table
.subckt mixer_core lop lon gnd steer0
Cw1 lop lon 10f
Cw2 gnd lop 5.5f
Cw3 lon gnd 2e-15
Cw4 steer0 lop 0.5f
X1 lop lon gnd npn13g2 nx=1
.ends
