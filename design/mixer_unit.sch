v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=ifp}
C {opin.sym} -600 -380 0 0 {name=p2 lab=ifn}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=rfp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=rfm}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=lop}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=lon}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vtail}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=steer}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=gnd}
T {The tail always runs, and steer above the RF bases moves its current into the bypass pair.} -600 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=ifp}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=lop}
C {lab_pin.sym} 20 -270 0 1 {name=l12 lab=quad_p}
C {lab_pin.sym} 20 -300 0 1 {name=l13 lab=gnd}
T {switching quad, Nx=1 to keep the LO load of 30 bases low} 40 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -330 0 1 {name=l14 lab=ifn}
C {lab_pin.sym} 180 -300 0 0 {name=l15 lab=lon}
C {lab_pin.sym} 220 -270 0 1 {name=l16 lab=quad_p}
C {lab_pin.sym} 220 -300 0 1 {name=l17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -330 0 1 {name=l18 lab=ifp}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=lon}
C {lab_pin.sym} 420 -270 0 1 {name=l20 lab=quad_n}
C {lab_pin.sym} 420 -300 0 1 {name=l21 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -330 0 1 {name=l22 lab=ifn}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=lop}
C {lab_pin.sym} 620 -270 0 1 {name=l24 lab=quad_n}
C {lab_pin.sym} 620 -300 0 1 {name=l25 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l26 lab=quad_p}
C {lab_pin.sym} -20 0 0 0 {name=l27 lab=rfp}
C {lab_pin.sym} 20 30 0 1 {name=l28 lab=rf_emitter_p}
C {lab_pin.sym} 20 0 0 1 {name=l29 lab=gnd}
T {RF pair, 0.5 mA each} 40 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l30 lab=quad_n}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=rfm}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=rf_emitter_n}
C {lab_pin.sym} 620 0 0 1 {name=l33 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l34 lab=quad_p}
C {lab_pin.sym} 180 0 0 0 {name=l35 lab=steer}
C {lab_pin.sym} 220 30 0 1 {name=l36 lab=bypass_emitter_p}
C {lab_pin.sym} 220 0 0 1 {name=l37 lab=gnd}
T {bypass pair, carries the tail when steer sits 0.2 V above the RF bases} 240 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l38 lab=quad_n}
C {lab_pin.sym} 380 0 0 0 {name=l39 lab=steer}
C {lab_pin.sym} 420 30 0 1 {name=l40 lab=bypass_emitter_n}
C {lab_pin.sym} 420 0 0 1 {name=l41 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 110 0 0 {name=R1 w=8e-6 l=0.716e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 80 0 0 {name=l42 lab=rf_emitter_p}
C {lab_pin.sym} 20 140 0 0 {name=l43 lab=tail}
T {32 ohm, with the device re about 1/gm, so on and off pairs load rfp alike} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 110 0 0 {name=R2 w=8e-6 l=0.716e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 80 0 0 {name=l44 lab=rf_emitter_n}
C {lab_pin.sym} 620 140 0 0 {name=l45 lab=tail}
C {sg13g2_pr/rppd.sym} 220 110 0 0 {name=R3 w=8e-6 l=0.716e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 80 0 0 {name=l46 lab=bypass_emitter_p}
C {lab_pin.sym} 220 140 0 0 {name=l47 lab=tail}
T {same as the RF pair, so the tail sees one load at every code} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 110 0 0 {name=R4 w=8e-6 l=0.716e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 80 0 0 {name=l48 lab=bypass_emitter_n}
C {lab_pin.sym} 420 140 0 0 {name=l49 lab=tail}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 220 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 280 250 0 0 {name=l51 lab=vtail}
C {lab_pin.sym} 320 280 0 1 {name=l52 lab=tail_emitter}
C {lab_pin.sym} 320 250 0 1 {name=l53 lab=gnd}
T {tail, 1.0 mA, never switched off} 340 185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 360 0 0 {name=R5 w=2e-6 l=0.887e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 330 0 0 {name=l54 lab=tail_emitter}
C {lab_pin.sym} 320 390 0 0 {name=l55 lab=gnd}
T {150 ohm, 0.15 V of degeneration for tail matching} 360 295 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -130 0 1 {name=l56 lab=quad_n}
C {lab_pin.sym} 880 -100 0 0 {name=l57 lab=rfp}
C {lab_pin.sym} 920 -70 0 1 {name=l58 lab=rfp}
C {lab_pin.sym} 920 -100 0 1 {name=l59 lab=gnd}
T {neutraliser: its base-collector junction copies the RF device's Cbc onto the other quad emitter, so an off unit leaves almost no conversion} 940 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 70 0 1 {name=l60 lab=quad_p}
C {lab_pin.sym} 880 100 0 0 {name=l61 lab=rfm}
C {lab_pin.sym} 920 130 0 1 {name=l62 lab=rfm}
C {lab_pin.sym} 920 100 0 1 {name=l63 lab=gnd}
