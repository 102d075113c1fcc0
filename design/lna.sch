v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=vcc}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=gnd}
C {ipin.sym} -700 -840 0 0 {name=p3 lab=rfin}
C {opin.sym} -700 -810 0 0 {name=p4 lab=rfp}
C {opin.sym} -700 -780 0 0 {name=p5 lab=rfm}
C {ipin.sym} -700 -750 0 0 {name=p6 lab=vrf}
C {ipin.sym} -700 -720 0 0 {name=p7 lab=ilna}
T {bias reference and cascode base levels} -460 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -650 0 0 {name=CREF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -680 3 0 {name=l1 sig_type=std_logic lab=ilna}
C {lab_pin.sym} -400 -620 1 0 {name=l2 sig_type=std_logic lab=gnd}
T {quiets the mirror base line at RF} -355 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -120 -650 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -680 0 1 {name=l3 sig_type=std_logic lab=ilna}
C {lab_pin.sym} -140 -650 0 0 {name=l4 sig_type=std_logic lab=ilna}
C {lab_pin.sym} -100 -620 0 1 {name=l5 sig_type=std_logic lab=ref_emitter}
C {lab_pin.sym} -100 -650 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {reference diode, 100 uA from ilna} -75 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -650 0 0 {name=RREF w=2u l=30.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -680 3 0 {name=l7 sig_type=std_logic lab=ref_emitter}
C {lab_pin.sym} 160 -620 1 0 {name=l8 sig_type=std_logic lab=gnd}
T {0.35 V of degeneration} 205 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 -650 0 0 {name=QLEVEL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 -680 0 1 {name=l9 sig_type=std_logic lab=level1_drop}
C {lab_pin.sym} 420 -650 0 0 {name=l10 sig_type=std_logic lab=ilna}
C {lab_pin.sym} 460 -620 0 1 {name=l11 sig_type=std_logic lab=level1_emitter}
C {lab_pin.sym} 460 -650 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {87 uA copy of the reference} 485 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -650 0 0 {name=RLEVEL1 w=2u l=30.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -680 3 0 {name=l13 sig_type=std_logic lab=level1_emitter}
C {lab_pin.sym} 720 -620 1 0 {name=l14 sig_type=std_logic lab=gnd}
T {equal to RREF, same density as QREF} 765 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -650 0 0 {name=RDROP1 w=2u l=61.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -680 3 0 {name=l15 sig_type=std_logic lab=cascode1}
C {lab_pin.sym} 1000 -620 1 0 {name=l16 sig_type=std_logic lab=level1_drop}
T {holds QLEVEL1 below 1.5 V VCE} 1045 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -900 0 0 {name=RCASC1 w=2u l=34.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -930 3 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 -870 1 0 {name=l18 sig_type=std_logic lab=cascode1}
T {cascode base at vcc - 0.42 V} 1325 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -650 0 0 {name=CCASC1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -680 3 0 {name=l19 sig_type=std_logic lab=cascode1}
C {lab_pin.sym} 1280 -620 1 0 {name=l20 sig_type=std_logic lab=gnd}
T {RF ground at the cascode base} 1325 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 -650 0 0 {name=QLEVEL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -680 0 1 {name=l21 sig_type=std_logic lab=level2_drop}
C {lab_pin.sym} 1540 -650 0 0 {name=l22 sig_type=std_logic lab=ilna}
C {lab_pin.sym} 1580 -620 0 1 {name=l23 sig_type=std_logic lab=level2_emitter}
C {lab_pin.sym} 1580 -650 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {87 uA copy of the reference} 1605 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 -650 0 0 {name=RLEVEL2 w=2u l=30.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -680 3 0 {name=l25 sig_type=std_logic lab=level2_emitter}
C {lab_pin.sym} 1840 -620 1 0 {name=l26 sig_type=std_logic lab=gnd}
T {equal to RREF, same density as QREF} 1885 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -650 0 0 {name=RDROP2 w=2u l=61.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -680 3 0 {name=l27 sig_type=std_logic lab=cascode2}
C {lab_pin.sym} 2120 -620 1 0 {name=l28 sig_type=std_logic lab=level2_drop}
T {holds QLEVEL2 below 1.5 V VCE} 2165 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -900 0 0 {name=RCASC2 w=2u l=34.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -930 3 0 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2400 -870 1 0 {name=l30 sig_type=std_logic lab=cascode2}
T {cascode base at vcc - 0.42 V} 2445 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -650 0 0 {name=CCASC2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -680 3 0 {name=l31 sig_type=std_logic lab=cascode2}
C {lab_pin.sym} 2400 -620 1 0 {name=l32 sig_type=std_logic lab=gnd}
T {RF ground at the cascode base} 2445 -660 0 0 0.2 0.2 {}
T {stage 1, matched to 50 ohm through the pad} -460 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} -400 -300 0 0 {name=CIN model=cap_rfcmim lvs_model=rfcmim w=7.7u l=7.7u wfeed=5u spiceprefix=X}
C {lab_pin.sym} -400 -330 3 0 {name=l33 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -400 -270 1 0 {name=l34 sig_type=std_logic lab=input_mid}
C {lab_pin.sym} -430 -300 0 0 {name=l35 sig_type=std_logic lab=gnd}
T {DC block, part of the input match} -355 -310 0 0 0.2 0.2 {}
C {coil.sym} -120 -300 0 0 {name=LBASE spiceprefix=X l=140p}
C {lab_pin.sym} -120 -330 3 0 {name=l36 sig_type=std_logic lab=input_mid}
C {lab_pin.sym} -120 -270 1 0 {name=l37 sig_type=std_logic lab=base1}
T {base coil, resonates the pad and the Q1 input} -75 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=RBIAS1 w=1u l=9.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -330 3 0 {name=l38 sig_type=std_logic lab=ilna}
C {lab_pin.sym} 160 -270 1 0 {name=l39 sig_type=std_logic lab=base1}
T {base feed, also damps the input below 20 GHz} 205 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 460 -330 0 1 {name=l40 sig_type=std_logic lab=collector1}
C {lab_pin.sym} 420 -300 0 0 {name=l41 sig_type=std_logic lab=base1}
C {lab_pin.sym} 460 -270 0 1 {name=l42 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 460 -300 0 1 {name=l43 sig_type=std_logic lab=gnd}
T {input device, 3.8 mA, 1 mA per emitter} 485 -310 0 0 0.2 0.2 {}
C {coil.sym} 720 -300 0 0 {name=LEMIT spiceprefix=X l=18p}
C {lab_pin.sym} 720 -330 3 0 {name=l44 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 720 -270 1 0 {name=l45 sig_type=std_logic lab=emitter1_mid}
T {emitter coil, real part of the input} 765 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RDEG1 w=34.9u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 3 0 {name=l46 sig_type=std_logic lab=emitter1_mid}
C {lab_pin.sym} 1000 -270 1 0 {name=l47 sig_type=std_logic lab=emitter1_bypass}
T {unbypassed, 6 ohm, trades gain for less fT spread} 1045 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=RMIRROR1 w=10u l=1.92u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 3 0 {name=l48 sig_type=std_logic lab=emitter1_bypass}
C {lab_pin.sym} 1280 -270 1 0 {name=l49 sig_type=std_logic lab=gnd}
T {sets 3.8 mA against RREF} 1325 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 0 {name=CBYPASS1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 3 0 {name=l50 sig_type=std_logic lab=emitter1_bypass}
C {lab_pin.sym} 1560 -270 1 0 {name=l51 sig_type=std_logic lab=gnd}
T {5 pF keeps S11 below 0 dB near 5 GHz} 1605 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1840 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1860 -330 0 1 {name=l52 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1820 -300 0 0 {name=l53 sig_type=std_logic lab=cascode1}
C {lab_pin.sym} 1860 -270 0 1 {name=l54 sig_type=std_logic lab=collector1}
C {lab_pin.sym} 1860 -300 0 1 {name=l55 sig_type=std_logic lab=gnd}
T {stage 1 cascode} 1885 -310 0 0 0.2 0.2 {}
C {coil.sym} 2120 -300 0 0 {name=LLOAD1 spiceprefix=X l=68p}
C {lab_pin.sym} 2120 -330 3 0 {name=l56 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 -270 1 0 {name=l57 sig_type=std_logic lab=load1}
T {interstage coil, tuned with Q2 and Q3} 2165 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=RLOAD1 w=4u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -330 3 0 {name=l58 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2400 -270 1 0 {name=l59 sig_type=std_logic lab=load1}
T {shunt, 500 ohm, lowers the interstage Q} 2445 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 2680 -300 0 0 {name=CCOUPLE1 model=cap_rfcmim lvs_model=rfcmim w=7.6u l=7.6u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 2680 -330 3 0 {name=l60 sig_type=std_logic lab=load1}
C {lab_pin.sym} 2680 -270 1 0 {name=l61 sig_type=std_logic lab=base2}
C {lab_pin.sym} 2650 -300 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {interstage coupling, about 120 fF at 94 GHz} 2725 -310 0 0 0.2 0.2 {}
T {stage 2, drives the RF pair bases} -460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 50 0 0 {name=RBIAS2 w=1u l=6.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 20 3 0 {name=l63 sig_type=std_logic lab=ilna}
C {lab_pin.sym} -400 80 1 0 {name=l64 sig_type=std_logic lab=base2}
T {base feed, 1.6 kohm keeps the interstage Q} -355 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -120 50 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -100 20 0 1 {name=l65 sig_type=std_logic lab=collector2}
C {lab_pin.sym} -140 50 0 0 {name=l66 sig_type=std_logic lab=base2}
C {lab_pin.sym} -100 80 0 1 {name=l67 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} -100 50 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {stage 2 device, 4.5 mA, 1.1 mA per emitter} -75 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 160 50 0 0 {name=RDEG2 w=40u l=0.41u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 20 3 0 {name=l69 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 160 80 1 0 {name=l70 sig_type=std_logic lab=emitter2_bypass}
T {unbypassed, 18 ohm at 27 C, sets stage 2 gain against fT;
rhigh, so it falls 15% from 0 to 70 C and lifts the hot gain} 205 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 50 0 0 {name=RMIRROR2 w=10u l=1.0u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 20 3 0 {name=l71 sig_type=std_logic lab=emitter2_bypass}
C {lab_pin.sym} 440 80 1 0 {name=l72 sig_type=std_logic lab=gnd}
T {with RDEG2 sets 4.5 mA against RREF} 485 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 50 0 0 {name=CBYPASS2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 720 20 3 0 {name=l73 sig_type=std_logic lab=emitter2_bypass}
C {lab_pin.sym} 720 80 1 0 {name=l74 sig_type=std_logic lab=gnd}
T {bypasses RMIRROR2 at RF} 765 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 50 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 20 0 1 {name=l75 sig_type=std_logic lab=load2}
C {lab_pin.sym} 980 50 0 0 {name=l76 sig_type=std_logic lab=cascode2}
C {lab_pin.sym} 1020 80 0 1 {name=l77 sig_type=std_logic lab=collector2}
C {lab_pin.sym} 1020 50 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {stage 2 cascode} 1045 40 0 0 0.2 0.2 {}
C {coil.sym} 1280 50 0 0 {name=LLOAD2 spiceprefix=X l=60p}
C {lab_pin.sym} 1280 20 3 0 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 80 1 0 {name=l80 sig_type=std_logic lab=load2}
T {output coil, L match into the feed and the core} 1325 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 50 0 0 {name=COUT model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1840 20 3 0 {name=l83 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1840 80 1 0 {name=l84 sig_type=std_logic lab=load2}
T {L match series arm, about 31 fF cmim (rfcmim starts at 7 um), bottom plate on load2;
retuned with LLOAD1 and LLOAD2 for the grounded minus bases, slow and tt within 1 dB}  1885 40 0 0 0.2 0.2 {}
T {RF pair base bias} -460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 400 0 0 {name=RRFP w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 370 3 0 {name=l86 sig_type=std_logic lab=vrf}
C {lab_pin.sym} -400 430 1 0 {name=l87 sig_type=std_logic lab=rfp}
T {rfp bias from vrf} -355 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 400 0 0 {name=RRFM w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 370 3 0 {name=l88 sig_type=std_logic lab=vrf}
C {lab_pin.sym} -120 430 1 0 {name=l89 sig_type=std_logic lab=rfm}
T {equal to RRFP so base-current drops match} -75 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=CRFM model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 160 370 3 0 {name=l90 sig_type=std_logic lab=rfm}
C {lab_pin.sym} 160 430 1 0 {name=l91 sig_type=std_logic lab=gnd}
T {series-resonates the core's 13.4 pH rfm tree at 94 GHz;
a 2 pF cap left the - bases resonating
in parallel, so they followed rfp} 205 390 0 0 0.2 0.2 {}
C {devices/code.sym} 720 360 0 0 {name=COILS only_toplevel=false value=".include netlist/coil.spice"}
