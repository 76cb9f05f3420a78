v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 20 0 0 {name=p2 lab=OUT_H}
C {iopin.sym} -300 40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VCTL}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 lab=IN_B}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
T {core inverter for the second pull-down} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=IN_B}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
T {core minimum, half of M1} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=SET_B}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=VSS}
T {wide, only 1.08 V of gate at ss_cold; gate never sees storage} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 100 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=SET}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=IN_B}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=VSS}
T {as M3} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=SET_B}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=SET}
C {lab_pin.sym} 1260 70 0 0 {name=l19 lab=VCTL}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=VCTL}
T {weak latch so the pull-downs win} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l21 lab=SET}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=SET_B}
C {lab_pin.sym} 1520 70 0 0 {name=l23 lab=VCTL}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=VCTL}
T {as M5} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l25 lab=OUT_H}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=SET_B}
C {lab_pin.sym} 220 290 0 0 {name=l27 lab=VCTL}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=VCTL}
T {output inverter for 50 fF} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 320 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l29 lab=OUT_H}
C {lab_pin.sym} 440 320 0 0 {name=l30 lab=SET_B}
C {lab_pin.sym} 480 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l32 lab=VSS}
T {half of M7, L 0.6 um for the storage swing} 400 365 0 0 0.2 0.2 {}
