v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=LY}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSTO}
C {ipin.sym} -300 40 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -300 60 0 0 {name=p4 lab=AZ_H}
C {ipin.sym} -300 80 0 0 {name=p5 lab=PBAT_G}
C {opin.sym} -300 100 0 0 {name=p6 lab=TRIP_H}
C {ipin.sym} -300 120 0 0 {name=p7 lab=VBN}
C {ipin.sym} -300 140 0 0 {name=p8 lab=VBP}
C {iopin.sym} -300 160 0 0 {name=p9 lab=VCTL}
C {iopin.sym} -300 180 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP_en l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 lab=EN_B}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=EN_H}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VCTL}
T {logic inverter at the storage minimum L} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=MN_en l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=EN_B}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=EN_H}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
T {NMOS half} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=MP_pg l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l9 lab=PBAT_ON}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=PBAT_G}
C {lab_pin.sym} 740 70 0 0 {name=l11 lab=VCTL}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=VCTL}
T {high while PBAT is closed} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 100 0 0 {name=MN_pg l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=PBAT_ON}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=PBAT_G}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=VSS}
T {NMOS half} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 0 {name=MP_nor_a l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=NOR_MID}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=AZ_H}
C {lab_pin.sym} 1260 70 0 0 {name=l19 lab=VCTL}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=VCTL}
T {NOR2 of AZ_H and EN_B: low shorts the sampling switch} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MP_nor_b l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l21 lab=AZ_G}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=EN_B}
C {lab_pin.sym} 1520 70 0 0 {name=l23 lab=NOR_MID}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=VCTL}
T {stacked, twice the inverter width} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MN_nor_a l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=AZ_G}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=AZ_H}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=VSS}
T {minimum} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 320 0 0 {name=MN_nor_b l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l29 lab=AZ_G}
C {lab_pin.sym} 440 320 0 0 {name=l30 lab=EN_B}
C {lab_pin.sym} 480 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l32 lab=VSS}
T {minimum} 400 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 320 0 0 {name=MP_azb l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l33 lab=AZ_GB}
C {lab_pin.sym} 700 320 0 0 {name=l34 lab=AZ_G}
C {lab_pin.sym} 740 290 0 0 {name=l35 lab=VCTL}
C {lab_pin.sym} 740 320 0 0 {name=l36 lab=VCTL}
T {logic inverter at the storage minimum L} 660 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 320 0 0 {name=MN_azb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l37 lab=AZ_GB}
C {lab_pin.sym} 960 320 0 0 {name=l38 lab=AZ_G}
C {lab_pin.sym} 1000 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1000 320 0 0 {name=l40 lab=VSS}
T {NMOS half} 920 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 320 0 0 {name=MB0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 350 0 0 {name=l41 lab=BIAS_R}
C {lab_pin.sym} 1220 320 0 0 {name=l42 lab=EN_B}
C {lab_pin.sym} 1260 290 0 0 {name=l43 lab=VCTL}
C {lab_pin.sym} 1260 320 0 0 {name=l44 lab=VCTL}
T {enable} 1180 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 320 0 0 {name=RB w=0.5e-6 l=340e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 290 0 0 {name=l45 lab=BIAS_R}
C {lab_pin.sym} 1500 350 0 0 {name=l46 lab=BIAS_N}
T {rppd, about 175 kohm: 9.5 uA at tt, rising with VCTL as the inductor slope does} 1440 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 540 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l47 lab=BIAS_N}
C {lab_pin.sym} 180 540 0 0 {name=l48 lab=BIAS_N}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l50 lab=VSS}
T {long mirror keeps DIBL out of the ratio} 140 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 540 0 0 {name=MB6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l51 lab=BIAS_N}
C {lab_pin.sym} 440 540 0 0 {name=l52 lab=EN_B}
C {lab_pin.sym} 480 570 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 480 540 0 0 {name=l54 lab=VSS}
T {off while EN_H is low} 400 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 540 0 0 {name=MR l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l55 lab=SENSE}
C {lab_pin.sym} 700 540 0 0 {name=l56 lab=PBAT_G}
C {lab_pin.sym} 740 510 0 0 {name=l57 lab=LY}
C {lab_pin.sym} 740 540 0 0 {name=l58 lab=VCTL}
T {replica of PBAT at 1/250 of its width, joins LY only while PBAT is closed} 660 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 540 0 0 {name=MT l=0.5u w=26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l59 lab=SENSE}
C {lab_pin.sym} 960 540 0 0 {name=l60 lab=PBAT_ON}
C {lab_pin.sym} 1000 510 0 0 {name=l61 lab=VSTO}
C {lab_pin.sym} 1000 540 0 0 {name=l62 lab=VCTL}
T {ties SENSE to VSTO while PBAT is open; its drop is 10/13 of the replica's, which leaves an early trip of about 58 times the stage current} 920 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 540 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l63 lab=OUT1}
C {lab_pin.sym} 1220 540 0 0 {name=l64 lab=HOLD}
C {lab_pin.sym} 1260 510 0 0 {name=l65 lab=SENSE}
C {lab_pin.sym} 1260 540 0 0 {name=l66 lab=VCTL}
T {input device, source driven} 1180 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 540 0 0 {name=MI2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l67 lab=OUT1}
C {lab_pin.sym} 1480 540 0 0 {name=l68 lab=BIAS_N}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l70 lab=VSS}
T {as MB4} 1440 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 760 0 0 {name=MAZ l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l71 lab=OUT1}
C {lab_pin.sym} 180 760 0 0 {name=l72 lab=AZ_G}
C {lab_pin.sym} 220 730 0 0 {name=l73 lab=HOLD}
C {lab_pin.sym} 220 760 0 0 {name=l74 lab=VCTL}
T {sampling switch, near minimum so its charge on HOLD stays under 0.1 mV except at ff_hot} 140 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 760 0 0 {name=MAZD l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 790 0 0 {name=l75 lab=HOLD}
C {lab_pin.sym} 440 760 0 0 {name=l76 lab=AZ_GB}
C {lab_pin.sym} 480 730 0 0 {name=l77 lab=HOLD}
C {lab_pin.sym} 480 760 0 0 {name=l78 lab=VCTL}
T {half-size dummy takes back the switch charge} 400 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 760 0 0 {name=CAZ model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l79 lab=HOLD}
C {lab_pin.sym} 720 790 0 0 {name=l80 lab=VSTO}
T {1 pF, holds VSG of M2 against VSTO; the stage current still slews it within the four auto-zero clocks at ss} 660 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 760 0 0 {name=M3 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 790 0 0 {name=l81 lab=OUT2}
C {lab_pin.sym} 960 760 0 0 {name=l82 lab=OUT1}
C {lab_pin.sym} 1000 730 0 0 {name=l83 lab=VSTO}
C {lab_pin.sym} 1000 760 0 0 {name=l84 lab=VCTL}
T {a quarter of M2 on VSTO, so it sits at balance after the auto-zero and puts little Miller load on OUT1} 920 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 760 0 0 {name=MI3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l85 lab=OUT2}
C {lab_pin.sym} 1220 760 0 0 {name=l86 lab=BIAS_N}
C {lab_pin.sym} 1260 790 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1260 760 0 0 {name=l88 lab=VSS}
T {a quarter of MB4, for M3} 1180 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 760 0 0 {name=MP_o1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 0 {name=l89 lab=OUT2_B}
C {lab_pin.sym} 1480 760 0 0 {name=l90 lab=OUT2}
C {lab_pin.sym} 1520 730 0 0 {name=l91 lab=VCTL}
C {lab_pin.sym} 1520 760 0 0 {name=l92 lab=VCTL}
T {long devices limit the crowbar current at balance} 1440 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 980 0 0 {name=MN_o1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l93 lab=OUT2_B}
C {lab_pin.sym} 180 980 0 0 {name=l94 lab=OUT2}
C {lab_pin.sym} 220 1010 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 980 0 0 {name=l96 lab=VSS}
T {NMOS half} 140 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 980 0 0 {name=MP_o2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l97 lab=TRIP_REQ}
C {lab_pin.sym} 440 980 0 0 {name=l98 lab=OUT2_B}
C {lab_pin.sym} 480 950 0 0 {name=l99 lab=VCTL}
C {lab_pin.sym} 480 980 0 0 {name=l100 lab=VCTL}
T {logic inverter at the storage minimum L} 400 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 980 0 0 {name=MN_o2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l101 lab=TRIP_REQ}
C {lab_pin.sym} 700 980 0 0 {name=l102 lab=OUT2_B}
C {lab_pin.sym} 740 1010 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 740 980 0 0 {name=l104 lab=VSS}
T {NMOS half} 660 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 980 980 0 0 {name=RBL w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 950 0 0 {name=l105 lab=PBAT_ON}
C {lab_pin.sym} 980 1010 0 0 {name=l106 lab=BLANK}
T {about 180 kohm} 920 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 980 0 0 {name=CBL model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 950 0 0 {name=l107 lab=BLANK}
C {lab_pin.sym} 1240 1010 0 0 {name=l108 lab=VSS}
T {0.18 pF: blanking of about 25 ns} 1180 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 980 0 0 {name=MP_bl1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l109 lab=BLANK_B}
C {lab_pin.sym} 1480 980 0 0 {name=l110 lab=BLANK}
C {lab_pin.sym} 1520 950 0 0 {name=l111 lab=VCTL}
C {lab_pin.sym} 1520 980 0 0 {name=l112 lab=VCTL}
T {logic inverter at the storage minimum L} 1440 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MN_bl1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l113 lab=BLANK_B}
C {lab_pin.sym} 180 1200 0 0 {name=l114 lab=BLANK}
C {lab_pin.sym} 220 1230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l116 lab=VSS}
T {NMOS half} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1200 0 0 {name=MP_bl2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1230 0 0 {name=l117 lab=ARMED}
C {lab_pin.sym} 440 1200 0 0 {name=l118 lab=BLANK_B}
C {lab_pin.sym} 480 1170 0 0 {name=l119 lab=VCTL}
C {lab_pin.sym} 480 1200 0 0 {name=l120 lab=VCTL}
T {logic inverter at the storage minimum L} 400 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MN_bl2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l121 lab=ARMED}
C {lab_pin.sym} 700 1200 0 0 {name=l122 lab=BLANK_B}
C {lab_pin.sym} 740 1230 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 740 1200 0 0 {name=l124 lab=VSS}
T {NMOS half} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1200 0 0 {name=MS1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l125 lab=TRIP_B}
C {lab_pin.sym} 960 1200 0 0 {name=l126 lab=TRIP_REQ}
C {lab_pin.sym} 1000 1230 0 0 {name=l127 lab=SET_1}
C {lab_pin.sym} 1000 1200 0 0 {name=l128 lab=VSS}
T {set stack, wide enough to flip the keeper} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1200 0 0 {name=MS2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l129 lab=SET_1}
C {lab_pin.sym} 1220 1200 0 0 {name=l130 lab=ARMED}
C {lab_pin.sym} 1260 1230 0 0 {name=l131 lab=SET_2}
C {lab_pin.sym} 1260 1200 0 0 {name=l132 lab=VSS}
T {as MS1} 1180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MS3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=SET_2}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 lab=EN_H}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=VSS}
T {as MS1} 1440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1420 0 0 {name=MCLR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l137 lab=TRIP_B}
C {lab_pin.sym} 180 1420 0 0 {name=l138 lab=EN_H}
C {lab_pin.sym} 220 1390 0 0 {name=l139 lab=VCTL}
C {lab_pin.sym} 220 1420 0 0 {name=l140 lab=VCTL}
T {clear, overrides the keeper} 140 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1420 0 0 {name=MKP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l141 lab=TRIP_B}
C {lab_pin.sym} 440 1420 0 0 {name=l142 lab=TRIP_H}
C {lab_pin.sym} 480 1390 0 0 {name=l143 lab=VCTL}
C {lab_pin.sym} 480 1420 0 0 {name=l144 lab=VCTL}
T {weak keeper} 400 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1420 0 0 {name=MKN l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=l145 lab=TRIP_B}
C {lab_pin.sym} 700 1420 0 0 {name=l146 lab=TRIP_H}
C {lab_pin.sym} 740 1450 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 740 1420 0 0 {name=l148 lab=VSS}
T {weak keeper} 660 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1420 0 0 {name=MP_out l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1450 0 0 {name=l149 lab=TRIP_H}
C {lab_pin.sym} 960 1420 0 0 {name=l150 lab=TRIP_B}
C {lab_pin.sym} 1000 1390 0 0 {name=l151 lab=VCTL}
C {lab_pin.sym} 1000 1420 0 0 {name=l152 lab=VCTL}
T {drives the battery driver input and level_down} 920 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1420 0 0 {name=MN_out l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1390 0 0 {name=l153 lab=TRIP_H}
C {lab_pin.sym} 1220 1420 0 0 {name=l154 lab=TRIP_B}
C {lab_pin.sym} 1260 1450 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1260 1420 0 0 {name=l156 lab=VSS}
T {NMOS half} 1180 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1420 0 0 {name=MP_off l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 0 {name=l157 lab=OUT1}
C {lab_pin.sym} 1480 1420 0 0 {name=l158 lab=EN_H}
C {lab_pin.sym} 1520 1390 0 0 {name=l159 lab=VSTO}
C {lab_pin.sym} 1520 1420 0 0 {name=l160 lab=VCTL}
T {holds OUT1 at VSTO while off, M3 cut off} 1440 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1640 0 0 {name=MN_off l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l161 lab=OUT2}
C {lab_pin.sym} 180 1640 0 0 {name=l162 lab=EN_B}
C {lab_pin.sym} 220 1670 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 220 1640 0 0 {name=l164 lab=VSS}
T {holds OUT2 low while off, minimum to keep OUT2 fast} 140 1685 0 0 0.2 0.2 {}
