v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {ipin.sym} 0 20 0 0 {name=p2 lab=EN_H}
C {ipin.sym} 0 40 0 0 {name=p3 lab=READY_H}
C {ipin.sym} 0 60 0 0 {name=p4 lab=PBAT_G}
C {ipin.sym} 0 80 0 0 {name=p5 lab=PINV_G}
C {opin.sym} 0 100 0 0 {name=p6 lab=SAFE_H}
C {opin.sym} 0 120 0 0 {name=p7 lab=FAULT_H}
C {ipin.sym} 0 140 0 0 {name=p8 lab=VBN}
C {ipin.sym} 0 160 0 0 {name=p9 lab=VBP}
C {iopin.sym} 0 180 0 0 {name=p10 lab=VCTL}
C {iopin.sym} 0 200 0 0 {name=p11 lab=VSS}
C {ipin.sym} 0 220 0 0 {name=p12 lab=ENTRY_DONE_H}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 60 0 0 {name=MP_vdd l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l0_0 lab=vdd_low}
C {lab_pin.sym} 180 60 0 0 {name=l0_1 lab=VBP}
C {lab_pin.sym} 220 30 0 0 {name=l0_2 lab=VCTL}
C {lab_pin.sym} 220 60 0 0 {name=l0_3 lab=VCTL}
T {half unit current, 5 nA pulls vdd_low up unless VDD is present} 180 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 60 0 0 {name=MN_vdd l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l1_0 lab=vdd_low}
C {lab_pin.sym} 440 60 0 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 480 90 0 0 {name=l1_2 lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l1_3 lab=VSS}
T {weakest practical device, sinks 5 nA at VDD of 0.56 to 0.73 V over the corners} 440 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 60 0 0 {name=MN_vdd_ok l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l2_0 lab=vdd_ok}
C {lab_pin.sym} 700 60 0 0 {name=l2_1 lab=vdd_low}
C {lab_pin.sym} 740 90 0 0 {name=l2_2 lab=VSS}
C {lab_pin.sym} 740 60 0 0 {name=l2_3 lab=VSS}
T {long devices limit crowbar while vdd_low slews} 700 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 60 0 0 {name=MP_vdd_ok l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 90 0 0 {name=l3_0 lab=vdd_ok}
C {lab_pin.sym} 960 60 0 0 {name=l3_1 lab=vdd_low}
C {lab_pin.sym} 1000 30 0 0 {name=l3_2 lab=VCTL}
C {lab_pin.sym} 1000 60 0 0 {name=l3_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 200 0 0 {name=MP_wd l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l10_0 lab=wd_top}
C {lab_pin.sym} 1220 200 0 0 {name=l10_1 lab=PBAT_G}
C {lab_pin.sym} 1260 170 0 0 {name=l10_2 lab=VCTL}
C {lab_pin.sym} 1260 200 0 0 {name=l10_3 lab=VCTL}
T {PBAT's timer, no current through the RC while PBAT is open} 1220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=R_wd w=0.5e-6 l=118e-6 model=rhigh body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l11_0 lab=wd_top}
C {lab_pin.sym} 1500 230 0 0 {name=l11_1 lab=wd}
T {1.75 Mohm, RC of 3.5 us} 1480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 340 0 0 {name=C_wd model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=l12_0 lab=wd}
C {lab_pin.sym} 200 370 0 0 {name=l12_1 lab=VSS}
T {2 pF} 180 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 340 0 0 {name=MN_wd l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 0 {name=l13_0 lab=wd}
C {lab_pin.sym} 440 340 0 0 {name=l13_1 lab=PBAT_G}
C {lab_pin.sym} 480 370 0 0 {name=l13_2 lab=VSS}
C {lab_pin.sym} 480 340 0 0 {name=l13_3 lab=VSS}
T {resets PBAT's timer while PBAT is open} 440 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 340 0 0 {name=MN_wd1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 0 {name=l14_0 lab=wd_b}
C {lab_pin.sym} 700 340 0 0 {name=l14_1 lab=wd}
C {lab_pin.sym} 740 370 0 0 {name=l14_2 lab=VSS}
C {lab_pin.sym} 740 340 0 0 {name=l14_3 lab=VSS}
T {long devices limit crowbar on the slow ramp} 700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 340 0 0 {name=MP_wd1 l=2u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l15_0 lab=wd_b}
C {lab_pin.sym} 960 340 0 0 {name=l15_1 lab=wd}
C {lab_pin.sym} 1000 310 0 0 {name=l15_2 lab=wd_s}
C {lab_pin.sym} 1000 340 0 0 {name=l15_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 340 0 0 {name=MN_wd2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 310 0 0 {name=l16_0 lab=expired}
C {lab_pin.sym} 1220 340 0 0 {name=l16_1 lab=wd_b}
C {lab_pin.sym} 1260 370 0 0 {name=l16_2 lab=VSS}
C {lab_pin.sym} 1260 340 0 0 {name=l16_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 340 0 0 {name=MP_wd2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l17_0 lab=expired}
C {lab_pin.sym} 1480 340 0 0 {name=l17_1 lab=wd_b}
C {lab_pin.sym} 1520 310 0 0 {name=l17_2 lab=VCTL}
C {lab_pin.sym} 1520 340 0 0 {name=l17_3 lab=VCTL}
T {PINV has a timer of its own, so a trip that hands LY from PBAT to PINV starts a new one} 180 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1180 0 0 {name=MP_wdi l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1210 0 0 {name=l50_0 lab=wdi_top}
C {lab_pin.sym} 180 1180 0 0 {name=l50_1 lab=PINV_G}
C {lab_pin.sym} 220 1150 0 0 {name=l50_2 lab=VCTL}
C {lab_pin.sym} 220 1180 0 0 {name=l50_3 lab=VCTL}
C {sg13g2_pr/rhigh.sym} 460 1180 0 0 {name=R_wdi w=0.5e-6 l=118e-6 model=rhigh body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 460 1150 0 0 {name=l51_0 lab=wdi_top}
C {lab_pin.sym} 460 1210 0 0 {name=l51_1 lab=wdi}
C {sg13g2_pr/cap_cmim.sym} 720 1180 0 0 {name=C_wdi model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 0 {name=l52_0 lab=wdi}
C {lab_pin.sym} 720 1210 0 0 {name=l52_1 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1180 0 0 {name=MN_wdi l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1150 0 0 {name=l53_0 lab=wdi}
C {lab_pin.sym} 960 1180 0 0 {name=l53_1 lab=PINV_G}
C {lab_pin.sym} 1000 1210 0 0 {name=l53_2 lab=VSS}
C {lab_pin.sym} 1000 1180 0 0 {name=l53_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1180 0 0 {name=MN_wdi1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 0 {name=l54_0 lab=wd_b}
C {lab_pin.sym} 1220 1180 0 0 {name=l54_1 lab=wdi}
C {lab_pin.sym} 1260 1210 0 0 {name=l54_2 lab=VSS}
C {lab_pin.sym} 1260 1180 0 0 {name=l54_3 lab=VSS}
T {either timer expiring pulls wd_b low} 1220 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1180 0 0 {name=MP_wdi1 l=2u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1210 0 0 {name=l55_0 lab=wd_s}
C {lab_pin.sym} 1480 1180 0 0 {name=l55_1 lab=wdi}
C {lab_pin.sym} 1520 1150 0 0 {name=l55_2 lab=VCTL}
C {lab_pin.sym} 1520 1180 0 0 {name=l55_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MN_en l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l18_0 lab=en_b}
C {lab_pin.sym} 180 480 0 0 {name=l18_1 lab=EN_H}
C {lab_pin.sym} 220 510 0 0 {name=l18_2 lab=VSS}
C {lab_pin.sym} 220 480 0 0 {name=l18_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 480 0 0 {name=MP_en l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l19_0 lab=en_b}
C {lab_pin.sym} 440 480 0 0 {name=l19_1 lab=EN_H}
C {lab_pin.sym} 480 450 0 0 {name=l19_2 lab=VCTL}
C {lab_pin.sym} 480 480 0 0 {name=l19_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MP_fault0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l20_0 lab=fault_s0}
C {lab_pin.sym} 700 480 0 0 {name=l20_1 lab=en_b}
C {lab_pin.sym} 740 450 0 0 {name=l20_2 lab=VCTL}
C {lab_pin.sym} 740 480 0 0 {name=l20_3 lab=VCTL}
T {fault latch, cleared while EN_H is low} 700 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 480 0 0 {name=MP_fault1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=l21_0 lab=fault}
C {lab_pin.sym} 960 480 0 0 {name=l21_1 lab=fault_b}
C {lab_pin.sym} 1000 450 0 0 {name=l21_2 lab=fault_s0}
C {lab_pin.sym} 1000 480 0 0 {name=l21_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 480 0 0 {name=MN_fault0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 0 {name=l22_0 lab=fault}
C {lab_pin.sym} 1220 480 0 0 {name=l22_1 lab=en_b}
C {lab_pin.sym} 1260 510 0 0 {name=l22_2 lab=VSS}
C {lab_pin.sym} 1260 480 0 0 {name=l22_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MN_fault1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l23_0 lab=fault}
C {lab_pin.sym} 1480 480 0 0 {name=l23_1 lab=fault_b}
C {lab_pin.sym} 1520 510 0 0 {name=l23_2 lab=VSS}
C {lab_pin.sym} 1520 480 0 0 {name=l23_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 620 0 0 {name=MP_fault_b0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l24_0 lab=fault_b_s0}
C {lab_pin.sym} 180 620 0 0 {name=l24_1 lab=expired}
C {lab_pin.sym} 220 590 0 0 {name=l24_2 lab=VCTL}
C {lab_pin.sym} 220 620 0 0 {name=l24_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 620 0 0 {name=MP_fault_b1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 650 0 0 {name=l25_0 lab=fault_b}
C {lab_pin.sym} 440 620 0 0 {name=l25_1 lab=fault}
C {lab_pin.sym} 480 590 0 0 {name=l25_2 lab=fault_b_s0}
C {lab_pin.sym} 480 620 0 0 {name=l25_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 620 0 0 {name=MN_fault_b0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 590 0 0 {name=l26_0 lab=fault_b}
C {lab_pin.sym} 700 620 0 0 {name=l26_1 lab=expired}
C {lab_pin.sym} 740 650 0 0 {name=l26_2 lab=VSS}
C {lab_pin.sym} 740 620 0 0 {name=l26_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 620 0 0 {name=MN_fault_b1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 590 0 0 {name=l27_0 lab=fault_b}
C {lab_pin.sym} 960 620 0 0 {name=l27_1 lab=fault}
C {lab_pin.sym} 1000 650 0 0 {name=l27_2 lab=VSS}
C {lab_pin.sym} 1000 620 0 0 {name=l27_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 620 0 0 {name=MN_run0 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 590 0 0 {name=l28_0 lab=run_s0}
C {lab_pin.sym} 1220 620 0 0 {name=l28_1 lab=fault_b}
C {lab_pin.sym} 1260 650 0 0 {name=l28_2 lab=run_e}
C {lab_pin.sym} 1260 620 0 0 {name=l28_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 620 0 0 {name=MN_run1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 590 0 0 {name=l29_0 lab=run_s1}
C {lab_pin.sym} 1480 620 0 0 {name=l29_1 lab=vdd_ok}
C {lab_pin.sym} 1520 650 0 0 {name=l29_2 lab=run_s0}
C {lab_pin.sym} 1520 620 0 0 {name=l29_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 760 0 0 {name=MN_run2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l30_0 lab=run_s2}
C {lab_pin.sym} 180 760 0 0 {name=l30_1 lab=READY_H}
C {lab_pin.sym} 220 790 0 0 {name=l30_2 lab=run_s1}
C {lab_pin.sym} 220 760 0 0 {name=l30_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 760 0 0 {name=MN_run3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 0 {name=l31_0 lab=safe}
C {lab_pin.sym} 440 760 0 0 {name=l31_1 lab=EN_H}
C {lab_pin.sym} 480 790 0 0 {name=l31_2 lab=run_s2}
C {lab_pin.sym} 480 760 0 0 {name=l31_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 760 0 0 {name=MP_run0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 790 0 0 {name=l32_0 lab=safe}
C {lab_pin.sym} 700 760 0 0 {name=l32_1 lab=EN_H}
C {lab_pin.sym} 740 730 0 0 {name=l32_2 lab=VCTL}
C {lab_pin.sym} 740 760 0 0 {name=l32_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 760 0 0 {name=MP_run1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 790 0 0 {name=l33_0 lab=safe}
C {lab_pin.sym} 960 760 0 0 {name=l33_1 lab=READY_H}
C {lab_pin.sym} 1000 730 0 0 {name=l33_2 lab=VCTL}
C {lab_pin.sym} 1000 760 0 0 {name=l33_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 760 0 0 {name=MP_run2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 790 0 0 {name=l34_0 lab=safe}
C {lab_pin.sym} 1220 760 0 0 {name=l34_1 lab=vdd_ok}
C {lab_pin.sym} 1260 730 0 0 {name=l34_2 lab=VCTL}
C {lab_pin.sym} 1260 760 0 0 {name=l34_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 760 0 0 {name=MP_run3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 0 {name=l35_0 lab=safe}
C {lab_pin.sym} 1480 760 0 0 {name=l35_1 lab=fault_b}
C {lab_pin.sym} 1520 730 0 0 {name=l35_2 lab=VCTL}
C {lab_pin.sym} 1520 760 0 0 {name=l35_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MN_safe1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l36_0 lab=safe_b}
C {lab_pin.sym} 180 900 0 0 {name=l36_1 lab=safe}
C {lab_pin.sym} 220 930 0 0 {name=l36_2 lab=VSS}
C {lab_pin.sym} 220 900 0 0 {name=l36_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 900 0 0 {name=MP_safe1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l37_0 lab=safe_b}
C {lab_pin.sym} 440 900 0 0 {name=l37_1 lab=safe}
C {lab_pin.sym} 480 870 0 0 {name=l37_2 lab=VCTL}
C {lab_pin.sym} 480 900 0 0 {name=l37_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=MN_safe2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l38_0 lab=SAFE_H}
C {lab_pin.sym} 700 900 0 0 {name=l38_1 lab=safe_b}
C {lab_pin.sym} 740 930 0 0 {name=l38_2 lab=VSS}
C {lab_pin.sym} 740 900 0 0 {name=l38_3 lab=VSS}
T {drives the SAFE_H inputs of nine drivers} 700 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 900 0 0 {name=MP_safe2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l39_0 lab=SAFE_H}
C {lab_pin.sym} 960 900 0 0 {name=l39_1 lab=safe_b}
C {lab_pin.sym} 1000 870 0 0 {name=l39_2 lab=VCTL}
C {lab_pin.sym} 1000 900 0 0 {name=l39_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 900 0 0 {name=MN_fault_out1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l40_0 lab=fault_n}
C {lab_pin.sym} 1220 900 0 0 {name=l40_1 lab=fault}
C {lab_pin.sym} 1260 930 0 0 {name=l40_2 lab=VSS}
C {lab_pin.sym} 1260 900 0 0 {name=l40_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MP_fault_out1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l41_0 lab=fault_n}
C {lab_pin.sym} 1480 900 0 0 {name=l41_1 lab=fault}
C {lab_pin.sym} 1520 870 0 0 {name=l41_2 lab=VCTL}
C {lab_pin.sym} 1520 900 0 0 {name=l41_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 0 0 {name=MN_fault_out2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l42_0 lab=FAULT_H}
C {lab_pin.sym} 180 1040 0 0 {name=l42_1 lab=fault_n}
C {lab_pin.sym} 220 1070 0 0 {name=l42_2 lab=VSS}
C {lab_pin.sym} 220 1040 0 0 {name=l42_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1040 0 0 {name=MP_fault_out2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l43_0 lab=FAULT_H}
C {lab_pin.sym} 440 1040 0 0 {name=l43_1 lab=fault_n}
C {lab_pin.sym} 480 1010 0 0 {name=l43_2 lab=VCTL}
C {lab_pin.sym} 480 1040 0 0 {name=l43_3 lab=VCTL}
C {sg13g2_pr/cap_cmim.sym} 720 1040 0 0 {name=C_safe model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l44_0 lab=SAFE_H}
C {lab_pin.sym} 720 1070 0 0 {name=l44_1 lab=VSS}
T {1 pF, six times the drivers' inputs, against their kicks at every request edge} 700 1085 0 0 0.2 0.2 {}
T {both latch nodes carry capacitance tilted to the clear state, so a long time step cannot land the latch set} 180 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1320 0 0 {name=C_fault model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1290 0 0 {name=l56_0 lab=fault}
C {lab_pin.sym} 200 1350 0 0 {name=l56_1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1320 0 0 {name=C_fault_b model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1290 0 0 {name=l57_0 lab=fault_b}
C {lab_pin.sym} 460 1350 0 0 {name=l57_1 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 0 0 {name=MN_entry l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l90_0 lab=run_e}
C {lab_pin.sym} 180 1520 0 0 {name=l90_1 lab=ENTRY_DONE_H}
C {lab_pin.sym} 220 1550 0 0 {name=l90_2 lab=VSS}
C {lab_pin.sym} 220 1520 0 0 {name=l90_3 lab=VSS}
T {SAFE is released only after the entry sequence} 140 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1520 0 0 {name=MN_released l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1490 0 0 {name=l91_0 lab=run_e}
C {lab_pin.sym} 440 1520 0 0 {name=l91_1 lab=safe_b}
C {lab_pin.sym} 480 1550 0 0 {name=l91_2 lab=VSS}
C {lab_pin.sym} 480 1520 0 0 {name=l91_3 lab=VSS}
T {once released, ENTRY_DONE_H falling does not force SAFE again} 400 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1520 0 0 {name=MP_entry l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1550 0 0 {name=l92_0 lab=run_p}
C {lab_pin.sym} 700 1520 0 0 {name=l92_1 lab=ENTRY_DONE_H}
C {lab_pin.sym} 740 1490 0 0 {name=l92_2 lab=VCTL}
C {lab_pin.sym} 740 1520 0 0 {name=l92_3 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1520 0 0 {name=MP_released l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1550 0 0 {name=l93_0 lab=safe}
C {lab_pin.sym} 960 1520 0 0 {name=l93_1 lab=safe_b}
C {lab_pin.sym} 1000 1490 0 0 {name=l93_2 lab=run_p}
C {lab_pin.sym} 1000 1520 0 0 {name=l93_3 lab=VCTL}
