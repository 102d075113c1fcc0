v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=loin}
C {opin.sym} -600 -340 0 0 {name=p4 lab=lop}
C {opin.sym} -600 -320 0 0 {name=p5 lab=lon}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vquad}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=ilo}
C {devices/code.sym} -600 -150 0 0 {name=MODELS only_toplevel=false value=".include netlist/coil.spice"}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l8 lab=reference_collector}
C {lab_pin.sym} -20 600 0 0 {name=l9 lab=tail_bias}
C {lab_pin.sym} 20 630 0 1 {name=l10 lab=reference_emitter}
C {lab_pin.sym} 20 600 0 1 {name=l11 lab=gnd}
T {reference for ilo (100 uA), base fed by Q8 so the tails' base current stays off ilo} 40 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 710 0 0 {name=R1 w=1e-6 l=3.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 680 0 0 {name=l12 lab=reference_emitter}
C {lab_pin.sym} 20 740 0 0 {name=l13 lab=gnd}
T {0.86 kohm, carries ilo and R14's VBE share, 0.22 V} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 570 0 1 {name=l14 lab=pair_tail}
C {lab_pin.sym} 280 600 0 0 {name=l15 lab=tail_bias}
C {lab_pin.sym} 320 630 0 1 {name=l16 lab=tail_emitter}
C {lab_pin.sym} 320 600 0 1 {name=l17 lab=gnd}
T {pair tail, 12.8 mA flat, Nx=10 for 1.3 mA per emitter} 340 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 710 0 0 {name=R2 w=20e-6 l=0.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 680 0 0 {name=l18 lab=tail_emitter}
C {lab_pin.sym} 320 740 0 0 {name=l19 lab=gnd}
T {10 ohm, 0.13 V, the rest of R1's 0.22 V is the VBE step from 0.1 to 1.3 mA per emitter} 360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 570 0 1 {name=l20 lab=follower_emitter}
C {lab_pin.sym} 580 600 0 0 {name=l21 lab=tail_bias}
C {lab_pin.sym} 620 630 0 1 {name=l22 lab=sink_emitter}
C {lab_pin.sym} 620 600 0 1 {name=l23 lab=gnd}
T {follower sink, 3 mA} 640 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 710 0 0 {name=R3 w=4e-6 l=0.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 680 0 0 {name=l24 lab=sink_emitter}
C {lab_pin.sym} 620 740 0 0 {name=l25 lab=gnd}
T {55 ohm} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 570 0 1 {name=l26 lab=level_sink}
C {lab_pin.sym} 880 600 0 0 {name=l27 lab=level_base}
C {lab_pin.sym} 920 630 0 1 {name=l28 lab=level_emitter}
C {lab_pin.sym} 920 600 0 1 {name=l29 lab=gnd}
T {level current, a copy of the reference} 940 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 710 0 0 {name=R4 w=0.5e-6 l=4.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 680 0 0 {name=l30 lab=level_emitter}
C {lab_pin.sym} 920 740 0 0 {name=l31 lab=gnd}
T {2.2 kohm, 0.22 V at 100 uA like R1} 960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R5 w=0.5e-6 l=5.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} 900 230 0 0 {name=l33 lab=level}
T {2.6 kohm, pair bases at vcc - 0.26 V;
conv at tt read 1.504 V on Q6 with 0.3 V} 940 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R6 w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l34 lab=level}
C {lab_pin.sym} 900 430 0 0 {name=l35 lab=level_low}
T {0.45 kohm, follower base 45 mV lower, splits the follower emitter swing between Q5's and Q3's VCE} 940 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l36 lab=level}
C {lab_pin.sym} 1100 330 0 0 {name=l37 lab=gnd}
T {level decoupling} 1140 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l38 lab=level_low}
C {lab_pin.sym} 1100 530 0 0 {name=l39 lab=gnd}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l40 lab=loin}
C {lab_pin.sym} -400 130 0 0 {name=l41 lab=gnd}
T {50 ohm termination} -360 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} -250 100 0 0 {name=C3 model=cap_rfcmim lvs_model=rfcmim w=20e-6 l=20e-6 wfeed=5.0e-6 spiceprefix=X}
C {lab_pin.sym} -250 70 0 0 {name=l42 lab=follower_base}
C {lab_pin.sym} -250 130 0 0 {name=l43 lab=loin}
C {lab_pin.sym} -280 100 0 0 {name=l44 lab=gnd}
T {input coupling} -210 35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=R8 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l45 lab=level_low}
C {lab_pin.sym} -100 30 0 0 {name=l46 lab=follower_base}
T {2 kohm follower base feed} -60 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 120 0 1 {name=l47 lab=vcc}
C {lab_pin.sym} -20 150 0 0 {name=l48 lab=follower_base}
C {lab_pin.sym} 20 180 0 1 {name=l49 lab=follower_emitter}
C {lab_pin.sym} 20 150 0 1 {name=l50 lab=gnd}
T {emitter follower, Nx=8 at 3.8 mA, must charge the pair base at 94 GHz} 40 85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 150 250 0 0 {name=C4 model=cap_rfcmim lvs_model=rfcmim w=20e-6 l=20e-6 wfeed=5.0e-6 spiceprefix=X}
C {lab_pin.sym} 150 220 0 0 {name=l51 lab=follower_emitter}
C {lab_pin.sym} 150 280 0 0 {name=l52 lab=pair_base_p}
C {lab_pin.sym} 120 250 0 0 {name=l53 lab=gnd}
T {follower to pair coupling} 190 185 0 0 0.2 0.2 {}
C {coil.sym} 300 0 0 0 {name=L3 spiceprefix=X l=55p}
C {lab_pin.sym} 300 -30 0 0 {name=l54 lab=level}
C {lab_pin.sym} 300 30 0 0 {name=l55 lab=pair_base_p}
T {55 pH, resonates the pair's input so the follower sees a high impedance, and feeds the base} 340 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R10 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l56 lab=level}
C {lab_pin.sym} 500 30 0 0 {name=l57 lab=pair_base_n}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l58 lab=pair_base_n}
C {lab_pin.sym} 500 180 0 0 {name=l59 lab=gnd}
T {AC ground for the second base} 540 85 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 270 0 1 {name=l60 lab=collector_p}
C {lab_pin.sym} 280 300 0 0 {name=l61 lab=pair_base_p}
C {lab_pin.sym} 320 330 0 1 {name=l62 lab=pair_tail}
C {lab_pin.sym} 320 300 0 1 {name=l63 lab=gnd}
T {LO pair, Nx=8 keeps VBE and so VCE low at 11 mA} 340 235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 520 270 0 1 {name=l64 lab=collector_n}
C {lab_pin.sym} 480 300 0 0 {name=l65 lab=pair_base_n}
C {lab_pin.sym} 520 330 0 1 {name=l66 lab=pair_tail}
C {lab_pin.sym} 520 300 0 1 {name=l67 lab=gnd}
C {coil.sym} 300 -200 0 0 {name=L1 spiceprefix=X l=15p}
C {lab_pin.sym} 300 -230 0 0 {name=l68 lab=vcc}
C {lab_pin.sym} 300 -170 0 0 {name=l69 lab=collector_p}
T {15 pH per side, centre tap at vcc, resonates the coupling network and extracted core at 94 GHz} 340 -265 0 0 0.2 0.2 {}
C {coil.sym} 500 -200 0 0 {name=L2 spiceprefix=X l=15p}
C {lab_pin.sym} 500 -230 0 0 {name=l70 lab=vcc}
C {lab_pin.sym} 500 -170 0 0 {name=l71 lab=collector_n}
C {sg13g2_pr/cap_rfcmim.sym} 700 -250 0 0 {name=C6 model=cap_rfcmim lvs_model=rfcmim w=7e-6 l=7e-6 wfeed=5.0e-6 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l72 lab=lon}
C {lab_pin.sym} 700 -220 0 0 {name=l73 lab=collector_p}
C {lab_pin.sym} 670 -250 0 0 {name=l74 lab=gnd}
T {7 um, about -13 ohm at 94 GHz, steps the 16 ohm at lop up to about 45 ohm at the collector} 740 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 900 -250 0 0 {name=C7 model=cap_rfcmim lvs_model=rfcmim w=7e-6 l=7e-6 wfeed=5.0e-6 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l75 lab=lop}
C {lab_pin.sym} 900 -220 0 0 {name=l76 lab=collector_n}
C {lab_pin.sym} 870 -250 0 0 {name=l77 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -450 0 0 {name=R11 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -480 0 0 {name=l78 lab=vquad}
C {lab_pin.sym} 700 -420 0 0 {name=l79 lab=lon}
T {2 kohm quad base feeds} 740 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -450 0 0 {name=R12 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -480 0 0 {name=l80 lab=vquad}
C {lab_pin.sym} 900 -420 0 0 {name=l81 lab=lop}
C {sg13g2_pr/cap_cpara.sym} 1100 -250 0 0 {name=C8 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 0 {name=l82 lab=lop}
C {lab_pin.sym} 1100 -220 0 0 {name=l83 lab=gnd}
T {LO lines to the mixer array} 1140 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -250 0 0 {name=C9 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l84 lab=lon}
C {lab_pin.sym} 1300 -220 0 0 {name=l85 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1100 -50 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -80 0 0 {name=l86 lab=collector_p}
C {lab_pin.sym} 1100 -20 0 0 {name=l87 lab=gnd}
T {coil leads} 1140 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -50 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 0 {name=l88 lab=collector_n}
C {lab_pin.sym} 1300 -20 0 0 {name=l89 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 600 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 570 0 1 {name=l90 lab=level_low}
C {lab_pin.sym} 1220 600 0 0 {name=l91 lab=vquad}
C {lab_pin.sym} 1260 630 0 1 {name=l105 lab=cascode_emitter}
C {lab_pin.sym} 1260 600 0 1 {name=l106 lab=gnd}
T {cascode on vquad, holds Q4's collector near 1.4 V on the pd edges,
when the level nodes are still at vcc} 1280 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 650 0 0 {name=R13 w=0.5e-6 l=11.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 620 0 0 {name=l111 lab=cascode_emitter}
C {lab_pin.sym} 1440 680 0 0 {name=l112 lab=level_sink}
T {6 kohm, 60 mV off Q4's VCE at 10 uA, where vquad - VBE alone leaves it near 1.5 V} 1480 635 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 800 0 0 {name=R17 w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 770 0 0 {name=l107 lab=tail_bias}
C {lab_pin.sym} 1240 830 0 0 {name=l108 lab=level_base}
T {10 kohm with C13 slows Q4's base to 10 ns. tail_bias jumps in under 1 ns on pd falling,
and the kick through Q4's collector-base capacitance lifted its collector to about 1.9 V} 1280 765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 900 0 0 {name=C13 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 870 0 0 {name=l109 lab=level_base}
C {lab_pin.sym} 1440 930 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -300 600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -280 570 0 1 {name=l92 lab=helper_collector}
C {lab_pin.sym} -320 600 0 0 {name=l93 lab=ilo}
C {lab_pin.sym} -280 630 0 1 {name=l94 lab=tail_bias}
C {lab_pin.sym} -280 600 0 1 {name=l95 lab=gnd}
T {base-current helper, also sources R14's current from vcc} -260 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 710 0 0 {name=R14 w=0.5e-6 l=10.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 680 0 0 {name=l96 lab=tail_bias}
C {lab_pin.sym} -150 740 0 0 {name=l97 lab=reference_emitter}
T {5.4 kohm across Q1's VBE, adds VBE/R to ilo in R1 so the tail stays flat from 0 to 70 C} -110 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1500 -250 0 0 {name=C12 model=cap_rfcmim lvs_model=rfcmim w=7e-6 l=7e-6 wfeed=5.0e-6 spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 0 {name=l98 lab=lop}
C {lab_pin.sym} 1500 -220 0 0 {name=l99 lab=lon}
C {lab_pin.sym} 1470 -250 0 0 {name=l100 lab=gnd}
T {across lop and lon, tunes the feed inductance against the core to about 16 ohm at lop} 1540 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 450 0 0 {name=R15 w=0.5e-6 l=3.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 420 0 0 {name=l101 lab=ilo}
C {lab_pin.sym} -150 480 0 0 {name=l102 lab=reference_collector}
T {2 kohm, takes 0.2 V off Q1's VCE, which is two VBE with Q8 above it} -110 385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -450 450 0 0 {name=R16 w=0.5e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 420 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} -450 480 0 0 {name=l104 lab=helper_collector}
T {1 kohm, takes 0.18 V off Q8's VCE, its emitter is only a VBE and 0.22 V above ground} -410 385 0 0 0.2 0.2 {}
