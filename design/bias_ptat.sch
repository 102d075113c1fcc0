v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 80 0 0 {name=p3 lab=pd}
C {opin.sym} -600 120 0 0 {name=p4 lab=ilna}
C {opin.sym} -600 160 0 0 {name=p5 lab=ilo}
C {opin.sym} -600 200 0 0 {name=p6 lab=iif}
C {opin.sym} -600 240 0 0 {name=p7 lab=vtail}
C {opin.sym} -600 280 0 0 {name=p8 lab=vrf}
C {opin.sym} -600 320 0 0 {name=p9 lab=vquad}
C {opin.sym} -600 360 0 0 {name=p10 lab=von}
C {opin.sym} -600 400 0 0 {name=p11 lab=voff}
T {Power-down sequencing} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpd_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vcc}
T {pd inverter} 90 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=Mpd_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l16 sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} -20 160 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 190 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 160 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rdelay w=0.5e-6 l=894.958e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 0 350 0 0 {name=l21 sig_type=std_logic lab=pd_slow}
T {460k with 0.5 pF: about 160 ns from pd falling
to the tails and currents, after the levels} 90 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cdelay model=cap_cmim w=18.20e-6 l=18.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l22 sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 0 510 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=Mslow_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l24 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} -20 640 0 0 {name=l25 sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 20 610 0 1 {name=l26 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 640 0 1 {name=l27 sig_type=std_logic lab=vcc}
T {delayed pd} 90 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mslow_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l28 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} -20 800 0 0 {name=l29 sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 20 830 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 800 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mrun_pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l32 sig_type=std_logic lab=core_run}
C {lab_pin.sym} -20 960 0 0 {name=l33 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 930 0 1 {name=l34 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 960 0 1 {name=l35 sig_type=std_logic lab=vcc}
T {core_run = NAND(pd, pd_late):
the core stops only after the tails} 90 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=Mrun_pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l36 sig_type=std_logic lab=core_run}
C {lab_pin.sym} -20 1120 0 0 {name=l37 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} 20 1090 0 1 {name=l38 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1120 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=Mrun_na l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l40 sig_type=std_logic lab=core_run}
C {lab_pin.sym} -20 1280 0 0 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1310 0 1 {name=l42 sig_type=std_logic lab=run_mid}
C {lab_pin.sym} 20 1280 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=Mrun_nb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l44 sig_type=std_logic lab=run_mid}
C {lab_pin.sym} -20 1440 0 0 {name=l45 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} 20 1470 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1440 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mkill_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l48 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} -20 1600 0 0 {name=l49 sig_type=std_logic lab=core_run}
C {lab_pin.sym} 20 1570 0 1 {name=l50 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1600 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=Mkill_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l52 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} -20 1760 0 0 {name=l53 sig_type=std_logic lab=core_run}
C {lab_pin.sym} 20 1790 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1760 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=Mtail_pa l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l56 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} -20 1920 0 0 {name=l57 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1890 0 1 {name=l58 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1920 0 1 {name=l59 sig_type=std_logic lab=vcc}
T {tail_run = NOR(pd, pd_late):
the tails start only after the levels} 90 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=Mtail_pb l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l60 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} -20 2080 0 0 {name=l61 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} 20 2050 0 1 {name=l62 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 20 2080 0 1 {name=l63 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2240 0 0 {name=Mtail_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l64 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} -20 2240 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2270 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2240 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=Mtail_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l68 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} -20 2400 0 0 {name=l69 sig_type=std_logic lab=pd_late}
C {lab_pin.sym} 20 2430 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2400 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=Mtkill_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l72 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} -20 2560 0 0 {name=l73 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} 20 2530 0 1 {name=l74 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2560 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2720 0 0 {name=Mtkill_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l76 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} -20 2720 0 0 {name=l77 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} 20 2750 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2720 0 1 {name=l79 sig_type=std_logic lab=gnd}
T {PTAT core} 380 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 1 {name=l80 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 400 0 0 0 {name=l81 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 440 30 0 1 {name=l82 sig_type=std_logic lab=emit_a}
C {lab_pin.sym} 440 0 0 1 {name=l83 sig_type=std_logic lab=gnd}
T {unit, 15 uA PTAT} 510 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 160 0 0 {name=Qb0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 130 0 1 {name=l84 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 160 0 0 {name=l85 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 190 0 1 {name=l86 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 160 0 1 {name=l87 sig_type=std_logic lab=gnd}
T {eight units against Qa: dVBE = Vt ln 8} 510 135 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 320 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 290 0 1 {name=l88 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 320 0 0 {name=l89 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 350 0 1 {name=l90 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 320 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 480 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 450 0 1 {name=l92 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 480 0 0 {name=l93 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 510 0 1 {name=l94 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 480 0 1 {name=l95 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 640 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 610 0 1 {name=l96 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 640 0 0 {name=l97 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 670 0 1 {name=l98 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 640 0 1 {name=l99 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 800 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 770 0 1 {name=l100 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 800 0 0 {name=l101 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 830 0 1 {name=l102 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 800 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 960 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 930 0 1 {name=l104 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 960 0 0 {name=l105 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 990 0 1 {name=l106 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 960 0 1 {name=l107 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 1120 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1090 0 1 {name=l108 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 1120 0 0 {name=l109 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 1150 0 1 {name=l110 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 1120 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 1280 0 0 {name=Qb7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1250 0 1 {name=l112 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 400 1280 0 0 {name=l113 sig_type=std_logic lab=core_b2}
C {lab_pin.sym} 440 1310 0 1 {name=l114 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 440 1280 0 1 {name=l115 sig_type=std_logic lab=gnd}
T {PTAT core resistors and mirror} 800 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=Rptat w=1e-6 l=14.045e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l116 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 840 30 0 0 {name=l117 sig_type=std_logic lab=core_b2}
T {dVBE / 15 uA} 930 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=Re_a w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 130 0 0 {name=l118 sig_type=std_logic lab=emit_a}
C {lab_pin.sym} 840 190 0 0 {name=l119 sig_type=std_logic lab=gnd}
T {0.15 V, degenerates the
mirror into Qp} 930 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=Re_b w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 0 {name=l120 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 840 350 0 0 {name=l121 sig_type=std_logic lab=gnd}
T {same drop as Re_a} 930 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=Rc_a w=1e-6 l=65.506e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 0 {name=l122 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 840 510 0 0 {name=l123 sig_type=std_logic lab=gnd}
T {VBE/R share: makes the
branch current flat in T} 930 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 640 0 0 {name=Rc_b w=1e-6 l=65.506e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 610 0 0 {name=l124 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 840 670 0 0 {name=l125 sig_type=std_logic lab=gnd}
T {matches Rc_a} 930 615 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=Rs_a w=1e-6 l=15.206e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l126 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 830 0 0 {name=l127 sig_type=std_logic lab=src_a}
T {0.2 V degeneration} 930 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=Ma l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l128 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 820 960 0 0 {name=l129 sig_type=std_logic lab=ztat}
C {lab_pin.sym} 860 930 0 1 {name=l130 sig_type=std_logic lab=src_a}
C {lab_pin.sym} 860 960 0 1 {name=l131 sig_type=std_logic lab=vcc}
T {51 uA flat, large for matching} 930 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1120 0 0 {name=Rs_b w=1e-6 l=15.206e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1090 0 0 {name=l132 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 1150 0 0 {name=l133 sig_type=std_logic lab=src_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=Mb l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 1 {name=l134 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 820 1280 0 0 {name=l135 sig_type=std_logic lab=ztat}
C {lab_pin.sym} 860 1250 0 1 {name=l136 sig_type=std_logic lab=src_b}
C {lab_pin.sym} 860 1280 0 1 {name=l137 sig_type=std_logic lab=vcc}
T {matches Ma} 930 1255 0 0 0.2 0.2 {}
T {Amplifier} 1220 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=Rs_tail w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l138 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 30 0 0 {name=l139 sig_type=std_logic lab=src_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=MTail l=1u w=16.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l140 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1240 160 0 0 {name=l141 sig_type=std_logic lab=ztat}
C {lab_pin.sym} 1280 130 0 1 {name=l142 sig_type=std_logic lab=src_tail}
C {lab_pin.sym} 1280 160 0 1 {name=l143 sig_type=std_logic lab=vcc}
T {20 uA tail, sets the
loop near 11 MHz} 1350 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=Min_a l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l144 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1240 320 0 0 {name=l145 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1280 290 0 1 {name=l146 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1280 320 0 1 {name=l147 sig_type=std_logic lab=ota_tail}
T {weak inversion for gm; kept small,
since its gate charge kicks core_a at wake-up} 1350 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 480 0 0 {name=Min_b l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 1 {name=l148 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 1240 480 0 0 {name=l149 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 1280 450 0 1 {name=l150 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1280 480 0 1 {name=l151 sig_type=std_logic lab=ota_tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=Mld_b l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l152 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 1240 640 0 0 {name=l153 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 1280 670 0 1 {name=l154 sig_type=std_logic lab=ota_src_b}
C {lab_pin.sym} 1280 640 0 1 {name=l155 sig_type=std_logic lab=gnd}
T {long, for gain} 1350 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=Mld_a l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l156 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1240 800 0 0 {name=l157 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 1280 830 0 1 {name=l158 sig_type=std_logic lab=ota_src_a}
C {lab_pin.sym} 1280 800 0 1 {name=l159 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1260 960 0 0 {name=Rld_b w=1e-6 l=57.768e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 930 0 0 {name=l160 sig_type=std_logic lab=ota_src_b}
C {lab_pin.sym} 1260 990 0 0 {name=l161 sig_type=std_logic lab=ota_foot}
T {0.15 V} 1350 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1120 0 0 {name=Rld_a w=1e-6 l=57.768e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1090 0 0 {name=l162 sig_type=std_logic lab=ota_src_a}
C {lab_pin.sym} 1260 1150 0 0 {name=l163 sig_type=std_logic lab=ota_foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=Mfoot l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l164 sig_type=std_logic lab=ota_foot}
C {lab_pin.sym} 1240 1280 0 0 {name=l165 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 1280 1310 0 1 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 1280 0 1 {name=l167 sig_type=std_logic lab=gnd}
T {grounds the amplifier only while the core runs:
with the core off, nothing pulls ztat down but Mkick} 1350 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1440 0 0 {name=Rbreak w=1e-6 l=3.598e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1410 0 0 {name=l168 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1260 1470 0 0 {name=l169 sig_type=std_logic lab=ztat}
T {loop-gain testbench opens the loop here;
1 kohm with the gates is far above the loop} 1350 1415 0 0 0.2 0.2 {}
T {PTAT line} 1640 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Qp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1700 -30 0 1 {name=l170 sig_type=std_logic lab=ptat_coll}
C {lab_pin.sym} 1660 0 0 0 {name=l171 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1700 30 0 1 {name=l172 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 1700 0 0 1 {name=l173 sig_type=std_logic lab=gnd}
T {two units: 30 uA copy of Qa} 1770 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 160 0 0 {name=Re_p w=1e-6 l=19.075e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 130 0 0 {name=l174 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 1680 190 0 0 {name=l175 sig_type=std_logic lab=gnd}
T {0.15 V, as Re_a} 1770 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=Mp_casc l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l176 sig_type=std_logic lab=ptat_res}
C {lab_pin.sym} 1660 320 0 0 {name=l177 sig_type=std_logic lab=casc_on}
C {lab_pin.sym} 1700 350 0 1 {name=l178 sig_type=std_logic lab=ptat_coll}
C {lab_pin.sym} 1700 320 0 1 {name=l179 sig_type=std_logic lab=gnd}
T {holds VCE of Qp under 1.5 V while the
PTAT line comes down from vcc at wake-up} 1770 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=Rp_coll w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l180 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 1680 510 0 0 {name=l181 sig_type=std_logic lab=ptat_res}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=Mp_coll_off l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l182 sig_type=std_logic lab=ptat_coll}
C {lab_pin.sym} 1660 640 0 0 {name=l183 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 1700 670 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 640 0 1 {name=l185 sig_type=std_logic lab=gnd}
T {collector low in power-down} 1770 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=Mp_coll_hold l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l186 sig_type=std_logic lab=ptat_coll}
C {lab_pin.sym} 1660 800 0 0 {name=l187 sig_type=std_logic lab=start}
C {lab_pin.sym} 1700 830 0 1 {name=l188 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 800 0 1 {name=l189 sig_type=std_logic lab=gnd}
T {and held low until the core runs, so that
Qp never conducts with its collector near vcc} 1770 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=Mcasc_pa l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l190 sig_type=std_logic lab=casc_mid}
C {lab_pin.sym} 1660 960 0 0 {name=l191 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 1700 930 0 1 {name=l192 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1700 960 0 1 {name=l193 sig_type=std_logic lab=vcc}
T {casc_on = NOR(core_kill, start):
the cascode conducts once the core runs} 1770 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1120 0 0 {name=Mcasc_pb l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1150 0 1 {name=l194 sig_type=std_logic lab=casc_on}
C {lab_pin.sym} 1660 1120 0 0 {name=l195 sig_type=std_logic lab=start}
C {lab_pin.sym} 1700 1090 0 1 {name=l196 sig_type=std_logic lab=casc_mid}
C {lab_pin.sym} 1700 1120 0 1 {name=l197 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=Mcasc_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l198 sig_type=std_logic lab=casc_on}
C {lab_pin.sym} 1660 1280 0 0 {name=l199 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 1700 1310 0 1 {name=l200 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 1280 0 1 {name=l201 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1440 0 0 {name=Mcasc_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l202 sig_type=std_logic lab=casc_on}
C {lab_pin.sym} 1660 1440 0 0 {name=l203 sig_type=std_logic lab=start}
C {lab_pin.sym} 1700 1470 0 1 {name=l204 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 1440 0 1 {name=l205 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1680 1600 0 0 {name=Rs_p w=1e-6 l=25.525e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1570 0 0 {name=l206 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 1630 0 0 {name=l207 sig_type=std_logic lab=src_p}
T {0.2 V} 1770 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1760 0 0 {name=Mp l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l208 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 1660 1760 0 0 {name=l209 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 1700 1730 0 1 {name=l210 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 1700 1760 0 1 {name=l211 sig_type=std_logic lab=vcc}
T {reference of every PTAT copy; short,
so the line charges in about 20 ns} 1770 1735 0 0 0.2 0.2 {}
T {Start-up} 2060 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Mfeed l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l212 sig_type=std_logic lab=start_feed}
C {lab_pin.sym} 2080 0 0 0 {name=l213 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 2120 -30 0 1 {name=l214 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 0 0 1 {name=l215 sig_type=std_logic lab=vcc}
T {cuts the start-up resistor in power-down} 2190 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 160 0 0 {name=Rstart w=0.5e-6 l=778.189e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l216 sig_type=std_logic lab=start_feed}
C {lab_pin.sym} 2100 190 0 0 {name=l217 sig_type=std_logic lab=start}
T {6 uA pull-up} 2190 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=Rs_sense w=1e-6 l=154.498e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l218 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 350 0 0 {name=l219 sig_type=std_logic lab=src_sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 480 0 0 {name=MSense l=1u w=4.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l220 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 2080 480 0 0 {name=l221 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 2120 450 0 1 {name=l222 sig_type=std_logic lab=src_sense}
C {lab_pin.sym} 2120 480 0 1 {name=l223 sig_type=std_logic lab=vcc}
T {5 uA copy of Qsense} 2190 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 640 0 0 {name=Msense_n l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l224 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 2080 640 0 0 {name=l225 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 2120 670 0 1 {name=l226 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 640 0 1 {name=l227 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=Mquench l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l228 sig_type=std_logic lab=start}
C {lab_pin.sym} 2080 800 0 0 {name=l229 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 2120 830 0 1 {name=l230 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 800 0 1 {name=l231 sig_type=std_logic lab=gnd}
T {sinks 10 uA, beats Rstart
once the core runs} 2190 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=Mkick l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l232 sig_type=std_logic lab=ztat}
C {lab_pin.sym} 2080 960 0 0 {name=l233 sig_type=std_logic lab=start}
C {lab_pin.sym} 2120 990 0 1 {name=l234 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 960 0 1 {name=l235 sig_type=std_logic lab=gnd}
T {pulls ztat down while the core is off} 2190 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1120 0 0 {name=Mstart_off l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 1 {name=l236 sig_type=std_logic lab=start}
C {lab_pin.sym} 2080 1120 0 0 {name=l237 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 2120 1150 0 1 {name=l238 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 1120 0 1 {name=l239 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=Mztat_up l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 1 {name=l240 sig_type=std_logic lab=ztat}
C {lab_pin.sym} 2080 1280 0 0 {name=l241 sig_type=std_logic lab=core_run}
C {lab_pin.sym} 2120 1250 0 1 {name=l242 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 1280 0 1 {name=l243 sig_type=std_logic lab=vcc}
T {gate lines to vcc in power-down} 2190 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1440 0 0 {name=Mptat_up l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l244 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 2080 1440 0 0 {name=l245 sig_type=std_logic lab=core_run}
C {lab_pin.sym} 2120 1410 0 1 {name=l246 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 1440 0 1 {name=l247 sig_type=std_logic lab=vcc}
T {PTAT outputs} 2480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=Rs_ilna w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l248 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2520 30 0 0 {name=l249 sig_type=std_logic lab=src_ilna}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 160 0 0 {name=MIlna l=0.5u w=40.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l250 sig_type=std_logic lab=ilna_src}
C {lab_pin.sym} 2500 160 0 0 {name=l251 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 2540 130 0 1 {name=l252 sig_type=std_logic lab=src_ilna}
C {lab_pin.sym} 2540 160 0 1 {name=l253 sig_type=std_logic lab=vcc}
T {ilna: 100 uA} 2610 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 320 0 0 {name=Milna_on l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 350 0 1 {name=l254 sig_type=std_logic lab=ilna}
C {lab_pin.sym} 2500 320 0 0 {name=l255 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 2540 290 0 1 {name=l256 sig_type=std_logic lab=ilna_src}
C {lab_pin.sym} 2540 320 0 1 {name=l257 sig_type=std_logic lab=vcc}
T {steers to the output} 2610 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 480 0 0 {name=Milna_dump l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 510 0 1 {name=l258 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2500 480 0 0 {name=l259 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} 2540 450 0 1 {name=l260 sig_type=std_logic lab=ilna_src}
C {lab_pin.sym} 2540 480 0 1 {name=l261 sig_type=std_logic lab=vcc}
T {or to gnd until the levels settle} 2610 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 640 0 0 {name=Rs_ilo w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 610 0 0 {name=l262 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2520 670 0 0 {name=l263 sig_type=std_logic lab=src_ilo}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 800 0 0 {name=MIlo l=0.5u w=40.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l264 sig_type=std_logic lab=ilo_src}
C {lab_pin.sym} 2500 800 0 0 {name=l265 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 2540 770 0 1 {name=l266 sig_type=std_logic lab=src_ilo}
C {lab_pin.sym} 2540 800 0 1 {name=l267 sig_type=std_logic lab=vcc}
T {ilo: 100 uA} 2610 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 960 0 0 {name=Milo_on l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 990 0 1 {name=l268 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 2500 960 0 0 {name=l269 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 2540 930 0 1 {name=l270 sig_type=std_logic lab=ilo_src}
C {lab_pin.sym} 2540 960 0 1 {name=l271 sig_type=std_logic lab=vcc}
T {steers to the output} 2610 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1120 0 0 {name=Milo_dump l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1150 0 1 {name=l272 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2500 1120 0 0 {name=l273 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} 2540 1090 0 1 {name=l274 sig_type=std_logic lab=ilo_src}
C {lab_pin.sym} 2540 1120 0 1 {name=l275 sig_type=std_logic lab=vcc}
T {or to gnd until the levels settle} 2610 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1280 0 0 {name=Rs_iif w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1250 0 0 {name=l276 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2520 1310 0 0 {name=l277 sig_type=std_logic lab=src_iif}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1440 0 0 {name=MIif l=0.5u w=40.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1470 0 1 {name=l278 sig_type=std_logic lab=iif_src}
C {lab_pin.sym} 2500 1440 0 0 {name=l279 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 2540 1410 0 1 {name=l280 sig_type=std_logic lab=src_iif}
C {lab_pin.sym} 2540 1440 0 1 {name=l281 sig_type=std_logic lab=vcc}
T {iif: 100 uA} 2610 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1600 0 0 {name=Miif_on l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1630 0 1 {name=l282 sig_type=std_logic lab=iif}
C {lab_pin.sym} 2500 1600 0 0 {name=l283 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 2540 1570 0 1 {name=l284 sig_type=std_logic lab=iif_src}
C {lab_pin.sym} 2540 1600 0 1 {name=l285 sig_type=std_logic lab=vcc}
T {steers to the output} 2610 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1760 0 0 {name=Miif_dump l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1790 0 1 {name=l286 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2500 1760 0 0 {name=l287 sig_type=std_logic lab=tail_run}
C {lab_pin.sym} 2540 1730 0 1 {name=l288 sig_type=std_logic lab=iif_src}
C {lab_pin.sym} 2540 1760 0 1 {name=l289 sig_type=std_logic lab=vcc}
T {or to gnd until the levels settle} 2610 1735 0 0 0.2 0.2 {}
T {Level string} 2900 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=Rs_string w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -30 0 0 {name=l290 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2940 30 0 0 {name=l291 sig_type=std_logic lab=src_string}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 160 0 0 {name=MString l=1u w=16.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 190 0 1 {name=l292 sig_type=std_logic lab=tap_vquad}
C {lab_pin.sym} 2920 160 0 0 {name=l293 sig_type=std_logic lab=ztat}
C {lab_pin.sym} 2960 130 0 1 {name=l294 sig_type=std_logic lab=src_string}
C {lab_pin.sym} 2960 160 0 1 {name=l295 sig_type=std_logic lab=vcc}
T {20 uA flat through the taps} 3030 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 320 0 0 {name=Rs_inject w=1e-6 l=96.465e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 290 0 0 {name=l296 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2940 350 0 0 {name=l297 sig_type=std_logic lab=src_inject}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 480 0 0 {name=MInject l=0.5u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 510 0 1 {name=l298 sig_type=std_logic lab=tap_von}
C {lab_pin.sym} 2920 480 0 0 {name=l299 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 2960 450 0 1 {name=l300 sig_type=std_logic lab=src_inject}
C {lab_pin.sym} 2960 480 0 1 {name=l301 sig_type=std_logic lab=vcc}
T {8 uA PTAT: lifts every tap by the
tempco of the followers' VSG} 3030 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 640 0 0 {name=Rtap0 w=1e-6 l=59.664e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 610 0 0 {name=l302 sig_type=std_logic lab=tap_von}
C {lab_pin.sym} 2940 670 0 0 {name=l303 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2940 800 0 0 {name=Rtap1 w=1e-6 l=31.385e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 770 0 0 {name=l304 sig_type=std_logic lab=tap_vrf}
C {lab_pin.sym} 2940 830 0 0 {name=l305 sig_type=std_logic lab=tap_von}
T {taps set at tt: von 1.25 V, vrf 1.49 V,
voff 1.65 V, vquad 2.15 V; vrf keeps the unit tails above 0.4 V at fast} 3030 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 960 0 0 {name=Rtap2 w=1e-6 l=22.042e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 930 0 0 {name=l306 sig_type=std_logic lab=tap_voff}
C {lab_pin.sym} 2940 990 0 0 {name=l307 sig_type=std_logic lab=tap_vrf}
C {sg13g2_pr/rppd.sym} 2940 1120 0 0 {name=Rtap3 w=1e-6 l=80.898e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1090 0 0 {name=l308 sig_type=std_logic lab=tap_vquad}
C {lab_pin.sym} 2940 1150 0 0 {name=l309 sig_type=std_logic lab=tap_voff}
T {Follower von} 3320 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3360 0 0 0 {name=Rs_up_von w=1e-6 l=15.207e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -30 0 0 {name=l310 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3360 30 0 0 {name=l311 sig_type=std_logic lab=src_up_von}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 160 0 0 {name=MUp_von l=0.5u w=20.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 190 0 1 {name=l312 sig_type=std_logic lab=von}
C {lab_pin.sym} 3340 160 0 0 {name=l313 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 3380 130 0 1 {name=l314 sig_type=std_logic lab=src_up_von}
C {lab_pin.sym} 3380 160 0 1 {name=l315 sig_type=std_logic lab=vcc}
T {50 uA pull-up; the on level carries little} 3450 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 320 0 0 {name=Mfol_von l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 350 0 1 {name=l316 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3340 320 0 0 {name=l317 sig_type=std_logic lab=tap_von}
C {lab_pin.sym} 3380 290 0 1 {name=l318 sig_type=std_logic lab=von}
C {lab_pin.sym} 3380 320 0 1 {name=l319 sig_type=std_logic lab=von}
T {sinks what the load leaves;
wide for a low output impedance} 3450 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3360 480 0 0 {name=Cdec_von model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 450 0 0 {name=l320 sig_type=std_logic lab=von}
C {lab_pin.sym} 3360 510 0 0 {name=l321 sig_type=std_logic lab=gnd}
T {2 pF, keeps the rise near 40 ns} 3450 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 640 0 0 {name=Moff_von l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 610 0 1 {name=l322 sig_type=std_logic lab=von}
C {lab_pin.sym} 3340 640 0 0 {name=l323 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 3380 670 0 1 {name=l324 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3380 640 0 1 {name=l325 sig_type=std_logic lab=gnd}
T {to gnd in power-down} 3450 615 0 0 0.2 0.2 {}
T {Follower vrf} 3740 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3780 0 0 0 {name=Rs_up_vrf w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -30 0 0 {name=l326 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3780 30 0 0 {name=l327 sig_type=std_logic lab=src_up_vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 160 0 0 {name=MUp_vrf l=0.5u w=40.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 190 0 1 {name=l328 sig_type=std_logic lab=vrf}
C {lab_pin.sym} 3760 160 0 0 {name=l329 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 3800 130 0 1 {name=l330 sig_type=std_logic lab=src_up_vrf}
C {lab_pin.sym} 3800 160 0 1 {name=l331 sig_type=std_logic lab=vcc}
T {100 uA pull-up, above the 60 uA load} 3870 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 320 0 0 {name=Mfol_vrf l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 350 0 1 {name=l332 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3760 320 0 0 {name=l333 sig_type=std_logic lab=tap_vrf}
C {lab_pin.sym} 3800 290 0 1 {name=l334 sig_type=std_logic lab=vrf}
C {lab_pin.sym} 3800 320 0 1 {name=l335 sig_type=std_logic lab=vrf}
T {sinks what the load leaves;
wide for a low output impedance} 3870 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3780 480 0 0 {name=Cdec_vrf model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3780 450 0 0 {name=l336 sig_type=std_logic lab=vrf}
C {lab_pin.sym} 3780 510 0 0 {name=l337 sig_type=std_logic lab=gnd}
T {2 pF, keeps the rise near 40 ns} 3870 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 640 0 0 {name=Moff_vrf l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 610 0 1 {name=l338 sig_type=std_logic lab=vrf}
C {lab_pin.sym} 3760 640 0 0 {name=l339 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 3800 670 0 1 {name=l340 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3800 640 0 1 {name=l341 sig_type=std_logic lab=gnd}
T {to gnd in power-down} 3870 615 0 0 0.2 0.2 {}
T {Follower voff} 4160 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=Rs_up_voff w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -30 0 0 {name=l342 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4200 30 0 0 {name=l343 sig_type=std_logic lab=src_up_voff}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 160 0 0 {name=MUp_voff l=0.5u w=40.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l344 sig_type=std_logic lab=voff}
C {lab_pin.sym} 4180 160 0 0 {name=l345 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 4220 130 0 1 {name=l346 sig_type=std_logic lab=src_up_voff}
C {lab_pin.sym} 4220 160 0 1 {name=l347 sig_type=std_logic lab=vcc}
T {100 uA pull-up, above the 60 uA load} 4290 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 320 0 0 {name=Mfol_voff l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 350 0 1 {name=l348 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4180 320 0 0 {name=l349 sig_type=std_logic lab=tap_voff}
C {lab_pin.sym} 4220 290 0 1 {name=l350 sig_type=std_logic lab=voff}
C {lab_pin.sym} 4220 320 0 1 {name=l351 sig_type=std_logic lab=voff}
T {sinks what the load leaves;
wide for a low output impedance} 4290 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 480 0 0 {name=Cdec_voff model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 450 0 0 {name=l352 sig_type=std_logic lab=voff}
C {lab_pin.sym} 4200 510 0 0 {name=l353 sig_type=std_logic lab=gnd}
T {2 pF, keeps the rise near 40 ns} 4290 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 640 0 0 {name=Moff_voff l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l354 sig_type=std_logic lab=voff}
C {lab_pin.sym} 4180 640 0 0 {name=l355 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 4220 670 0 1 {name=l356 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4220 640 0 1 {name=l357 sig_type=std_logic lab=gnd}
T {to gnd in power-down} 4290 615 0 0 0.2 0.2 {}
T {Follower vquad} 4580 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4620 0 0 0 {name=Rs_up_vquad w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 -30 0 0 {name=l358 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4620 30 0 0 {name=l359 sig_type=std_logic lab=src_up_vquad}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 160 0 0 {name=MUp_vquad l=0.5u w=40.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 190 0 1 {name=l360 sig_type=std_logic lab=vquad}
C {lab_pin.sym} 4600 160 0 0 {name=l361 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 4640 130 0 1 {name=l362 sig_type=std_logic lab=src_up_vquad}
C {lab_pin.sym} 4640 160 0 1 {name=l363 sig_type=std_logic lab=vcc}
T {100 uA pull-up, above the 60 uA load} 4710 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 320 0 0 {name=Mfol_vquad l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 350 0 1 {name=l364 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4600 320 0 0 {name=l365 sig_type=std_logic lab=tap_vquad}
C {lab_pin.sym} 4640 290 0 1 {name=l366 sig_type=std_logic lab=vquad}
C {lab_pin.sym} 4640 320 0 1 {name=l367 sig_type=std_logic lab=vquad}
T {sinks what the load leaves;
wide for a low output impedance} 4710 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4620 480 0 0 {name=Cdec_vquad model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4620 450 0 0 {name=l368 sig_type=std_logic lab=vquad}
C {lab_pin.sym} 4620 510 0 0 {name=l369 sig_type=std_logic lab=gnd}
T {2 pF, keeps the rise near 40 ns} 4710 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 640 0 0 {name=Moff_vquad l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 610 0 1 {name=l370 sig_type=std_logic lab=vquad}
C {lab_pin.sym} 4600 640 0 0 {name=l371 sig_type=std_logic lab=core_kill}
C {lab_pin.sym} 4640 670 0 1 {name=l372 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4640 640 0 1 {name=l373 sig_type=std_logic lab=gnd}
T {to gnd in power-down} 4710 615 0 0 0.2 0.2 {}
T {Tail base line} 5000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 5040 0 0 0 {name=Rs_rep w=1e-6 l=15.207e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -30 0 0 {name=l374 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5040 30 0 0 {name=l375 sig_type=std_logic lab=src_rep}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 160 0 0 {name=MRep l=0.5u w=20.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 190 0 1 {name=l376 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 5020 160 0 0 {name=l377 sig_type=std_logic lab=ptat}
C {lab_pin.sym} 5060 130 0 1 {name=l378 sig_type=std_logic lab=src_rep}
C {lab_pin.sym} 5060 160 0 1 {name=l379 sig_type=std_logic lab=vcc}
T {50 uA into the replica stack} 5130 135 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5040 320 0 0 {name=Qdrop model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5060 290 0 1 {name=l380 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 5020 320 0 0 {name=l381 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 5060 350 0 1 {name=l382 sig_type=std_logic lab=rep_base}
C {lab_pin.sym} 5060 320 0 1 {name=l383 sig_type=std_logic lab=gnd}
T {diode: gives back the VBE that Qhelp takes} 5130 295 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5040 480 0 0 {name=Qrep model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5060 450 0 1 {name=l384 sig_type=std_logic lab=rep_base}
C {lab_pin.sym} 5020 480 0 0 {name=l385 sig_type=std_logic lab=rep_base}
C {lab_pin.sym} 5060 510 0 1 {name=l386 sig_type=std_logic lab=rep_emit}
C {lab_pin.sym} 5060 480 0 1 {name=l387 sig_type=std_logic lab=gnd}
T {unit tail at 1/20 of its current} 5130 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 640 0 0 {name=Rrep_emit w=1e-6 l=20.236e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 610 0 0 {name=l388 sig_type=std_logic lab=rep_emit}
C {lab_pin.sym} 5040 670 0 0 {name=l389 sig_type=std_logic lab=gnd}
T {20 x 150 ohm plus Vt ln 20 / 50 uA:
a unit tail with 150 ohm carries 1.0 mA} 5130 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 800 0 0 {name=Mhelp_on l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 830 0 1 {name=l390 sig_type=std_logic lab=help_feed}
C {lab_pin.sym} 5020 800 0 0 {name=l391 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 5060 770 0 1 {name=l392 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5060 800 0 1 {name=l393 sig_type=std_logic lab=vcc}
T {cuts Rhelp in power-down; wide, since at 4 um
it dropped 0.27 V at slow and 70 C} 5130 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 960 0 0 {name=Rhelp w=1e-6 l=18.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 930 0 0 {name=l394 sig_type=std_logic lab=help_feed}
C {lab_pin.sym} 5040 990 0 0 {name=l395 sig_type=std_logic lab=help_coll}
T {0.55 V drop: VCE of Qhelp 0.69 V (slow, 70 C) to 0.86 V (tt)} 5130 935 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5040 1120 0 0 {name=Qhelp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5060 1090 0 1 {name=l396 sig_type=std_logic lab=help_coll}
C {lab_pin.sym} 5020 1120 0 0 {name=l397 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 5060 1150 0 1 {name=l398 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 5060 1120 0 1 {name=l399 sig_type=std_logic lab=gnd}
T {drives the 15 tail bases; two units at
about 100 uA match the density of Qdrop} 5130 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 1280 0 0 {name=Mclamp l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 1310 0 1 {name=l400 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5020 1280 0 0 {name=l401 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 5060 1250 0 1 {name=l402 sig_type=std_logic lab=help_coll}
C {lab_pin.sym} 5060 1280 0 1 {name=l403 sig_type=std_logic lab=help_coll}
T {off in steady state; while vtail rises from gnd
it clamps help_coll near vtail + 1 V} 5130 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 1440 0 0 {name=Rvtail w=1e-6 l=57.768e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1410 0 0 {name=l404 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 5040 1470 0 0 {name=l405 sig_type=std_logic lab=gnd}
T {70 uA standing current: the 30 to 60 uA
of tail base current moves vtail little} 5130 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5040 1600 0 0 {name=Cvtail model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 1570 0 0 {name=l406 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 5040 1630 0 0 {name=l407 sig_type=std_logic lab=gnd}
T {decoupling of the base line} 5130 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 1760 0 0 {name=Mvtail_off l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 1730 0 1 {name=l408 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 5020 1760 0 0 {name=l409 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 5060 1790 0 1 {name=l410 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5060 1760 0 1 {name=l411 sig_type=std_logic lab=gnd}
T {to gnd first on pd rising} 5130 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 1920 0 0 {name=Mtop_off l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 1890 0 1 {name=l412 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 5020 1920 0 0 {name=l413 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 5060 1950 0 1 {name=l414 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5060 1920 0 1 {name=l415 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1100 0 0 {name=Moff_ilo l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1070 0 1 {name=l900 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 2680 1100 0 0 {name=l901 sig_type=std_logic lab=tail_kill}
C {lab_pin.sym} 2720 1130 0 1 {name=l902 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2720 1100 0 1 {name=l903 sig_type=std_logic lab=gnd}
T {ilo to gnd in power-down; the LO buffer's
reference follower leaves it no other path} 2790 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 320 0 0 {name=Rs_sense_d w=1e-6 l=154.498e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 290 0 0 {name=l_sd1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5800 350 0 0 {name=l_sd2 sig_type=std_logic lab=src_sense_d}
T {matches Rs_sense} 5890 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 480 0 0 {name=Msense_d l=1u w=4.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 510 0 1 {name=l_sd3 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 5780 480 0 0 {name=l_sd4 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 5820 450 0 1 {name=l_sd5 sig_type=std_logic lab=src_sense_d}
C {lab_pin.sym} 5820 480 0 1 {name=l_sd6 sig_type=std_logic lab=vcc}
T {diode for MSense} 5890 455 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5800 640 0 0 {name=Qsense model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5820 610 0 1 {name=l_sd7 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 5780 640 0 0 {name=l_sd8 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 5820 670 0 1 {name=l_sd9 sig_type=std_logic lab=emit_s}
C {lab_pin.sym} 5820 640 0 1 {name=l_sd10 sig_type=std_logic lab=gnd}
T {senses the HBT current, not Ma's:
in the starved state Ma feeds only Rc_a} 2590 615 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 800 0 0 {name=Re_s w=1e-6 l=134.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 770 0 0 {name=l_sd11 sig_type=std_logic lab=emit_s}
C {lab_pin.sym} 5800 830 0 0 {name=l_sd12 sig_type=std_logic lab=gnd}
T {5 uA at the running core_a} 5890 775 0 0 0.2 0.2 {}
