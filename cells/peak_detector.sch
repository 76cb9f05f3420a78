v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=PA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RUN_H}
C {opin.sym} -400 120 0 0 {name=p4 lab=PEAK_H}
C {opin.sym} -400 160 0 0 {name=p5 lab=FALL_H}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VCTL}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA w=58u l=58u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=PA}
T {10 pF, 9 nA at the peak slope} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CB w=58u l=58u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=PB}
T {10 pF} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RIN w=0.5u l=1353u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VSS}
T {4 Mohm, 36 mV at the peak slope, tau 80 us} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MH w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l7 lab=IN}
C {lab_pin.sym} -20 400 0 1 {name=l8 lab=HOLD}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=VSS}
T {holds IN at 0 V, its operating point, until the hold ends} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MRUP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l11 lab=RUNB}
C {lab_pin.sym} 280 400 0 1 {name=l12 lab=RUN_H}
C {lab_pin.sym} 320 370 0 0 {name=l13 lab=VCTL}
C {lab_pin.sym} 320 400 0 0 {name=l14 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MRUN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l15 lab=RUNB}
C {lab_pin.sym} 580 400 0 1 {name=l16 lab=RUN_H}
C {lab_pin.sym} 620 430 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MTA w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l19 lab=TA}
C {lab_pin.sym} 880 400 0 1 {name=l20 lab=VBP}
C {lab_pin.sym} 920 370 0 0 {name=l21 lab=VCTL}
C {lab_pin.sym} 920 400 0 0 {name=l22 lab=VCTL}
T {tail IU/4, pair bulk at VCTL for headroom} 930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MIA w=10.8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l23 lab=AA}
C {lab_pin.sym} 1180 400 0 1 {name=l24 lab=IN}
C {lab_pin.sym} 1220 370 0 0 {name=l25 lab=TA}
C {lab_pin.sym} 1220 400 0 0 {name=l26 lab=VCTL}
T {arms just above the fire level} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MRA w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l27 lab=BA}
C {lab_pin.sym} 1480 400 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1520 370 0 0 {name=l29 lab=TA}
C {lab_pin.sym} 1520 400 0 0 {name=l30 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MDA w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=BA}
C {lab_pin.sym} -20 660 0 1 {name=l32 lab=BA}
C {lab_pin.sym} 20 690 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=MMA w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l35 lab=AA}
C {lab_pin.sym} 280 660 0 1 {name=l36 lab=BA}
C {lab_pin.sym} 320 690 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=MGA w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=OA}
C {lab_pin.sym} 580 660 0 1 {name=l40 lab=AA}
C {lab_pin.sym} 620 690 0 0 {name=l41 lab=GAn}
C {lab_pin.sym} 620 660 0 0 {name=l42 lab=VSS}
T {small gate, trips within a few tens of uV of balance at IN} 630 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 660 0 0 {name=MGAB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l43 lab=GAn}
C {lab_pin.sym} 880 660 0 1 {name=l44 lab=VBN}
C {lab_pin.sym} 920 690 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l46 lab=VSS}
T {pull-down limited to IU} 930 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 660 0 0 {name=COA w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l47 lab=OA}
C {lab_pin.sym} 1200 690 0 0 {name=l48 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 660 0 0 {name=MLA w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l49 lab=OA}
C {lab_pin.sym} 1480 660 0 1 {name=l50 lab=VBP}
C {lab_pin.sym} 1520 630 0 0 {name=l51 lab=VCTL}
C {lab_pin.sym} 1520 660 0 0 {name=l52 lab=VCTL}
T {load IU/4} 1530 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=MNAP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l53 lab=NA}
C {lab_pin.sym} -20 920 0 1 {name=l54 lab=OA}
C {lab_pin.sym} 20 890 0 0 {name=l55 lab=NAp}
C {lab_pin.sym} 20 920 0 0 {name=l56 lab=VCTL}
T {starved to IU, no feedback, so every node has one solution} 30 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 920 0 0 {name=MNAPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l57 lab=NAp}
C {lab_pin.sym} 280 920 0 1 {name=l58 lab=VBP}
C {lab_pin.sym} 320 890 0 0 {name=l59 lab=VCTL}
C {lab_pin.sym} 320 920 0 0 {name=l60 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 920 0 0 {name=MNAN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l61 lab=NA}
C {lab_pin.sym} 580 920 0 1 {name=l62 lab=OA}
C {lab_pin.sym} 620 950 0 0 {name=l63 lab=NAn}
C {lab_pin.sym} 620 920 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 920 0 0 {name=MNANB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 0 {name=l65 lab=NAn}
C {lab_pin.sym} 880 920 0 1 {name=l66 lab=VBN}
C {lab_pin.sym} 920 950 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 920 920 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 920 0 0 {name=CNA w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 890 0 0 {name=l69 lab=NA}
C {lab_pin.sym} 1200 950 0 0 {name=l70 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 920 0 0 {name=MDAP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l71 lab=DA}
C {lab_pin.sym} 1480 920 0 1 {name=l72 lab=NA}
C {lab_pin.sym} 1520 890 0 0 {name=l73 lab=DAp}
C {lab_pin.sym} 1520 920 0 0 {name=l74 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1180 0 0 {name=MDAPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=l75 lab=DAp}
C {lab_pin.sym} -20 1180 0 1 {name=l76 lab=VBP}
C {lab_pin.sym} 20 1150 0 0 {name=l77 lab=VCTL}
C {lab_pin.sym} 20 1180 0 0 {name=l78 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1180 0 0 {name=MDAN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 0 {name=l79 lab=DA}
C {lab_pin.sym} 280 1180 0 1 {name=l80 lab=NA}
C {lab_pin.sym} 320 1210 0 0 {name=l81 lab=DAn}
C {lab_pin.sym} 320 1180 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1180 0 0 {name=MDANB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1150 0 0 {name=l83 lab=DAn}
C {lab_pin.sym} 580 1180 0 1 {name=l84 lab=VBN}
C {lab_pin.sym} 620 1210 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 620 1180 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1180 0 0 {name=CDA w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 1150 0 0 {name=l87 lab=DA}
C {lab_pin.sym} 900 1210 0 0 {name=l88 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 930 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1180 0 0 {name=MTF w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1210 0 0 {name=l89 lab=TF}
C {lab_pin.sym} 1180 1180 0 1 {name=l90 lab=VBP}
C {lab_pin.sym} 1220 1150 0 0 {name=l91 lab=VCTL}
C {lab_pin.sym} 1220 1180 0 0 {name=l92 lab=VCTL}
T {tail IU/4, pair bulk at VCTL for headroom} 1230 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1180 0 0 {name=MIF w=10.4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1210 0 0 {name=l93 lab=AF}
C {lab_pin.sym} 1480 1180 0 1 {name=l94 lab=IN}
C {lab_pin.sym} 1520 1150 0 0 {name=l95 lab=TF}
C {lab_pin.sym} 1520 1180 0 0 {name=l96 lab=VCTL}
T {near +25% of the peak slope, makes up for the 80 us lag of IN and the chain delay} 1530 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MRF w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l97 lab=BF}
C {lab_pin.sym} -20 1440 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1410 0 0 {name=l99 lab=TF}
C {lab_pin.sym} 20 1440 0 0 {name=l100 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1440 0 0 {name=MDF w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 0 {name=l101 lab=BF}
C {lab_pin.sym} 280 1440 0 1 {name=l102 lab=BF}
C {lab_pin.sym} 320 1470 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1440 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1440 0 0 {name=MMF w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l105 lab=AF}
C {lab_pin.sym} 580 1440 0 1 {name=l106 lab=BF}
C {lab_pin.sym} 620 1470 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 1440 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1440 0 0 {name=MGF w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l109 lab=OF}
C {lab_pin.sym} 880 1440 0 1 {name=l110 lab=AF}
C {lab_pin.sym} 920 1470 0 0 {name=l111 lab=GFn}
C {lab_pin.sym} 920 1440 0 0 {name=l112 lab=VSS}
T {small gate, trips within a few tens of uV of balance at IN} 930 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1440 0 0 {name=MGFB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l113 lab=GFn}
C {lab_pin.sym} 1180 1440 0 1 {name=l114 lab=VBN}
C {lab_pin.sym} 1220 1470 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l116 lab=VSS}
T {pull-down limited to IU} 1230 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1440 0 0 {name=COF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 1410 0 0 {name=l117 lab=OF}
C {lab_pin.sym} 1500 1470 0 0 {name=l118 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1530 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MLF w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l119 lab=OF}
C {lab_pin.sym} -20 1700 0 1 {name=l120 lab=VBP}
C {lab_pin.sym} 20 1670 0 0 {name=l121 lab=VCTL}
C {lab_pin.sym} 20 1700 0 0 {name=l122 lab=VCTL}
T {load IU/4} 30 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1700 0 0 {name=MNFP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l123 lab=NF}
C {lab_pin.sym} 280 1700 0 1 {name=l124 lab=OF}
C {lab_pin.sym} 320 1670 0 0 {name=l125 lab=NFp}
C {lab_pin.sym} 320 1700 0 0 {name=l126 lab=VCTL}
T {starved to IU, no feedback, so every node has one solution} 330 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1700 0 0 {name=MNFPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l127 lab=NFp}
C {lab_pin.sym} 580 1700 0 1 {name=l128 lab=VBP}
C {lab_pin.sym} 620 1670 0 0 {name=l129 lab=VCTL}
C {lab_pin.sym} 620 1700 0 0 {name=l130 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1700 0 0 {name=MNFN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l131 lab=NF}
C {lab_pin.sym} 880 1700 0 1 {name=l132 lab=OF}
C {lab_pin.sym} 920 1730 0 0 {name=l133 lab=NFn}
C {lab_pin.sym} 920 1700 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=MNFNB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l135 lab=NFn}
C {lab_pin.sym} 1180 1700 0 1 {name=l136 lab=VBN}
C {lab_pin.sym} 1220 1730 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1220 1700 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 1700 0 0 {name=CNF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 1670 0 0 {name=l139 lab=NF}
C {lab_pin.sym} 1500 1730 0 0 {name=l140 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1530 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1960 0 0 {name=MDFP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l141 lab=DF}
C {lab_pin.sym} -20 1960 0 1 {name=l142 lab=NF}
C {lab_pin.sym} 20 1930 0 0 {name=l143 lab=DFp}
C {lab_pin.sym} 20 1960 0 0 {name=l144 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1960 0 0 {name=MDFPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1990 0 0 {name=l145 lab=DFp}
C {lab_pin.sym} 280 1960 0 1 {name=l146 lab=VBP}
C {lab_pin.sym} 320 1930 0 0 {name=l147 lab=VCTL}
C {lab_pin.sym} 320 1960 0 0 {name=l148 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1960 0 0 {name=MDFN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1930 0 0 {name=l149 lab=DF}
C {lab_pin.sym} 580 1960 0 1 {name=l150 lab=NF}
C {lab_pin.sym} 620 1990 0 0 {name=l151 lab=DFn}
C {lab_pin.sym} 620 1960 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1960 0 0 {name=MDFNB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1930 0 0 {name=l153 lab=DFn}
C {lab_pin.sym} 880 1960 0 1 {name=l154 lab=VBN}
C {lab_pin.sym} 920 1990 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 920 1960 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1960 0 0 {name=CDF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1930 0 0 {name=l157 lab=DF}
C {lab_pin.sym} 1200 1990 0 0 {name=l158 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1230 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1960 0 0 {name=MTL w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1990 0 0 {name=l159 lab=TL}
C {lab_pin.sym} 1480 1960 0 1 {name=l160 lab=VBP}
C {lab_pin.sym} 1520 1930 0 0 {name=l161 lab=VCTL}
C {lab_pin.sym} 1520 1960 0 0 {name=l162 lab=VCTL}
T {tail IU/4, pair bulk at VCTL for headroom} 1530 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2220 0 0 {name=MIL w=6.56u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l163 lab=AL}
C {lab_pin.sym} -20 2220 0 1 {name=l164 lab=IN}
C {lab_pin.sym} 20 2190 0 0 {name=l165 lab=TL}
C {lab_pin.sym} 20 2220 0 0 {name=l166 lab=VCTL}
T {falling pad near -20%} 30 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2220 0 0 {name=MRL w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l167 lab=BL}
C {lab_pin.sym} 280 2220 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 320 2190 0 0 {name=l169 lab=TL}
C {lab_pin.sym} 320 2220 0 0 {name=l170 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2220 0 0 {name=MDL w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2190 0 0 {name=l171 lab=BL}
C {lab_pin.sym} 580 2220 0 1 {name=l172 lab=BL}
C {lab_pin.sym} 620 2250 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 620 2220 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2220 0 0 {name=MML w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2190 0 0 {name=l175 lab=AL}
C {lab_pin.sym} 880 2220 0 1 {name=l176 lab=BL}
C {lab_pin.sym} 920 2250 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 920 2220 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2220 0 0 {name=MGL w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2190 0 0 {name=l179 lab=OL}
C {lab_pin.sym} 1180 2220 0 1 {name=l180 lab=AL}
C {lab_pin.sym} 1220 2250 0 0 {name=l181 lab=GLn}
C {lab_pin.sym} 1220 2220 0 0 {name=l182 lab=VSS}
T {small gate, trips within a few tens of uV of balance at IN} 1230 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2220 0 0 {name=MGLB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2190 0 0 {name=l183 lab=GLn}
C {lab_pin.sym} 1480 2220 0 1 {name=l184 lab=VBN}
C {lab_pin.sym} 1520 2250 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1520 2220 0 0 {name=l186 lab=VSS}
T {pull-down limited to IU} 1530 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2480 0 0 {name=COL w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l187 lab=OL}
C {lab_pin.sym} 0 2510 0 0 {name=l188 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 30 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2480 0 0 {name=MLL w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2510 0 0 {name=l189 lab=OL}
C {lab_pin.sym} 280 2480 0 1 {name=l190 lab=VBP}
C {lab_pin.sym} 320 2450 0 0 {name=l191 lab=VCTL}
C {lab_pin.sym} 320 2480 0 0 {name=l192 lab=VCTL}
T {load IU/4} 330 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2480 0 0 {name=MNLP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2510 0 0 {name=l193 lab=NL}
C {lab_pin.sym} 580 2480 0 1 {name=l194 lab=OL}
C {lab_pin.sym} 620 2450 0 0 {name=l195 lab=NLp}
C {lab_pin.sym} 620 2480 0 0 {name=l196 lab=VCTL}
T {starved to IU, no feedback, so every node has one solution} 630 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2480 0 0 {name=MNLPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2510 0 0 {name=l197 lab=NLp}
C {lab_pin.sym} 880 2480 0 1 {name=l198 lab=VBP}
C {lab_pin.sym} 920 2450 0 0 {name=l199 lab=VCTL}
C {lab_pin.sym} 920 2480 0 0 {name=l200 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2480 0 0 {name=MNLN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2450 0 0 {name=l201 lab=NL}
C {lab_pin.sym} 1180 2480 0 1 {name=l202 lab=OL}
C {lab_pin.sym} 1220 2510 0 0 {name=l203 lab=NLn}
C {lab_pin.sym} 1220 2480 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2480 0 0 {name=MNLNB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2450 0 0 {name=l205 lab=NLn}
C {lab_pin.sym} 1480 2480 0 1 {name=l206 lab=VBN}
C {lab_pin.sym} 1520 2510 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 2480 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2740 0 0 {name=CNL w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2710 0 0 {name=l209 lab=NL}
C {lab_pin.sym} 0 2770 0 0 {name=l210 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 30 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2740 0 0 {name=MASPA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 0 {name=l211 lab=ASB}
C {lab_pin.sym} 280 2740 0 1 {name=l212 lab=DA}
C {lab_pin.sym} 320 2710 0 0 {name=l213 lab=ASp}
C {lab_pin.sym} 320 2740 0 0 {name=l214 lab=VCTL}
T {arms only with the fire comparator also above its level} 330 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2740 0 0 {name=MASPB w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l215 lab=ASB}
C {lab_pin.sym} 580 2740 0 1 {name=l216 lab=DF}
C {lab_pin.sym} 620 2710 0 0 {name=l217 lab=ASp}
C {lab_pin.sym} 620 2740 0 0 {name=l218 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2740 0 0 {name=MASPC w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 0 {name=l219 lab=ASB}
C {lab_pin.sym} 880 2740 0 1 {name=l220 lab=RUNI}
C {lab_pin.sym} 920 2710 0 0 {name=l221 lab=ASp}
C {lab_pin.sym} 920 2740 0 0 {name=l222 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2740 0 0 {name=MASPH w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l223 lab=ASp}
C {lab_pin.sym} 1180 2740 0 1 {name=l224 lab=VBP}
C {lab_pin.sym} 1220 2710 0 0 {name=l225 lab=VCTL}
C {lab_pin.sym} 1220 2740 0 0 {name=l226 lab=VCTL}
T {starved to IU} 1230 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2740 0 0 {name=MASNA w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2710 0 0 {name=l227 lab=ASB}
C {lab_pin.sym} 1480 2740 0 1 {name=l228 lab=DA}
C {lab_pin.sym} 1520 2770 0 0 {name=l229 lab=ASm0}
C {lab_pin.sym} 1520 2740 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MASNB w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l231 lab=ASm0}
C {lab_pin.sym} -20 3000 0 1 {name=l232 lab=DF}
C {lab_pin.sym} 20 3030 0 0 {name=l233 lab=ASm1}
C {lab_pin.sym} 20 3000 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3000 0 0 {name=MASNC w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l235 lab=ASm1}
C {lab_pin.sym} 280 3000 0 1 {name=l236 lab=RUNI}
C {lab_pin.sym} 320 3030 0 0 {name=l237 lab=ASn}
C {lab_pin.sym} 320 3000 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=MASNF w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l239 lab=ASn}
C {lab_pin.sym} 580 3000 0 1 {name=l240 lab=VBN}
C {lab_pin.sym} 620 3030 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 620 3000 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3000 0 0 {name=CAS w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l243 lab=ASB}
C {lab_pin.sym} 900 3030 0 0 {name=l244 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 930 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3000 0 0 {name=MSA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l245 lab=QA}
C {lab_pin.sym} 1180 3000 0 1 {name=l246 lab=ASB}
C {lab_pin.sym} 1220 2970 0 0 {name=l247 lab=VCTL}
C {lab_pin.sym} 1220 3000 0 0 {name=l248 lab=VCTL}
T {arm latch} 1230 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3000 0 0 {name=MCA w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l249 lab=QA}
C {lab_pin.sym} 1480 3000 0 1 {name=l250 lab=HOLD}
C {lab_pin.sym} 1520 3030 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1520 3000 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3260 0 0 {name=MIAP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 0 {name=l253 lab=QAB}
C {lab_pin.sym} -20 3260 0 1 {name=l254 lab=QA}
C {lab_pin.sym} 20 3230 0 0 {name=l255 lab=IAp}
C {lab_pin.sym} 20 3260 0 0 {name=l256 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3260 0 0 {name=MIAPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3290 0 0 {name=l257 lab=IAp}
C {lab_pin.sym} 280 3260 0 1 {name=l258 lab=VBP}
C {lab_pin.sym} 320 3230 0 0 {name=l259 lab=VCTL}
C {lab_pin.sym} 320 3260 0 0 {name=l260 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3260 0 0 {name=MIAN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 0 {name=l261 lab=QAB}
C {lab_pin.sym} 580 3260 0 1 {name=l262 lab=QA}
C {lab_pin.sym} 620 3290 0 0 {name=l263 lab=IAn}
C {lab_pin.sym} 620 3260 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3260 0 0 {name=MIANB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3230 0 0 {name=l265 lab=IAn}
C {lab_pin.sym} 880 3260 0 1 {name=l266 lab=VBN}
C {lab_pin.sym} 920 3290 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 920 3260 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3260 0 0 {name=CIA w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 3230 0 0 {name=l269 lab=QAB}
C {lab_pin.sym} 1200 3290 0 0 {name=l270 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1230 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3260 0 0 {name=MWAP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3290 0 0 {name=l271 lab=QA}
C {lab_pin.sym} 1480 3260 0 1 {name=l272 lab=QAB}
C {lab_pin.sym} 1520 3230 0 0 {name=l273 lab=WAp}
C {lab_pin.sym} 1520 3260 0 0 {name=l274 lab=VCTL}
T {keeper starved to IU/4} 1530 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3520 0 0 {name=MWAPB w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 0 {name=l275 lab=WAp}
C {lab_pin.sym} -20 3520 0 1 {name=l276 lab=VBP}
C {lab_pin.sym} 20 3490 0 0 {name=l277 lab=VCTL}
C {lab_pin.sym} 20 3520 0 0 {name=l278 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3520 0 0 {name=MWAN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3490 0 0 {name=l279 lab=QA}
C {lab_pin.sym} 280 3520 0 1 {name=l280 lab=QAB}
C {lab_pin.sym} 320 3550 0 0 {name=l281 lab=WAn}
C {lab_pin.sym} 320 3520 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3520 0 0 {name=MWANB w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3490 0 0 {name=l283 lab=WAn}
C {lab_pin.sym} 580 3520 0 1 {name=l284 lab=VBN}
C {lab_pin.sym} 620 3550 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 620 3520 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3520 0 0 {name=CQA w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 3490 0 0 {name=l287 lab=QA}
C {lab_pin.sym} 900 3550 0 0 {name=l288 lab=VSS}
T {0.1 pF, a step of 10 us moves it by 0.25 V at most} 930 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3520 0 0 {name=MSPPA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3550 0 0 {name=l289 lab=SPB}
C {lab_pin.sym} 1180 3520 0 1 {name=l290 lab=QA}
C {lab_pin.sym} 1220 3490 0 0 {name=l291 lab=SPp}
C {lab_pin.sym} 1220 3520 0 0 {name=l292 lab=VCTL}
T {armed and below the fire level} 1230 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3520 0 0 {name=MSPPB w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3550 0 0 {name=l293 lab=SPB}
C {lab_pin.sym} 1480 3520 0 1 {name=l294 lab=NF}
C {lab_pin.sym} 1520 3490 0 0 {name=l295 lab=SPp}
C {lab_pin.sym} 1520 3520 0 0 {name=l296 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3780 0 0 {name=MSPPH w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l297 lab=SPp}
C {lab_pin.sym} -20 3780 0 1 {name=l298 lab=VBP}
C {lab_pin.sym} 20 3750 0 0 {name=l299 lab=VCTL}
C {lab_pin.sym} 20 3780 0 0 {name=l300 lab=VCTL}
T {starved to IU} 30 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3780 0 0 {name=MSPNA w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3750 0 0 {name=l301 lab=SPB}
C {lab_pin.sym} 280 3780 0 1 {name=l302 lab=QA}
C {lab_pin.sym} 320 3810 0 0 {name=l303 lab=SPm0}
C {lab_pin.sym} 320 3780 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3780 0 0 {name=MSPNB w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3750 0 0 {name=l305 lab=SPm0}
C {lab_pin.sym} 580 3780 0 1 {name=l306 lab=NF}
C {lab_pin.sym} 620 3810 0 0 {name=l307 lab=SPn}
C {lab_pin.sym} 620 3780 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3780 0 0 {name=MSPNF w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3750 0 0 {name=l309 lab=SPn}
C {lab_pin.sym} 880 3780 0 1 {name=l310 lab=VBN}
C {lab_pin.sym} 920 3810 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 920 3780 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3780 0 0 {name=CSP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 3750 0 0 {name=l313 lab=SPB}
C {lab_pin.sym} 1200 3810 0 0 {name=l314 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1230 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3780 0 0 {name=MSP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3810 0 0 {name=l315 lab=QP}
C {lab_pin.sym} 1480 3780 0 1 {name=l316 lab=SPB}
C {lab_pin.sym} 1520 3750 0 0 {name=l317 lab=VCTL}
C {lab_pin.sym} 1520 3780 0 0 {name=l318 lab=VCTL}
T {peak latch} 1530 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4040 0 0 {name=MCP w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4010 0 0 {name=l319 lab=QP}
C {lab_pin.sym} -20 4040 0 1 {name=l320 lab=HOLD}
C {lab_pin.sym} 20 4070 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 20 4040 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4040 0 0 {name=MIPP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4070 0 0 {name=l323 lab=QPB}
C {lab_pin.sym} 280 4040 0 1 {name=l324 lab=QP}
C {lab_pin.sym} 320 4010 0 0 {name=l325 lab=IPp}
C {lab_pin.sym} 320 4040 0 0 {name=l326 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4040 0 0 {name=MIPPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4070 0 0 {name=l327 lab=IPp}
C {lab_pin.sym} 580 4040 0 1 {name=l328 lab=VBP}
C {lab_pin.sym} 620 4010 0 0 {name=l329 lab=VCTL}
C {lab_pin.sym} 620 4040 0 0 {name=l330 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4040 0 0 {name=MIPN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4010 0 0 {name=l331 lab=QPB}
C {lab_pin.sym} 880 4040 0 1 {name=l332 lab=QP}
C {lab_pin.sym} 920 4070 0 0 {name=l333 lab=IPn}
C {lab_pin.sym} 920 4040 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4040 0 0 {name=MIPNB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4010 0 0 {name=l335 lab=IPn}
C {lab_pin.sym} 1180 4040 0 1 {name=l336 lab=VBN}
C {lab_pin.sym} 1220 4070 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1220 4040 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 4040 0 0 {name=CIP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 4010 0 0 {name=l339 lab=QPB}
C {lab_pin.sym} 1500 4070 0 0 {name=l340 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 1530 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4300 0 0 {name=MWPP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=l341 lab=QP}
C {lab_pin.sym} -20 4300 0 1 {name=l342 lab=QPB}
C {lab_pin.sym} 20 4270 0 0 {name=l343 lab=WPp}
C {lab_pin.sym} 20 4300 0 0 {name=l344 lab=VCTL}
T {keeper starved to IU/4} 30 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4300 0 0 {name=MWPPB w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4330 0 0 {name=l345 lab=WPp}
C {lab_pin.sym} 280 4300 0 1 {name=l346 lab=VBP}
C {lab_pin.sym} 320 4270 0 0 {name=l347 lab=VCTL}
C {lab_pin.sym} 320 4300 0 0 {name=l348 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4300 0 0 {name=MWPN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4270 0 0 {name=l349 lab=QP}
C {lab_pin.sym} 580 4300 0 1 {name=l350 lab=QPB}
C {lab_pin.sym} 620 4330 0 0 {name=l351 lab=WPn}
C {lab_pin.sym} 620 4300 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4300 0 0 {name=MWPNB w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 0 {name=l353 lab=WPn}
C {lab_pin.sym} 880 4300 0 1 {name=l354 lab=VBN}
C {lab_pin.sym} 920 4330 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 920 4300 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 4300 0 0 {name=CQP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 4270 0 0 {name=l357 lab=QP}
C {lab_pin.sym} 1200 4330 0 0 {name=l358 lab=VSS}
T {0.1 pF, a step of 10 us moves it by 0.25 V at most} 1230 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4300 0 0 {name=MBPP w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4330 0 0 {name=l359 lab=PEAK_H}
C {lab_pin.sym} 1480 4300 0 1 {name=l360 lab=QPB}
C {lab_pin.sym} 1520 4270 0 0 {name=l361 lab=VCTL}
C {lab_pin.sym} 1520 4300 0 0 {name=l362 lab=VCTL}
T {long gates, a few uA of crowbar on the slow input} 1530 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4560 0 0 {name=MBPN w=1u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l363 lab=PEAK_H}
C {lab_pin.sym} -20 4560 0 1 {name=l364 lab=QPB}
C {lab_pin.sym} 20 4590 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 20 4560 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4560 0 0 {name=MSFPA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4590 0 0 {name=l367 lab=SFB}
C {lab_pin.sym} 280 4560 0 1 {name=l368 lab=NL}
C {lab_pin.sym} 320 4530 0 0 {name=l369 lab=SFp}
C {lab_pin.sym} 320 4560 0 0 {name=l370 lab=VCTL}
T {falling pad} 330 4600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4560 0 0 {name=MSFPB w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4590 0 0 {name=l371 lab=SFB}
C {lab_pin.sym} 580 4560 0 1 {name=l372 lab=RUNI}
C {lab_pin.sym} 620 4530 0 0 {name=l373 lab=SFp}
C {lab_pin.sym} 620 4560 0 0 {name=l374 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4560 0 0 {name=MSFPH w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4590 0 0 {name=l375 lab=SFp}
C {lab_pin.sym} 880 4560 0 1 {name=l376 lab=VBP}
C {lab_pin.sym} 920 4530 0 0 {name=l377 lab=VCTL}
C {lab_pin.sym} 920 4560 0 0 {name=l378 lab=VCTL}
T {starved to IU} 930 4600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4560 0 0 {name=MSFNA w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4530 0 0 {name=l379 lab=SFB}
C {lab_pin.sym} 1180 4560 0 1 {name=l380 lab=NL}
C {lab_pin.sym} 1220 4590 0 0 {name=l381 lab=SFm0}
C {lab_pin.sym} 1220 4560 0 0 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4560 0 0 {name=MSFNB w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4530 0 0 {name=l383 lab=SFm0}
C {lab_pin.sym} 1480 4560 0 1 {name=l384 lab=RUNI}
C {lab_pin.sym} 1520 4590 0 0 {name=l385 lab=SFn}
C {lab_pin.sym} 1520 4560 0 0 {name=l386 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4820 0 0 {name=MSFNF w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4790 0 0 {name=l387 lab=SFn}
C {lab_pin.sym} -20 4820 0 1 {name=l388 lab=VBN}
C {lab_pin.sym} 20 4850 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 20 4820 0 0 {name=l390 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 4820 0 0 {name=CSF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 4790 0 0 {name=l391 lab=SFB}
C {lab_pin.sym} 300 4850 0 0 {name=l392 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 330 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4820 0 0 {name=MSF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4850 0 0 {name=l393 lab=QF}
C {lab_pin.sym} 580 4820 0 1 {name=l394 lab=SFB}
C {lab_pin.sym} 620 4790 0 0 {name=l395 lab=VCTL}
C {lab_pin.sym} 620 4820 0 0 {name=l396 lab=VCTL}
T {fall latch} 630 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4820 0 0 {name=MCF w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4790 0 0 {name=l397 lab=QF}
C {lab_pin.sym} 880 4820 0 1 {name=l398 lab=HOLD}
C {lab_pin.sym} 920 4850 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 920 4820 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4820 0 0 {name=MIFP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4850 0 0 {name=l401 lab=QFB}
C {lab_pin.sym} 1180 4820 0 1 {name=l402 lab=QF}
C {lab_pin.sym} 1220 4790 0 0 {name=l403 lab=IFp}
C {lab_pin.sym} 1220 4820 0 0 {name=l404 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4820 0 0 {name=MIFPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4850 0 0 {name=l405 lab=IFp}
C {lab_pin.sym} 1480 4820 0 1 {name=l406 lab=VBP}
C {lab_pin.sym} 1520 4790 0 0 {name=l407 lab=VCTL}
C {lab_pin.sym} 1520 4820 0 0 {name=l408 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5080 0 0 {name=MIFN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5050 0 0 {name=l409 lab=QFB}
C {lab_pin.sym} -20 5080 0 1 {name=l410 lab=QF}
C {lab_pin.sym} 20 5110 0 0 {name=l411 lab=IFn}
C {lab_pin.sym} 20 5080 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 5080 0 0 {name=MIFNB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5050 0 0 {name=l413 lab=IFn}
C {lab_pin.sym} 280 5080 0 1 {name=l414 lab=VBN}
C {lab_pin.sym} 320 5110 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 320 5080 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 5080 0 0 {name=CIF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 5050 0 0 {name=l417 lab=QFB}
C {lab_pin.sym} 600 5110 0 0 {name=l418 lab=VSS}
T {0.1 pF, IU moves it by 1 V in 10 us at most} 630 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 5080 0 0 {name=MWFP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5110 0 0 {name=l419 lab=QF}
C {lab_pin.sym} 880 5080 0 1 {name=l420 lab=QFB}
C {lab_pin.sym} 920 5050 0 0 {name=l421 lab=WFp}
C {lab_pin.sym} 920 5080 0 0 {name=l422 lab=VCTL}
T {keeper starved to IU/4} 930 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 5080 0 0 {name=MWFPB w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5110 0 0 {name=l423 lab=WFp}
C {lab_pin.sym} 1180 5080 0 1 {name=l424 lab=VBP}
C {lab_pin.sym} 1220 5050 0 0 {name=l425 lab=VCTL}
C {lab_pin.sym} 1220 5080 0 0 {name=l426 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5080 0 0 {name=MWFN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5050 0 0 {name=l427 lab=QF}
C {lab_pin.sym} 1480 5080 0 1 {name=l428 lab=QFB}
C {lab_pin.sym} 1520 5110 0 0 {name=l429 lab=WFn}
C {lab_pin.sym} 1520 5080 0 0 {name=l430 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5340 0 0 {name=MWFNB w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5310 0 0 {name=l431 lab=WFn}
C {lab_pin.sym} -20 5340 0 1 {name=l432 lab=VBN}
C {lab_pin.sym} 20 5370 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 20 5340 0 0 {name=l434 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 5340 0 0 {name=CQF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 5310 0 0 {name=l435 lab=QF}
C {lab_pin.sym} 300 5370 0 0 {name=l436 lab=VSS}
T {0.1 pF, a step of 10 us moves it by 0.25 V at most} 330 5380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 5340 0 0 {name=MBFP w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5370 0 0 {name=l437 lab=FALL_H}
C {lab_pin.sym} 580 5340 0 1 {name=l438 lab=QFB}
C {lab_pin.sym} 620 5310 0 0 {name=l439 lab=VCTL}
C {lab_pin.sym} 620 5340 0 0 {name=l440 lab=VCTL}
T {long gates, a few uA of crowbar on the slow input} 630 5380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5340 0 0 {name=MBFN w=1u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5310 0 0 {name=l441 lab=FALL_H}
C {lab_pin.sym} 880 5340 0 1 {name=l442 lab=QFB}
C {lab_pin.sym} 920 5370 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} 920 5340 0 0 {name=l444 lab=VSS}
C {capa.sym} 1200 5340 0 0 {name=CW0 value=2f m=1}
C {lab_pin.sym} 1200 5310 0 0 {name=l445 lab=ASB}
C {lab_pin.sym} 1200 5370 0 0 {name=l446 lab=VSS}
T {wire estimate 2 fF} 1230 5380 0 0 0.2 0.2 {}
C {capa.sym} 1500 5340 0 0 {name=CW1 value=2f m=1}
C {lab_pin.sym} 1500 5310 0 0 {name=l447 lab=SPB}
C {lab_pin.sym} 1500 5370 0 0 {name=l448 lab=VSS}
T {wire estimate 2 fF} 1530 5380 0 0 0.2 0.2 {}
C {capa.sym} 0 5600 0 0 {name=CW2 value=2f m=1}
C {lab_pin.sym} 0 5570 0 0 {name=l449 lab=SFB}
C {lab_pin.sym} 0 5630 0 0 {name=l450 lab=VSS}
T {wire estimate 2 fF} 30 5640 0 0 0.2 0.2 {}
C {capa.sym} 300 5600 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} 300 5570 0 0 {name=l451 lab=QAB}
C {lab_pin.sym} 300 5630 0 0 {name=l452 lab=VSS}
T {wire estimate 2 fF} 330 5640 0 0 0.2 0.2 {}
C {capa.sym} 600 5600 0 0 {name=CW4 value=2f m=1}
C {lab_pin.sym} 600 5570 0 0 {name=l453 lab=QPB}
C {lab_pin.sym} 600 5630 0 0 {name=l454 lab=VSS}
T {wire estimate 2 fF} 630 5640 0 0 0.2 0.2 {}
C {capa.sym} 900 5600 0 0 {name=CW5 value=2f m=1}
C {lab_pin.sym} 900 5570 0 0 {name=l455 lab=QFB}
C {lab_pin.sym} 900 5630 0 0 {name=l456 lab=VSS}
T {wire estimate 2 fF} 930 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 5600 0 0 {name=MFAS w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5630 0 0 {name=l457 lab=ASB}
C {lab_pin.sym} 1180 5600 0 1 {name=l458 lab=RUNI}
C {lab_pin.sym} 1220 5570 0 0 {name=l459 lab=VCTL}
C {lab_pin.sym} 1220 5600 0 0 {name=l460 lab=VCTL}
T {ASB high while RUNI is low, W 1u L 0.5u: rated gate swing, far above IU} 1230 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 5600 0 0 {name=MFSP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5630 0 0 {name=l461 lab=SPB}
C {lab_pin.sym} 1480 5600 0 1 {name=l462 lab=RUNI}
C {lab_pin.sym} 1520 5570 0 0 {name=l463 lab=VCTL}
C {lab_pin.sym} 1520 5600 0 0 {name=l464 lab=VCTL}
T {SPB high while RUNI is low, W 1u L 0.5u: rated gate swing, far above IU} 1530 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5860 0 0 {name=MFSF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5890 0 0 {name=l465 lab=SFB}
C {lab_pin.sym} -20 5860 0 1 {name=l466 lab=RUNI}
C {lab_pin.sym} 20 5830 0 0 {name=l467 lab=VCTL}
C {lab_pin.sym} 20 5860 0 0 {name=l468 lab=VCTL}
T {SFB high while RUNI is low, W 1u L 0.5u: rated gate swing, far above IU} 30 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 5860 0 0 {name=MFQA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5890 0 0 {name=l469 lab=QAB}
C {lab_pin.sym} 280 5860 0 1 {name=l470 lab=RUNI}
C {lab_pin.sym} 320 5830 0 0 {name=l471 lab=VCTL}
C {lab_pin.sym} 320 5860 0 0 {name=l472 lab=VCTL}
T {QAB high while RUNI is low, W 1u L 0.5u: rated gate swing, far above IU} 330 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 5860 0 0 {name=MFQP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5890 0 0 {name=l473 lab=QPB}
C {lab_pin.sym} 580 5860 0 1 {name=l474 lab=RUNI}
C {lab_pin.sym} 620 5830 0 0 {name=l475 lab=VCTL}
C {lab_pin.sym} 620 5860 0 0 {name=l476 lab=VCTL}
T {QPB high while RUNI is low, W 1u L 0.5u: rated gate swing, far above IU} 630 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 5860 0 0 {name=MFQF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5890 0 0 {name=l477 lab=QFB}
C {lab_pin.sym} 880 5860 0 1 {name=l478 lab=RUNI}
C {lab_pin.sym} 920 5830 0 0 {name=l479 lab=VCTL}
C {lab_pin.sym} 920 5860 0 0 {name=l480 lab=VCTL}
T {QFB high while RUNI is low, W 1u L 0.5u: rated gate swing, far above IU} 930 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 5860 0 0 {name=MFOL w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5890 0 0 {name=l481 lab=OL}
C {lab_pin.sym} 1180 5860 0 1 {name=l482 lab=RUNI}
C {lab_pin.sym} 1220 5830 0 0 {name=l483 lab=VCTL}
C {lab_pin.sym} 1220 5860 0 0 {name=l484 lab=VCTL}
T {OL at its level for IN = 0 while RUNI is low, so a fall seen before a drain is not flagged after the release, W 1u L 0.5u: rated gate swing, far above IU} 1230 5900 0 0 0.2 0.2 {}
T {2u x 32u mirror, about 0.9 mV of offset a device} 30 700 0 0 0.2 0.2 {}
T {2u x 32u mirror, about 0.9 mV of offset a device} 330 1480 0 0 0.2 0.2 {}
T {2u x 32u mirror, about 0.9 mV of offset a device} 630 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6120 0 0 {name=MHC w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6150 0 0 {name=l1004 lab=HTp}
C {lab_pin.sym} -20 6120 0 1 {name=l1005 lab=VBP}
C {lab_pin.sym} 20 6090 0 0 {name=l1006 lab=VCTL}
C {lab_pin.sym} 20 6120 0 0 {name=l1007 lab=VCTL}
T {IU charges CHT once RUN_H is high} 30 6160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 6120 0 0 {name=MHS w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 6150 0 0 {name=l1010 lab=HT}
C {lab_pin.sym} 280 6120 0 1 {name=l1011 lab=RUNB}
C {lab_pin.sym} 320 6090 0 0 {name=l1012 lab=HTp}
C {lab_pin.sym} 320 6120 0 0 {name=l1013 lab=VCTL}
T {off while RUN_H is low} 330 6160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 6120 0 0 {name=MHD w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6090 0 0 {name=l1016 lab=HT}
C {lab_pin.sym} 580 6120 0 1 {name=l1017 lab=RUNB}
C {lab_pin.sym} 620 6150 0 0 {name=l1018 lab=VSS}
C {lab_pin.sym} 620 6120 0 0 {name=l1019 lab=VSS}
T {empties CHT at once when RUN_H falls} 630 6160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 6120 0 0 {name=CHT w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 6090 0 0 {name=l1022 lab=HT}
C {lab_pin.sym} 900 6150 0 0 {name=l1023 lab=VSS}
T {0.1 pF, HOLD falls once HT passes about VBN, 12 us after RUN_H at tt and at least 6 us at every corner} 930 6160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 6120 0 0 {name=MHLP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6150 0 0 {name=l1026 lab=HOLD}
C {lab_pin.sym} 1180 6120 0 1 {name=l1027 lab=HT}
C {lab_pin.sym} 1220 6090 0 0 {name=l1028 lab=HLp}
C {lab_pin.sym} 1220 6120 0 0 {name=l1029 lab=VCTL}
T {HOLD, high while the input and latches are held} 1230 6160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 6120 0 0 {name=MHLPB w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 6150 0 0 {name=l1032 lab=HLp}
C {lab_pin.sym} 1480 6120 0 1 {name=l1033 lab=VBP}
C {lab_pin.sym} 1520 6090 0 0 {name=l1034 lab=VCTL}
C {lab_pin.sym} 1520 6120 0 0 {name=l1035 lab=VCTL}
T {pull-up IU/4 against IU, so the trip sits near VBN} 1530 6160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6380 0 0 {name=MHLN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6350 0 0 {name=l1038 lab=HOLD}
C {lab_pin.sym} -20 6380 0 1 {name=l1039 lab=HT}
C {lab_pin.sym} 20 6410 0 0 {name=l1040 lab=HLn}
C {lab_pin.sym} 20 6380 0 0 {name=l1041 lab=VSS}
T {short gate, passes IU/4 well below VBN} 30 6420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 6380 0 0 {name=MHLNB w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6350 0 0 {name=l1044 lab=HLn}
C {lab_pin.sym} 280 6380 0 1 {name=l1045 lab=VBN}
C {lab_pin.sym} 320 6410 0 0 {name=l1046 lab=VSS}
C {lab_pin.sym} 320 6380 0 0 {name=l1047 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 6380 0 0 {name=MHF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6410 0 0 {name=l1049 lab=HOLD}
C {lab_pin.sym} 580 6380 0 1 {name=l1050 lab=RUN_H}
C {lab_pin.sym} 620 6350 0 0 {name=l1051 lab=VCTL}
C {lab_pin.sym} 620 6380 0 0 {name=l1052 lab=VCTL}
T {HOLD high while RUN_H is low, whatever the bias} 630 6420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 6380 0 0 {name=MRIP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 6410 0 0 {name=l1055 lab=RUNI}
C {lab_pin.sym} 880 6380 0 1 {name=l1056 lab=HOLD}
C {lab_pin.sym} 920 6350 0 0 {name=l1057 lab=RIp}
C {lab_pin.sym} 920 6380 0 0 {name=l1058 lab=VCTL}
T {RUNI, RUN_H as seen by the latches and set gates} 930 6420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 6380 0 0 {name=MRIPB w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6410 0 0 {name=l1061 lab=RIp}
C {lab_pin.sym} 1180 6380 0 1 {name=l1062 lab=VBP}
C {lab_pin.sym} 1220 6350 0 0 {name=l1063 lab=VCTL}
C {lab_pin.sym} 1220 6380 0 0 {name=l1064 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6380 0 0 {name=MRIN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6350 0 0 {name=l1066 lab=RUNI}
C {lab_pin.sym} 1480 6380 0 1 {name=l1067 lab=HOLD}
C {lab_pin.sym} 1520 6410 0 0 {name=l1068 lab=RIn}
C {lab_pin.sym} 1520 6380 0 0 {name=l1069 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6640 0 0 {name=MRINB w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6610 0 0 {name=l1071 lab=RIn}
C {lab_pin.sym} -20 6640 0 1 {name=l1072 lab=VBN}
C {lab_pin.sym} 20 6670 0 0 {name=l1073 lab=VSS}
C {lab_pin.sym} 20 6640 0 0 {name=l1074 lab=VSS}
T {pull-down IU/4 against IU} 30 6680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 6640 0 0 {name=MRIF w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6610 0 0 {name=l1077 lab=RUNI}
C {lab_pin.sym} 280 6640 0 1 {name=l1078 lab=RUNB}
C {lab_pin.sym} 320 6670 0 0 {name=l1079 lab=VSS}
C {lab_pin.sym} 320 6640 0 0 {name=l1080 lab=VSS}
T {RUNI low while RUN_H is low, whatever the bias} 330 6680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 6640 0 0 {name=MKA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6670 0 0 {name=l1083 lab=AA}
C {lab_pin.sym} 580 6640 0 1 {name=l1084 lab=RUNI}
C {lab_pin.sym} 620 6610 0 0 {name=l1085 lab=TA}
C {lab_pin.sym} 620 6640 0 0 {name=l1086 lab=VCTL}
T {AA at its level for IN = 0 while RUNI is low, so the arm comparator leaves the hold settled} 630 6680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 6640 0 0 {name=MKF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 6670 0 0 {name=l1089 lab=AF}
C {lab_pin.sym} 880 6640 0 1 {name=l1090 lab=RUNI}
C {lab_pin.sym} 920 6610 0 0 {name=l1091 lab=TF}
C {lab_pin.sym} 920 6640 0 0 {name=l1092 lab=VCTL}
T {AF at its level for IN = 0 while RUNI is low} 930 6680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6640 0 0 {name=MKL w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6610 0 0 {name=l1095 lab=AL}
C {lab_pin.sym} 1180 6640 0 1 {name=l1096 lab=HOLD}
C {lab_pin.sym} 1220 6670 0 0 {name=l1097 lab=VSS}
C {lab_pin.sym} 1220 6640 0 0 {name=l1098 lab=VSS}
T {AL at its level for IN = 0 while HOLD is high} 1230 6680 0 0 0.2 0.2 {}
