# HOOP drawn bias cell: the enable inverter, the IREF mirror, the constant-gm reference and its copies.
# Run from an empty folder: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc bias.tcl

# Device table, sizes as in design/bias.sch.
# MOS: total width (um), fingers, length (um), units it is split into.
# The reference pair and its PMOS mirror keep one finger width in each row, so
# that the common-centroid units match. The dummies (D<device>) take one finger,
# two beside M3D, whose one-finger bar would be under the Metal2 minimum area.
# Resistors: ohms, width (um), units in parallel. Capacitors: pF.
set mos {
    MGN1 nmos  16    2 1.4  1
    MGN2 nmos  64    8 1.4  4
    DMGN nmos   8    1 1.4  1
    MGP1 pmos  44.8  8 1.4  2
    MGP2 pmos  44.8  8 1.4  2
    DMGP pmos   5.6  1 1.4  1
    MPM  pmos 240   24 0.5  1
    MPT  pmos  12    4 0.5  1
    M3D  nmos  24    8 0.13 1
    DM3D nmos   6    2 0.13 1
    MSC1 nmos  12    3 3    1
    MSC2 nmos  12    3 3    1
    MREF nmos  12    3 0.5  1
    MNL  nmos  54    6 0.5  1
    DMSC nmos   4    1 3    1
    DMNL nmos   9    1 0.5  1
    MS1  pmos   0.5  1 4    1
    MS2  nmos   8    1 1.4  1
    MS3  nmos   1    1 0.13 1
    MS4  nmos   4    1 0.5  1
    MTD  nmos   8    2 0.5  1
    MBC  pmos   4    1 4    1
    MDL  pmos   4    2 0.26 1
    MIP  pmos   2    1 0.13 1
    MSE  pmos   2    1 0.13 1
    MSH  nmos   2    1 0.13 1
    MIN  nmos   1    1 0.13 1
    MDN  nmos   1    1 0.13 1
    MDM  nmos   1    1 0.13 1
    MDX  nmos   1    1 0.13 1
    MDT  nmos   1    1 0.13 1
    MNS  nmos   1    1 0.13 1
    MUL  pmos   1    1 0.13 1
    MUG  pmos   1    1 0.13 1
    MUP  pmos   1    1 0.13 1
    MUC  pmos   1    1 0.13 1
}
set resistors {
    RGM  rsil  1500 1   1
    RSC  rppd 18200 1   1
    RBN  rppd 10000 1   1
    RC   rppd 10000 1   1
    RBF  rppd 10000 1   1
    RBP  rppd  3000 1   1
    RBPM rppd  3000 1   1
    RSD  rppd   100 3.2 1
    ROFF rppd   125 4   1
}
set capacitors {
    CBM 10  CBPCF 10  CBN 4  CBPF 8  CBL 2  CBLO 2  CBT 2
}

# Channel tracks on Metal4, left to right, with their widths (um).
# Nets of the left capacitors come first and those of the right ones last,
# the supplies, which both sides take, outermost.
set tracks {
    VSS 2  VBM 0.6  VBPC 0.6  VBT 0.6  NR 0.6  NG 0.6  PG 0.6  VBPM 0.6  SU 0.6  EN 0.6  ENB 0.6
    IREF 0.6  ND 0.6  RT 0.6  NC 0.6  SMD 0.6  VMD 0.6  VBN 0.6  VBP 0.6  VBL 0.6  VBLO 0.6  VDD 2
}
set ports {VDD VSS IREF EN ENB VBL VBM VBN VBP VBPC VBLO VBT NR}

# Spacing between device rows and between channel tracks (um)
set row_gap 2.0
set track_gap 0.6
# Drawing procedures shared with the other cells' scripts
source [file join [file dirname [file normalize [info script]]] draw.tcl]
sizes $mos $resistors $capacitors
load bias
units microns
set span {}

# Device column, rows from the constant-gm pair up
set rows {
    {DMGN_1 MGN2_1 MGN2_2 MGN1 MGN2_3 MGN2_4 DMGN_2}
    {MDN} {MS2 MS3} {MS4} {MS1} {MUG}
    {DMGP_1 MGP1_1 MGP2_1 MGP2_2 MGP1_2 DMGP_2 MPT}
    {MPM MUP}
    {MDX} {ROFF} {RSD}
    {DM3D_1 M3D DM3D_2}
    {MDM} {MTD MDT} {MBC MUC} {MNS}
    {DMSC_1 MSC1 MSC2 MREF MNL DMNL_1}
    {MSH} {MIN} {MIP} {MSE} {MDL} {MUL}
}
lassign [place_rows $rows $row_gap] column_right column_top

# Gaps between the rows, where the straps of the bank's resistor heads run to the channel.
# A head strap runs 2.2 um under a row, between that row's ties and the row below.
set gaps {}
foreach row $rows {
    dict set gaps [lindex $row 0] [expr {[dict get $row_bottom [lindex $row 0]] - $row_gap - 0.2}]
}
set column_gap [expr {$column_top - $row_gap - 0.2}]

# Resistor of the bank at x with its lower head in the gap under the row that starts with
# unit; returns the rise of its upper head on Metal2 to the next gap (none above the column)
proc bank {name x unit} {
    global size gaps column_gap
    lassign [dict get $size $name] type width length
    set low [dict get $gaps $unit]
    lassign [parameters $name] generator values
    place $name $generator $x [expr {$low - 0.19}] $values
    set high [expr {$low + $length + 0.48}]
    set rise 0.0
    foreach gap [lsort -real [concat [dict values $gaps] $column_gap]] {
        if {$gap >= $high} {
            set rise [expr {$gap - $high}]
            break
        }
    }
    return $rise
}

