v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=REQ_H}
C {ipin.sym} 0 20 0 0 {name=p2 lab=SAFE_H}
C {ipin.sym} 0 40 0 0 {name=p3 lab=TRIP_H}
C {ipin.sym} 0 60 0 0 {name=p4 lab=PINV_H}
C {ipin.sym} 0 80 0 0 {name=p5 lab=PBAT_G}
C {ipin.sym} 0 100 0 0 {name=p6 lab=PINV_G}
C {opin.sym} 0 120 0 0 {name=p7 lab=G}
C {iopin.sym} 0 140 0 0 {name=p8 lab=VCTL}
C {iopin.sym} 0 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN_pinvb l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0_0 lab=pinv_b}
C {lab_pin.sym} 180 60 0 0 {name=l0_1 lab=PINV_H}
C {lab_pin.sym} 220 90 0 0 {name=l0_2 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 60 0 0 {name=MP_pinvb l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l1_0 lab=VCTL}
C {lab_pin.sym} 440 60 0 0 {name=l1_1 lab=PINV_H}
C {lab_pin.sym} 480 90 0 0 {name=l1_2 lab=pinv_b}
C {lab_pin.sym} 480 60 0 0 {name=l1_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 60 0 0 {name=MP_req l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l2_0 lab=VCTL}
C {lab_pin.sym} 700 60 0 0 {name=l2_1 lab=REQ_H}
C {lab_pin.sym} 740 90 0 0 {name=l2_2 lab=u1}
C {lab_pin.sym} 740 60 0 0 {name=l2_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 60 0 0 {name=MP_safe l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l3_0 lab=u1}
C {lab_pin.sym} 960 60 0 0 {name=l3_1 lab=SAFE_H}
C {lab_pin.sym} 1000 90 0 0 {name=l3_2 lab=u2}
C {lab_pin.sym} 1000 60 0 0 {name=l3_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 60 0 0 {name=MP_trip l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l4_0 lab=u2}
C {lab_pin.sym} 1220 60 0 0 {name=l4_1 lab=TRIP_H}
C {lab_pin.sym} 1260 90 0 0 {name=l4_2 lab=close_b}
C {lab_pin.sym} 1260 60 0 0 {name=l4_3 lab=VCTL}
T {TRIP_H clamps LY to ground at once unless PINV takes it} 1220 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 60 0 0 {name=MP_pinv_b l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l5_0 lab=u2}
C {lab_pin.sym} 1480 60 0 0 {name=l5_1 lab=pinv_b}
C {lab_pin.sym} 1520 90 0 0 {name=l5_2 lab=close_b}
C {lab_pin.sym} 1520 60 0 0 {name=l5_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN_req l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l6_0 lab=close_b}
C {lab_pin.sym} 180 200 0 0 {name=l6_1 lab=REQ_H}
C {lab_pin.sym} 220 230 0 0 {name=l6_2 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l6_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=MN_safe l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l7_0 lab=close_b}
C {lab_pin.sym} 440 200 0 0 {name=l7_1 lab=SAFE_H}
C {lab_pin.sym} 480 230 0 0 {name=l7_2 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l7_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN_trip l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l8_0 lab=close_b}
C {lab_pin.sym} 700 200 0 0 {name=l8_1 lab=TRIP_H}
C {lab_pin.sym} 740 230 0 0 {name=l8_2 lab=t1}
C {lab_pin.sym} 740 200 0 0 {name=l8_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=MN_pinv_b l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l9_0 lab=t1}
C {lab_pin.sym} 960 200 0 0 {name=l9_1 lab=pinv_b}
C {lab_pin.sym} 1000 230 0 0 {name=l9_2 lab=VSS}
C {lab_pin.sym} 1000 200 0 0 {name=l9_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 200 0 0 {name=MN_1 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l10_0 lab=n1}
C {lab_pin.sym} 1220 200 0 0 {name=l10_1 lab=close_b}
C {lab_pin.sym} 1260 230 0 0 {name=l10_2 lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=l10_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MP_1 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l11_0 lab=VCTL}
C {lab_pin.sym} 1480 200 0 0 {name=l11_1 lab=close_b}
C {lab_pin.sym} 1520 230 0 0 {name=l11_2 lab=n1}
C {lab_pin.sym} 1520 200 0 0 {name=l11_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 340 0 0 {name=MN_2 l=0.6u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l12_0 lab=n2}
C {lab_pin.sym} 180 340 0 0 {name=l12_1 lab=n1}
C {lab_pin.sym} 220 370 0 0 {name=l12_2 lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l12_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 340 0 0 {name=MP_2 l=0.5u w=37.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 0 {name=l13_0 lab=VCTL}
C {lab_pin.sym} 440 340 0 0 {name=l13_1 lab=n1}
C {lab_pin.sym} 480 370 0 0 {name=l13_2 lab=n2}
C {lab_pin.sym} 480 340 0 0 {name=l13_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 340 0 0 {name=MP_pbat l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 0 {name=l14_0 lab=VCTL}
C {lab_pin.sym} 700 340 0 0 {name=l14_1 lab=PBAT_G}
C {lab_pin.sym} 740 370 0 0 {name=l14_2 lab=p_on}
C {lab_pin.sym} 740 340 0 0 {name=l14_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 340 0 0 {name=MP_pinv l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 310 0 0 {name=l15_0 lab=VCTL}
C {lab_pin.sym} 960 340 0 0 {name=l15_1 lab=PINV_G}
C {lab_pin.sym} 1000 370 0 0 {name=l15_2 lab=p_on}
C {lab_pin.sym} 1000 340 0 0 {name=l15_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 340 0 0 {name=MN_pbat l=0.6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 310 0 0 {name=l16_0 lab=p_on}
C {lab_pin.sym} 1220 340 0 0 {name=l16_1 lab=PBAT_G}
C {lab_pin.sym} 1260 370 0 0 {name=l16_2 lab=x1}
C {lab_pin.sym} 1260 340 0 0 {name=l16_3 lab=VSS}
T {interlock releases as PBAT_G passes about VCTL/2, so NY holds LY while PBAT opens} 1220 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 340 0 0 {name=MN_pinv l=0.6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 0 {name=l17_0 lab=x1}
C {lab_pin.sym} 1480 340 0 0 {name=l17_1 lab=PINV_G}
C {lab_pin.sym} 1520 370 0 0 {name=l17_2 lab=VSS}
C {lab_pin.sym} 1520 340 0 0 {name=l17_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MN_3 l=0.6u w=75u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l18_0 lab=G}
C {lab_pin.sym} 180 480 0 0 {name=l18_1 lab=n2}
C {lab_pin.sym} 220 510 0 0 {name=l18_2 lab=VSS}
C {lab_pin.sym} 220 480 0 0 {name=l18_3 lab=VSS}
T {last stage for the 1 mm NY} 180 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 480 0 0 {name=MP_il l=0.5u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l19_0 lab=VCTL}
C {lab_pin.sym} 440 480 0 0 {name=l19_1 lab=p_on}
C {lab_pin.sym} 480 510 0 0 {name=l19_2 lab=pull_s}
C {lab_pin.sym} 480 480 0 0 {name=l19_3 lab=VCTL}
T {interlock in the last stage, so the request can arm the chain early} 440 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MP_3 l=0.5u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l20_0 lab=pull_s}
C {lab_pin.sym} 700 480 0 0 {name=l20_1 lab=n2}
C {lab_pin.sym} 740 510 0 0 {name=l20_2 lab=G}
C {lab_pin.sym} 740 480 0 0 {name=l20_3 lab=VCTL}
