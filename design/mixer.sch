v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -160 -1060 1760 -1060 {}
L 3 1760 -1060 1760 700 {}
L 3 1760 700 -160 700 {}
L 3 -160 700 -160 -1060 {}
T {mixer: single-balanced active mixer with a cascoded PMOS bleed} -100 -1010 0 0 0.5 0.5 {}
T {The text beside each device gives the reason for its size.} -100 -950 0 0 0.25 0.25 {}
T {Operating point, typical: tt, 1.2 V, 27 C, schematic, from a .op of hoop_rx set up as the convgain bench sets it
(EN high, LO pins at their bias, no RF). M3 draws 1.88 mA, the bleed 1.30 mA and each switch 0.29 mA.
EN low: VBM and VBLO go to VSS, so M3 is off and the LO pins are pulled to 0 V through RLOP and RLON.
VBP and VBPC go to VDD, so the bleed is off. IFP and IFN rise to VDD and X sits at 90 mV.} -100 480 0 0 0.25 0.25 {layer=10}
N 0 -800 1020 -800 {}
N 320 -800 320 -760 {}
N 1020 -800 1020 -760 {}
N 320 -700 320 -110 {}
N 1020 -700 1020 -110 {}
N 1020 -640 1500 -640 {}
N 320 -580 1500 -580 {}
N 700 -420 700 -450 {}
N 700 -450 700 -480 {}
N 700 -390 700 -290 {}
N 700 -260 720 -260 {}
N 700 -340 640 -340 {}
N 720 -260 720 -210 {}
N 700 -230 700 0 {}
N 520 -420 660 -420 {}
N 600 -450 600 -420 {}
N 600 -510 600 -520 {}
N 520 -260 660 -260 {}
N 600 -290 600 -260 {}
N 600 -350 600 -370 {}
N 320 -50 320 0 {}
N 1020 -50 1020 0 {}
N 320 0 1020 0 {}
N 320 -80 340 -80 {}
N 340 -80 340 -30 {}
N 1020 -80 1000 -80 {}
N 1000 -80 1000 -30 {}
N 520 0 520 60 {}
N 40 -80 280 -80 {}
N 160 -80 160 -60 {}
N 40 20 160 20 {}
N 160 0 160 20 {}
N 1060 -80 1400 -80 {}
N 1200 -80 1200 -60 {}
N 1200 0 1200 20 {}
N 40 80 400 80 {}
N 400 80 400 110 {}
N 40 140 160 140 {}
N 160 200 700 200 {}
N 400 170 400 200 {}
N 740 0 740 170 {}
N 740 230 740 260 {}
N 740 320 740 360 {}
N 0 360 740 360 {}
N 740 245 620 245 {}
N 740 200 760 200 {}
N 760 200 760 250 {}
C {iopin.sym} 0 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 140 0 0 {name=p3 lab=RF}
C {ipin.sym} 40 -80 0 0 {name=p4 lab=LOP}
C {ipin.sym} 1400 -80 0 1 {name=p5 lab=LON}
C {ipin.sym} 40 80 0 0 {name=p6 lab=VBM}
C {ipin.sym} 40 -420 0 0 {name=p7 lab=VBP}
C {ipin.sym} 40 -260 0 0 {name=p8 lab=VBPC}
C {ipin.sym} 40 20 0 0 {name=p9 lab=VBLO}
C {opin.sym} 1500 -640 0 0 {name=p10 lab=IFP}
C {opin.sym} 1500 -580 0 0 {name=p11 lab=IFN}
C {iopin.sym} 520 60 0 0 {name=p12 lab=X}
C {iopin.sym} 620 245 0 1 {name=p13 lab=S3}
C {iopin.sym} 640 -340 0 1 {name=p14 lab=Y}
C {lab_pin.sym} 700 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 720 -210 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 520 -420 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 600 -520 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 520 -260 0 0 {name=l5 lab=VBPC}
C {lab_pin.sym} 600 -370 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1000 -30 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1200 20 0 1 {name=l9 lab=VBLO}
C {lab_pin.sym} 760 250 0 1 {name=l10 lab=VSS}
T {VBLO 0.885 V} 40 -10 0 0 0.2 0.2 {layer=10}
T {VBM 0.738 V} 200 50 0 0 0.2 0.2 {layer=10}
T {VBP 0.641 V} 400 -460 0 0 0.2 0.2 {layer=10}
T {VBPC 0.188 V} 400 -300 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 160 170 0 0 {name=CC model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
T {CC  coupling, large against the
80 fF of G3 wiring in the drawn
core. High-pass near 440 MHz
with RB.} 20 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 140 0 0 {name=RB w=1e-06 l=2.05e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=600}
T {RB  bias feed from VBM. Low, so that
20 MHz ripple on the LNA output
through CC barely moves G3, yet
9 x the reactance of CC at 4 GHz.} 300 260 0 0 0.18 0.18 {}
T {G3 0.738 V} 540 170 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M3 l=0.13u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3  transconductor, 5 x the
VBM replica M3D, whose current
comes from the constant-gm reference} 870 180 0 0 0.18 0.18 {}
T {1.88 mA} 750 100 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 740 290 0 0 {name=RS w=8e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40}
T {RS  degeneration, linearises M3.
rppd, whose value barely moves
with temperature.} 900 280 0 0 0.18 0.18 {}
T {S3 75 mV} 600 270 0 0 0.2 0.2 {layer=10}
T {X 0.371 V} 560 10 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M4 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4  switch. Wide, so that its vdsat
is near 0.18 V with the whole switch
current, and the on switch stays
saturated with the LO held at ss_hot.} 100 -240 0 0 0.18 0.18 {}
T {0.29 mA} 330 -150 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -80 0 1 {name=M5 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5  matched to M4} 1060 -170 0 0 0.18 0.18 {}
T {0.29 mA} 950 -150 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 160 -30 0 0 {name=RLOP w=1e-06 l=5.533e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1500}
T {RLOP  LO pin self-bias to
VBLO, 33 ns with 22 pF of
coupling, within start-up} -120 -170 0 0 0.18 0.18 {}
T {LOP 0.885 V} 180 -110 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 1200 -30 0 0 {name=RLON w=1e-06 l=5.533e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1500}
T {RLON  as RLOP} 1220 40 0 0 0.18 0.18 {}
T {LON 0.885 V} 1220 -110 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=M6 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6  bleed, about 80 % of M3's current,
25 x the VBP reference. Wide for a
low vdsat, so it saturates held too.
40 fingers of 10u: a DC source.} 800 -460 0 0 0.18 0.18 {}
T {1.30 mA, Y 0.830 V} 710 -360 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -260 0 0 {name=M6C l=0.13u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6C  cascode. Keeps the device at
node X small and the bleed stiff,
wide for a low VSD with the LO held.
20 fingers of 6u, the drain area
at X as with narrower fingers.} 800 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 -480 2 0 {name=CBP model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
T {CBP  holds VSG of M6
against supply ripple} 350 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 -320 2 0 {name=CBPC model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
T {CBPC  holds the cascode
gate to VDD} 350 -370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 320 -730 0 0 {name=RL2 w=2e-06 l=2.199e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=320}
T {RL2  matched to RL1} 150 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1020 -730 0 0 {name=RL1 w=2e-06 l=2.199e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=320}
T {RL1  load. RL times the switch current
is held near 0.3 V at ss_hot, so the
held switch keeps its margin. The
bbamp gives the gain back.} 1160 -760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -610 0 0 {name=CIF model=cap_cmim w=1.633e-05 l=1.633e-05 m=1 spiceprefix=X}
T {CIF  differential pole near 600 MHz
with RL1 and RL2, rejects the LO} 1280 -520 0 0 0.18 0.18 {}
T {IFP 1.107 V} 1100 -670 0 0 0.2 0.2 {layer=10}
T {IFN 1.107 V} 1100 -610 0 0 0.2 0.2 {layer=10}
