v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSTO}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN_H}
C {opin.sym} -400 80 0 0 {name=p3 lab=FULL_H}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VCTL}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIEP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN_H}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MIEN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=EN_H}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 600 0 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
T {substrate PNP: the npn13G2 VBIC model stalled whole-macro runs at nanoamps} 630 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=V1}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
T {every PNP is a diode to the substrate} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNA w=20u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=G}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=G}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=V1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {equalizer pair, its offset adds to delta VBE} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 w=2u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=G}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=PG}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VCTL}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VCTL}
C {sg13g2_pr/pnpMPA.sym} 1500 0 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=128}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=V2B}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
T {delta-VBE pair 1 : 128, about 128 mV, so the PTAT gain is 3.4 and the pair offset counts less} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R1 w=2u l=188u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=V2}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=V2B}
T {IP = VT ln128 / R1, about 1 uA; w 2u for matching} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MNB w=20u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 280 260 0 1 {name=l28 lab=G}
C {lab_pin.sym} 320 290 0 0 {name=l29 lab=V2}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MP2 w=2u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 580 260 0 1 {name=l32 lab=PG}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=VCTL}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MP3 w=2u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=VR}
C {lab_pin.sym} 880 260 0 1 {name=l36 lab=PG}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=VCTL}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VCTL}
C {sg13g2_pr/rhigh.sym} 1200 260 0 0 {name=R2 w=2u l=640u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 230 0 0 {name=l39 lab=VR}
C {lab_pin.sym} 1200 290 0 0 {name=l40 lab=B3}
T {R2/R1 = 3.4 keeps the trip flat from 0 to 70 C} 1230 300 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1500 260 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1520 230 0 0 {name=l41 lab=B3}
C {lab_pin.sym} 1480 260 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1520 290 0 0 {name=l43 lab=VSS}
T {VBE term} 1530 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=PG}
C {lab_pin.sym} -20 520 0 1 {name=l46 lab=EN_H}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=VCTL}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=VCTL}
T {off: mirror gates to VCTL} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=MGE w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l49 lab=G}
C {lab_pin.sym} 280 520 0 1 {name=l50 lab=ENB}
C {lab_pin.sym} 320 550 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=MSP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l53 lab=SN}
C {lab_pin.sym} 580 520 0 1 {name=l54 lab=EN_H}
C {lab_pin.sym} 620 490 0 0 {name=l55 lab=VCTL}
C {lab_pin.sym} 620 520 0 0 {name=l56 lab=VCTL}
T {start-up node precharged while off} 630 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MSN w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 880 520 0 1 {name=l58 lab=SN}
C {lab_pin.sym} 920 550 0 0 {name=l59 lab=SX}
C {lab_pin.sym} 920 520 0 0 {name=l60 lab=VSS}
T {kick, kept mild for the HBTs} 930 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MSE w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l61 lab=SX}
C {lab_pin.sym} 1180 520 0 1 {name=l62 lab=EN_H}
C {lab_pin.sym} 1220 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=MSS w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l65 lab=SN}
C {lab_pin.sym} 1480 520 0 1 {name=l66 lab=G}
C {lab_pin.sym} 1520 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l68 lab=VSS}
T {ends the kick once the core conducts} 1530 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPT w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l69 lab=DT}
C {lab_pin.sym} -20 780 0 1 {name=l70 lab=ENB}
C {lab_pin.sym} 20 750 0 0 {name=l71 lab=VSTO}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=VSTO}
T {divider switch} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 780 0 0 {name=RD1 w=1u l=895.7u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 750 0 0 {name=l73 lab=DT}
C {lab_pin.sym} 300 810 0 0 {name=l74 lab=VD}
C {sg13g2_pr/rhigh.sym} 600 780 0 0 {name=RD2 w=1u l=511.3u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 750 0 0 {name=l75 lab=VD}
C {lab_pin.sym} 600 810 0 0 {name=l76 lab=VSS}
T {same type as R1 and R2; RD1/RD2 = 1.752 centres the trip at 3.26 V} 630 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MP4 w=1u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l77 lab=NB}
T {half width: comparator bias at half the core current} 930 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 780 0 1 {name=l78 lab=PG}
C {lab_pin.sym} 920 750 0 0 {name=l79 lab=VCTL}
C {lab_pin.sym} 920 780 0 0 {name=l80 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MBD w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l81 lab=NB}
C {lab_pin.sym} 1180 780 0 1 {name=l82 lab=NB}
C {lab_pin.sym} 1220 810 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 780 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MNO w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 1480 780 0 1 {name=l86 lab=ENB}
C {lab_pin.sym} 1520 810 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 780 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MC1 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l89 lab=CA}
C {lab_pin.sym} -20 1040 0 1 {name=l90 lab=VD}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=CT}
C {lab_pin.sym} 20 1040 0 0 {name=l92 lab=VSS}
T {input pair} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=MC2 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l93 lab=CB}
C {lab_pin.sym} 280 1040 0 1 {name=l94 lab=VR}
C {lab_pin.sym} 320 1070 0 0 {name=l95 lab=CT}
C {lab_pin.sym} 320 1040 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MC3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l97 lab=CT}
C {lab_pin.sym} 580 1040 0 1 {name=l98 lab=NB}
C {lab_pin.sym} 620 1070 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 1040 0 0 {name=l100 lab=VSS}
T {tail 1 uA} 630 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MC4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l101 lab=CB}
C {lab_pin.sym} 880 1040 0 1 {name=l102 lab=CB}
C {lab_pin.sym} 920 1010 0 0 {name=l103 lab=VCTL}
C {lab_pin.sym} 920 1040 0 0 {name=l104 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MC5 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l105 lab=CA}
C {lab_pin.sym} 1180 1040 0 1 {name=l106 lab=CB}
C {lab_pin.sym} 1220 1010 0 0 {name=l107 lab=VCTL}
C {lab_pin.sym} 1220 1040 0 0 {name=l108 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=MC6 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l109 lab=CO}
C {lab_pin.sym} 1480 1040 0 1 {name=l110 lab=CA}
C {lab_pin.sym} 1520 1010 0 0 {name=l111 lab=VCTL}
C {lab_pin.sym} 1520 1040 0 0 {name=l112 lab=VCTL}
T {second stage} 1530 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MC7 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l113 lab=CO}
C {lab_pin.sym} -20 1300 0 1 {name=l114 lab=NB}
C {lab_pin.sym} 20 1330 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=MCA w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l117 lab=CA}
C {lab_pin.sym} 280 1300 0 1 {name=l118 lab=EN_H}
C {lab_pin.sym} 320 1270 0 0 {name=l119 lab=VCTL}
C {lab_pin.sym} 320 1300 0 0 {name=l120 lab=VCTL}
T {off: second stage held off} 330 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MCO w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l121 lab=CO}
C {lab_pin.sym} 580 1300 0 1 {name=l122 lab=ENB}
C {lab_pin.sym} 620 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 620 1300 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MFPA w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l125 lab=FN}
C {lab_pin.sym} 880 1300 0 1 {name=l126 lab=CO}
C {lab_pin.sym} 920 1270 0 0 {name=l127 lab=VCTL}
C {lab_pin.sym} 920 1300 0 0 {name=l128 lab=VCTL}
T {FULL_H low while disabled} 930 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=MFPB w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l129 lab=FN}
C {lab_pin.sym} 1180 1300 0 1 {name=l130 lab=EN_H}
C {lab_pin.sym} 1220 1270 0 0 {name=l131 lab=VCTL}
C {lab_pin.sym} 1220 1300 0 0 {name=l132 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MFNA w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l133 lab=FN}
C {lab_pin.sym} 1480 1300 0 1 {name=l134 lab=CO}
C {lab_pin.sym} 1520 1330 0 0 {name=l135 lab=MFm}
C {lab_pin.sym} 1520 1300 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MFNB w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=MFm}
C {lab_pin.sym} -20 1560 0 1 {name=l138 lab=EN_H}
C {lab_pin.sym} 20 1590 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1560 0 0 {name=MFOP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l141 lab=FULL_H}
C {lab_pin.sym} 280 1560 0 1 {name=l142 lab=FN}
C {lab_pin.sym} 320 1530 0 0 {name=l143 lab=VCTL}
C {lab_pin.sym} 320 1560 0 0 {name=l144 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=MFON w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l145 lab=FULL_H}
C {lab_pin.sym} 580 1560 0 1 {name=l146 lab=FN}
C {lab_pin.sym} 620 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l148 lab=VSS}
T {mirror 2u/6u: the longest that still settles within 16 clocks} 1230 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1700 0 0 {name=MD1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=ld1d lab=V1}
C {lab_pin.sym} 280 1700 0 1 {name=ld1g lab=ENB}
C {lab_pin.sym} 320 1730 0 0 {name=ld1s lab=VSS}
C {lab_pin.sym} 320 1700 0 0 {name=ld1b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 0 0 {name=MD2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=ld2d lab=V2B}
C {lab_pin.sym} 580 1700 0 1 {name=ld2g lab=ENB}
C {lab_pin.sym} 620 1730 0 0 {name=ld2s lab=VSS}
C {lab_pin.sym} 620 1700 0 0 {name=ld2b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1700 0 0 {name=MD3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=ld3d lab=B3}
C {lab_pin.sym} 880 1700 0 1 {name=ld3g lab=ENB}
C {lab_pin.sym} 920 1730 0 0 {name=ld3s lab=VSS}
C {lab_pin.sym} 920 1700 0 0 {name=ld3b lab=VSS}
T {Diode nodes are held at VSS while disabled. Left floating, V1 coupled to -56 mV and the ff_hot run stopped at the next enable edge.} 280 1760 0 0 0.2 0.2 {}
