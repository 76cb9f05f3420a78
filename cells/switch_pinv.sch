v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=LY}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSTO}
C {ipin.sym} 0 40 0 0 {name=p3 lab=G}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 60 0 0 {name=M1 l=0.5u w=1800u ng=180 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l0_0 lab=LY}
C {lab_pin.sym} 180 60 0 0 {name=l0_1 lab=G}
C {lab_pin.sym} 220 30 0 0 {name=l0_2 lab=VSTO}
C {lab_pin.sym} 220 60 0 0 {name=l0_3 lab=VSTO}
T {about 4 ohm at tt} 180 105 0 0 0.2 0.2 {}
