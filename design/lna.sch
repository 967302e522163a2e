v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -160 -1060 1820 -1060 {}
L 3 1820 -1060 1820 620 {}
L 3 1820 620 -160 620 {}
L 3 -160 620 -160 -1060 {}
T {lna: two-stage LNA with resistive shunt feedback and inductive source degeneration} -100 -1010 0 0 0.5 0.5 {}
T {Lg1, Ls1, Lg2 and Ls2 are lumped models in hoop_rx, outside this cell. The text beside each device gives the reason for its size.} -100 -950 0 0 0.25 0.25 {}
T {Operating point, typical: tt, 1.2 V, 27 C, schematic, from a .op of hoop_rx set up as the convgain bench sets it
(EN high, LO pins at their bias, no RF). Stage 1 draws 5.63 mA and stage 2 3.69 mA. Voltage gain from the RFIN pin
to OUT is 13.7 dB at 4 GHz in .ac.
EN low: ENB at VDD turns MH off, VDDL, D1 and OUT fall to 27 mV, VBL goes to VDD and the assists are off.
Every device then leaks a few nA.} -100 380 0 0 0.25 0.25 {layer=10}
N 0 -800 1340 -800 {}
N 0 300 1580 300 {}
N 160 -640 1580 -640 {}
N 40 -720 120 -720 {}
N 160 -800 160 -750 {}
N 160 -720 160 -750 {}
N 160 -690 160 -640 {}
N 1580 -640 1580 -590 {}
N 1580 -530 1580 300 {}
N 40 -60 130 -60 {}
N 130 0 400 0 {}
N 280 -130 280 0 {}
N 280 -190 280 -240 {}
N 280 -240 440 -240 {}
N 440 -640 440 -610 {}
N 440 -550 440 -30 {}
N 40 -480 560 -480 {}
N 600 -510 600 -800 {}
N 600 -480 600 -510 {}
N 600 -450 600 -400 {}
N 600 -400 440 -400 {}
N 440 -300 700 -300 {}
N 440 30 440 120 {}
N 440 120 380 120 {}
N 440 0 460 0 {}
N 460 0 460 300 {}
N 800 -60 880 -60 {}
N 880 0 1140 0 {}
N 1020 -130 1020 0 {}
N 1020 -190 1020 -240 {}
N 1020 -240 1180 -240 {}
N 1180 -640 1180 -610 {}
N 1180 -550 1180 -30 {}
N 1260 -480 1300 -480 {}
N 1340 -510 1340 -800 {}
N 1340 -480 1340 -510 {}
N 1340 -450 1340 -400 {}
N 1340 -400 1180 -400 {}
N 1180 -300 1480 -300 {}
N 1340 -300 1340 -230 {}
N 1340 -170 1340 -110 {}
N 1340 -50 1340 300 {}
N 1180 30 1180 120 {}
N 1180 120 1120 120 {}
N 1180 0 1200 0 {}
N 1200 0 1200 300 {}
C {iopin.sym} 0 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -720 0 0 {name=p3 lab=ENB}
C {ipin.sym} 40 -480 0 0 {name=p4 lab=VBL}
C {ipin.sym} 40 -60 0 0 {name=p5 lab=RFI}
C {iopin.sym} 380 120 0 1 {name=p6 lab=S1}
C {iopin.sym} 700 -300 0 0 {name=p7 lab=D1}
C {iopin.sym} 800 -60 0 1 {name=p8 lab=L2}
C {iopin.sym} 1120 120 0 1 {name=p9 lab=S2}
C {opin.sym} 1480 -300 0 0 {name=p10 lab=OUT}
C {lab_pin.sym} 1580 -640 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} 1260 -480 0 0 {name=l2 lab=VBL}
T {VDDL 1.143 V} 700 -670 0 0 0.2 0.2 {layer=10}
T {VBL 0.424 V} 80 -510 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -720 0 0 {name=MH l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MH  rail header, off while ENB is high.
160u keeps the drop small at the 4.4 mA
of RD1 and RD2. A DC switch: 16 fingers
of 10u, few for the extraction (one device
a finger), none wider than the PMOS model's
10u, above which its current stops growing.} 270 -780 0 0 0.18 0.18 {}
T {4.40 mA} 170 -680 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 1580 -560 0 0 {name=CDL model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
T {CDL  4 pF, decouples
the LNA rail} 1600 -500 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 130 -30 0 0 {name=CIN model=cap_cmim w=5.774e-05 l=5.774e-05 m=1 spiceprefix=X}
T {CIN  5 pF input DC block,
8 ohm at 4 GHz} 40 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 280 -160 0 0 {name=RF1 w=4e-06 l=7.74e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=520}
T {RF1  sets Rin near 50 ohm with gm1,
and the self-bias. Large for its
noise (280 ohm gave NF 6.2 dB
at ss_hot).} 40 -330 0 0 0.18 0.18 {}
T {G1 0.553 V} 300 -30 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=0.13u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1  80 fingers for gm1 near 60 mS,
so that gm1 x 50 ohm is 3
(240u gave 52 mS).} 500 40 0 0 0.18 0.18 {}
T {5.63 mA} 450 -110 0 0 0.2 0.2 {layer=10}
T {S1 6 mV} 330 140 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 440 -580 0 0 {name=RD1 w=4e-06 l=2.97e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=210}
T {RD1  half of the
stage current} 330 -600 0 0 0.18 0.18 {}
T {2.81 mA} 370 -540 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -480 0 0 {name=MA1 l=0.26u w=120u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MA1  current assist, 60 x
the VBL diode. Holds gm1 and
the noise figure at ss_hot.
15 fingers of 8u: a DC source,
so few devices to extract.} 700 -530 0 0 0.18 0.18 {}
T {2.82 mA} 610 -440 0 0 0.2 0.2 {layer=10}
T {D1 0.553 V} 560 -330 0 0 0.2 0.2 {layer=10}
T {Lg2, 2.2 nH,
outside} 700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 -30 0 0 {name=CDC2 model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
T {CDC2  2 pF inter-stage DC
block, so that each stage
self-biases} 800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1020 -160 0 0 {name=RF2 w=2e-06 l=4.36e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=600}
T {RF2  shunt feedback, sets
the self-bias and the
gain flatness} 860 -330 0 0 0.18 0.18 {}
T {G2 0.572 V} 1040 -30 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M2 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2  wide, so that stage 2 adds
little noise once its gain is cut} 1240 40 0 0 0.18 0.18 {}
T {3.69 mA} 1190 -110 0 0 0.2 0.2 {layer=10}
T {S2 3 mV} 1070 140 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 1180 -580 0 0 {name=RD2 w=4e-06 l=5.28e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=360}
T {RD2  two fifths of
the stage current} 1060 -600 0 0 0.18 0.18 {}
T {1.58 mA} 1110 -540 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -480 0 0 {name=MA2 l=0.26u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MA2  current assist,
45 x the VBL diode,
15 fingers of 6u (DC)} 1440 -530 0 0 0.18 0.18 {}
T {2.11 mA} 1350 -440 0 0 0.2 0.2 {layer=10}
T {OUT 0.572 V} 1380 -330 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 1340 -200 0 0 {name=RLD w=4e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1 value=80}
T {RLD  AC load, takes the
excess gain out of stage 2
with no DC drop} 1480 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -80 0 0 {name=CLD model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
T {CLD  2 pF DC block
of RLD, 20 ohm at 4 GHz} 1480 -100 0 0 0.18 0.18 {}
