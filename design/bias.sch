v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -300 -960 5840 -960 {}
L 3 5840 -960 5840 760 {}
L 3 5840 760 -300 760 {}
L 3 -300 760 -300 -960 {}
T {bias: enable inverter, IREF mirror, constant-gm reference, the VBM, VBLO and VBT copies and the cascode reference} -250 -910 0 0 0.5 0.5 {}
T {Each branch is wired in its own column, VDD devices in the top row and VSS devices in the bottom row, and nets between branches join by label.
The text beside each device gives the reason for its size. M3, the bleed, the VBLO copy and the bbamp tails take their current from the
constant-gm reference (VBP, and VBPM for the VBLO copy), so that M3's transconductance times the mixer's rppd loads is a ratio of resistors. IREF biases only the LNA assist,
less a current that grows with VDD (RSC), so that the LNA's stage currents hold over the supply range although RD1 and RD2 pass more with VDD.} -250 -860 0 0 0.25 0.25 {}
T {Operating point, typical: tt, 1.2 V, 27 C, schematic, from the headroom bench with the LO pins at their bias and 50 uA into IREF:
VBN 0.36 V, VBL 0.45 V, ND 0.48 V, NG 0.40 V, PG, VBP and VBPM 0.63 V, NR 0.105 V (70 uA), VBM and VMD 0.74 V, VBLO 0.85 V, VBT 0.40 V, VBPC 0.19 V, SU 12 mV.
EN low: ENB rises to VDD, MSH sinks IREF, MS1 leaves the start-up idle, MDN holds NG at VSS, MUG, MUP, MUL and MUC pull PG, VBP, VBL and VBPC to VDD,
VBPM follows PG, MSE and MNS open RSC and RC, and MDM, MDX and MDT pull VBM, VBLO and VBT to VSS. Every branch is then off.} -250 500 0 0 0.25 0.25 {layer=10}
N 120 -270 120 70 {lab=ENB}
N 80 -300 80 100 {lab=EN}
N 520 100 520 70 {lab=IREF}
N 520 70 560 70 {lab=IREF}
N 980 -270 980 -130 {lab=RT}
N 980 -70 980 70 {lab=ND}
N 940 100 940 70 {lab=ND}
N 940 70 980 70 {lab=ND}
N 1440 -270 1440 70 {lab=VBL}
N 1400 -300 1400 -270 {lab=VBL}
N 1400 -270 1440 -270 {lab=VBL}
N 1900 -270 1900 70 {lab=NG}
N 1860 100 1860 70 {lab=NG}
N 1860 70 1900 70 {lab=NG}
N 1860 100 1860 170 {lab=NG}
N 1860 170 2080 170 {lab=NG}
N 2080 170 2080 100 {lab=NG}
N 2120 -270 2120 70 {lab=PG}
N 2080 -300 2080 -270 {lab=PG}
N 2080 -270 2120 -270 {lab=PG}
N 1860 -300 1860 -360 {lab=PG}
N 1860 -360 2080 -360 {lab=PG}
N 2080 -360 2080 -300 {lab=PG}
N 2120 130 2120 270 {lab=NR}
N 2340 -270 2340 70 {lab=SU}
N 2560 -270 2560 70 {lab=PG}
N 3220 -270 3220 -130 {lab=VBLO}
N 3220 -70 3220 70 {lab=VMD}
N 3180 100 3180 70 {lab=VMD}
N 3180 70 3220 70 {lab=VMD}
N 3220 130 3220 270 {lab=SMD}
N 4540 -270 4540 70 {lab=VBT}
N 4500 100 4500 70 {lab=VBT}
N 4500 70 4540 70 {lab=VBT}
N 5200 -270 5200 -130 {lab=VBPC}
N 5160 -300 5160 -270 {lab=VBPC}
N 5160 -270 5200 -270 {lab=VBPC}
N 5200 -70 5200 70 {lab=NC}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=EN}
C {opin.sym} -200 -600 0 0 {name=p5 lab=ENB}
C {opin.sym} -200 -560 0 0 {name=p6 lab=VBL}
C {opin.sym} -200 -520 0 0 {name=p7 lab=VBM}
C {opin.sym} -200 -480 0 0 {name=p8 lab=VBN}
C {opin.sym} -200 -440 0 0 {name=p9 lab=VBP}
C {opin.sym} -200 -400 0 0 {name=p10 lab=VBPC}
C {opin.sym} -200 -360 0 0 {name=p11 lab=VBLO}
C {opin.sym} -200 -320 0 0 {name=p12 lab=VBT}
C {opin.sym} -200 -280 0 0 {name=p13 lab=NR}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
T {MIP  enable inverter} 20 -390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
T {MIN  enable inverter} 20 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MSH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 300 100 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 340 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l12 lab=VSS}
T {MSH  sinks IREF
when disabled} 260 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=MREF l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l13 lab=IREF}
C {lab_pin.sym} 520 100 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 560 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 560 100 0 1 {name=l16 lab=VSS}
T {MREF  IREF diode, IREF less
the compensation current,
about 14 uA at tt. 12 um for
matching with MNL and MSC2} 480 160 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 540 -100 0 0 {name=RBN w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
C {lab_pin.sym} 540 -130 0 1 {name=l17 lab=IREF}
C {lab_pin.sym} 540 -70 0 1 {name=l18 lab=VBN}
T {RBN  filter with CBN} 580 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 300 0 0 {name=CBN model=cap_cmim w=5.164e-05 l=5.164e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 760 270 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 760 330 0 1 {name=l20 lab=VSS}
T {CBN  VBN decoupling} 790 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 940 -300 0 0 {name=l148 lab=ENB}
C {lab_pin.sym} 980 -300 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 980 -270 0 1 {name=l156 lab=RT}
T {MSE  opens RSC
when disabled} 900 -390 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 980 -100 0 0 {name=RSC w=1e-06 l=7e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=18.2k}
T {RSC  supply compensation of the LNA.
(VDD - VGS)/RSC, about 29 uA at tt, is taken
from MREF, so the assists fall with VDD at
about the rate at which RD1's current rises.
18 kohm holds stage 1 within 3 % and stage 2
within 2 % over 1.08 to 1.32 V at tt} 1020 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MSC1 l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l157 lab=ND}
C {lab_pin.sym} 980 130 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 980 100 0 1 {name=l151 lab=VSS}
T {MSC1  diode of the
compensation current,
12 um at 3 um for matching,
since MREF keeps only a third} 900 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 100 0 0 {name=MSC2 l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l152 lab=IREF}
C {lab_pin.sym} 1160 100 0 0 {name=l153 lab=ND}
C {lab_pin.sym} 1200 130 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1200 100 0 1 {name=l155 lab=VSS}
T {MSC2  takes the compensation
current from the IREF diode, 1:1} 1120 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=MDL l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1400 -300 0 0 {name=l22 lab=VBL}
C {lab_pin.sym} 1440 -270 0 1 {name=l23 lab=VBL}
C {lab_pin.sym} 1440 -300 0 1 {name=l24 lab=VDD}
T {MDL  VBL diode, reference of
the LNA assists, two 2 um fingers
at their length, for matching} 1340 -410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=MNL l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 70 0 1 {name=l25 lab=VBL}
C {lab_pin.sym} 1400 100 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1440 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1440 100 0 1 {name=l28 lab=VSS}
T {MNL  4.5 x MREF into MDL,
which makes up for what MSC2
takes, 60 uA at tt} 1360 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=MUL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 -300 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1660 -270 0 1 {name=l31 lab=VBL}
C {lab_pin.sym} 1660 -300 0 1 {name=l32 lab=VDD}
T {MUL  pulls VBL
to VDD when
disabled} 1580 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -500 0 0 {name=CBL model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -530 0 1 {name=l33 lab=VBL}
C {lab_pin.sym} 1640 -470 0 1 {name=l34 lab=VDD}
T {CBL  VBL decoupling to VDD} 1670 -510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 0 {name=MGP1 l=1.4u w=44.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1860 -300 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 1900 -270 0 1 {name=l37 lab=NG}
C {lab_pin.sym} 1900 -300 0 1 {name=l38 lab=VDD}
T {MGP1  mirror of the reference
with MGP2. 1.4 um at the old 16/0.5
W/L, for matching, keeps the PMOS
overdrive near 0.15 V at ss_hot.
The copies stay at 0.5 um} 1820 -460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MGP2 l=1.4u w=44.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 2120 -270 0 1 {name=l41 lab=PG}
C {lab_pin.sym} 2120 -300 0 1 {name=l42 lab=VDD}
T {MGP2  matched to MGP1} 2060 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 100 0 0 {name=MGN1 l=1.4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l43 lab=NG}
C {lab_pin.sym} 1860 100 0 0 {name=l44 lab=NG}
C {lab_pin.sym} 1900 130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1900 100 0 1 {name=l46 lab=VSS}
T {MGN1  reference diode, 1.4 um long
at the old 1.5/0.13 W/L, because
the kit draws L at 2 nm per device.
It no longer sits at M3's length} 1820 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MGN2 l=1.4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l47 lab=PG}
C {lab_pin.sym} 2080 100 0 0 {name=l48 lab=NG}
C {lab_pin.sym} 2120 130 0 1 {name=l49 lab=NR}
C {lab_pin.sym} 2120 100 0 1 {name=l50 lab=VSS}
T {MGN2  4 x MGN1, so that
gm of MGN1 is 1/RGM} 2060 160 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 2120 300 0 0 {name=RGM w=1e-06 l=2.15e-04 model=rsil body=VSS spiceprefix=X b=0 m=1 value=1.5k}
C {lab_pin.sym} 2120 270 0 1 {name=l51 lab=NR}
C {lab_pin.sym} 2120 330 0 1 {name=l52 lab=VSS}
T {RGM  rsil, not rppd: its +3100 ppm/K
holds M3's current over temperature
as the short pair did. 1.5 kohm
puts M3 at 1.9 mA at tt} 2160 280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -300 0 0 {name=MS1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2300 -300 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 2340 -270 0 1 {name=l55 lab=SU}
C {lab_pin.sym} 2340 -300 0 1 {name=l56 lab=VDD}
T {MS1  weak pull-up of SU,
off when disabled} 2270 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 100 0 0 {name=MS2 l=1.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 70 0 1 {name=l57 lab=SU}
C {lab_pin.sym} 2300 100 0 0 {name=l58 lab=NG}
C {lab_pin.sym} 2340 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2340 100 0 1 {name=l60 lab=VSS}
T {MS2  drops SU once NG is up.
A copy of MGN1 at its length,
so it wins over MS1 wherever
the reference runs} 2280 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 100 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 70 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 2520 100 0 0 {name=l62 lab=SU}
C {lab_pin.sym} 2560 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2560 100 0 1 {name=l64 lab=VSS}
T {MS3  start-up kick: pulls PG
to VSS until the loop runs,
out of the zero-current state} 2500 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 100 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 70 0 1 {name=l65 lab=NG}
C {lab_pin.sym} 2740 100 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 2780 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2780 100 0 1 {name=l68 lab=VSS}
T {MDN  holds NG at VSS
when disabled} 2740 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -300 0 0 {name=MUG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -330 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2520 -300 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 2560 -270 0 1 {name=l71 lab=PG}
C {lab_pin.sym} 2560 -300 0 1 {name=l72 lab=VDD}
T {MUG  pulls PG to VDD
when disabled} 2500 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2760 -100 0 0 {name=RBP w=1e-06 l=1.1337e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3k}
C {lab_pin.sym} 2760 -130 0 1 {name=l73 lab=PG}
C {lab_pin.sym} 2760 -70 0 1 {name=l74 lab=VBP}
T {RBP  filter with CBPF. 3 kohm holds VBP
to VDD at 20 MHz. More would keep
the gates from settling in the
start-up time with CBPF at 8 pF} 2800 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2760 -500 0 0 {name=CBPF model=cap_cmim w=7.303e-05 l=7.303e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 -530 0 1 {name=l75 lab=VBP}
C {lab_pin.sym} 2760 -470 0 1 {name=l76 lab=VDD}
T {CBPF  holds VSG of every VBP copy
against VDD. 8 pF, with VDD on the
plate over the substrate, because the
drawn VBP's 50 fF to other nets put
3 % of the ripple on the bleed's VSG} 2790 -510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 100 0 0 {name=MS4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 70 0 1 {name=l160 lab=VBP}
C {lab_pin.sym} 2960 100 0 0 {name=l161 lab=SU}
C {lab_pin.sym} 3000 130 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 3000 100 0 1 {name=l163 lab=VSS}
T {MS4  kicks VBP with PG, so that
CBPF is not left near VDD to pull
PG back up through RBP when the
kick ends. Without it the loop
re-kicked seven times at ss_cold} 2920 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -300 0 0 {name=MUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2960 -300 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 3000 -270 0 1 {name=l79 lab=VBP}
C {lab_pin.sym} 3000 -300 0 1 {name=l80 lab=VDD}
T {MUP  pulls VBP to VDD
when disabled} 2940 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MPM l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 3180 -300 0 0 {name=l82 lab=VBPM}
C {lab_pin.sym} 3220 -270 0 1 {name=l83 lab=VBLO}
C {lab_pin.sym} 3220 -300 0 1 {name=l84 lab=VDD}
T {MPM  VBLO and M3D source, 15 x the
reference, large enough to charge
the LO pins. VBLO leaves it 0.2 V,
in triode at 1.08 V with best-case
resistors} 3140 -450 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3560 -400 0 0 {name=RBPM w=1e-06 l=1.1337e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3k}
C {lab_pin.sym} 3560 -430 0 1 {name=l164 lab=PG}
C {lab_pin.sym} 3560 -370 0 1 {name=l165 lab=VBPM}
T {RBPM  feeds MPM's gate from PG apart
from VBP. In triode, MPM puts half its
gate charge on VBLO, which follows VDD,
and on VBP that moved the bleed} 3600 -410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=M3D l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l85 lab=VMD}
C {lab_pin.sym} 3180 100 0 0 {name=l86 lab=VMD}
C {lab_pin.sym} 3220 130 0 1 {name=l87 lab=SMD}
C {lab_pin.sym} 3220 100 0 1 {name=l88 lab=VSS}
T {M3D  M3 replica at 1:2.5, eight
3 um fingers at M3's length,
so its mismatch moves M3 little} 3140 160 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3220 300 0 0 {name=RSD w=3.2e-06 l=9.6e-07 model=rppd body=VSS spiceprefix=X b=0 m=1 value=100}
C {lab_pin.sym} 3220 270 0 1 {name=l89 lab=SMD}
C {lab_pin.sym} 3220 330 0 1 {name=l90 lab=VSS}
T {RSD  2.5 x RS, RS's length
at 1/2.5 of its width} 3260 290 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3560 -100 0 0 {name=RBF w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
C {lab_pin.sym} 3560 -130 0 1 {name=l91 lab=VMD}
C {lab_pin.sym} 3560 -70 0 1 {name=l92 lab=VBM}
T {RBF  filter with CBM. 10 kohm, as
VMD follows VDD where MPM is in
triode, and VBM sets M3's current} 3600 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3560 300 0 0 {name=CBM model=cap_cmim w=4.083e-05 l=8.165e-05 m=2 spiceprefix=X}
C {lab_pin.sym} 3560 270 0 1 {name=l93 lab=VBM}
C {lab_pin.sym} 3560 330 0 1 {name=l94 lab=VSS}
T {CBM  VBM decoupling, two halves,
since one MIM holds 5,625 um2 at most} 3590 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 100 0 0 {name=MDM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 70 0 1 {name=l95 lab=VBM}
C {lab_pin.sym} 3760 100 0 0 {name=l96 lab=ENB}
C {lab_pin.sym} 3800 130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 3800 100 0 1 {name=l98 lab=VSS}
T {MDM  pulls VBM to VSS
when disabled} 3740 160 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3220 -100 0 0 {name=ROFF w=4e-06 l=1.66e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=125}
C {lab_pin.sym} 3220 -130 0 1 {name=l103 lab=VBLO}
C {lab_pin.sym} 3220 -70 0 1 {name=l104 lab=VMD}
T {ROFF  rppd shift above the M3 replica.
VBLO and VBM share the branch,
so M3D's error moves X with VBM.
125 ohm holds M3 50 mV past
vdsat at ss_cold with X under
0.1 V/V at ss_hot} 3260 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 100 0 0 {name=MDX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 70 0 1 {name=l111 lab=VBLO}
C {lab_pin.sym} 4060 100 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 4100 130 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 4100 100 0 1 {name=l114 lab=VSS}
T {MDX  pulls VBLO to VSS
when disabled} 4040 200 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4300 300 0 0 {name=CBLO model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 4300 270 0 1 {name=l115 lab=VBLO}
C {lab_pin.sym} 4300 330 0 1 {name=l116 lab=VSS}
T {CBLO  VBLO decoupling} 4330 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -300 0 0 {name=MPT l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -330 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 4500 -300 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 4540 -270 0 1 {name=l119 lab=VBT}
C {lab_pin.sym} 4540 -300 0 1 {name=l120 lab=VDD}
T {MPT  copy of the reference for
the bbamp tails, so their gm
also follows 1/RGM} 4460 -410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 100 0 0 {name=MTD l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 70 0 1 {name=l121 lab=VBT}
C {lab_pin.sym} 4500 100 0 0 {name=l122 lab=VBT}
C {lab_pin.sym} 4540 130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4540 100 0 1 {name=l124 lab=VSS}
T {MTD  VBT diode, 1:12
of each bbamp tail} 4460 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 100 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 70 0 1 {name=l125 lab=VBT}
C {lab_pin.sym} 4720 100 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 4760 130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 4760 100 0 1 {name=l128 lab=VSS}
T {MDT  pulls VBT to VSS
when disabled} 4700 200 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4960 300 0 0 {name=CBT model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 4960 270 0 1 {name=l129 lab=VBT}
C {lab_pin.sym} 4960 330 0 1 {name=l130 lab=VSS}
T {CBT  VBT decoupling} 4990 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 -300 0 0 {name=MBC l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5200 -330 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 5160 -300 0 0 {name=l132 lab=VBPC}
C {lab_pin.sym} 5200 -270 0 1 {name=l133 lab=VBPC}
C {lab_pin.sym} 5200 -300 0 1 {name=l134 lab=VDD}
T {MBC  cascode reference, a long PMOS
diode referred to VDD. Its VSG is the
cascode's VSG plus M6's overdrive and
0.1 V, so M6 keeps its margin} 5120 -460 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 5200 -100 0 0 {name=RC w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
C {lab_pin.sym} 5200 -130 0 1 {name=l135 lab=VBPC}
C {lab_pin.sym} 5200 -70 0 1 {name=l136 lab=NC}
T {RC  sink of MBC. A resistor, because
VBPC sits too low for a saturated
NMOS at ss_hot} 5240 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 100 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 70 0 1 {name=l137 lab=NC}
C {lab_pin.sym} 5160 100 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 5200 130 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 5200 100 0 1 {name=l140 lab=VSS}
T {MNS  opens RC when disabled} 5120 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -300 0 0 {name=MUC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -330 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 5380 -300 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 5420 -270 0 1 {name=l143 lab=VBPC}
C {lab_pin.sym} 5420 -300 0 1 {name=l144 lab=VDD}
T {MUC  pulls VBPC to VDD
when disabled} 5360 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5620 -500 0 0 {name=CBPCF model=cap_cmim w=4.083e-05 l=8.165e-05 m=2 spiceprefix=X}
C {lab_pin.sym} 5620 -530 0 1 {name=l145 lab=VBPC}
C {lab_pin.sym} 5620 -470 0 1 {name=l146 lab=VDD}
T {CBPCF  holds the cascode
gate against VDD, two halves as CBM} 5540 -600 0 0 0.18 0.18 {}
