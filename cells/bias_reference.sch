v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN_H}
C {opin.sym} -400 40 0 0 {name=p2 lab=READY_H}
C {opin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCTL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=1u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {unit diode, IU} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 w=1u l=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=NS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {K = 8} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=0.5u l=1870u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=NS}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
T {sets IU = n UT ln8 / R} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 880 0 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VCTL}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VBP}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VCTL}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VCTL}
T {unit diode, IU} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MIP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 1480 0 0 1 {name=l20 lab=EN_H}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VCTL}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MIN w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} -20 260 0 1 {name=l24 lab=EN_H}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MPD w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 280 260 0 1 {name=l28 lab=EN_H}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=VCTL}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=VCTL}
T {off: VBP to VCTL} 330 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MND w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 580 260 0 1 {name=l32 lab=ENB}
C {lab_pin.sym} 620 290 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VSS}
T {off: VBN to VSS} 630 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MPS w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=SN}
C {lab_pin.sym} 880 260 0 1 {name=l36 lab=EN_H}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=VCTL}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VCTL}
T {start-up node precharged while off} 930 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MNS1 w=1u l=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=SN}
C {lab_pin.sym} 1180 260 0 1 {name=l40 lab=VBN}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=VSS}
T {clears SN once IU flows} 1230 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MNS2 w=0.5u l=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1480 260 0 1 {name=l44 lab=SN}
C {lab_pin.sym} 1520 290 0 0 {name=l45 lab=NX}
C {lab_pin.sym} 1520 260 0 0 {name=l46 lab=VSS}
T {weak kick, limits the overshoot} 1530 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNS3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=NX}
C {lab_pin.sym} -20 520 0 1 {name=l48 lab=EN_H}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MPR w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 0 {name=l51 lab=RC}
C {lab_pin.sym} 280 520 0 1 {name=l52 lab=VBP}
C {lab_pin.sym} 320 490 0 0 {name=l53 lab=VCTL}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=VCTL}
T {ready timer, IU into CR} 330 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=CR w=31u l=31u m=1 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 490 0 0 {name=l55 lab=RC}
C {lab_pin.sym} 600 550 0 0 {name=l56 lab=VSS}
T {1.4 pF, trips near VBN} 630 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MNR w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l57 lab=RC}
C {lab_pin.sym} 880 520 0 1 {name=l58 lab=ENB}
C {lab_pin.sym} 920 550 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 520 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MNR2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l61 lab=RC}
C {lab_pin.sym} 1180 520 0 1 {name=l62 lab=SN}
C {lab_pin.sym} 1220 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l64 lab=VSS}
T {timer waits for the start-up kick to end} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=MRP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l65 lab=RB}
C {lab_pin.sym} 1480 520 0 1 {name=l66 lab=RC}
C {lab_pin.sym} 1520 490 0 0 {name=l67 lab=RS}
C {lab_pin.sym} 1520 520 0 0 {name=l68 lab=VCTL}
T {starved, no crowbar on the slow ramp} 1530 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MRPB w=2u l=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l69 lab=RS}
C {lab_pin.sym} -20 780 0 1 {name=l70 lab=VBP}
C {lab_pin.sym} 20 750 0 0 {name=l71 lab=VCTL}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MRN w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l73 lab=RB}
C {lab_pin.sym} 280 780 0 1 {name=l74 lab=RC}
C {lab_pin.sym} 320 810 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MRO w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l77 lab=RB}
C {lab_pin.sym} 580 780 0 1 {name=l78 lab=EN_H}
C {lab_pin.sym} 620 750 0 0 {name=l79 lab=VCTL}
C {lab_pin.sym} 620 780 0 0 {name=l80 lab=VCTL}
T {holds RB high while off} 630 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MRF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l81 lab=RC}
C {lab_pin.sym} 880 780 0 1 {name=l82 lab=RB}
C {lab_pin.sym} 920 750 0 0 {name=l83 lab=VCTL}
C {lab_pin.sym} 920 780 0 0 {name=l84 lab=VCTL}
T {snaps RC to VCTL, timer current stops} 930 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MOP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l85 lab=READY_H}
C {lab_pin.sym} 1180 780 0 1 {name=l86 lab=RB}
C {lab_pin.sym} 1220 750 0 0 {name=l87 lab=VCTL}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MON w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l89 lab=READY_H}
C {lab_pin.sym} 1480 780 0 1 {name=l90 lab=RB}
C {lab_pin.sym} 1520 810 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 780 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 40 0 0 {name=CBN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 10 0 0 {name=l_cbn1 lab=VBN}
C {lab_pin.sym} 1800 70 0 0 {name=l_cbn2 lab=VSS}
T {1 pF, holds the bias lines when a long time step goes astray} 1830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 40 0 0 {name=CBP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 10 0 0 {name=l_cbp1 lab=VCTL}
C {lab_pin.sym} 2100 70 0 0 {name=l_cbp2 lab=VBP}
T {1 pF} 2130 80 0 0 0.2 0.2 {}
