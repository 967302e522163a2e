# HOOP drawn core rf_core: the LNA and the mixer, drawn from the kit's device generators.
# Run from an empty folder: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc rf_core.tcl

# Device table, sizes as in design/lna.sch and design/mixer.sch.
# MOS: total width (um), fingers, length (um), units it is split into.
# Magic extracts one device a finger, so the DC devices take few wide fingers,
# none over 10 um, where the PMOS model's current stops growing with width.
# The switches' dummies keep the switches' finger width, four fingers a row end.
# Resistors: ohms, width (um), units in parallel. Capacitors: pF.
set mos {
    MH   pmos 160 16 0.13 1
    M1   nmos 400 80 0.13 1
    MA1  pmos 120 15 0.26 1
    M2   nmos 200 40 0.13 1
    MA2  pmos  90 15 0.26 1
    M3   nmos  60 20 0.13 4
    M4   nmos  64 32 0.13 2
    M5   nmos  64 32 0.13 2
    M6   pmos 400 40 0.5  1
    M6C  pmos 120 20 0.13 1
    DM4  nmos   8  4 0.13 1
}
set resistors {
    RF1  rppd  520 4 1
    RD1  rppd  210 4 1
    RF2  rppd  600 2 1
    RD2  rppd  360 4 1
    RLD  rppd   80 4 1
    RB   rppd  600 1 1
    RLOP rppd 1500 1 1
    RLON rppd 1500 1 1
    RL1  rppd  320 2 2
    RL2  rppd  320 2 2
    RS   rppd   40 8 1
}
set capacitors {
    CDL 4  CIN 5  CDC2 2  CLD 2  CC 0.6  CBP 1  CBPC 1  CIF 0.4
}

# Channel tracks on Metal4, left to right, with their widths (um).
# Nets of the left capacitors come first and those of the right ones last,
# so that no Metal5 or TopMetal1 strip crosses another in the channel.
set tracks {
    VSS 3  VDDL 1  RFI 1  G1 1  L2 1  G2 1  LD 1
    S1 2  D1 1  ENB 0.6  VBL 0.6  S2 1  VBM 0.6  S3 1  X 0.6  LOP 0.6  LON 0.6  VBLO 0.6  Y 0.6
    OUT 1  G3 0.6  VBP 0.6  VBPC 0.6  IFP 0.6  IFN 0.6  VDD 3
}
set ports {VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT LOP LON VBM VBP VBPC VBLO IFP IFN X S3 Y}

# Spacing between device rows and between channel tracks (um)
set row_gap 2.0
set track_gap 0.6
# Drawing procedures shared with the other cells' scripts
source [file join [file dirname [file normalize [info script]]] draw.tcl]
sizes $mos $resistors $capacitors
set alias {DRL RL1}
load rf_core
units microns
set span {}

# Device column, rows from the LNA input up to the mixer loads
set rows {
    {M1} {RF1} {MA1} {RD1} {MH} {RD2} {MA2} {RF2} {M2} {RLD}
    {RS} {RB} {M3_1 M3_2} {M3_3 M3_4}
    {DM4_1 M4_1 M5_1 DM4_2}
    {DM4_3 M5_2 M4_2 DM4_4}
    {M6C} {RLOP} {RLON} {M6}
    {DRL_1 RL1_1 RL2_1 RL2_2 RL1_2 DRL_2}
}
lassign [place_rows $rows $row_gap] column_right column_top

# Channel tracks
set channel_right [channel [expr {$column_right + 3.0}] $tracks $track_gap]

# Wiring of the LNA
mos M1 {{S1 1} {D1 0}} G1 {top bottom} VSS
resistor RF1 D1 G1
mos MA1 {{VDD 1} {D1 0}} VBL {top bottom} VDD
resistor RD1 VDDL D1
mos MH {{VDD 1} {VDDL 0}} ENB {top bottom} VDD
resistor RD2 VDDL OUT
mos MA2 {{VDD 1} {OUT 0}} VBL {top bottom} VDD
resistor RF2 OUT G2
mos M2 {{S2 1} {OUT 0}} G2 {top bottom} VSS
resistor RLD OUT LD

# Wiring of the mixer: M3 as a cross-quad, the loads interdigitated between
# dummies, and the switching pair in two rows. Each switch has its gate strapped
# above its fingers in one row and below in the other, and IFP and IFN take the
# upper level in one row each, so that LO to IF and LO to X coupling match.
resistor RB VBM G3
foreach unit {M3_1 M3_2 M3_3 M3_4} {
    mos $unit {{S3 1} {X 0}} G3 {top bottom} VSS
}
resistor RS S3 VSS
mos M4_1 {{X 1} {} {IFN 0}} LOP top VSS
mos M5_1 {{X 1} {IFP 0} {}} LON bottom VSS
mos M5_2 {{X 1} {} {IFP 0}} LON top VSS
mos M4_2 {{X 1} {IFN 0} {}} LOP bottom VSS
foreach unit {DM4_1 DM4_2 DM4_3 DM4_4} {
    dummy $unit VSS
}
resistor RLOP LOP VBLO
resistor RLON LON VBLO
mos M6C {{Y 1} {X 0}} VBPC {top bottom} VDD
mos M6 {{VDD 1} {Y 0}} VBP {top bottom} VDD
foreach unit {RL1_1 RL1_2} {
    resistor $unit VDD IFP 0 0
}
foreach unit {RL2_1 RL2_2} {
    resistor $unit VDD IFN 0 0.8
}
foreach unit {DRL_1 DRL_2} {
    resistor $unit VDD VDD 0 1.6
}

# Capacitors: the LNA's left of the device column, the mixer's right of the channel
set y 0.0
foreach {name top bottom} {CIN RFI G1 CDL VDDL VSS CDC2 L2 G2 CLD LD VSS} {
    set side [dict get $size $name]
    lassign [place $name cap_cmim [expr {-3.0 - $side - 1.2}] $y [list w $side l $side wmax 100 lmax 100]] x1 y1 x2 y2
    capacitor $name $top $bottom
    set y [expr {$y2 + 3.0}]
}
set y [dict get $row_bottom RB]
foreach {name top bottom} {CC OUT G3 CBPC VBPC VDD CBP VBP VDD CIF IFP IFN} {
    lassign [place $name cap_cmim [expr {$channel_right + 3.0}] $y [list w [dict get $size $name] l [dict get $size $name] wmax 100 lmax 100]] x1 y1 x2 y2
    capacitor $name $top $bottom
    set y [expr {$y2 + 3.0}]
}

# Tracks over the span of their straps, with the port labels
tracks_and_labels $ports

writeall force
gds write rf_core.gds
quit -noprompt
