v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=LY}
C {ipin.sym} 0 20 0 0 {name=p2 lab=G}
C {iopin.sym} 0 40 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M1 l=0.6u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0_0 lab=LY}
C {lab_pin.sym} 180 60 0 0 {name=l0_1 lab=G}
C {lab_pin.sym} 220 90 0 0 {name=l0_2 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l0_3 lab=VSS}
T {1 mm, about 2 ohm: the grounded pad's return while a drain charges LX} 180 105 0 0 0.2 0.2 {}