# Channel tracks
set channel_right [channel [expr {$column_right + 3.0}] $tracks $track_gap]

# Wiring of the constant-gm reference: MGN1 at the centre of MGN2, the PMOS mirror in
# ABBA order, both rows between dummies. MPT shares the mirror's row and MPM the next one.
# A unit's straps pass over the units to its right, so the mirror leaves its lowest level
# and its lower gate bar to MPT, and MPM leaves its lowest level to MUP.
foreach unit {MGN2_1 MGN2_2 MGN2_3 MGN2_4} {
    mos $unit {{NR 1} {PG 0} {} {}} NG {top bottom} VSS
}
mos MGN1 {{} {} {VSS 1} {NG 0}} NG {top bottom} VSS
foreach unit {MGP1_1 MGP1_2} {
    mos $unit {{} {VDD 1} {NG 0} {}} PG top VDD
}
foreach unit {MGP2_1 MGP2_2} {
    mos $unit {{} {VDD 1} {} {PG 0}} PG top VDD
}
foreach unit {DMGN_1 DMGN_2} {
    dummy $unit VSS
}
foreach unit {DMGP_1 DMGP_2} {
    dummy $unit VDD
}
mos MPT {{VBT 0} {VDD 1}} VBP bottom VDD
mos MPM {{} {VDD 1} {VBLO 0}} VBPM {top bottom} VDD

# Start-up and disable of the reference
one_finger MS1 SU ENB top VDD
one_finger MS2 SU NG top VSS
one_finger MS3 PG SU top VSS
one_finger MS4 VBP SU top VSS
one_finger MDN NG ENB top VSS
one_finger MUG PG EN top VDD
one_finger MUP VBP EN top VDD

# M3 replica between its dummies, its source resistor and the shift to VBLO
mos M3D {{SMD 1} {VMD 0}} VMD {top bottom} VSS
foreach unit {DM3D_1 DM3D_2} {
    dummy $unit VSS
}
resistor RSD SMD VSS
resistor ROFF VBLO VMD
one_finger MDX VBLO ENB top VSS
one_finger MDM VBM ENB top VSS

# bbamp tail copy and the cascode reference
mos MTD {{VBT 0} {VSS 1}} VBT top VSS
one_finger MDT VBT ENB bottom VSS
one_finger MBC VBPC VBPC top VDD
one_finger MUC VBPC EN bottom VDD
one_finger MNS NC EN top VSS

# IREF mirror with the supply compensation, between dummies. MNL's straps sit above
# the top gate straps of the 4 um units.
mos MSC1 {{VSS 1} {ND 0} {}} ND top VSS
mos MSC2 {{VSS 1} {} {IREF 0}} ND top VSS
mos MREF {{VSS 1} {} {IREF 0}} IREF bottom VSS
mos MNL {{} {} {} {VSS 1} {VBL 0}} VBN top VSS
foreach unit {DMSC_1 DMNL_1} {
    dummy $unit VSS
}
one_finger MSH IREF ENB top VSS
mos MDL {{VBL 0} {VDD 1}} VBL top VDD
one_finger MUL VBL EN top VDD
one_finger MSE RT ENB top VDD

# Enable inverter
one_finger MIN ENB EN top VSS
one_finger MIP ENB EN top VDD

# Resistor bank left of the column: RGM alone next to the devices, its heads below and
# above the rows, the others in three columns further out with each head in a gap of its own
foreach {name x unit top bottom} {
    RGM  -3  DMGN_1 VSS  NR
    RBP  -6  MUG    VBP  PG
    RBPM -6  MDX    VBPM PG
    RBF -12  MS1    VBM  VMD
    RSC  -6  MTD    RT   ND
    RBN  -9  DM3D_1 IREF VBN
    RC  -12  MBC    NC   VBPC
} {
    resistor $name $top $bottom [bank $name $x $unit] 0
}

# Capacitors left of the bank and right of the channel. CBM and CBPCF are drawn as the two
# halves of their square, because one MIM may not exceed 5625 um2 (MIM.g). The right
# stack starts 3 um higher, so that its Metal5 strips pass clear of the left ones' pads.
foreach {x y units} [list [expr {-12.0 - 3.0}] 0.0 {CBM_1 VBM VSS CBM_2 VBM VSS CBPCF_1 VBPC VDD CBPCF_2 VBPC VDD CBT VBT VSS} \
                          [expr {$channel_right + 3.0}] 3.0 {CBN VBN VSS CBPF VBP VDD CBL VBL VDD CBLO VBLO VSS}] {
    foreach {name top bottom} $units {
        set side [dict get $size [base $name]]
        set height [expr {$name eq [base $name] ? $side : $side / 2.0}]
        set left [expr {$x < 0 ? $x - $side - 1.2 : $x}]
        lassign [place $name cap_cmim $left $y [list w $side l $height wmax 100 lmax 100]] x1 y1 x2 y2
        capacitor $name $top $bottom
        set y [expr {$y2 + 3.0}]
    }
}

# Tracks over the span of their straps, with the port labels
tracks_and_labels $ports

writeall force
gds write bias.gds
quit -noprompt
