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
C {lab_pin.sym} 320 490 0 0 {name=l201 lab=VCTL}
C {lab_pin.sym} 280 520 0 1 {name=l202 lab=VBP}
C {lab_pin.sym} 320 550 0 0 {name=l203 lab=RC}
C {lab_pin.sym} 320 520 0 0 {name=l204 lab=VCTL}
T {ready timer, IU into CR} 330 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=CR w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l205 lab=RC}
C {lab_pin.sym} 600 550 0 0 {name=l206 lab=VSS}
T {0.5 pF: READY_H 23 us after settling at ff_hot} 630 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MNR w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l207 lab=RC}
C {lab_pin.sym} 880 520 0 1 {name=l208 lab=ENB}
C {lab_pin.sym} 920 550 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 920 520 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MNR2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l211 lab=RC}
C {lab_pin.sym} 1180 520 0 1 {name=l212 lab=SN}
C {lab_pin.sym} 1220 550 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l214 lab=VSS}
T {timer waits for the start-up kick to end} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=MRP w=2u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l215 lab=VCTL}
C {lab_pin.sym} 1480 520 0 1 {name=l216 lab=RC}
C {lab_pin.sym} 1520 550 0 0 {name=l217 lab=RB}
C {lab_pin.sym} 1520 520 0 0 {name=l218 lab=VCTL}
T {as MP2, fades as RC reaches VBP} 1530 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MRNB w=1u l=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l219 lab=RB}
C {lab_pin.sym} -20 780 0 1 {name=l220 lab=VBN}
C {lab_pin.sym} 20 810 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l222 lab=VSS}
T {2 IU: trip near VBP, limits the fall of RB} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=CRB w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l223 lab=RB}
C {lab_pin.sym} 300 810 0 0 {name=l224 lab=VSS}
T {54 fF} 330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MRO w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l225 lab=VCTL}
C {lab_pin.sym} 580 780 0 1 {name=l226 lab=EN_H}
C {lab_pin.sym} 620 810 0 0 {name=l227 lab=RB}
C {lab_pin.sym} 620 780 0 0 {name=l228 lab=VCTL}
T {holds RB high while off} 630 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MRFB w=1u l=2.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l229 lab=VCTL}
C {lab_pin.sym} 880 780 0 1 {name=l230 lab=VBP}
C {lab_pin.sym} 920 810 0 0 {name=l231 lab=RF}
C {lab_pin.sym} 920 780 0 0 {name=l232 lab=VCTL}
T {4 IU feedback, short to keep gate area off VBP} 930 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MRF w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l233 lab=RF}
C {lab_pin.sym} 1180 780 0 1 {name=l234 lab=RB}
C {lab_pin.sym} 1220 810 0 0 {name=l235 lab=RC}
C {lab_pin.sym} 1220 780 0 0 {name=l236 lab=VCTL}
T {pulls RC to VCTL, timer current stops} 1230 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=CRF w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l237 lab=RF}
C {lab_pin.sym} 1500 810 0 0 {name=l238 lab=VSS}
T {24 fF} 1530 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MOPB w=1u l=2.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l239 lab=VCTL}
C {lab_pin.sym} -20 1040 0 1 {name=l240 lab=VBP}
C {lab_pin.sym} 20 1070 0 0 {name=l241 lab=RP}
C {lab_pin.sym} 20 1040 0 0 {name=l242 lab=VCTL}
T {8 IU: READY_H rises in 0.9 to 1.8 us} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MOP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l243 lab=RP}
C {lab_pin.sym} 280 1040 0 1 {name=l244 lab=RB}
C {lab_pin.sym} 320 1070 0 0 {name=l245 lab=READY_H}
C {lab_pin.sym} 320 1040 0 0 {name=l246 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MON w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l247 lab=READY_H}
C {lab_pin.sym} 580 1040 0 1 {name=l248 lab=RB}
C {lab_pin.sym} 620 1070 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 620 1040 0 0 {name=l250 lab=VSS}
T {holds READY_H low while off} 630 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1040 0 0 {name=CRDY w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l251 lab=READY_H}
C {lab_pin.sym} 900 1070 0 0 {name=l252 lab=VSS}
T {38 fF} 930 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 40 0 0 {name=CBN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 10 0 0 {name=l_cbn1 lab=VBN}
C {lab_pin.sym} 1800 70 0 0 {name=l_cbn2 lab=VSS}
T {1 pF, holds the bias lines when a long time step goes astray} 1830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 40 0 0 {name=CBP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 10 0 0 {name=l_cbp1 lab=VCTL}
C {lab_pin.sym} 2100 70 0 0 {name=l_cbp2 lab=VBP}
T {1 pF} 2130 80 0 0 0.2 0.2 {}
