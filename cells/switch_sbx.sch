v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=PB}
C {iopin.sym} 0 20 0 0 {name=p2 lab=LX}
C {ipin.sym} 0 40 0 0 {name=p3 lab=GN}
C {ipin.sym} 0 60 0 0 {name=p4 lab=GP}
C {iopin.sym} 0 80 0 0 {name=p5 lab=VSTO}
C {iopin.sym} 0 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN l=0.6u w=10000u ng=1000 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0_0 lab=LX}
C {lab_pin.sym} 180 60 0 0 {name=l0_1 lab=GN}
C {lab_pin.sym} 220 90 0 0 {name=l0_2 lab=PB}
C {lab_pin.sym} 220 60 0 0 {name=l0_3 lab=VSS}
T {NMOS half carries the drain current near 0 V} 180 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 60 0 0 {name=MP l=0.5u w=12000u ng=1200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 90 0 0 {name=l1_0 lab=LX}
C {lab_pin.sym} 440 60 0 0 {name=l1_1 lab=GP}
C {lab_pin.sym} 480 30 0 0 {name=l1_2 lab=PB}
C {lab_pin.sym} 480 60 0 0 {name=l1_3 lab=VSTO}
T {PMOS half covers 1.3 to 2.6 V where the NMOS has no overdrive} 440 105 0 0 0.2 0.2 {}
