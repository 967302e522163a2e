v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 240 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CAP model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1_0 lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=l1_1 lab=GP}
T {2 pF AC coupling, 8 MHz corner with RGP, keeps the held-LO imbalance off the pair} 40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CAN model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l2_0 lab=INN}
C {lab_pin.sym} 520 30 0 1 {name=l2_1 lab=GN}
T {2 pF matched to CAP} 560 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RGP w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l3_0 lab=VBG}
C {lab_pin.sym} 1040 30 0 1 {name=l3_1 lab=GP}
T {10000 ohm gate bias from the replica, far above the mixer's 500 ohm} 1080 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RGN w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l4_0 lab=VBG}
C {lab_pin.sym} 1560 30 0 1 {name=l4_1 lab=GN}
T {10000 ohm matched to RGP} 1600 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.26u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5_0 lab=OUTN}
C {lab_pin.sym} -20 260 0 0 {name=l5_1 lab=GP}
C {lab_pin.sym} 20 290 0 1 {name=l5_2 lab=SP}
C {lab_pin.sym} 20 260 0 1 {name=l5_3 lab=VSS}
T {input pair, 0.6 mA each} 40 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M8 l=0.26u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l6_0 lab=OUTP}
C {lab_pin.sym} 500 260 0 0 {name=l6_1 lab=GN}
C {lab_pin.sym} 540 290 0 1 {name=l6_2 lab=SN}
C {lab_pin.sym} 540 260 0 1 {name=l6_3 lab=VSS}
T {matched to M7} 560 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RDEG w=2e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 1 {name=l7_0 lab=SP}
C {lab_pin.sym} 1040 290 0 1 {name=l7_1 lab=SN}
T {159 ohm degeneration, about 4 dB of gain with RB1 and RB2} 1080 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M9 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l8_0 lab=SP}
C {lab_pin.sym} 1540 260 0 0 {name=l8_1 lab=VBN}
C {lab_pin.sym} 1580 290 0 1 {name=l8_2 lab=VSS}
C {lab_pin.sym} 1580 260 0 1 {name=l8_3 lab=VSS}
T {tail, 12 x the IREF diode, more current for the output intercept} 1600 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M10 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l9_0 lab=SN}
C {lab_pin.sym} -20 520 0 0 {name=l9_1 lab=VBN}
C {lab_pin.sym} 20 550 0 1 {name=l9_2 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l9_3 lab=VSS}
T {matched to M9} 40 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 520 0 0 {name=RB1 w=2e-06 l=0.0001279 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 1 {name=l10_0 lab=VDD}
C {lab_pin.sym} 520 550 0 1 {name=l10_1 lab=OUTN}
T {450 ohm load, 0.27 V drop; rsil rises 3100 ppm/K, so the gain climbs at 105 C and falls at -40 C, against the chain's own trend} 560 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1040 520 0 0 {name=RB2 w=2e-06 l=0.0001279 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 490 0 1 {name=l11_0 lab=VDD}
C {lab_pin.sym} 1040 550 0 1 {name=l11_1 lab=OUTP}
T {450 ohm matched to RB1} 1080 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RBR w=1e-06 l=2.062e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 490 0 1 {name=l12_0 lab=VDD}
C {lab_pin.sym} 1560 550 0 1 {name=l12_1 lab=VBG}
T {5399 ohm 12 x RB1 at 27 C; rppd, so VBG and the tail's headroom stay put when RB1 warms} 1600 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M7R l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l13_0 lab=VBG}
C {lab_pin.sym} -20 780 0 0 {name=l13_1 lab=VBG}
C {lab_pin.sym} 20 810 0 1 {name=l13_2 lab=SR}
C {lab_pin.sym} 20 780 0 1 {name=l13_3 lab=VSS}
T {one twelfth of M7, so the pair keeps VDS = VGS at every corner} 40 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=M9R l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l14_0 lab=SR}
C {lab_pin.sym} 500 780 0 0 {name=l14_1 lab=VBN}
C {lab_pin.sym} 540 810 0 1 {name=l14_2 lab=VSS}
C {lab_pin.sym} 540 780 0 1 {name=l14_3 lab=VSS}
T {one twelfth of the tail, 50 uA} 560 825 0 0 0.18 0.18 {}
