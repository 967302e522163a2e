v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -160 -960 1540 -960 {}
L 3 1540 -960 1540 700 {}
L 3 1540 700 -160 700 {}
L 3 -160 700 -160 -960 {}
T {bbamp: AC-coupled, degenerated NMOS pair with rsil loads and tails from the constant-gm reference} -100 -910 0 0 0.5 0.5 {}
T {The gate bias VBG comes from the replica on the right. The text beside each device gives the reason for its size.} -100 -850 0 0 0.25 0.25 {}
T {Operating point, typical: tt, 1.2 V, 27 C, schematic, from a .op of hoop_rx set up as the convgain bench sets it
(EN high, LO pins at their bias, no RF). Each tail draws 0.235 mA and the replica 90 uA.
EN low: VBN (the bias block's VBT) is pulled to VSS, so the tails and the replica are off. OUTP, OUTN, VBG, GP and GN rise to VDD.} -100 520 0 0 0.25 0.25 {layer=10}
N 0 -700 1200 -700 {}
N 0 400 1200 400 {}
N 0 -60 120 -60 {}
N 120 0 380 0 {}
N 280 -100 280 0 {}
N 280 -160 280 -180 {}
N 420 -700 420 -530 {}
N 420 -470 420 -30 {}
N 420 -400 500 -400 {}
N 420 30 420 170 {}
N 420 0 440 0 {}
N 440 0 440 60 {}
N 420 100 630 100 {}
N 340 100 420 100 {}
N 690 100 900 100 {}
N 900 100 980 100 {}
N 0 200 380 200 {}
N 420 200 420 230 {}
N 420 230 420 400 {}
N 560 -60 600 -60 {}
N 600 0 860 0 {}
N 740 -100 740 0 {}
N 740 -160 740 -180 {}
N 900 -700 900 -530 {}
N 900 -470 900 -30 {}
N 900 -400 980 -400 {}
N 900 30 900 170 {}
N 900 0 920 0 {}
N 920 0 920 60 {}
N 820 200 860 200 {}
N 900 200 900 230 {}
N 900 230 900 400 {}
N 1200 -700 1200 -530 {}
N 1200 -470 1200 -330 {}
N 1160 -300 1140 -300 {}
N 1140 -300 1140 -380 {}
N 1140 -380 1200 -380 {}
N 1200 -420 1280 -420 {}
N 1200 -300 1220 -300 {}
N 1220 -300 1220 -240 {}
N 1200 -270 1200 170 {}
N 1120 200 1160 200 {}
N 1200 200 1200 230 {}
N 1200 230 1200 400 {}
C {iopin.sym} 0 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 -60 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 200 0 0 {name=p5 lab=VBN}
C {opin.sym} 980 -400 0 0 {name=p6 lab=OUTP}
C {opin.sym} 500 -400 0 0 {name=p7 lab=OUTN}
C {iopin.sym} 340 100 0 1 {name=p9 lab=SP}
C {iopin.sym} 980 100 0 0 {name=p10 lab=SN}
C {lab_pin.sym} 280 -180 0 0 {name=l1 lab=VBG}
C {lab_pin.sym} 740 -180 0 0 {name=l2 lab=VBG}
C {iopin.sym} 1280 -420 0 0 {name=p8 lab=VBG}
C {lab_pin.sym} 440 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 1220 -240 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l8 lab=VBN}
T {VBN 0.400 V} 40 170 0 0 0.2 0.2 {layer=10}
T {INP 1.126 V} 20 -90 0 0 0.2 0.2 {layer=10}
T {INN 1.126 V} 500 -120 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 120 -30 0 0 {name=CAP model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
T {CAP  AC coupling, 8 MHz corner
with RGP. Keeps the held-LO
imbalance off the pair.} 20 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 280 -130 0 0 {name=RGP w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
T {RGP  gate bias from the
replica, far above the
mixer's 500 ohm} 120 -230 0 0 0.18 0.18 {}
T {GP 0.716 V} 290 -30 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M7 l=0.26u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M7  input pair. Wide for a low
overdrive, so that gm per current
is high and OUT keeps its margin} 300 100 0 0 0.18 0.18 {}
T {SP 0.297 V} 430 130 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 660 100 3 1 {name=RDEG w=2e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1 value=160}
T {RDEG  degeneration, sets
the gain with RB1 and RB2} 700 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=0.5u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M9  tail, 12 x the VBT diode MTD. Its current
follows the constant-gm reference, so gm of
the pair times RB1 is a ratio of resistors} 200 280 0 0 0.18 0.18 {}
T {0.235 mA} 430 330 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rsil.sym} 420 -500 0 0 {name=RB1 w=2e-06 l=0.0004725 model=rsil body=VSS spiceprefix=X b=0 m=1 value=1.65k}
T {RB1  load. rsil rises 3100 ppm/K against the
rppd of the reference, so the gain climbs at 105 C
and falls at -40 C, against the chain's own trend.
Large, since the mixer's load gave up 3.9 dB.} 150 -640 0 0 0.18 0.18 {}
T {OUTN 0.814 V} 430 -440 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 600 -30 0 0 {name=CAN model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
T {CAN  matched to CAP} 580 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 -130 0 0 {name=RGN w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
T {RGN  matched to RGP} 580 -170 0 0 0.18 0.18 {}
T {GN 0.716 V} 750 -30 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M8 l=0.26u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M8  matched to M7} 940 80 0 0 0.18 0.18 {}
T {SN 0.297 V} 910 130 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=M10 l=0.5u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M10  matched to M9} 940 280 0 0 0.18 0.18 {}
T {0.235 mA} 910 330 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rsil.sym} 900 -500 0 0 {name=RB2 w=2e-06 l=0.0004725 model=rsil body=VSS spiceprefix=X b=0 m=1 value=1.65k}
T {RB2  matched to RB1} 780 -640 0 0 0.18 0.18 {}
T {OUTP 0.814 V} 910 -440 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=RBR w=1e-06 l=2.062e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5.4k}
T {RBR  feeds the replica. rppd, so
VBG and the tail's headroom stay
put when RB1 warms.} 1220 -640 0 0 0.18 0.18 {}
T {VBG 0.716 V} 1290 -400 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -300 0 0 {name=M7R l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M7R  copy of M7 at a higher
current density, so that VBG
lifts SP above the tail's vdsat} 1240 -200 0 0 0.18 0.18 {}
T {SR 0.080 V} 1210 -20 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=M9R l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M9R  a third of the tail, run in
triode by RBR, so SP sits above
the tail's vdsat and the pair keeps
40 mV at ff_hot_1v08} 1240 280 0 0 0.18 0.18 {}
T {90 uA} 1210 120 0 0 0.2 0.2 {layer=10}
