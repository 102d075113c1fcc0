v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=code}
C {opin.sym} -600 -340 0 0 {name=p4 lab=steer}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=von}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=voff}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=code_n}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=code}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 20 -100 0 1 {name=l10 lab=vcc}
T {code inverter, no static current} 40 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=code_n}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=code}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 20 100 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M3 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l15 lab=von}
C {lab_pin.sym} 280 -100 0 0 {name=l16 lab=code}
C {lab_pin.sym} 320 -70 0 1 {name=l17 lab=steer}
C {lab_pin.sym} 320 -100 0 1 {name=l18 lab=gnd}
T {on-slice gate, carries almost no current because the bypass pair is off} 340 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M4 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l19 lab=steer}
C {lab_pin.sym} 480 -100 0 0 {name=l20 lab=code_n}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=von}
C {lab_pin.sym} 520 -100 0 1 {name=l22 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 150 0 0 {name=M5 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l23 lab=steer}
C {lab_pin.sym} 280 150 0 0 {name=l24 lab=code}
C {lab_pin.sym} 320 120 0 1 {name=l25 lab=voff}
C {lab_pin.sym} 320 150 0 1 {name=l26 lab=vcc}
T {off-slice gate, sources up to 32 uA of bypass base current with a few mV of drop} 340 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M6 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l27 lab=voff}
C {lab_pin.sym} 480 150 0 0 {name=l28 lab=code_n}
C {lab_pin.sym} 520 180 0 1 {name=l29 lab=steer}
C {lab_pin.sym} 520 150 0 1 {name=l30 lab=gnd}
