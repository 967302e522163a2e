# HOOP baseband amplifier bbamp, drawn from the kit's device generators.
# Run from an empty folder: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc bbamp.tcl

# Device table, sizes as in design/bbamp.sch.
# MOS: total width (um), fingers, length (um), units it is split into.
# Every device keeps the schematic's finger width, because at the tail's bias
# (VBN 0.39 V) the current per um grows 15 % from 2 um to 4 um fingers and wider
# fingers would move the operating point. For the same reason M9R keeps its
# single 16 um finger, over the 10 um that rf_core keeps to.
# Resistors: ohms, width (um), units in parallel. Capacitors: pF.
set mos {
    M7   nmos 48  8 0.26 2
    M8   nmos 48  8 0.26 2
    M9   nmos 48 24 0.5  4
    M10  nmos 48 24 0.5  4
    M7R  nmos  2  1 0.26 1
    M9R  nmos 16  1 0.5  1
    DM7  nmos 12  2 0.26 1
    DM9  nmos  4  2 0.5  1
}
set resistors {
    RGP  rppd 10000 1 1
    RGN  rppd 10000 1 1
    RBR  rppd  5400 1 1
    RDEG rppd   160 2 1
    RB1  rsil  1650 2 1
    RB2  rsil  1650 2 1
}
set capacitors {CAP 2  CAN 2}

# The loads are straight rsil units in series rather than the generator's snake,
# whose bends the straight schematic resistor does not allow for. One array in a
# guard ring holds four units of each load, in common centroid between dummies.
# signoff's LVS merges each chain back into one resistor, and the three inner
# head pairs add 13.5 ohm (0.8 %) to each load.
set arrays {RB {DRB RB1 RB2 RB2 RB1 RB1 RB2 RB2 RB1 DRB}}

# Channel tracks on Metal4, left to right, with their widths (um).
# The capacitors' nets come first. The two halves' tracks mirror each other
# (GP GN, OUTN SP SN OUTP), so that each sees the same neighbours.
set tracks {
    INP 1  GP 0.6  GN 0.6  INN 1  VSS 2  VBG 0.6  SR 0.6  VBN 0.6
    OUTN 1  SP 1  SN 1  OUTP 1  VDD 2
}
set ports {VDD VSS INP INN VBN OUTP OUTN SP SN VBG}

# Spacing between device rows and between channel tracks (um)
set row_gap 2.0
set track_gap 0.6
# Drawing procedures shared with the other cells' scripts
source [file join [file dirname [file normalize [info script]]] draw.tcl]
sizes $mos $resistors $capacitors
load bbamp
units microns
set span {}

# Device column, rows from the bias resistors up to the input pair
set rows {
    {RGP RGN RBR} {M7R} {M9R}
    {DM9_1 M9_1 M10_1 DM9_2}
    {DM9_3 M10_2 M9_2 DM9_4}
    {DM9_5 M9_3 M10_3 DM9_6}
    {DM9_7 M10_4 M9_4 DM9_8}
    {RDEG}
    {DM7_1 M7_1 M8_1 DM7_2}
    {DM7_3 M8_2 M7_2 DM7_4}
}
lassign [place_rows $rows $row_gap] column_right column_top

# Channel tracks, and the load array right of them. The array's ring is moved level with
# the top row, so that every strap it sends into the channel passes above the column's.
set channel_right [channel [expr {$column_right + 3.0}] $tracks $track_gap]
lassign [parameters RB] generator values
lassign [place RB $generator [expr {$channel_right + 3.0}] 0.0 $values] x1 y1 x2 y2
select cell RB
move n [expr {$column_top - 2 * $row_gap - $y2}]
select clear

# Gate bias: the replica sets VBG, which RGP and RGN bring to the gates
resistor RGP GP VBG
resistor RGN GN VBG 0.8 0
resistor RBR VDD VBG
mos M7R {{SR 1} {VBG 0}} VBG {top bottom} VSS
mos M9R {{VSS 1} {SR 0}} VBN {top bottom} VSS

# Tails in common centroid over four rows, all gates on VBN
foreach unit {M9_1 M9_2 M9_3 M9_4} {
    mos $unit {{SP 1} {VSS 0} {}} VBN {top bottom} VSS
}
foreach unit {M10_1 M10_2 M10_3 M10_4} {
    mos $unit {{} {VSS 0} {SN 1}} VBN {top bottom} VSS
}
foreach unit {DM9_1 DM9_2 DM9_3 DM9_4 DM9_5 DM9_6 DM9_7 DM9_8} {
    dummy $unit VSS
}
resistor RDEG SP SN

# Input pair as a cross-quad over two rows. Each device has its gate strapped
# above its fingers in one row and below in the other.
mos M7_1 {{OUTN 0} {SP 1} {} {}} GP top VSS
mos M8_1 {{} {} {SN 1} {OUTP 0}} GN bottom VSS
mos M8_2 {{} {} {SN 1} {OUTP 0}} GN top VSS
mos M7_2 {{OUTN 0} {SP 1} {} {}} GP bottom VSS
foreach unit {DM7_1 DM7_2 DM7_3 DM7_4} {
    dummy $unit VSS
}

# Loads
chains RB {RB1 {VDD OUTN} RB2 {VDD OUTP}} VSS

# Coupling capacitors left of the device column, above the gate resistors
set y [lindex [instance list abutment RGP] 3]
foreach {name top bottom} {CAN INN GN CAP INP GP} {
    set side [dict get $size $name]
    lassign [place $name cap_cmim [expr {-3.0 - $side - 1.2}] $y [list w $side l $side wmax 100 lmax 100]] x1 y1 x2 y2
    capacitor $name $top $bottom
    set y [expr {$y2 + 3.0}]
}

# Tracks over the span of their straps, with the port labels
tracks_and_labels $ports

writeall force
gds write bbamp.gds
quit -noprompt
