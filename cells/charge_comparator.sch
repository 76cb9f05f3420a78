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
T {enable inverter} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MIEN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=EN_H}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 600 0 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=V1}
T {one unit} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 900 0 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=220}
C {lab_pin.sym} 920 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=V2B}
T {delta-VBE pair 1 : 220, Q1 at the centre of a 13 x 17 array. About 140 mV, so R2/R1 is 3 and the offsets count less} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1200 0 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=B3}
T {VBE term, one unit} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNA w=20u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l18 lab=G}
C {lab_pin.sym} 1480 0 0 1 {name=l19 lab=G}
C {lab_pin.sym} 1520 30 0 0 {name=l20 lab=V1}
C {lab_pin.sym} 1520 0 0 0 {name=l21 lab=VSS}
T {equalizer pair, 4 units each for a common centroid, wide so that a mirror error adds little VGS} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNB w=20u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=PG}
C {lab_pin.sym} -20 260 0 1 {name=l23 lab=G}
C {lab_pin.sym} 20 290 0 0 {name=l24 lab=V2}
C {lab_pin.sym} 20 260 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MP1 w=1.5u l=12u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l26 lab=G}
C {lab_pin.sym} 280 260 0 1 {name=l27 lab=PG}
C {lab_pin.sym} 320 230 0 0 {name=l28 lab=VCTL}
C {lab_pin.sym} 320 260 0 0 {name=l29 lab=VCTL}
T {core mirror, 2 units each of 1.5u/12u: strong inversion for matching, short enough to settle at 4 uA} 330 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MP2 w=1.5u l=12u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 580 260 0 1 {name=l31 lab=PG}
C {lab_pin.sym} 620 230 0 0 {name=l32 lab=VCTL}
C {lab_pin.sym} 620 260 0 0 {name=l33 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MP3 w=1.5u l=12u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l34 lab=VR}
C {lab_pin.sym} 880 260 0 1 {name=l35 lab=PG}
C {lab_pin.sym} 920 230 0 0 {name=l36 lab=VCTL}
C {lab_pin.sym} 920 260 0 0 {name=l37 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MP4 w=1.5u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1180 260 0 1 {name=l39 lab=PG}
C {lab_pin.sym} 1220 230 0 0 {name=l40 lab=VCTL}
C {lab_pin.sym} 1220 260 0 0 {name=l41 lab=VCTL}
T {one mirror unit biases the comparator} 1230 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R1A w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 230 0 0 {name=l42 lab=V2}
C {lab_pin.sym} 1500 290 0 0 {name=l43 lab=R1_1}
T {R1 is 2 units of rppd, IP = VT ln220 / R1, about 4 uA} 1530 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R1B w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 490 0 0 {name=l44 lab=R1_1}
C {lab_pin.sym} 0 550 0 0 {name=l45 lab=V2B}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R2A w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 490 0 0 {name=l46 lab=VR}
C {lab_pin.sym} 300 550 0 0 {name=l47 lab=R2_1}
T {R2 is 6 units of the same: R2/R1 = 3 keeps the trip flat from 0 to 70 C} 330 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R2B w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 490 0 0 {name=l48 lab=R2_1}
C {lab_pin.sym} 600 550 0 0 {name=l49 lab=R2_2}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R2C w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 490 0 0 {name=l50 lab=R2_2}
C {lab_pin.sym} 900 550 0 0 {name=l51 lab=R2_3}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R2D w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 490 0 0 {name=l52 lab=R2_3}
C {lab_pin.sym} 1200 550 0 0 {name=l53 lab=R2_4}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R2E w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 490 0 0 {name=l54 lab=R2_4}
C {lab_pin.sym} 1500 550 0 0 {name=l55 lab=R2_5}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R2F w=2u l=142.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 750 0 0 {name=l56 lab=R2_5}
C {lab_pin.sym} 0 810 0 0 {name=l57 lab=B3}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 780 0 0 {name=MPE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 280 780 0 1 {name=l59 lab=EN_H}
C {lab_pin.sym} 320 750 0 0 {name=l60 lab=VCTL}
C {lab_pin.sym} 320 780 0 0 {name=l61 lab=VCTL}
T {off: mirror gates to VCTL} 330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=MGE w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l62 lab=G}
C {lab_pin.sym} 580 780 0 1 {name=l63 lab=ENB}
C {lab_pin.sym} 620 810 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MSP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l66 lab=SN}
C {lab_pin.sym} 880 780 0 1 {name=l67 lab=EN_H}
C {lab_pin.sym} 920 750 0 0 {name=l68 lab=VCTL}
C {lab_pin.sym} 920 780 0 0 {name=l69 lab=VCTL}
T {start-up node precharged while off} 930 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MSN w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 1180 780 0 1 {name=l71 lab=SN}
C {lab_pin.sym} 1220 810 0 0 {name=l72 lab=SX}
C {lab_pin.sym} 1220 780 0 0 {name=l73 lab=VSS}
T {kick} 1230 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MSE w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l74 lab=SX}
C {lab_pin.sym} 1480 780 0 1 {name=l75 lab=EN_H}
C {lab_pin.sym} 1520 810 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1520 780 0 0 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MSS w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l78 lab=SN}
C {lab_pin.sym} -20 1040 0 1 {name=l79 lab=G}
C {lab_pin.sym} 20 1070 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l81 lab=VSS}
T {ends the kick once the core conducts} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MPT w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l82 lab=DT}
C {lab_pin.sym} 280 1040 0 1 {name=l83 lab=SN}
C {lab_pin.sym} 320 1010 0 0 {name=l84 lab=VSTO}
C {lab_pin.sym} 320 1040 0 0 {name=l85 lab=VSTO}
T {divider switch, closed by the end of the kick so VD never leads VR} 330 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=RD1A w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 1010 0 0 {name=l86 lab=DT}
C {lab_pin.sym} 600 1070 0 0 {name=l87 lab=RD1_1}
T {divider of one rppd unit, RD1 : RD2 = 20 : 12 units sets the trip} 630 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=RD1B w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 1010 0 0 {name=l88 lab=RD1_1}
C {lab_pin.sym} 900 1070 0 0 {name=l89 lab=RD1_2}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RD1C w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 1010 0 0 {name=l90 lab=RD1_2}
C {lab_pin.sym} 1200 1070 0 0 {name=l91 lab=RD1_3}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=RD1D w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 1010 0 0 {name=l92 lab=RD1_3}
C {lab_pin.sym} 1500 1070 0 0 {name=l93 lab=RD1_4}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RD1E w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 1270 0 0 {name=l94 lab=RD1_4}
C {lab_pin.sym} 0 1330 0 0 {name=l95 lab=RD1_5}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=RD1F w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 1270 0 0 {name=l96 lab=RD1_5}
C {lab_pin.sym} 300 1330 0 0 {name=l97 lab=RD1_6}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=RD1G w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 1270 0 0 {name=l98 lab=RD1_6}
C {lab_pin.sym} 600 1330 0 0 {name=l99 lab=RD1_7}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=RD1H w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 1270 0 0 {name=l100 lab=RD1_7}
C {lab_pin.sym} 900 1330 0 0 {name=l101 lab=RD1_8}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RD1I w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 1270 0 0 {name=l102 lab=RD1_8}
C {lab_pin.sym} 1200 1330 0 0 {name=l103 lab=RD1_9}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=RD1J w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 1270 0 0 {name=l104 lab=RD1_9}
C {lab_pin.sym} 1500 1330 0 0 {name=l105 lab=RD1_10}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RD1K w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 1530 0 0 {name=l106 lab=RD1_10}
C {lab_pin.sym} 0 1590 0 0 {name=l107 lab=RD1_11}
C {sg13g2_pr/rppd.sym} 300 1560 0 0 {name=RD1L w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 1530 0 0 {name=l108 lab=RD1_11}
C {lab_pin.sym} 300 1590 0 0 {name=l109 lab=RD1_12}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=RD1M w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 1530 0 0 {name=l110 lab=RD1_12}
C {lab_pin.sym} 600 1590 0 0 {name=l111 lab=RD1_13}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=RD1N w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 1530 0 0 {name=l112 lab=RD1_13}
C {lab_pin.sym} 900 1590 0 0 {name=l113 lab=RD1_14}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=RD1O w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 1530 0 0 {name=l114 lab=RD1_14}
C {lab_pin.sym} 1200 1590 0 0 {name=l115 lab=RD1_15}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=RD1P w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 1530 0 0 {name=l116 lab=RD1_15}
C {lab_pin.sym} 1500 1590 0 0 {name=l117 lab=RD1_16}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RD1Q w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 1790 0 0 {name=l118 lab=RD1_16}
C {lab_pin.sym} 0 1850 0 0 {name=l119 lab=RD1_17}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=RD1R w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 1790 0 0 {name=l120 lab=RD1_17}
C {lab_pin.sym} 300 1850 0 0 {name=l121 lab=RD1_18}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=RD1S w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 1790 0 0 {name=l122 lab=RD1_18}
C {lab_pin.sym} 600 1850 0 0 {name=l123 lab=RD1_19}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=RD1T w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 1790 0 0 {name=l124 lab=RD1_19}
C {lab_pin.sym} 900 1850 0 0 {name=l125 lab=VD}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=RD2A w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 1790 0 0 {name=l126 lab=VD}
C {lab_pin.sym} 1200 1850 0 0 {name=l127 lab=RD2_1}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=RD2B w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 1790 0 0 {name=l128 lab=RD2_1}
C {lab_pin.sym} 1500 1850 0 0 {name=l129 lab=RD2_2}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RD2C w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 2050 0 0 {name=l130 lab=RD2_2}
C {lab_pin.sym} 0 2110 0 0 {name=l131 lab=RD2_3}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=RD2D w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 2050 0 0 {name=l132 lab=RD2_3}
C {lab_pin.sym} 300 2110 0 0 {name=l133 lab=RD2_4}
C {sg13g2_pr/rppd.sym} 600 2080 0 0 {name=RD2E w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 2050 0 0 {name=l134 lab=RD2_4}
C {lab_pin.sym} 600 2110 0 0 {name=l135 lab=RD2_5}
C {sg13g2_pr/rppd.sym} 900 2080 0 0 {name=RD2F w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 2050 0 0 {name=l136 lab=RD2_5}
C {lab_pin.sym} 900 2110 0 0 {name=l137 lab=RD2_6}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=RD2G w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1200 2050 0 0 {name=l138 lab=RD2_6}
C {lab_pin.sym} 1200 2110 0 0 {name=l139 lab=RD2_7}
C {sg13g2_pr/rppd.sym} 1500 2080 0 0 {name=RD2H w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1500 2050 0 0 {name=l140 lab=RD2_7}
C {lab_pin.sym} 1500 2110 0 0 {name=l141 lab=RD2_8}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RD2I w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 2310 0 0 {name=l142 lab=RD2_8}
C {lab_pin.sym} 0 2370 0 0 {name=l143 lab=RD2_9}
C {sg13g2_pr/rppd.sym} 300 2340 0 0 {name=RD2J w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 300 2310 0 0 {name=l144 lab=RD2_9}
C {lab_pin.sym} 300 2370 0 0 {name=l145 lab=RD2_10}
C {sg13g2_pr/rppd.sym} 600 2340 0 0 {name=RD2K w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 2310 0 0 {name=l146 lab=RD2_10}
C {lab_pin.sym} 600 2370 0 0 {name=l147 lab=RD2_11}
C {sg13g2_pr/rppd.sym} 900 2340 0 0 {name=RD2L w=1u l=76.7u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 900 2310 0 0 {name=l148 lab=RD2_11}
C {lab_pin.sym} 900 2370 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2340 0 0 {name=MBD w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l150 lab=NB}
C {lab_pin.sym} 1180 2340 0 1 {name=l151 lab=NB}
C {lab_pin.sym} 1220 2370 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1220 2340 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2340 0 0 {name=MNO w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 0 {name=l154 lab=NB}
C {lab_pin.sym} 1480 2340 0 1 {name=l155 lab=ENB}
C {lab_pin.sym} 1520 2370 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1520 2340 0 0 {name=l157 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MC1 w=10u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l158 lab=CA}
C {lab_pin.sym} -20 2600 0 1 {name=l159 lab=VD}
C {lab_pin.sym} 20 2630 0 0 {name=l160 lab=CT}
C {lab_pin.sym} 20 2600 0 0 {name=l161 lab=VSS}
T {input pair, 4 units each} 30 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2600 0 0 {name=MC2 w=10u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l162 lab=CB}
C {lab_pin.sym} 280 2600 0 1 {name=l163 lab=VR}
C {lab_pin.sym} 320 2630 0 0 {name=l164 lab=CT}
C {lab_pin.sym} 320 2600 0 0 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=MC3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l166 lab=CT}
C {lab_pin.sym} 580 2600 0 1 {name=l167 lab=NB}
C {lab_pin.sym} 620 2630 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=l169 lab=VSS}
T {tail} 630 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2600 0 0 {name=MC4 w=2u l=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 0 {name=l170 lab=CB}
C {lab_pin.sym} 880 2600 0 1 {name=l171 lab=CB}
C {lab_pin.sym} 920 2570 0 0 {name=l172 lab=VCTL}
C {lab_pin.sym} 920 2600 0 0 {name=l173 lab=VCTL}
T {load, 2 units each, long for matching} 930 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=MC5 w=2u l=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 0 {name=l174 lab=CA}
C {lab_pin.sym} 1180 2600 0 1 {name=l175 lab=CB}
C {lab_pin.sym} 1220 2570 0 0 {name=l176 lab=VCTL}
C {lab_pin.sym} 1220 2600 0 0 {name=l177 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2600 0 0 {name=MC6 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 0 {name=l178 lab=CO}
C {lab_pin.sym} 1480 2600 0 1 {name=l179 lab=CA}
C {lab_pin.sym} 1520 2570 0 0 {name=l180 lab=VCTL}
C {lab_pin.sym} 1520 2600 0 0 {name=l181 lab=VCTL}
T {second stage} 1530 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MC7 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l182 lab=CO}
C {lab_pin.sym} -20 2860 0 1 {name=l183 lab=NB}
C {lab_pin.sym} 20 2890 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2860 0 0 {name=MCA w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2890 0 0 {name=l186 lab=CA}
C {lab_pin.sym} 280 2860 0 1 {name=l187 lab=EN_H}
C {lab_pin.sym} 320 2830 0 0 {name=l188 lab=VCTL}
C {lab_pin.sym} 320 2860 0 0 {name=l189 lab=VCTL}
T {off: second stage held off} 330 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2860 0 0 {name=MCO w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l190 lab=CO}
C {lab_pin.sym} 580 2860 0 1 {name=l191 lab=ENB}
C {lab_pin.sym} 620 2890 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 620 2860 0 0 {name=l193 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2860 0 0 {name=MFPA w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2890 0 0 {name=l194 lab=FN}
C {lab_pin.sym} 880 2860 0 1 {name=l195 lab=CO}
C {lab_pin.sym} 920 2830 0 0 {name=l196 lab=VCTL}
C {lab_pin.sym} 920 2860 0 0 {name=l197 lab=VCTL}
T {FULL_H low while disabled} 930 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2860 0 0 {name=MFPB w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 0 {name=l198 lab=FN}
C {lab_pin.sym} 1180 2860 0 1 {name=l199 lab=EN_H}
C {lab_pin.sym} 1220 2830 0 0 {name=l200 lab=VCTL}
C {lab_pin.sym} 1220 2860 0 0 {name=l201 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2860 0 0 {name=MFNA w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 0 {name=l202 lab=FN}
C {lab_pin.sym} 1480 2860 0 1 {name=l203 lab=CO}
C {lab_pin.sym} 1520 2890 0 0 {name=l204 lab=MFm}
C {lab_pin.sym} 1520 2860 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MFNB w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l206 lab=MFm}
C {lab_pin.sym} -20 3120 0 1 {name=l207 lab=EN_H}
C {lab_pin.sym} 20 3150 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3120 0 0 {name=MFOP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3150 0 0 {name=l210 lab=FULL_H}
C {lab_pin.sym} 280 3120 0 1 {name=l211 lab=FN}
C {lab_pin.sym} 320 3090 0 0 {name=l212 lab=VCTL}
C {lab_pin.sym} 320 3120 0 0 {name=l213 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3120 0 0 {name=MFON w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3090 0 0 {name=l214 lab=FULL_H}
C {lab_pin.sym} 580 3120 0 1 {name=l215 lab=FN}
C {lab_pin.sym} 620 3150 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 620 3120 0 0 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3120 0 0 {name=MD1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3090 0 0 {name=l218 lab=V1}
C {lab_pin.sym} 880 3120 0 1 {name=l219 lab=SN}
C {lab_pin.sym} 920 3150 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 920 3120 0 0 {name=l221 lab=VSS}
T {diode nodes held at VSS while disabled and through the kick} 930 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3120 0 0 {name=MD2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l222 lab=V2B}
C {lab_pin.sym} 1180 3120 0 1 {name=l223 lab=SN}
C {lab_pin.sym} 1220 3150 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 1220 3120 0 0 {name=l225 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3120 0 0 {name=MD3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3090 0 0 {name=l226 lab=B3}
C {lab_pin.sym} 1480 3120 0 1 {name=l227 lab=SN}
C {lab_pin.sym} 1520 3150 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 1520 3120 0 0 {name=l229 lab=VSS}
T {substrate PNP diodes: the npn13G2 VBIC model stalled whole-macro runs at nanoamps. Every PNP is a diode to the substrate.} 0 3380 0 0 0.2 0.2 {}
T {Diode nodes left floating while disabled coupled to -56 mV and stopped the ff_hot run at the next enable edge, so MD1 to MD3 hold them until the kick ends.} 0 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=MCT w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l230 lab=CT}
C {lab_pin.sym} -20 3640 0 1 {name=l231 lab=ENB}
C {lab_pin.sym} 20 3670 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 20 3640 0 0 {name=l233 lab=VSS}
T {tail held at VSS while disabled, smallest hv switch} 30 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3640 0 0 {name=MFH w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3610 0 0 {name=l234 lab=MFm}
C {lab_pin.sym} 280 3640 0 1 {name=l235 lab=ENB}
C {lab_pin.sym} 320 3670 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 320 3640 0 0 {name=l237 lab=VSS}
T {NAND stack node held while disabled, smallest hv switch} 330 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3640 0 0 {name=MCB w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3670 0 0 {name=l238 lab=CB}
C {lab_pin.sym} 580 3640 0 1 {name=l239 lab=EN_H}
C {lab_pin.sym} 620 3610 0 0 {name=l240 lab=VCTL}
C {lab_pin.sym} 620 3640 0 0 {name=l241 lab=VCTL}
T {off: load gate to VCTL, sized as MCA} 630 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3640 0 0 {name=MSH w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3670 0 0 {name=l242 lab=SX}
C {lab_pin.sym} 880 3640 0 1 {name=l243 lab=EN_H}
C {lab_pin.sym} 920 3610 0 0 {name=l244 lab=VCTL}
C {lab_pin.sym} 920 3640 0 0 {name=l245 lab=VCTL}
T {off: kick source to VCTL, smallest hv switch} 930 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3640 0 0 {name=MVD w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 0 {name=l246 lab=VD}
C {lab_pin.sym} 1180 3640 0 1 {name=l247 lab=ENB}
C {lab_pin.sym} 1220 3670 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 1220 3640 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3640 0 0 {name=MVR w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3610 0 0 {name=l250 lab=VR}
C {lab_pin.sym} 1480 3640 0 1 {name=l251 lab=ENB}
C {lab_pin.sym} 1520 3670 0 0 {name=l252 lab=VSS}
C {lab_pin.sym} 1520 3640 0 0 {name=l253 lab=VSS}
T {input gates pulled down at the falling edge, smallest hv switches} 1230 3680 0 0 0.2 0.2 {}
T {MCT holds the tail at VSS while disabled. Without MVD and MVR the input pair then conducted from VCTL into MCT until VD and VR had decayed, 3.7 pC at each disable at ff_hot.} 0 3760 0 0 0.2 0.2 {}
