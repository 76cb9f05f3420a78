v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=SAFE_H}
C {ipin.sym} 0 20 0 0 {name=p2 lab=SAX_H}
C {ipin.sym} 0 40 0 0 {name=p3 lab=SBX_H}
C {ipin.sym} 0 60 0 0 {name=p4 lab=SAY_H}
C {ipin.sym} 0 80 0 0 {name=p5 lab=SBY_H}
C {ipin.sym} 0 100 0 0 {name=p6 lab=NX_H}
C {ipin.sym} 0 120 0 0 {name=p7 lab=PA}
C {ipin.sym} 0 140 0 0 {name=p8 lab=PB}
C {ipin.sym} 0 160 0 0 {name=p9 lab=SAX_G}
C {ipin.sym} 0 180 0 0 {name=p10 lab=SBX_G}
C {ipin.sym} 0 200 0 0 {name=p11 lab=SAY_G}
C {ipin.sym} 0 220 0 0 {name=p12 lab=SBY_G}
C {ipin.sym} 0 240 0 0 {name=p13 lab=NX_G}
C {ipin.sym} 0 260 0 0 {name=p14 lab=NY_G}
C {opin.sym} 0 280 0 0 {name=p15 lab=SAX_S}
C {opin.sym} 0 300 0 0 {name=p16 lab=SBX_S}
C {opin.sym} 0 320 0 0 {name=p17 lab=SAY_S}
C {opin.sym} 0 340 0 0 {name=p18 lab=SBY_S}
C {opin.sym} 0 360 0 0 {name=p19 lab=NX_S}
C {opin.sym} 0 380 0 0 {name=p20 lab=DONE_H}
C {opin.sym} 0 400 0 0 {name=p21 lab=TAKEN_H}
C {iopin.sym} 0 420 0 0 {name=p22 lab=VCTL}
C {iopin.sym} 0 440 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MN_sb l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l0_0 lab=safe_b}
C {lab_pin.sym} 180 520 0 0 {name=l0_1 lab=SAFE_H}
C {lab_pin.sym} 220 550 0 0 {name=l0_2 lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 520 0 0 {name=MP_sb l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l1_4 lab=safe_b}
C {lab_pin.sym} 440 520 0 0 {name=l1_5 lab=SAFE_H}
C {lab_pin.sym} 480 490 0 0 {name=l1_6 lab=VCTL}
C {lab_pin.sym} 480 520 0 0 {name=l1_7 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=MN_sd l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l2_8 lab=safe_d}
C {lab_pin.sym} 700 520 0 0 {name=l2_9 lab=safe_b}
C {lab_pin.sym} 740 550 0 0 {name=l2_10 lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l2_11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 520 0 0 {name=MP_sd l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l3_12 lab=safe_d}
C {lab_pin.sym} 960 520 0 0 {name=l3_13 lab=safe_b}
C {lab_pin.sym} 1000 490 0 0 {name=l3_14 lab=VCTL}
C {lab_pin.sym} 1000 520 0 0 {name=l3_15 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 520 0 0 {name=MN_ha0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l4_16 lab=held_a_n}
C {lab_pin.sym} 1220 520 0 0 {name=l4_17 lab=SAY_G}
C {lab_pin.sym} 1260 550 0 0 {name=l4_18 lab=ha0}
C {lab_pin.sym} 1260 520 0 0 {name=l4_19 lab=VSS}
T {gate levels, not requests, so SAFE works with VDD absent} 1200 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=MN_ha1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l5_20 lab=ha0}
C {lab_pin.sym} 1480 520 0 0 {name=l5_21 lab=NY_G}
C {lab_pin.sym} 1520 550 0 0 {name=l5_22 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l5_23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 520 0 0 {name=MN_ha2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l6_24 lab=held_a_n}
C {lab_pin.sym} 1740 520 0 0 {name=l6_25 lab=SAX_G}
C {lab_pin.sym} 1780 550 0 0 {name=l6_26 lab=ha1}
C {lab_pin.sym} 1780 520 0 0 {name=l6_27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 520 0 0 {name=MN_ha3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 490 0 0 {name=l7_28 lab=ha1}
C {lab_pin.sym} 2000 520 0 0 {name=l7_29 lab=NX_G}
C {lab_pin.sym} 2040 550 0 0 {name=l7_30 lab=VSS}
C {lab_pin.sym} 2040 520 0 0 {name=l7_31 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 680 0 0 {name=MP_ha0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l8_32 lab=ha2}
C {lab_pin.sym} 180 680 0 0 {name=l8_33 lab=SAY_G}
C {lab_pin.sym} 220 650 0 0 {name=l8_34 lab=VCTL}
C {lab_pin.sym} 220 680 0 0 {name=l8_35 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 680 0 0 {name=MP_ha1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 710 0 0 {name=l9_36 lab=ha2}
C {lab_pin.sym} 440 680 0 0 {name=l9_37 lab=NY_G}
C {lab_pin.sym} 480 650 0 0 {name=l9_38 lab=VCTL}
C {lab_pin.sym} 480 680 0 0 {name=l9_39 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 680 0 0 {name=MP_ha2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 710 0 0 {name=l10_40 lab=held_a_n}
C {lab_pin.sym} 700 680 0 0 {name=l10_41 lab=SAX_G}
C {lab_pin.sym} 740 650 0 0 {name=l10_42 lab=ha2}
C {lab_pin.sym} 740 680 0 0 {name=l10_43 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 680 0 0 {name=MP_ha3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 710 0 0 {name=l11_44 lab=held_a_n}
C {lab_pin.sym} 960 680 0 0 {name=l11_45 lab=NX_G}
C {lab_pin.sym} 1000 650 0 0 {name=l11_46 lab=ha2}
C {lab_pin.sym} 1000 680 0 0 {name=l11_47 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 680 0 0 {name=MN_hb0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 650 0 0 {name=l12_48 lab=held_b_n}
C {lab_pin.sym} 1220 680 0 0 {name=l12_49 lab=SBY_G}
C {lab_pin.sym} 1260 710 0 0 {name=l12_50 lab=hb0}
C {lab_pin.sym} 1260 680 0 0 {name=l12_51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 680 0 0 {name=MN_hb1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 650 0 0 {name=l13_52 lab=hb0}
C {lab_pin.sym} 1480 680 0 0 {name=l13_53 lab=NY_G}
C {lab_pin.sym} 1520 710 0 0 {name=l13_54 lab=VSS}
C {lab_pin.sym} 1520 680 0 0 {name=l13_55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 680 0 0 {name=MN_hb2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 650 0 0 {name=l14_56 lab=held_b_n}
C {lab_pin.sym} 1740 680 0 0 {name=l14_57 lab=SBX_G}
C {lab_pin.sym} 1780 710 0 0 {name=l14_58 lab=hb1}
C {lab_pin.sym} 1780 680 0 0 {name=l14_59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 680 0 0 {name=MN_hb3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 650 0 0 {name=l15_60 lab=hb1}
C {lab_pin.sym} 2000 680 0 0 {name=l15_61 lab=NX_G}
C {lab_pin.sym} 2040 710 0 0 {name=l15_62 lab=VSS}
C {lab_pin.sym} 2040 680 0 0 {name=l15_63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 840 0 0 {name=MP_hb0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l16_64 lab=hb2}
C {lab_pin.sym} 180 840 0 0 {name=l16_65 lab=SBY_G}
C {lab_pin.sym} 220 810 0 0 {name=l16_66 lab=VCTL}
C {lab_pin.sym} 220 840 0 0 {name=l16_67 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 840 0 0 {name=MP_hb1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l17_68 lab=hb2}
C {lab_pin.sym} 440 840 0 0 {name=l17_69 lab=NY_G}
C {lab_pin.sym} 480 810 0 0 {name=l17_70 lab=VCTL}
C {lab_pin.sym} 480 840 0 0 {name=l17_71 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 840 0 0 {name=MP_hb2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l18_72 lab=held_b_n}
C {lab_pin.sym} 700 840 0 0 {name=l18_73 lab=SBX_G}
C {lab_pin.sym} 740 810 0 0 {name=l18_74 lab=hb2}
C {lab_pin.sym} 740 840 0 0 {name=l18_75 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 840 0 0 {name=MP_hb3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l19_76 lab=held_b_n}
C {lab_pin.sym} 960 840 0 0 {name=l19_77 lab=NX_G}
C {lab_pin.sym} 1000 810 0 0 {name=l19_78 lab=hb2}
C {lab_pin.sym} 1000 840 0 0 {name=l19_79 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 840 0 0 {name=MN_dn0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 810 0 0 {name=l20_80 lab=DONE_H}
C {lab_pin.sym} 1220 840 0 0 {name=l20_81 lab=held_a_n}
C {lab_pin.sym} 1260 870 0 0 {name=l20_82 lab=VSS}
C {lab_pin.sym} 1260 840 0 0 {name=l20_83 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 840 0 0 {name=MN_dn1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l21_84 lab=DONE_H}
C {lab_pin.sym} 1480 840 0 0 {name=l21_85 lab=held_b_n}
C {lab_pin.sym} 1520 870 0 0 {name=l21_86 lab=VSS}
C {lab_pin.sym} 1520 840 0 0 {name=l21_87 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 840 0 0 {name=MP_dn0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 870 0 0 {name=l22_88 lab=dn0}
C {lab_pin.sym} 1740 840 0 0 {name=l22_89 lab=held_a_n}
C {lab_pin.sym} 1780 810 0 0 {name=l22_90 lab=VCTL}
C {lab_pin.sym} 1780 840 0 0 {name=l22_91 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 840 0 0 {name=MP_dn1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 870 0 0 {name=l23_92 lab=DONE_H}
C {lab_pin.sym} 2000 840 0 0 {name=l23_93 lab=held_b_n}
C {lab_pin.sym} 2040 810 0 0 {name=l23_94 lab=dn0}
C {lab_pin.sym} 2040 840 0 0 {name=l23_95 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MN_de0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l24_96 lab=det_b}
C {lab_pin.sym} 180 1000 0 0 {name=l24_97 lab=safe_d}
C {lab_pin.sym} 220 1030 0 0 {name=l24_98 lab=de0}
C {lab_pin.sym} 220 1000 0 0 {name=l24_99 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=MN_de1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l25_100 lab=de0}
C {lab_pin.sym} 440 1000 0 0 {name=l25_101 lab=held_a_n}
C {lab_pin.sym} 480 1030 0 0 {name=l25_102 lab=VSS}
C {lab_pin.sym} 480 1000 0 0 {name=l25_103 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MN_de2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l26_104 lab=de0}
C {lab_pin.sym} 700 1000 0 0 {name=l26_105 lab=held_b_n}
C {lab_pin.sym} 740 1030 0 0 {name=l26_106 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l26_107 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1000 0 0 {name=MP_de0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l27_108 lab=det_b}
C {lab_pin.sym} 960 1000 0 0 {name=l27_109 lab=safe_d}
C {lab_pin.sym} 1000 970 0 0 {name=l27_110 lab=VCTL}
C {lab_pin.sym} 1000 1000 0 0 {name=l27_111 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=MP_de1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 0 {name=l28_112 lab=de1}
C {lab_pin.sym} 1220 1000 0 0 {name=l28_113 lab=held_a_n}
C {lab_pin.sym} 1260 970 0 0 {name=l28_114 lab=VCTL}
C {lab_pin.sym} 1260 1000 0 0 {name=l28_115 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MP_de2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l29_116 lab=det_b}
C {lab_pin.sym} 1480 1000 0 0 {name=l29_117 lab=held_b_n}
C {lab_pin.sym} 1520 970 0 0 {name=l29_118 lab=de1}
C {lab_pin.sym} 1520 1000 0 0 {name=l29_119 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1000 0 0 {name=MN_det l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l30_120 lab=det}
C {lab_pin.sym} 1740 1000 0 0 {name=l30_121 lab=det_b}
C {lab_pin.sym} 1780 1030 0 0 {name=l30_122 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l30_123 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1000 0 0 {name=MP_det l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 0 {name=l31_124 lab=det}
C {lab_pin.sym} 2000 1000 0 0 {name=l31_125 lab=det_b}
C {lab_pin.sym} 2040 970 0 0 {name=l31_126 lab=VCTL}
C {lab_pin.sym} 2040 1000 0 0 {name=l31_127 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1160 0 0 {name=MP_bs l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1190 0 0 {name=l32_128 lab=bs}
C {lab_pin.sym} 180 1160 0 0 {name=l32_129 lab=det_b}
C {lab_pin.sym} 220 1130 0 0 {name=l32_130 lab=VCTL}
C {lab_pin.sym} 220 1160 0 0 {name=l32_131 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1160 0 0 {name=MP_bl l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1190 0 0 {name=l33_132 lab=vb}
C {lab_pin.sym} 440 1160 0 0 {name=l33_133 lab=VSS}
C {lab_pin.sym} 480 1130 0 0 {name=l33_134 lab=bs}
C {lab_pin.sym} 480 1160 0 0 {name=l33_135 lab=VCTL}
T {long limiter, about 0.25 uA, on only while a pad is still high} 420 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1160 0 0 {name=MN_bd l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l34_136 lab=vb}
C {lab_pin.sym} 700 1160 0 0 {name=l34_137 lab=vb}
C {lab_pin.sym} 740 1190 0 0 {name=l34_138 lab=VSS}
C {lab_pin.sym} 740 1160 0 0 {name=l34_139 lab=VSS}
T {diode sets vb, one eighth of the pad sensors} 680 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1160 0 0 {name=MN_bc l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1130 0 0 {name=l35_140 lab=vb}
C {lab_pin.sym} 960 1160 0 0 {name=l35_141 lab=det_b}
C {lab_pin.sym} 1000 1190 0 0 {name=l35_142 lab=VSS}
C {lab_pin.sym} 1000 1160 0 0 {name=l35_143 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1160 0 0 {name=MP_as l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1190 0 0 {name=l36_144 lab=as}
C {lab_pin.sym} 1220 1160 0 0 {name=l36_145 lab=det_b}
C {lab_pin.sym} 1260 1130 0 0 {name=l36_146 lab=VCTL}
C {lab_pin.sym} 1260 1160 0 0 {name=l36_147 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1160 0 0 {name=MP_al l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 0 {name=l37_148 lab=cg_a}
C {lab_pin.sym} 1480 1160 0 0 {name=l37_149 lab=VSS}
C {lab_pin.sym} 1520 1130 0 0 {name=l37_150 lab=as}
C {lab_pin.sym} 1520 1160 0 0 {name=l37_151 lab=VCTL}
T {same limiter as the diode, so PA reads low below about 0.1 V} 1460 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1160 0 0 {name=MN_ag l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1130 0 0 {name=l38_152 lab=cg_a}
C {lab_pin.sym} 1740 1160 0 0 {name=l38_153 lab=vb}
C {lab_pin.sym} 1780 1190 0 0 {name=l38_154 lab=PA}
C {lab_pin.sym} 1780 1160 0 0 {name=l38_155 lab=VSS}
T {common gate on PA, 8 times the diode, trips near n kT/q ln 8} 1720 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1160 0 0 {name=MP_ap l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1190 0 0 {name=l39_156 lab=cg_a}
C {lab_pin.sym} 2000 1160 0 0 {name=l39_157 lab=det}
C {lab_pin.sym} 2040 1130 0 0 {name=l39_158 lab=VCTL}
C {lab_pin.sym} 2040 1160 0 0 {name=l39_159 lab=VCTL}
T {holds cg_a high while the sensors are off} 1980 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1320 0 0 {name=MP_bps l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l40_160 lab=bps}
C {lab_pin.sym} 180 1320 0 0 {name=l40_161 lab=det_b}
C {lab_pin.sym} 220 1290 0 0 {name=l40_162 lab=VCTL}
C {lab_pin.sym} 220 1320 0 0 {name=l40_163 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1320 0 0 {name=MP_bpl l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1350 0 0 {name=l41_164 lab=cg_b}
C {lab_pin.sym} 440 1320 0 0 {name=l41_165 lab=VSS}
C {lab_pin.sym} 480 1290 0 0 {name=l41_166 lab=bps}
C {lab_pin.sym} 480 1320 0 0 {name=l41_167 lab=VCTL}
T {same limiter as the diode, so PB reads low below about 0.1 V} 420 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1320 0 0 {name=MN_bg l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l42_168 lab=cg_b}
C {lab_pin.sym} 700 1320 0 0 {name=l42_169 lab=vb}
C {lab_pin.sym} 740 1350 0 0 {name=l42_170 lab=PB}
C {lab_pin.sym} 740 1320 0 0 {name=l42_171 lab=VSS}
T {common gate on PB, 8 times the diode} 680 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1320 0 0 {name=MP_bp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1350 0 0 {name=l43_172 lab=cg_b}
C {lab_pin.sym} 960 1320 0 0 {name=l43_173 lab=det}
C {lab_pin.sym} 1000 1290 0 0 {name=l43_174 lab=VCTL}
C {lab_pin.sym} 1000 1320 0 0 {name=l43_175 lab=VCTL}
T {holds cg_b high while the sensors are off} 940 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1320 0 0 {name=MN_ka0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 0 {name=l44_176 lab=keep_a}
C {lab_pin.sym} 1220 1320 0 0 {name=l44_177 lab=held_a_n}
C {lab_pin.sym} 1260 1350 0 0 {name=l44_178 lab=ka0}
C {lab_pin.sym} 1260 1320 0 0 {name=l44_179 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1320 0 0 {name=MN_ka1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l45_180 lab=ka0}
C {lab_pin.sym} 1480 1320 0 0 {name=l45_181 lab=cg_a}
C {lab_pin.sym} 1520 1350 0 0 {name=l45_182 lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=l45_183 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1320 0 0 {name=MP_ka0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1350 0 0 {name=l46_184 lab=keep_a}
C {lab_pin.sym} 1740 1320 0 0 {name=l46_185 lab=held_a_n}
C {lab_pin.sym} 1780 1290 0 0 {name=l46_186 lab=VCTL}
C {lab_pin.sym} 1780 1320 0 0 {name=l46_187 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1320 0 0 {name=MP_ka1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1350 0 0 {name=l47_188 lab=keep_a}
C {lab_pin.sym} 2000 1320 0 0 {name=l47_189 lab=cg_a}
C {lab_pin.sym} 2040 1290 0 0 {name=l47_190 lab=VCTL}
C {lab_pin.sym} 2040 1320 0 0 {name=l47_191 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1480 0 0 {name=MN_kb0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l48_192 lab=keep_b}
C {lab_pin.sym} 180 1480 0 0 {name=l48_193 lab=held_b_n}
C {lab_pin.sym} 220 1510 0 0 {name=l48_194 lab=kb0}
C {lab_pin.sym} 220 1480 0 0 {name=l48_195 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1480 0 0 {name=MN_kb1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l49_196 lab=kb0}
C {lab_pin.sym} 440 1480 0 0 {name=l49_197 lab=cg_b}
C {lab_pin.sym} 480 1510 0 0 {name=l49_198 lab=VSS}
C {lab_pin.sym} 480 1480 0 0 {name=l49_199 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1480 0 0 {name=MP_kb0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=l50_200 lab=keep_b}
C {lab_pin.sym} 700 1480 0 0 {name=l50_201 lab=held_b_n}
C {lab_pin.sym} 740 1450 0 0 {name=l50_202 lab=VCTL}
C {lab_pin.sym} 740 1480 0 0 {name=l50_203 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1480 0 0 {name=MP_kb1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 0 {name=l51_204 lab=keep_b}
C {lab_pin.sym} 960 1480 0 0 {name=l51_205 lab=cg_b}
C {lab_pin.sym} 1000 1450 0 0 {name=l51_206 lab=VCTL}
C {lab_pin.sym} 1000 1480 0 0 {name=l51_207 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1480 0 0 {name=MN_sxf l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1450 0 0 {name=l52_208 lab=sax_off}
C {lab_pin.sym} 1220 1480 0 0 {name=l52_209 lab=SAX_G}
C {lab_pin.sym} 1260 1510 0 0 {name=l52_210 lab=VSS}
C {lab_pin.sym} 1260 1480 0 0 {name=l52_211 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1480 0 0 {name=MP_sxf l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l53_212 lab=sax_off}
C {lab_pin.sym} 1480 1480 0 0 {name=l53_213 lab=SAX_G}
C {lab_pin.sym} 1520 1450 0 0 {name=l53_214 lab=VCTL}
C {lab_pin.sym} 1520 1480 0 0 {name=l53_215 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1480 0 0 {name=MN_sxn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1450 0 0 {name=l54_216 lab=sax_on}
C {lab_pin.sym} 1740 1480 0 0 {name=l54_217 lab=sax_off}
C {lab_pin.sym} 1780 1510 0 0 {name=l54_218 lab=VSS}
C {lab_pin.sym} 1780 1480 0 0 {name=l54_219 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1480 0 0 {name=MP_sxn l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1510 0 0 {name=l55_220 lab=sax_on}
C {lab_pin.sym} 2000 1480 0 0 {name=l55_221 lab=sax_off}
C {lab_pin.sym} 2040 1450 0 0 {name=l55_222 lab=VCTL}
C {lab_pin.sym} 2040 1480 0 0 {name=l55_223 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1640 0 0 {name=MN_bxf l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l56_224 lab=sbx_off}
C {lab_pin.sym} 180 1640 0 0 {name=l56_225 lab=SBX_G}
C {lab_pin.sym} 220 1670 0 0 {name=l56_226 lab=VSS}
C {lab_pin.sym} 220 1640 0 0 {name=l56_227 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1640 0 0 {name=MP_bxf l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1670 0 0 {name=l57_228 lab=sbx_off}
C {lab_pin.sym} 440 1640 0 0 {name=l57_229 lab=SBX_G}
C {lab_pin.sym} 480 1610 0 0 {name=l57_230 lab=VCTL}
C {lab_pin.sym} 480 1640 0 0 {name=l57_231 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1640 0 0 {name=MN_bxn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1610 0 0 {name=l58_232 lab=sbx_on}
C {lab_pin.sym} 700 1640 0 0 {name=l58_233 lab=sbx_off}
C {lab_pin.sym} 740 1670 0 0 {name=l58_234 lab=VSS}
C {lab_pin.sym} 740 1640 0 0 {name=l58_235 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1640 0 0 {name=MP_bxn l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l59_236 lab=sbx_on}
C {lab_pin.sym} 960 1640 0 0 {name=l59_237 lab=sbx_off}
C {lab_pin.sym} 1000 1610 0 0 {name=l59_238 lab=VCTL}
C {lab_pin.sym} 1000 1640 0 0 {name=l59_239 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1640 0 0 {name=MN_xa0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1610 0 0 {name=l60_240 lab=x_a_n}
C {lab_pin.sym} 1220 1640 0 0 {name=l60_241 lab=keep_a}
C {lab_pin.sym} 1260 1670 0 0 {name=l60_242 lab=VSS}
C {lab_pin.sym} 1260 1640 0 0 {name=l60_243 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1640 0 0 {name=MN_xa1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1610 0 0 {name=l61_244 lab=x_a_n}
C {lab_pin.sym} 1480 1640 0 0 {name=l61_245 lab=sax_on}
C {lab_pin.sym} 1520 1670 0 0 {name=l61_246 lab=xa0}
C {lab_pin.sym} 1520 1640 0 0 {name=l61_247 lab=VSS}
T {holds a closed SAX until SBX is on, so LX is never left without a path} 1460 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1640 0 0 {name=MN_xa2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1610 0 0 {name=l62_248 lab=xa0}
C {lab_pin.sym} 1740 1640 0 0 {name=l62_249 lab=sbx_off}
C {lab_pin.sym} 1780 1670 0 0 {name=l62_250 lab=VSS}
C {lab_pin.sym} 1780 1640 0 0 {name=l62_251 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1640 0 0 {name=MP_xa0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1670 0 0 {name=l63_252 lab=xa1}
C {lab_pin.sym} 2000 1640 0 0 {name=l63_253 lab=keep_a}
C {lab_pin.sym} 2040 1610 0 0 {name=l63_254 lab=VCTL}
C {lab_pin.sym} 2040 1640 0 0 {name=l63_255 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MP_xa1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l64_256 lab=x_a_n}
C {lab_pin.sym} 180 1800 0 0 {name=l64_257 lab=sax_on}
C {lab_pin.sym} 220 1770 0 0 {name=l64_258 lab=xa1}
C {lab_pin.sym} 220 1800 0 0 {name=l64_259 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1800 0 0 {name=MP_xa2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l65_260 lab=x_a_n}
C {lab_pin.sym} 440 1800 0 0 {name=l65_261 lab=sbx_off}
C {lab_pin.sym} 480 1770 0 0 {name=l65_262 lab=xa1}
C {lab_pin.sym} 480 1800 0 0 {name=l65_263 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=MN_xai l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l66_264 lab=x_a}
C {lab_pin.sym} 700 1800 0 0 {name=l66_265 lab=x_a_n}
C {lab_pin.sym} 740 1830 0 0 {name=l66_266 lab=VSS}
C {lab_pin.sym} 740 1800 0 0 {name=l66_267 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1800 0 0 {name=MP_xai l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1830 0 0 {name=l67_268 lab=x_a}
C {lab_pin.sym} 960 1800 0 0 {name=l67_269 lab=x_a_n}
C {lab_pin.sym} 1000 1770 0 0 {name=l67_270 lab=VCTL}
C {lab_pin.sym} 1000 1800 0 0 {name=l67_271 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1800 0 0 {name=MN_xb0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l68_272 lab=x_b_n}
C {lab_pin.sym} 1220 1800 0 0 {name=l68_273 lab=keep_b}
C {lab_pin.sym} 1260 1830 0 0 {name=l68_274 lab=VSS}
C {lab_pin.sym} 1260 1800 0 0 {name=l68_275 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=MN_xb1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l69_276 lab=x_b_n}
C {lab_pin.sym} 1480 1800 0 0 {name=l69_277 lab=sbx_on}
C {lab_pin.sym} 1520 1830 0 0 {name=l69_278 lab=xb0}
C {lab_pin.sym} 1520 1800 0 0 {name=l69_279 lab=VSS}
T {holds a closed SBX until SAX is on} 1460 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1800 0 0 {name=MN_xb2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 0 {name=l70_280 lab=xb0}
C {lab_pin.sym} 1740 1800 0 0 {name=l70_281 lab=sax_off}
C {lab_pin.sym} 1780 1830 0 0 {name=l70_282 lab=VSS}
C {lab_pin.sym} 1780 1800 0 0 {name=l70_283 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1800 0 0 {name=MP_xb0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1830 0 0 {name=l71_284 lab=xb1}
C {lab_pin.sym} 2000 1800 0 0 {name=l71_285 lab=keep_b}
C {lab_pin.sym} 2040 1770 0 0 {name=l71_286 lab=VCTL}
C {lab_pin.sym} 2040 1800 0 0 {name=l71_287 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1960 0 0 {name=MP_xb1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1990 0 0 {name=l72_288 lab=x_b_n}
C {lab_pin.sym} 180 1960 0 0 {name=l72_289 lab=sbx_on}
C {lab_pin.sym} 220 1930 0 0 {name=l72_290 lab=xb1}
C {lab_pin.sym} 220 1960 0 0 {name=l72_291 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1960 0 0 {name=MP_xb2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1990 0 0 {name=l73_292 lab=x_b_n}
C {lab_pin.sym} 440 1960 0 0 {name=l73_293 lab=sax_off}
C {lab_pin.sym} 480 1930 0 0 {name=l73_294 lab=xb1}
C {lab_pin.sym} 480 1960 0 0 {name=l73_295 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1960 0 0 {name=MN_xbi l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1930 0 0 {name=l74_296 lab=x_b}
C {lab_pin.sym} 700 1960 0 0 {name=l74_297 lab=x_b_n}
C {lab_pin.sym} 740 1990 0 0 {name=l74_298 lab=VSS}
C {lab_pin.sym} 740 1960 0 0 {name=l74_299 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1960 0 0 {name=MP_xbi l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1990 0 0 {name=l75_300 lab=x_b}
C {lab_pin.sym} 960 1960 0 0 {name=l75_301 lab=x_b_n}
C {lab_pin.sym} 1000 1930 0 0 {name=l75_302 lab=VCTL}
C {lab_pin.sym} 1000 1960 0 0 {name=l75_303 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1960 0 0 {name=MN_xo0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1930 0 0 {name=l76_304 lab=xopen_n}
C {lab_pin.sym} 1220 1960 0 0 {name=l76_305 lab=sax_off}
C {lab_pin.sym} 1260 1990 0 0 {name=l76_306 lab=xo0}
C {lab_pin.sym} 1260 1960 0 0 {name=l76_307 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1960 0 0 {name=MN_xo1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1930 0 0 {name=l77_308 lab=xopen_n}
C {lab_pin.sym} 1480 1960 0 0 {name=l77_309 lab=keep_a}
C {lab_pin.sym} 1520 1990 0 0 {name=l77_310 lab=xo0}
C {lab_pin.sym} 1520 1960 0 0 {name=l77_311 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1960 0 0 {name=MN_xo2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1930 0 0 {name=l78_312 lab=xo0}
C {lab_pin.sym} 1740 1960 0 0 {name=l78_313 lab=sbx_off}
C {lab_pin.sym} 1780 1990 0 0 {name=l78_314 lab=VSS}
C {lab_pin.sym} 1780 1960 0 0 {name=l78_315 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1960 0 0 {name=MN_xo3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1930 0 0 {name=l79_316 lab=xo0}
C {lab_pin.sym} 2000 1960 0 0 {name=l79_317 lab=keep_b}
C {lab_pin.sym} 2040 1990 0 0 {name=l79_318 lab=VSS}
C {lab_pin.sym} 2040 1960 0 0 {name=l79_319 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2120 0 0 {name=MP_xo0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2150 0 0 {name=l80_320 lab=xo1}
C {lab_pin.sym} 180 2120 0 0 {name=l80_321 lab=sax_off}
C {lab_pin.sym} 220 2090 0 0 {name=l80_322 lab=VCTL}
C {lab_pin.sym} 220 2120 0 0 {name=l80_323 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2120 0 0 {name=MP_xo1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2150 0 0 {name=l81_324 lab=xopen_n}
C {lab_pin.sym} 440 2120 0 0 {name=l81_325 lab=keep_a}
C {lab_pin.sym} 480 2090 0 0 {name=l81_326 lab=xo1}
C {lab_pin.sym} 480 2120 0 0 {name=l81_327 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2120 0 0 {name=MP_xo2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2150 0 0 {name=l82_328 lab=xo2}
C {lab_pin.sym} 700 2120 0 0 {name=l82_329 lab=sbx_off}
C {lab_pin.sym} 740 2090 0 0 {name=l82_330 lab=VCTL}
C {lab_pin.sym} 740 2120 0 0 {name=l82_331 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2120 0 0 {name=MP_xo3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2150 0 0 {name=l83_332 lab=xopen_n}
C {lab_pin.sym} 960 2120 0 0 {name=l83_333 lab=keep_b}
C {lab_pin.sym} 1000 2090 0 0 {name=l83_334 lab=xo2}
C {lab_pin.sym} 1000 2120 0 0 {name=l83_335 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2120 0 0 {name=MN_xoi l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2090 0 0 {name=l84_336 lab=xopen}
C {lab_pin.sym} 1220 2120 0 0 {name=l84_337 lab=xopen_n}
C {lab_pin.sym} 1260 2150 0 0 {name=l84_338 lab=VSS}
C {lab_pin.sym} 1260 2120 0 0 {name=l84_339 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2120 0 0 {name=MP_xoi l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2150 0 0 {name=l85_340 lab=xopen}
C {lab_pin.sym} 1480 2120 0 0 {name=l85_341 lab=xopen_n}
C {lab_pin.sym} 1520 2090 0 0 {name=l85_342 lab=VCTL}
C {lab_pin.sym} 1520 2120 0 0 {name=l85_343 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2120 0 0 {name=MN_tsax l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2090 0 0 {name=l86_344 lab=SAX_S}
C {lab_pin.sym} 1740 2120 0 0 {name=l86_345 lab=safe_b}
C {lab_pin.sym} 1780 2150 0 0 {name=l86_346 lab=SAX_H}
C {lab_pin.sym} 1780 2120 0 0 {name=l86_347 lab=VSS}
T {transmission gates add almost no delay to the requests} 1720 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 2120 0 0 {name=MP_tsax l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2150 0 0 {name=l87_348 lab=SAX_S}
C {lab_pin.sym} 2000 2120 0 0 {name=l87_349 lab=safe_d}
C {lab_pin.sym} 2040 2090 0 0 {name=l87_350 lab=SAX_H}
C {lab_pin.sym} 2040 2120 0 0 {name=l87_351 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2280 0 0 {name=MN_tsax1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2250 0 0 {name=l88_352 lab=SAX_S}
C {lab_pin.sym} 180 2280 0 0 {name=l88_353 lab=safe_d}
C {lab_pin.sym} 220 2310 0 0 {name=l88_354 lab=x_a}
C {lab_pin.sym} 220 2280 0 0 {name=l88_355 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2280 0 0 {name=MP_tsax1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2310 0 0 {name=l89_356 lab=SAX_S}
C {lab_pin.sym} 440 2280 0 0 {name=l89_357 lab=safe_b}
C {lab_pin.sym} 480 2250 0 0 {name=l89_358 lab=x_a}
C {lab_pin.sym} 480 2280 0 0 {name=l89_359 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2280 0 0 {name=MN_tsbx l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2250 0 0 {name=l90_360 lab=SBX_S}
C {lab_pin.sym} 700 2280 0 0 {name=l90_361 lab=safe_b}
C {lab_pin.sym} 740 2310 0 0 {name=l90_362 lab=SBX_H}
C {lab_pin.sym} 740 2280 0 0 {name=l90_363 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2280 0 0 {name=MP_tsbx l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2310 0 0 {name=l91_364 lab=SBX_S}
C {lab_pin.sym} 960 2280 0 0 {name=l91_365 lab=safe_d}
C {lab_pin.sym} 1000 2250 0 0 {name=l91_366 lab=SBX_H}
C {lab_pin.sym} 1000 2280 0 0 {name=l91_367 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2280 0 0 {name=MN_tsbx1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2250 0 0 {name=l92_368 lab=SBX_S}
C {lab_pin.sym} 1220 2280 0 0 {name=l92_369 lab=safe_d}
C {lab_pin.sym} 1260 2310 0 0 {name=l92_370 lab=x_b}
C {lab_pin.sym} 1260 2280 0 0 {name=l92_371 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2280 0 0 {name=MP_tsbx1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 0 {name=l93_372 lab=SBX_S}
C {lab_pin.sym} 1480 2280 0 0 {name=l93_373 lab=safe_b}
C {lab_pin.sym} 1520 2250 0 0 {name=l93_374 lab=x_b}
C {lab_pin.sym} 1520 2280 0 0 {name=l93_375 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2280 0 0 {name=MN_tsay l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2250 0 0 {name=l94_376 lab=SAY_S}
C {lab_pin.sym} 1740 2280 0 0 {name=l94_377 lab=safe_b}
C {lab_pin.sym} 1780 2310 0 0 {name=l94_378 lab=SAY_H}
C {lab_pin.sym} 1780 2280 0 0 {name=l94_379 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 2280 0 0 {name=MP_tsay l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2310 0 0 {name=l95_380 lab=SAY_S}
C {lab_pin.sym} 2000 2280 0 0 {name=l95_381 lab=safe_d}
C {lab_pin.sym} 2040 2250 0 0 {name=l95_382 lab=SAY_H}
C {lab_pin.sym} 2040 2280 0 0 {name=l95_383 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2440 0 0 {name=MN_tsay1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2410 0 0 {name=l96_384 lab=SAY_S}
C {lab_pin.sym} 180 2440 0 0 {name=l96_385 lab=safe_d}
C {lab_pin.sym} 220 2470 0 0 {name=l96_386 lab=keep_a}
C {lab_pin.sym} 220 2440 0 0 {name=l96_387 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2440 0 0 {name=MP_tsay1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2470 0 0 {name=l97_388 lab=SAY_S}
C {lab_pin.sym} 440 2440 0 0 {name=l97_389 lab=safe_b}
C {lab_pin.sym} 480 2410 0 0 {name=l97_390 lab=keep_a}
C {lab_pin.sym} 480 2440 0 0 {name=l97_391 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2440 0 0 {name=MN_tsby l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2410 0 0 {name=l98_392 lab=SBY_S}
C {lab_pin.sym} 700 2440 0 0 {name=l98_393 lab=safe_b}
C {lab_pin.sym} 740 2470 0 0 {name=l98_394 lab=SBY_H}
C {lab_pin.sym} 740 2440 0 0 {name=l98_395 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2440 0 0 {name=MP_tsby l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l99_396 lab=SBY_S}
C {lab_pin.sym} 960 2440 0 0 {name=l99_397 lab=safe_d}
C {lab_pin.sym} 1000 2410 0 0 {name=l99_398 lab=SBY_H}
C {lab_pin.sym} 1000 2440 0 0 {name=l99_399 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2440 0 0 {name=MN_tsby1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2410 0 0 {name=l100_400 lab=SBY_S}
C {lab_pin.sym} 1220 2440 0 0 {name=l100_401 lab=safe_d}
C {lab_pin.sym} 1260 2470 0 0 {name=l100_402 lab=keep_b}
C {lab_pin.sym} 1260 2440 0 0 {name=l100_403 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2440 0 0 {name=MP_tsby1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l101_404 lab=SBY_S}
C {lab_pin.sym} 1480 2440 0 0 {name=l101_405 lab=safe_b}
C {lab_pin.sym} 1520 2410 0 0 {name=l101_406 lab=keep_b}
C {lab_pin.sym} 1520 2440 0 0 {name=l101_407 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2440 0 0 {name=MN_tnx l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2410 0 0 {name=l102_408 lab=NX_S}
C {lab_pin.sym} 1740 2440 0 0 {name=l102_409 lab=safe_b}
C {lab_pin.sym} 1780 2470 0 0 {name=l102_410 lab=NX_H}
C {lab_pin.sym} 1780 2440 0 0 {name=l102_411 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 2440 0 0 {name=MP_tnx l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2470 0 0 {name=l103_412 lab=NX_S}
C {lab_pin.sym} 2000 2440 0 0 {name=l103_413 lab=safe_d}
C {lab_pin.sym} 2040 2410 0 0 {name=l103_414 lab=NX_H}
C {lab_pin.sym} 2040 2440 0 0 {name=l103_415 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2600 0 0 {name=MN_tnx1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l104_416 lab=NX_S}
C {lab_pin.sym} 180 2600 0 0 {name=l104_417 lab=safe_d}
C {lab_pin.sym} 220 2630 0 0 {name=l104_418 lab=xopen}
C {lab_pin.sym} 220 2600 0 0 {name=l104_419 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2600 0 0 {name=MP_tnx1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2630 0 0 {name=l105_420 lab=NX_S}
C {lab_pin.sym} 440 2600 0 0 {name=l105_421 lab=safe_b}
C {lab_pin.sym} 480 2570 0 0 {name=l105_422 lab=xopen}
C {lab_pin.sym} 480 2600 0 0 {name=l105_423 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2600 0 0 {name=MN_sa l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l106_424 lab=PA}
C {lab_pin.sym} 700 2600 0 0 {name=l106_425 lab=safe_d}
C {lab_pin.sym} 740 2630 0 0 {name=l106_426 lab=VSS}
C {lab_pin.sym} 740 2600 0 0 {name=l106_427 lab=VSS}
T {soft discharge of PA, about 0.9 kohm, 20 mV for the 20 uA source} 680 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2600 0 0 {name=MN_sbs l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l107_428 lab=PB}
C {lab_pin.sym} 960 2600 0 0 {name=l107_429 lab=safe_d}
C {lab_pin.sym} 1000 2630 0 0 {name=l107_430 lab=VSS}
C {lab_pin.sym} 1000 2600 0 0 {name=l107_431 lab=VSS}
T {soft discharge of PB, about 0.9 kohm} 940 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2760 0 0 {name=MN_tk0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2730 0 0 {name=l108_432 lab=taken_b}
C {lab_pin.sym} 180 2760 0 0 {name=l108_433 lab=safe_d}
C {lab_pin.sym} 220 2790 0 0 {name=l108_434 lab=VSS}
C {lab_pin.sym} 220 2760 0 0 {name=l108_435 lab=VSS}
T {the sequencer's reset follows the select, so its reset pattern never reaches a request gate} 160 2805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2760 0 0 {name=MP_tk0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2790 0 0 {name=l109_436 lab=taken_b}
C {lab_pin.sym} 440 2760 0 0 {name=l109_437 lab=safe_d}
C {lab_pin.sym} 480 2730 0 0 {name=l109_438 lab=VCTL}
C {lab_pin.sym} 480 2760 0 0 {name=l109_439 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2760 0 0 {name=MN_tk1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2730 0 0 {name=l110_440 lab=TAKEN_H}
C {lab_pin.sym} 700 2760 0 0 {name=l110_441 lab=taken_b}
C {lab_pin.sym} 740 2790 0 0 {name=l110_442 lab=VSS}
C {lab_pin.sym} 740 2760 0 0 {name=l110_443 lab=VSS}
T {drives the line to the SAFE core shifter, about 300 fF} 680 2805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2760 0 0 {name=MP_tk1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2790 0 0 {name=l111_444 lab=TAKEN_H}
C {lab_pin.sym} 960 2760 0 0 {name=l111_445 lab=taken_b}
C {lab_pin.sym} 1000 2730 0 0 {name=l111_446 lab=VCTL}
C {lab_pin.sym} 1000 2760 0 0 {name=l111_447 lab=VCTL}
