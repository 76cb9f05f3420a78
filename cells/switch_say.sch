v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=PAD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=LY}
C {ipin.sym} 0 40 0 0 {name=p3 lab=G}
C {iopin.sym} 0 60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M1 l=0.6u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0_0 lab=LY}
C {lab_pin.sym} 180 60 0 0 {name=l0_1 lab=G}
C {lab_pin.sym} 220 90 0 0 {name=l0_2 lab=PAD}
C {lab_pin.sym} 220 60 0 0 {name=l0_3 lab=VSS}
T {2 mm, 1.5 ohm at 0 V and ss_hot, the pad it passes is grounded} 180 105 0 0 0.2 0.2 {}
