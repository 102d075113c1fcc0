v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 120 0 0 {name=p4 lab=inn}
C {opin.sym} -600 160 0 0 {name=p5 lab=outp}
C {opin.sym} -600 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 240 0 0 {name=p7 lab=iif}
T {Bias from iif} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=iif}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=iif}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=ref_emit}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=gnd}
T {reference, 100 uA} 90 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=Rref w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l12 sig_type=std_logic lab=ref_emit}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=gnd}
T {0.2 V degeneration} 90 135 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=Qtail0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 290 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 320 0 0 {name=l15 sig_type=std_logic lab=iif}
C {lab_pin.sym} 20 350 0 1 {name=l16 sig_type=std_logic lab=tail_emit0}
C {lab_pin.sym} 20 320 0 1 {name=l17 sig_type=std_logic lab=gnd}
T {half of the 2 mA tail, ten units at the
reference density} 90 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rtail0 w=4e-6 l=2.812e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18 sig_type=std_logic lab=tail_emit0}
C {lab_pin.sym} 0 510 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {0.2 V} 90 455 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=Qtail1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 610 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 640 0 0 {name=l21 sig_type=std_logic lab=iif}
C {lab_pin.sym} 20 670 0 1 {name=l22 sig_type=std_logic lab=tail_emit1}
C {lab_pin.sym} 20 640 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rtail1 w=4e-6 l=2.812e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l24 sig_type=std_logic lab=tail_emit1}
C {lab_pin.sym} 0 830 0 0 {name=l25 sig_type=std_logic lab=gnd}
T {Input pair} 420 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Qinp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 480 -30 0 1 {name=l26 sig_type=std_logic lab=coll_p}
C {lab_pin.sym} 440 0 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 30 0 1 {name=l28 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 480 0 0 1 {name=l29 sig_type=std_logic lab=gnd}
T {1 mA, two units keep it
clear of high injection} 550 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 160 0 0 {name=Rdeg_p w=2e-6 l=1.87e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 130 0 0 {name=l30 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 460 190 0 0 {name=l31 sig_type=std_logic lab=tail}
T {with re, 0.75 of the load: 2.5 dB differential,
so full code keeps 12 dB at slow, 70 C, 2.375 V} 550 135 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 320 0 0 {name=Qinn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 480 290 0 1 {name=l32 sig_type=std_logic lab=coll_n}
C {lab_pin.sym} 440 320 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 350 0 1 {name=l34 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 480 320 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 460 480 0 0 {name=Rdeg_n w=2e-6 l=1.87e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 450 0 0 {name=l36 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 460 510 0 0 {name=l37 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 460 640 0 0 {name=Rload_p w=2e-6 l=3.125e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 610 0 0 {name=l38 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 460 670 0 0 {name=l39 sig_type=std_logic lab=coll_p}
T {0.44 V drop puts the outputs
near 1.2 V at tt} 550 615 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=Rload_n w=2e-6 l=3.125e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 770 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 460 830 0 0 {name=l41 sig_type=std_logic lab=coll_n}
T {Output followers} 880 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=Qfol_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -30 0 1 {name=l42 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 0 0 0 {name=l43 sig_type=std_logic lab=coll_n}
C {lab_pin.sym} 940 30 0 1 {name=l44 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 0 0 1 {name=l45 sig_type=std_logic lab=gnd}
T {0.5 mA into 1 pF and the 10 kohm load} 1010 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 160 0 0 {name=Qfol_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 130 0 1 {name=l46 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 160 0 0 {name=l47 sig_type=std_logic lab=coll_p}
C {lab_pin.sym} 940 190 0 1 {name=l48 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 160 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 920 320 0 0 {name=Qsink_p model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 940 290 0 1 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 320 0 0 {name=l51 sig_type=std_logic lab=iif}
C {lab_pin.sym} 940 350 0 1 {name=l52 sig_type=std_logic lab=sink_emit_p}
C {lab_pin.sym} 940 320 0 1 {name=l53 sig_type=std_logic lab=gnd}
T {0.5 mA sink, five units} 1010 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 480 0 0 {name=Rsink_p w=2e-6 l=2.816e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 450 0 0 {name=l54 sig_type=std_logic lab=sink_emit_p}
C {lab_pin.sym} 920 510 0 0 {name=l55 sig_type=std_logic lab=gnd}
T {0.2 V} 1010 455 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 640 0 0 {name=Qsink_n model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 940 610 0 1 {name=l56 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 640 0 0 {name=l57 sig_type=std_logic lab=iif}
C {lab_pin.sym} 940 670 0 1 {name=l58 sig_type=std_logic lab=sink_emit_n}
C {lab_pin.sym} 940 640 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 920 800 0 0 {name=Rsink_n w=2e-6 l=2.816e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 770 0 0 {name=l60 sig_type=std_logic lab=sink_emit_n}
C {lab_pin.sym} 920 830 0 0 {name=l61 sig_type=std_logic lab=gnd}
