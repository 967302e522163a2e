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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M7 l=0.26u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1_0 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l1_1 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l1_2 lab=SP}
C {lab_pin.sym} 20 0 0 1 {name=l1_3 lab=VSS}
T {input pair, 0.5 mA each} 40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M8 l=0.26u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l2_0 lab=OUTP}
C {lab_pin.sym} 500 0 0 0 {name=l2_1 lab=INN}
C {lab_pin.sym} 540 30 0 1 {name=l2_2 lab=SN}
C {lab_pin.sym} 540 0 0 1 {name=l2_3 lab=VSS}
T {matched to M7} 560 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RDEG w=2e-06 l=3.59e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l3_0 lab=SP}
C {lab_pin.sym} 1040 30 0 1 {name=l3_1 lab=SN}
T {500 ohm degeneration, sets the gain together with RB1 and RB2} 1080 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M9 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l4_0 lab=SP}
C {lab_pin.sym} 1540 0 0 0 {name=l4_1 lab=VBN}
C {lab_pin.sym} 1580 30 0 1 {name=l4_2 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l4_3 lab=VSS}
T {tail, 10 x the IREF diode} 1600 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M10 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5_0 lab=SN}
C {lab_pin.sym} -20 260 0 0 {name=l5_1 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l5_2 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l5_3 lab=VSS}
T {tail, 10 x the IREF diode} 40 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RB1 w=2e-06 l=4.36e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 1 {name=l6_0 lab=VDD}
C {lab_pin.sym} 520 290 0 1 {name=l6_1 lab=OUTN}
T {600 ohm 0.3 V drop, so that the pair stays out of triode and rejects VDD with the LO held} 560 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RB2 w=2e-06 l=4.36e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 1 {name=l7_0 lab=VDD}
C {lab_pin.sym} 1040 290 0 1 {name=l7_1 lab=OUTP}
T {600 ohm matched to RB1} 1080 305 0 0 0.18 0.18 {}
