v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -160 -960 3400 -960 {}
L 3 3400 -960 3400 760 {}
L 3 3400 760 -160 760 {}
L 3 -160 760 -160 -960 {}
T {bias: enable inverter, IREF mirror tree and the VBM and VBLO replicas} -100 -910 0 0 0.5 0.5 {}
T {Every NMOS bias is a diode referred to VSS, every PMOS bias a diode referred to VDD and decoupled to VDD. The text beside each device gives the reason for its size.} -100 -850 0 0 0.25 0.25 {}
T {Operating point, typical: tt, 1.2 V, 27 C, schematic, from a .op of hoop_rx set up as the convgain bench sets it (EN high, LO pins at their bias, no RF), with 50 uA into IREF.
MNC and MPX run below saturation at this point (VDS of 0.16 V and VSD of 0.10 V), so their branches carry 38 uA and 250 uA in place of 50 uA and 400 uA.
EN low: ENB rises to VDD, MSH sinks IREF (IREF and VBN at 17 mV), MUP, MUL and MUC pull VBP, VBL and VBPC to VDD, and MDM and MDX pull VBM and VBLO to VSS.
Every branch is then off.} -100 530 0 0 0.25 0.25 {layer=10}
N 0 -700 2900 -700 {}
N 0 400 3160 400 {}
N 220 -210 220 -700 {}
N 220 -180 220 -210 {}
N 220 -150 220 -90 {}
N 220 -120 300 -120 {}
N 220 -60 220 -30 {}
N 220 -30 220 0 {}
N 180 -180 140 -180 {}
N 180 -60 140 -60 {}
N 140 -180 140 -60 {}
N 0 -120 140 -120 {}
N 0 100 560 100 {}
N 280 220 280 100 {}
N 280 250 280 280 {}
N 280 280 280 400 {}
N 200 250 240 250 {}
N 440 100 440 220 {}
N 440 250 440 280 {}
N 440 280 440 400 {}
N 400 250 380 250 {}
N 380 250 380 180 {}
N 380 180 440 180 {}
N 560 40 560 20 {}
N 560 20 760 20 {}
N 660 20 660 220 {}
N 660 280 660 400 {}
N 900 -590 900 -700 {}
N 900 -560 900 -590 {}
N 860 -560 840 -560 {}
N 840 -560 840 -500 {}
N 840 -500 900 -500 {}
N 900 -530 900 170 {}
N 900 200 900 230 {}
N 900 230 900 400 {}
N 820 200 860 200 {}
N 900 -420 950 -420 {}
N 1010 -420 1200 -420 {}
N 1060 -470 1060 -420 {}
N 1060 -530 1060 -700 {}
N 1140 -590 1140 -700 {}
N 1140 -560 1140 -590 {}
N 1140 -530 1140 -420 {}
N 1080 -560 1100 -560 {}
N 1300 -590 1300 -700 {}
N 1300 -560 1300 -590 {}
N 1260 -560 1240 -560 {}
N 1240 -560 1240 -500 {}
N 1240 -500 1300 -500 {}
N 1300 -530 1300 170 {}
N 1300 200 1300 230 {}
N 1300 230 1300 400 {}
N 1220 200 1260 200 {}
N 1440 -590 1440 -700 {}
N 1440 -560 1440 -590 {}
N 1440 -530 1440 -420 {}
N 1380 -560 1400 -560 {}
N 1300 -420 1640 -420 {}
N 1560 -510 1560 -700 {}
N 1560 -450 1560 -420 {}
N 1780 -700 1780 -650 {}
N 1780 -590 1780 -530 {}
N 1780 -500 1800 -500 {}
N 1800 -500 1800 -450 {}
N 1740 -500 1720 -500 {}
N 1720 -500 1720 -440 {}
N 1720 -440 1780 -440 {}
N 1780 -470 1780 170 {}
N 1780 200 1780 230 {}
N 1780 230 1780 400 {}
N 1700 200 1740 200 {}
N 1980 -590 1980 -700 {}
N 1980 -560 1980 -590 {}
N 1980 -530 1980 -380 {}
N 1920 -560 1940 -560 {}
N 1780 -380 2180 -380 {}
N 2100 -470 2100 -700 {}
N 2100 -410 2100 -380 {}
N 2300 -590 2300 -700 {}
N 2300 -560 2300 -590 {}
N 2220 -560 2260 -560 {}
N 2300 -530 2300 -230 {}
N 2260 -200 2240 -200 {}
N 2240 -200 2240 -260 {}
N 2240 -260 2300 -260 {}
N 2300 -200 2320 -200 {}
N 2320 -200 2320 -150 {}
N 2300 -170 2300 -110 {}
N 2300 -50 2300 400 {}
N 2300 -420 2370 -420 {}
N 2430 -420 2760 -420 {}
N 2500 -420 2500 -330 {}
N 2500 -270 2500 400 {}
N 2680 -420 2680 -230 {}
N 2680 -200 2680 -170 {}
N 2680 -170 2680 400 {}
N 2600 -200 2640 -200 {}
N 2900 -590 2900 -700 {}
N 2900 -560 2900 -590 {}
N 2820 -560 2860 -560 {}
N 2900 -530 2900 -330 {}
N 2860 -300 2840 -300 {}
N 2840 -300 2840 -360 {}
N 2840 -360 2900 -360 {}
N 2900 -300 2920 -300 {}
N 2920 -300 2920 -250 {}
N 2900 -270 2900 -130 {}
N 2860 -100 2840 -100 {}
N 2840 -100 2840 -160 {}
N 2840 -160 2900 -160 {}
N 2900 -100 2920 -100 {}
N 2920 -100 2920 -50 {}
N 2900 -70 2900 -10 {}
N 2900 50 2900 400 {}
N 2900 -440 3260 -440 {}
N 3080 -440 3080 -230 {}
N 3080 -200 3080 -170 {}
N 3080 -170 3080 400 {}
N 3000 -200 3040 -200 {}
N 3160 -440 3160 -330 {}
N 3160 -270 3160 400 {}
C {iopin.sym} 0 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 100 0 0 {name=p3 lab=IREF}
C {ipin.sym} 0 -120 0 0 {name=p4 lab=EN}
C {opin.sym} 300 -120 0 0 {name=p5 lab=ENB}
C {opin.sym} 1640 -420 0 0 {name=p6 lab=VBL}
C {opin.sym} 2760 -420 0 0 {name=p7 lab=VBM}
C {opin.sym} 760 20 0 0 {name=p8 lab=VBN}
C {opin.sym} 1200 -420 0 0 {name=p9 lab=VBP}
C {opin.sym} 2180 -380 0 0 {name=p10 lab=VBPC}
C {opin.sym} 3260 -440 0 0 {name=p11 lab=VBLO}
C {lab_pin.sym} 220 0 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 200 250 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 820 200 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 1080 -560 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 1220 200 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 1380 -560 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 1800 -450 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1700 200 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 1920 -560 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 2220 -560 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 2320 -150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 2600 -200 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 2820 -560 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 2920 -250 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 2920 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 3000 -200 0 0 {name=l16 lab=ENB}
T {ENB 0 V} 240 -110 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIP  enable inverter} 240 -260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIN  enable inverter} 320 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 250 0 0 {name=MSH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSH  sinks IREF
while EN is low} 100 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 250 0 0 {name=MREF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MREF  IREF diode, 50 uA.
Also the reference of
the bbamp tails.} 460 320 0 0 0.18 0.18 {}
T {IREF 0.564 V} 300 70 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 560 70 2 0 {name=RBN w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
T {RBN  filter with CBN. The
mirror gates take VBN, so
the tree sees no supply ripple.} 590 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 660 250 0 0 {name=CBN model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
T {CBN  VBN decoupling,
4 MHz corner with RBN} 640 320 0 0 0.18 0.18 {}
T {VBN 0.564 V} 600 30 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -560 0 0 {name=MDP l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDP  VBP diode, reference of the bleed
and the replicas. Wide, so that MNP
keeps 0.4 V at ss_hot and VBP
follows VDD.} 700 -670 0 0 0.18 0.18 {}
T {VBPD 0.568 V} 910 -490 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=MNP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNP  50 uA into
the VBP diode} 920 260 0 0 0.18 0.18 {}
T {50 uA} 910 130 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 980 -420 3 1 {name=RBP w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
T {RBP  filter, so that
VBP follows VDD
at 20 MHz} 1020 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -500 2 0 {name=CBPF model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
T {CBPF  4 MHz corner with RBP,
settles within the start-up time} 1020 -260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -560 0 0 {name=MUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUP  pulls VBP to
VDD while EN is low} 1120 -650 0 0 0.18 0.18 {}
T {VBP 0.568 V} 1070 -450 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -560 0 0 {name=MDL l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDL  VBL diode,
one assist finger} 1310 -660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MNL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNL  50 uA into
the VBL diode} 1320 260 0 0 0.18 0.18 {}
T {48 uA} 1310 130 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -560 0 0 {name=MUL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUL  pulls VBL to
VDD while EN is low} 1450 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -480 2 0 {name=CBL model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
T {CBL  VBL decoupling
to VDD} 1450 -270 0 0 0.18 0.18 {}
T {VBL 0.424 V} 1450 -450 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 1780 -620 0 0 {name=RC w=1e-06 l=2.681e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=7k}
T {RC  0.35 V at 50 uA,
so that M6 keeps
its VSD} 1640 -690 0 0 0.18 0.18 {}
T {VC 0.936 V} 1790 -570 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -500 0 0 {name=MDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDC  VBPC diode, half
a finger of M6C} 1600 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC  50 uA into
the VBPC diode} 1800 260 0 0 0.18 0.18 {}
T {38 uA} 1790 130 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -560 0 0 {name=MUC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUC  pulls VBPC to
VDD while EN is low} 1960 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -440 2 0 {name=CBPCF model=cap_cmim w=8.165e-05 l=8.165e-05 m=1 spiceprefix=X}
T {CBPCF  holds the cascode gate
to VDD at 20 MHz, so the
bleed sees no ripple} 1900 -320 0 0 0.18 0.18 {}
T {VBPC 0.158 V} 1990 -410 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -560 0 0 {name=MPM l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPM  100 uA into the M3
replica, 2 x the VBP diode} 2290 -660 0 0 0.18 0.18 {}
T {98 uA} 2310 -500 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -200 0 0 {name=M3D l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3D  M3 replica, one
of its 20 fingers} 2120 -130 0 0 0.18 0.18 {}
T {VBMD 0.723 V} 2160 -300 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 2300 -80 0 0 {name=RSD w=1e-06 l=2.82e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=800}
T {RSD  RS replica, 20 x RS,
rppd like RS} 2320 10 0 0 0.18 0.18 {}
T {SM 78 mV} 2210 -110 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 2400 -420 3 1 {name=RBF w=1e-06 l=1.908e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
T {RBF  filter, the replica follows
the ripple of VBP. 50 ns with
CBM keeps the start-up short.} 2400 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=CBM model=cap_cmim w=8.165e-05 l=8.165e-05 m=1 spiceprefix=X}
T {CBM  VBM decoupling,
3 MHz corner with RBF,
stiff against RB} 2520 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -200 0 0 {name=MDM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDM  pulls VBM to
VSS while EN is low} 2700 -80 0 0 0.18 0.18 {}
T {VBM 0.723 V} 2540 -450 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -560 0 0 {name=MPX l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPX  8 x the VBP diode, so that
400 uA slews the LO coupling
capacitors at start-up} 2880 -670 0 0 0.18 0.18 {}
T {250 uA} 2910 -500 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -300 0 0 {name=M4R l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4R  switch replica, 8 of
the 10 fingers of M4} 2700 -340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -100 0 0 {name=M3X l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3X  node X replica at 1/8 of
the current density of M3 (at
the design currents), so that
M3 keeps its margin} 2940 -30 0 0 0.18 0.18 {}
T {XR 0.477 V} 2780 -210 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rppd.sym} 2900 20 0 0 {name=RSX w=8e-06 l=2.81e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=100}
T {RSX  RS replica,
40 mV at 400 uA} 2760 70 0 0 0.18 0.18 {}
T {SX 25 mV} 2800 -30 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -200 0 0 {name=MDX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDX  pulls VBLO to
VSS while EN is low} 3100 -130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3160 -300 0 0 {name=CBLO model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
T {CBLO  VBLO decoupling,
holds the LO common mode} 3180 -250 0 0 0.18 0.18 {}
T {VBLO 1.097 V} 3000 -470 0 0 0.2 0.2 {layer=10}
