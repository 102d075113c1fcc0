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
C {lab_pin.sym} 320 570 0 1 {name=l14 lab=tail_steer}
C {lab_pin.sym} 280 600 0 0 {name=l15 lab=tail_bias}
C {lab_pin.sym} 320 630 0 1 {name=l16 lab=tail_emitter}
C {lab_pin.sym} 320 600 0 1 {name=l17 lab=gnd}
T {tail and loop clamp, about 15 mA flat, Nx=10 for 1.5 mA per emitter at tt} 340 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 710 0 0 {name=R2 w=20e-6 l=0.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 680 0 0 {name=l18 lab=tail_emitter}
C {lab_pin.sym} 320 740 0 0 {name=l19 lab=gnd}
T {6.8 ohm, the rest of R1's 0.22 V is the VBE step from 0.1 to 1.5 mA per emitter; the clamp is set by the slow corners' swing and the current budget at tt} 360 645 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 1800 -400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -430 0 1 {name=l201 lab=vcc}
C {lab_pin.sym} 1780 -400 0 0 {name=l202 lab=lop}
C {lab_pin.sym} 1820 -370 0 1 {name=l203 lab=detector_peak}
C {lab_pin.sym} 1820 -400 0 1 {name=l204 lab=gnd}
T {detector follower on lop} 1840 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -400 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -430 0 1 {name=l205 lab=vcc}
C {lab_pin.sym} 2080 -400 0 0 {name=l206 lab=lon}
C {lab_pin.sym} 2120 -370 0 1 {name=l207 lab=detector_peak}
C {lab_pin.sym} 2120 -400 0 1 {name=l208 lab=gnd}
T {detector follower on lon} 2140 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -400 0 0 {name=C14 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l209 lab=detector_peak}
C {lab_pin.sym} 2400 -370 0 0 {name=l210 lab=gnd}
T {hold, 0.5 pF, pole near 2.4 GHz at 0.2 mA} 2440 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -400 0 0 {name=R18 w=1e-6 l=0.71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -430 0 0 {name=l211 lab=detector_peak}
C {lab_pin.sym} 2700 -370 0 0 {name=l212 lab=detector_low}
T {0.22 kohm, set point, 44 mV at the flat 0.2 mA holds 0.52 V pp at tt} 2740 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 -100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2720 -130 0 1 {name=l213 lab=detector_low}
C {lab_pin.sym} 2680 -100 0 0 {name=l214 lab=tail_bias}
C {lab_pin.sym} 2720 -70 0 1 {name=l215 lab=detector_sink_emitter}
C {lab_pin.sym} 2720 -100 0 1 {name=l216 lab=gnd}
T {detector sink, 0.2 mA} 2740 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=R19 w=0.5e-6 l=1.96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 70 0 0 {name=l217 lab=detector_sink_emitter}
C {lab_pin.sym} 2700 130 0 0 {name=l218 lab=gnd}
T {1.1 kohm, 0.22 V like R1} 2740 35 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -100 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -130 0 1 {name=l219 lab=vcc}
C {lab_pin.sym} 1780 -100 0 0 {name=l220 lab=vquad}
C {lab_pin.sym} 1820 -70 0 1 {name=l221 lab=replica}
C {lab_pin.sym} 1820 -100 0 1 {name=l222 lab=gnd}
T {replica follower at the quad-base level, same density as Q10 and Q11} 1840 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -100 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -130 0 1 {name=l223 lab=replica}
C {lab_pin.sym} 2080 -100 0 0 {name=l224 lab=tail_bias}
C {lab_pin.sym} 2120 -70 0 1 {name=l225 lab=replica_sink_emitter}
C {lab_pin.sym} 2120 -100 0 1 {name=l226 lab=gnd}
T {replica sink, 0.1 mA} 2140 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=R20 w=0.5e-6 l=4.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 0 {name=l227 lab=replica_sink_emitter}
C {lab_pin.sym} 2100 130 0 0 {name=l228 lab=gnd}
T {2.2 kohm} 2140 35 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 270 0 1 {name=l229 lab=error_p}
C {lab_pin.sym} 1780 300 0 0 {name=l230 lab=detector_low}
C {lab_pin.sym} 1820 330 0 1 {name=l231 lab=error_tail}
C {lab_pin.sym} 1820 300 0 1 {name=l232 lab=gnd}
T {error amplifier, first stage} 1840 235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 270 0 1 {name=l233 lab=error_n}
C {lab_pin.sym} 2080 300 0 0 {name=l234 lab=replica}
C {lab_pin.sym} 2120 330 0 1 {name=l235 lab=error_tail}
C {lab_pin.sym} 2120 300 0 1 {name=l236 lab=gnd}
T {} 2140 235 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 500 0 0 {name=R21 w=0.5e-6 l=5.13e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 470 0 0 {name=l237 lab=error_tail}
C {lab_pin.sym} 1950 530 0 0 {name=l238 lab=gnd}
T {2.75 kohm, about 0.2 mA} 1990 435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=R22 w=0.5e-6 l=4.53e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=l239 lab=error_top}
C {lab_pin.sym} 1800 130 0 0 {name=l240 lab=error_p}
T {2.4 kohm, gain of about 9} 1840 35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 100 0 0 {name=R23 w=0.5e-6 l=4.53e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 70 0 0 {name=l241 lab=error_top}
C {lab_pin.sym} 1950 130 0 0 {name=l242 lab=error_n}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R24 w=0.5e-6 l=4.15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 0 {name=l243 lab=vcc}
C {lab_pin.sym} 2400 130 0 0 {name=l244 lab=error_top}
T {2.2 kohm, outputs near vcc - 0.68 V for the second stage's headroom} 2440 35 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3100 300 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3120 270 0 1 {name=l245 lab=control_p}
C {lab_pin.sym} 3080 300 0 0 {name=l246 lab=error_n}
C {lab_pin.sym} 3120 330 0 1 {name=l247 lab=control_tail}
C {lab_pin.sym} 3120 300 0 1 {name=l248 lab=gnd}
T {error amplifier, second stage, holds the loop's pole} 3140 235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 300 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 270 0 1 {name=l249 lab=control_n}
C {lab_pin.sym} 3380 300 0 0 {name=l250 lab=error_p}
C {lab_pin.sym} 3420 330 0 1 {name=l251 lab=control_tail}
C {lab_pin.sym} 3420 300 0 1 {name=l252 lab=gnd}
T {} 3440 235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3250 600 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3270 570 0 1 {name=l253 lab=control_tail}
C {lab_pin.sym} 3230 600 0 0 {name=l254 lab=tail_bias}
C {lab_pin.sym} 3270 630 0 1 {name=l255 lab=control_sink_emitter}
C {lab_pin.sym} 3270 600 0 1 {name=l256 lab=gnd}
T {second stage sink, 0.2 mA} 3290 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3250 800 0 0 {name=R25 w=0.5e-6 l=1.96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3250 770 0 0 {name=l257 lab=control_sink_emitter}
C {lab_pin.sym} 3250 830 0 0 {name=l258 lab=gnd}
T {1.1 kohm} 3290 735 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 100 0 0 {name=R26 w=0.5e-6 l=1.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 70 0 0 {name=l259 lab=control_top}
C {lab_pin.sym} 3100 130 0 0 {name=l260 lab=control_p}
T {1 kohm, a 0.2 V range, so Q21 turns fully off against Q20's ohmic drop at the rail} 3140 35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 100 0 0 {name=R27 w=0.5e-6 l=1.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 70 0 0 {name=l261 lab=control_top}
C {lab_pin.sym} 3400 130 0 0 {name=l262 lab=control_n}
C {sg13g2_pr/rppd.sym} 3700 100 0 0 {name=R28 w=0.5e-6 l=6.29e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 70 0 0 {name=l263 lab=vcc}
C {lab_pin.sym} 3700 130 0 0 {name=l264 lab=control_top}
T {3.35 kohm, control near vcc - 0.77 V when balanced, splits the tail's VCE between Q20 and Q2} 3740 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -200 0 0 {name=C15 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -230 0 0 {name=l265 lab=control_p}
C {lab_pin.sym} 3700 -170 0 0 {name=l266 lab=control_n}
T {loop pole, about 1.5 pF across the outputs, halved with the doubled range to keep the wind-up} 3740 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3100 900 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3120 870 0 1 {name=l267 lab=pair_tail}
C {lab_pin.sym} 3080 900 0 0 {name=l268 lab=control_p}
C {lab_pin.sym} 3120 930 0 1 {name=l269 lab=tail_steer}
C {lab_pin.sym} 3120 900 0 1 {name=l270 lab=gnd}
T {steers the tail to the pair} 3140 835 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 900 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3420 870 0 1 {name=l271 lab=tail_dump}
C {lab_pin.sym} 3380 900 0 0 {name=l272 lab=control_n}
C {lab_pin.sym} 3420 930 0 1 {name=l273 lab=tail_steer}
C {lab_pin.sym} 3420 900 0 1 {name=l274 lab=gnd}
T {steers the rest away} 3440 835 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 600 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3420 570 0 1 {name=l275 lab=vcc}
C {lab_pin.sym} 3380 600 0 0 {name=l276 lab=vcc}
C {lab_pin.sym} 3420 630 0 1 {name=l277 lab=tail_dump}
C {lab_pin.sym} 3420 600 0 1 {name=l278 lab=gnd}
T {diode, holds Q21's VCE near 0.7 V} 3440 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 500 0 0 {name=R29 w=0.5e-6 l=97.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 470 0 0 {name=l301 lab=detector_low}
C {lab_pin.sym} 1650 530 0 0 {name=l302 lab=error_tail}
T {50 kohm across each first-stage base and emitter. In pd their bases are open with vcc on the collectors,
and Q16 broke down and drew 158 uA at fast} 1690 435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2450 500 0 0 {name=R30 w=0.5e-6 l=97.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 470 0 0 {name=l303 lab=replica}
C {lab_pin.sym} 2450 530 0 0 {name=l304 lab=error_tail}
