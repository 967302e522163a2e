v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ENB}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VBL}
C {ipin.sym} -200 160 0 0 {name=p5 lab=RFI}
C {iopin.sym} -200 200 0 0 {name=p6 lab=S1}
C {iopin.sym} -200 240 0 0 {name=p7 lab=D1}
C {iopin.sym} -200 280 0 0 {name=p8 lab=L2}
C {iopin.sym} -200 320 0 0 {name=p9 lab=S2}
C {opin.sym} -200 360 0 0 {name=p10 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1_0 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l1_1 lab=ENB}
C {lab_pin.sym} 20 -30 0 1 {name=l1_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l1_3 lab=VDD}
T {header, 25 mV drop at the 4.8 mA that RD1 and RD2 draw} 40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CDL model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l2_0 lab=VDDL}
C {lab_pin.sym} 520 30 0 1 {name=l2_1 lab=VSS}
T {4 pF LNA rail decoupling} 560 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CIN model=cap_cmim w=5.774e-05 l=5.774e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l3_0 lab=RFI}
C {lab_pin.sym} 1040 30 0 1 {name=l3_1 lab=G1}
T {5 pF input DC block, 8 ohm at 4 GHz} 1080 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M1 l=0.13u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l4_0 lab=D1}
C {lab_pin.sym} 1540 0 0 0 {name=l4_1 lab=G1}
C {lab_pin.sym} 1580 30 0 1 {name=l4_2 lab=S1}
C {lab_pin.sym} 1580 0 0 1 {name=l4_3 lab=VSS}
T {gm1 near 60 mS at 5 mA, so gm1 x 50 ohm is 3 (at 240u it was 52 mS)} 1600 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RF1 w=4e-06 l=7.74e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l5_0 lab=D1}
C {lab_pin.sym} 0 290 0 1 {name=l5_1 lab=G1}
T {520 ohm sets Rin near 50 ohm with gm1, and the self-bias. Large for its noise (NF 6.2 dB at ss_hot with 280 ohm)} 40 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RD1 w=4e-06 l=2.97e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 1 {name=l6_0 lab=VDDL}
C {lab_pin.sym} 520 290 0 1 {name=l6_1 lab=D1}
T {210 ohm half of the stage current} 560 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MA1 l=0.26u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l7_0 lab=D1}
C {lab_pin.sym} 1020 260 0 0 {name=l7_1 lab=VBL}
C {lab_pin.sym} 1060 230 0 1 {name=l7_2 lab=VDD}
C {lab_pin.sym} 1060 260 0 1 {name=l7_3 lab=VDD}
T {assist, 60 x the VBL diode, 3 mA, holds gm1 and the noise figure at ss_hot} 1080 305 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 260 0 0 {name=CDC2 model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l8_0 lab=L2}
C {lab_pin.sym} 1560 290 0 1 {name=l8_1 lab=G2}
T {2 pF inter-stage DC block, each stage self-biases} 1600 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M2 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l9_0 lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l9_1 lab=G2}
C {lab_pin.sym} 20 550 0 1 {name=l9_2 lab=S2}
C {lab_pin.sym} 20 520 0 1 {name=l9_3 lab=VSS}
T {3.9 mA stage, wide so that stage 2 adds little noise once its gain is cut} 40 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RF2 w=2e-06 l=4.36e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 1 {name=l10_0 lab=OUT}
C {lab_pin.sym} 520 550 0 1 {name=l10_1 lab=G2}
T {600 ohm shunt feedback, sets the self-bias and the gain flatness} 560 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RD2 w=4e-06 l=5.28e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 490 0 1 {name=l11_0 lab=VDDL}
C {lab_pin.sym} 1040 550 0 1 {name=l11_1 lab=OUT}
T {360 ohm two fifths of the stage current} 1080 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RLD w=4e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 490 0 1 {name=l12_0 lab=OUT}
C {lab_pin.sym} 1560 550 0 1 {name=l12_1 lab=LD}
T {80 ohm AC load, takes the excess gain out of stage 2 with no DC drop, LNA about 12.5 dB at tt} 1600 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CLD model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l13_0 lab=LD}
C {lab_pin.sym} 0 810 0 1 {name=l13_1 lab=VSS}
T {2 pF DC block of RLD, 20 ohm at 4 GHz} 40 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MA2 l=0.26u w=90u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l14_0 lab=OUT}
C {lab_pin.sym} 500 780 0 0 {name=l14_1 lab=VBL}
C {lab_pin.sym} 540 750 0 1 {name=l14_2 lab=VDD}
C {lab_pin.sym} 540 780 0 1 {name=l14_3 lab=VDD}
T {assist, 45 x the VBL diode, 2.25 mA} 560 825 0 0 0.18 0.18 {}
