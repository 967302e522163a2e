v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=RF}
C {ipin.sym} -200 120 0 0 {name=p4 lab=LOP}
C {ipin.sym} -200 160 0 0 {name=p5 lab=LON}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VBM}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VBP}
C {ipin.sym} -200 280 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -200 320 0 0 {name=p9 lab=VBLO}
C {opin.sym} -200 360 0 0 {name=p10 lab=IFP}
C {opin.sym} -200 400 0 0 {name=p11 lab=IFN}
C {iopin.sym} -200 440 0 0 {name=p12 lab=X}
C {iopin.sym} -200 480 0 0 {name=p13 lab=S3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1_0 lab=RF}
C {lab_pin.sym} 0 30 0 1 {name=l1_1 lab=G3}
T {0.6 pF coupling, corner near 220 MHz with RB, large against the 80 fF of G3 wiring in the drawn core} 40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RB w=1e-06 l=2.05e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l2_0 lab=VBM}
C {lab_pin.sym} 520 30 0 1 {name=l2_1 lab=G3}
T {600 ohm bias feed from VBM, low so that the LNA output's 20 MHz ripple through CC barely moves G3; 9 x CC's reactance at 4 GHz} 560 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l3_0 lab=X}
C {lab_pin.sym} 1020 0 0 0 {name=l3_1 lab=G3}
C {lab_pin.sym} 1060 30 0 1 {name=l3_2 lab=S3}
C {lab_pin.sym} 1060 0 0 1 {name=l3_3 lab=VSS}
T {2 mA, 20 x the VBM replica} 1080 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RS w=8e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l4_0 lab=S3}
C {lab_pin.sym} 1560 30 0 1 {name=l4_1 lab=VSS}
T {40 ohm degeneration, 70 mV at 1.8 mA, linearises M3; rppd, whose value barely moves with temperature} 1600 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M4 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5_0 lab=IFN}
C {lab_pin.sym} -20 260 0 0 {name=l5_1 lab=LOP}
C {lab_pin.sym} 20 290 0 1 {name=l5_2 lab=X}
C {lab_pin.sym} 20 260 0 1 {name=l5_3 lab=VSS}
T {0.5 mA each at the LO crossing, 10 x the VBLO replica} 40 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l6_0 lab=IFP}
C {lab_pin.sym} 500 260 0 0 {name=l6_1 lab=LON}
C {lab_pin.sym} 540 290 0 1 {name=l6_2 lab=X}
C {lab_pin.sym} 540 260 0 1 {name=l6_3 lab=VSS}
T {matched to M4} 560 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RLOP w=1e-06 l=7.47e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 1 {name=l7_0 lab=LOP}
C {lab_pin.sym} 1040 290 0 1 {name=l7_1 lab=VBLO}
T {2001 ohm LO pin self-bias, 20 ns with a 10 pF coupling capacitor} 1080 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=RLON w=1e-06 l=7.47e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 230 0 1 {name=l8_0 lab=LON}
C {lab_pin.sym} 1560 290 0 1 {name=l8_1 lab=VBLO}
T {2001 ohm LO pin self-bias} 1600 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M6 l=0.5u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l9_0 lab=Y}
C {lab_pin.sym} -20 520 0 0 {name=l9_1 lab=VBP}
C {lab_pin.sym} 20 490 0 1 {name=l9_2 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l9_3 lab=VDD}
T {1 mA bleed, half of M3, 20 x the VBP diode} 40 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=M6C l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l10_0 lab=X}
C {lab_pin.sym} 500 520 0 0 {name=l10_1 lab=VBPC}
C {lab_pin.sym} 540 490 0 1 {name=l10_2 lab=Y}
C {lab_pin.sym} 540 520 0 1 {name=l10_3 lab=VDD}
T {cascode, keeps node X small and the bleed stiff, wide for a low VSD} 560 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CBP model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l11_0 lab=VBP}
C {lab_pin.sym} 1040 550 0 1 {name=l11_1 lab=VDD}
T {1 pF holds VSG of M6 against supply ripple} 1080 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 520 0 0 {name=CBPC model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 490 0 1 {name=l12_0 lab=VBPC}
C {lab_pin.sym} 1560 550 0 1 {name=l12_1 lab=VDD}
T {1 pF holds the cascode gate to VDD} 1600 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RL1 w=2e-06 l=3.59e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l13_0 lab=VDD}
C {lab_pin.sym} 0 810 0 1 {name=l13_1 lab=IFP}
T {500 ohm mixer gain after the LNA cut, 0.25 V drop} 40 825 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RL2 w=2e-06 l=3.59e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 1 {name=l14_0 lab=VDD}
C {lab_pin.sym} 520 810 0 1 {name=l14_1 lab=IFN}
T {500 ohm matched to RL1} 560 825 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=CIF model=cap_cmim w=1.342e-05 l=1.342e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l15_0 lab=IFP}
C {lab_pin.sym} 1040 810 0 1 {name=l15_1 lab=IFN}
T {0.27 pF differential pole near 600 MHz with RL, LO rejection} 1080 825 0 0 0.18 0.18 {}
