v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN_H}
C {opin.sym} -300 20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 lab=OUT_B}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IN_H}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
T {HV gate takes VCTL; pulls up from VDD only} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=OUT_B}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=IN_H}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
T {L 0.6 um, its gate swings to storage} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=OUT_B}
C {lab_pin.sym} 740 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=VDD}
T {core inverter restores the edge} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=OUT_B}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=VSS}
T {core minimum, half of M3} 920 145 0 0 0.2 0.2 {}
