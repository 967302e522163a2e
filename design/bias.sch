v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {opin.sym} -200 160 0 0 {name=p5 lab=ENB}
C {opin.sym} -200 200 0 0 {name=p6 lab=VBL}
C {opin.sym} -200 240 0 0 {name=p7 lab=VBM}
C {opin.sym} -200 280 0 0 {name=p8 lab=VBN}
C {opin.sym} -200 320 0 0 {name=p9 lab=VBP}
C {opin.sym} -200 360 0 0 {name=p10 lab=VBPC}
C {opin.sym} -200 400 0 0 {name=p11 lab=VBLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1_0 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l1_1 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l1_3 lab=VSS}
T {enable inverter} 40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l2_0 lab=ENB}
C {lab_pin.sym} 500 0 0 0 {name=l2_1 lab=EN}
C {lab_pin.sym} 540 -30 0 1 {name=l2_2 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l2_3 lab=VDD}
T {enable inverter} 560 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MREF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l3_0 lab=IREF}
C {lab_pin.sym} 1020 0 0 0 {name=l3_1 lab=IREF}
C {lab_pin.sym} 1060 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l3_3 lab=VSS}
T {IREF diode, 50 uA, also the bbamp tail reference} 1080 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MSH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l4_0 lab=IREF}
C {lab_pin.sym} 1540 0 0 0 {name=l4_1 lab=ENB}
C {lab_pin.sym} 1580 30 0 1 {name=l4_2 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l4_3 lab=VSS}
T {sinks IREF when EN is low} 1600 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RBN w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l5_0 lab=IREF}
C {lab_pin.sym} 0 290 0 1 {name=l5_1 lab=VBN}
T {10000 ohm filter with CBN, the mirror gates take VBN so the bias tree sees no supply ripple} 40 305 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=CBN model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l6_0 lab=VBN}
C {lab_pin.sym} 520 290 0 1 {name=l6_1 lab=VSS}
T {4 pF VBN decoupling, 4 MHz corner} 560 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l7_0 lab=VBPD}
C {lab_pin.sym} 1020 260 0 0 {name=l7_1 lab=VBN}
C {lab_pin.sym} 1060 290 0 1 {name=l7_2 lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l7_3 lab=VSS}
T {50 uA into the VBP diode} 1080 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MDP l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l8_0 lab=VBPD}
C {lab_pin.sym} 1540 260 0 0 {name=l8_1 lab=VBPD}
C {lab_pin.sym} 1580 230 0 1 {name=l8_2 lab=VDD}
C {lab_pin.sym} 1580 260 0 1 {name=l8_3 lab=VDD}
T {VBP diode, bleed and replica reference, wide so that MNP keeps 0.4 V at ss_hot and VBP follows VDD} 1600 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l9_0 lab=VBP}
C {lab_pin.sym} -20 520 0 0 {name=l9_1 lab=EN}
C {lab_pin.sym} 20 490 0 1 {name=l9_2 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l9_3 lab=VDD}
T {pulls VBP to VDD when EN is low} 40 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RBP w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 1 {name=l10_0 lab=VBPD}
C {lab_pin.sym} 520 550 0 1 {name=l10_1 lab=VBP}
T {10000 ohm filter, so VBP follows VDD at 20 MHz} 560 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CBPF model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l11_0 lab=VBP}
C {lab_pin.sym} 1040 550 0 1 {name=l11_1 lab=VDD}
T {4 pF with RBP, 3 MHz corner, settles within the start-up time} 1080 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 520 0 0 {name=CBPCF model=cap_cmim w=8.165e-05 l=8.165e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 490 0 1 {name=l12_0 lab=VBPC}
C {lab_pin.sym} 1560 550 0 1 {name=l12_1 lab=VDD}
T {10 pF holds the cascode gate to VDD at 20 MHz, so the bleed sees no ripple} 1600 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l13_0 lab=VBL}
C {lab_pin.sym} -20 780 0 0 {name=l13_1 lab=VBN}
C {lab_pin.sym} 20 810 0 1 {name=l13_2 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l13_3 lab=VSS}
T {50 uA into the VBL diode} 40 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MDL l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l14_0 lab=VBL}
C {lab_pin.sym} 500 780 0 0 {name=l14_1 lab=VBL}
C {lab_pin.sym} 540 750 0 1 {name=l14_2 lab=VDD}
C {lab_pin.sym} 540 780 0 1 {name=l14_3 lab=VDD}
T {VBL diode, one assist unit} 560 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MUL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l15_0 lab=VBL}
C {lab_pin.sym} 1020 780 0 0 {name=l15_1 lab=EN}
C {lab_pin.sym} 1060 750 0 1 {name=l15_2 lab=VDD}
C {lab_pin.sym} 1060 780 0 1 {name=l15_3 lab=VDD}
T {pulls VBL to VDD when EN is low} 1080 825 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=CBL model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 1 {name=l16_0 lab=VBL}
C {lab_pin.sym} 1560 810 0 1 {name=l16_1 lab=VDD}
T {2 pF VBL decoupling to VDD} 1600 825 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RC w=1e-06 l=2.681e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l17_0 lab=VDD}
C {lab_pin.sym} 0 1070 0 1 {name=l17_1 lab=VC}
T {6999 ohm 0.35 V for M6 at 50 uA} 40 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=MDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l18_0 lab=VBPC}
C {lab_pin.sym} 500 1040 0 0 {name=l18_1 lab=VBPC}
C {lab_pin.sym} 540 1010 0 1 {name=l18_2 lab=VC}
C {lab_pin.sym} 540 1040 0 1 {name=l18_3 lab=VDD}
T {VBPC diode, one cascode unit} 560 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l19_0 lab=VBPC}
C {lab_pin.sym} 1020 1040 0 0 {name=l19_1 lab=VBN}
C {lab_pin.sym} 1060 1070 0 1 {name=l19_2 lab=VSS}
C {lab_pin.sym} 1060 1040 0 1 {name=l19_3 lab=VSS}
T {50 uA into the VBPC diode} 1080 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1040 0 0 {name=MUC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l20_0 lab=VBPC}
C {lab_pin.sym} 1540 1040 0 0 {name=l20_1 lab=EN}
C {lab_pin.sym} 1580 1010 0 1 {name=l20_2 lab=VDD}
C {lab_pin.sym} 1580 1040 0 1 {name=l20_3 lab=VDD}
T {pulls VBPC to VDD when EN is low} 1600 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPM l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l21_0 lab=VBMD}
C {lab_pin.sym} -20 1300 0 0 {name=l21_1 lab=VBP}
C {lab_pin.sym} 20 1270 0 1 {name=l21_2 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l21_3 lab=VDD}
T {100 uA into the M3 replica, 2 x the VBP diode} 40 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=M3D l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l22_0 lab=VBMD}
C {lab_pin.sym} 500 1300 0 0 {name=l22_1 lab=VBMD}
C {lab_pin.sym} 540 1330 0 1 {name=l22_2 lab=SM}
C {lab_pin.sym} 540 1300 0 1 {name=l22_3 lab=VSS}
T {M3 replica, one of its 20 fingers} 560 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1300 0 0 {name=RSD w=1e-06 l=2.82e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1270 0 1 {name=l23_0 lab=SM}
C {lab_pin.sym} 1040 1330 0 1 {name=l23_1 lab=VSS}
T {799 ohm RS replica, 20 x RS, rppd like RS} 1080 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MDM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l24_0 lab=VBM}
C {lab_pin.sym} 1540 1300 0 0 {name=l24_1 lab=ENB}
C {lab_pin.sym} 1580 1330 0 1 {name=l24_2 lab=VSS}
C {lab_pin.sym} 1580 1300 0 1 {name=l24_3 lab=VSS}
T {pulls VBM to VSS when EN is low} 1600 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RBF w=1e-06 l=1.908e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l25_0 lab=VBMD}
C {lab_pin.sym} 0 1590 0 1 {name=l25_1 lab=VBM}
T {5001 ohm filter, the replica follows VBP's ripple; 50 ns keeps the start-up short} 40 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 1560 0 0 {name=CBM model=cap_cmim w=8.165e-05 l=8.165e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l26_0 lab=VBM}
C {lab_pin.sym} 520 1590 0 1 {name=l26_1 lab=VSS}
T {10 pF VBM decoupling, 3 MHz corner with RBF, stiff against RB} 560 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=MPX l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l27_0 lab=VBLO}
C {lab_pin.sym} 1020 1560 0 0 {name=l27_1 lab=VBP}
C {lab_pin.sym} 1060 1530 0 1 {name=l27_2 lab=VDD}
C {lab_pin.sym} 1060 1560 0 1 {name=l27_3 lab=VDD}
T {8 x the VBP diode, 400 uA slews the LO coupling capacitors at start-up} 1080 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1560 0 0 {name=M4R l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 1 {name=l28_0 lab=VBLO}
C {lab_pin.sym} 1540 1560 0 0 {name=l28_1 lab=VBLO}
C {lab_pin.sym} 1580 1590 0 1 {name=l28_2 lab=XR}
C {lab_pin.sym} 1580 1560 0 1 {name=l28_3 lab=VSS}
T {switch replica, 8 of the 10 fingers of M4} 1600 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M3X l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l29_0 lab=XR}
C {lab_pin.sym} -20 1820 0 0 {name=l29_1 lab=XR}
C {lab_pin.sym} 20 1850 0 1 {name=l29_2 lab=SX}
C {lab_pin.sym} 20 1820 0 1 {name=l29_3 lab=VSS}
T {node X replica at 1/8 of the density of M3, so that M3 keeps its margin} 40 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 1820 0 0 {name=RSX w=8e-06 l=2.81e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1790 0 1 {name=l30_0 lab=SX}
C {lab_pin.sym} 520 1850 0 1 {name=l30_1 lab=VSS}
T {100 ohm RS replica, 40 mV at 400 uA} 560 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=MDX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l31_0 lab=VBLO}
C {lab_pin.sym} 1020 1820 0 0 {name=l31_1 lab=ENB}
C {lab_pin.sym} 1060 1850 0 1 {name=l31_2 lab=VSS}
C {lab_pin.sym} 1060 1820 0 1 {name=l31_3 lab=VSS}
T {pulls VBLO to VSS when EN is low} 1080 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1820 0 0 {name=CBLO model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 1 {name=l32_0 lab=VBLO}
C {lab_pin.sym} 1560 1850 0 1 {name=l32_1 lab=VSS}
T {2 pF VBLO decoupling, holds the LO common mode} 1600 1865 0 0 0.18 0.18 {}
