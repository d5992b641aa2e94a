# ----------------------------------------------------------------------------
# stage2.tcl    Stage-2 layout from the kit's device generators
# ----------------------------------------------------------------------------

begin stage2

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# The stage current follows the tail width and the mirror ratio B, and the
# unit counts below are derived from them
set tail_width     80
set tail_fingers   8
set ratio          3
set diode_width    40
set nmos_unit      20
set mirror_width   120
set pmos_unit      20
set cascode_width  240
set cascode_finger 20
set pair_width     600
set pair_units     6
set pair_fingers   10
set load_width     400
set load_fingers   40

set diode_units   [expr {$diode_width / $nmos_unit}]
set output_units  [expr {$ratio * $diode_units}]
set pmos_units    [expr {$mirror_width / $pmos_unit}]
set pair_unit     [expr {$pair_width / $pair_units}]
set cascode_nf    [expr {$cascode_width / $cascode_finger}]
set pair_dummy    [expr {2.0 * $pair_unit / $pair_fingers}]

# A row of units with every device's centroid at the row centre
proc mirrored {half} { concat $half [lreverse $half] }

# ----------------------------------------------------------------------------
# NMOS load and mirror row
# ----------------------------------------------------------------------------

# Two rows of half the load keep the row no wider than the mirror row
set half_load [expr {$load_width / 2}]
set half_nf   [expr {$load_fingers / 2}]
set cc1_row [mos_row 0 0 [list [list CC1 sg13_hv_nmos $half_load 10 $half_nf vss out2 vss]] {vss} {out2}]
set cc2_row [mos_row 0 [lindex $cc1_row 3] [list [list CC2 sg13_hv_nmos $half_load 10 $half_nf vss out2 vss]] {vss} {out2}]

# Output units alternate in pairs, with the diodes in the middle of each half
set half {}
for {set i 0} {$i < $output_units / 2} {incr i} {
    lappend half {*}[expr {$i % 2 ? {MOB MOA} : {MOA MOB}}]
}
set diodes {}
for {set i 0} {$i < $diode_units / 2} {incr i} {
    lappend diodes {*}[expr {$i % 2 ? {MDB MDA} : {MDA MDB}}]
}
set half [linsert $half [expr {$output_units / 2}] {*}$diodes]

set mirror {}
set count(MOA) 0; set count(MOB) 0; set count(MDA) 0; set count(MDB) 0
set nets(MOA) {ca a vss}; set nets(MOB) {cb b vss}
set nets(MDA) {a a vss};  set nets(MDB) {b b vss}
foreach kind [mirrored $half] {
    lappend mirror [list $kind[incr count($kind)] sg13_hv_nmos $nmos_unit 8 1 {*}$nets($kind)]
}
set nmos_row [mos_row 0 [lindex $cc2_row 3] [list \
    [list MCA sg13_hv_nmos $cascode_width 1 $cascode_nf x ncas ca] \
    [list DN1 sg13_hv_nmos $nmos_unit 8 1 vss vss vss] \
    {*}$mirror \
    [list DN2 sg13_hv_nmos $nmos_unit 8 1 vss vss vss] \
    [list MCB sg13_hv_nmos $cascode_width 1 $cascode_nf out2 ncas cb]] \
    {vss a b ca cb x out2} {a b ncas vss}]

# ----------------------------------------------------------------------------
# PMOS tail, cascodes and mirror row on vdd
# ----------------------------------------------------------------------------

set half {}
for {set i 0} {$i < $pmos_units / 2} {incr i} { lappend half MPX MPO }

set mirror {}
set count(MPX) 0; set count(MPO) 0
set nets(MPX) {px x vdd}; set nets(MPO) {po x vdd}
foreach kind [mirrored $half] {
    lappend mirror [list $kind[incr count($kind)] sg13_hv_pmos $pmos_unit 6 1 {*}$nets($kind)]
}
set vdd_guard [lindex $nmos_row 3]
set pmos_row [mos_row 3 [expr {$vdd_guard + 3}] [list \
    [list MQX sg13_hv_pmos $cascode_width 1 $cascode_nf x pcas px] \
    [list MT  sg13_hv_pmos $tail_width 2 $tail_fingers tail pbias vdd] \
    [list DP1 sg13_hv_pmos $pmos_unit 6 1 vdd vdd vdd] \
    {*}$mirror \
    [list DP2 sg13_hv_pmos $pmos_unit 6 1 vdd vdd vdd] \
    [list MQO sg13_hv_pmos $cascode_width 1 $cascode_nf out2 pcas po]] \
    {vdd px po x out2 tail} {x pcas pbias vdd}]

# ----------------------------------------------------------------------------
# Input pair, one n-well on tail
# ----------------------------------------------------------------------------

# Cross-coupled units in two rows, point-symmetric about the array centre
# (ABBAAB over BAABBA), with a dummy at each row end
set tail_guard [expr {[lindex $pmos_row 3] + 3}]
set pair_y [expr {$tail_guard + 3}]
set count(MP) 0; set count(MM) 0
set nets(MP) {b inp tail}; set nets(MM) {a inn tail}
set pair_rows {}
foreach order {{MP MM MM MP MP MM} {MM MP MP MM MM MP}} {
    set units [list [list DT[incr dummy] sg13_hv_pmos $pair_dummy 1 2 tail tail tail]]
    foreach kind $order {
        lappend units [list $kind[incr count($kind)] sg13_hv_pmos $pair_unit 1 $pair_fingers {*}$nets($kind)]
    }
    lappend units [list DT[incr dummy] sg13_hv_pmos $pair_dummy 1 2 tail tail tail]
    set pair_row [mos_row 3 $pair_y $units {tail a b} {inp inn tail}]
    lappend pair_rows $pair_row
    set pair_y [lindex $pair_row 3]
}
set top_y [expr {$pair_y + 3}]

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

# Substrate rings share edges and one right side, so that no corner of one
# lands on the contact row of another (Cnt.b)
set ring_x 0
foreach row [list $cc1_row $cc2_row $nmos_row $pmos_row {*}$pair_rows] {
    set ring_x [expr {max($ring_x, [lindex $row 2] + 3)}]
}
foreach row [list $cc1_row $cc2_row $nmos_row] {
    substrate_ring 0 [lindex $row 1] $ring_x [lindex $row 3] vss
}
well_ring {*}$pmos_row vdd
substrate_ring 0 $vdd_guard $ring_x $tail_guard vss 3
foreach row $pair_rows { well_ring {*}$row tail }
substrate_ring 0 $tail_guard $ring_x $top_y vss

# ----------------------------------------------------------------------------
# Spine positions
# ----------------------------------------------------------------------------

# Ports last, out2 beside fb2
set port_nets  {vss vdd pbias ncas pcas inp ref out2 fb2}
set inner_nets {tail inn a b x}
set x [expr {$ring_x + 3}]
foreach net [concat $inner_nets $port_nets] {
    set spine($net) [grid $x]
    set x [expr {$x + $spine_pitch}]
}
set column_x [expr {$x + 3}]

# ----------------------------------------------------------------------------
# Feedback array
# ----------------------------------------------------------------------------

# RD1, RF1..RF32, RG1, RG2, RF33..RF64, RD2. The string runs from fb2 at
# unit 1 to inn at unit 66 and hops over RG on Metal3.
set array_units 68
set block [res_array RFB $column_x 0 0.5 77 $array_units {inn ref} {fb2 inn}]
foreach end [list 0 [expr {$array_units - 1}]] { res_ring RFB $end 1; res_ring RFB $end 2 }
res_drop RFB 1 2 fb2
for {set i 1} {$i < 32} {incr i 2} { res_link RFB $i [expr {$i + 1}] 1 }
for {set i 2} {$i < 32} {incr i 2} { res_link RFB $i [expr {$i + 1}] 2 }
res_jump RFB 32 35 2
for {set i 35} {$i < 66} {incr i 2} { res_link RFB $i [expr {$i + 1}] 1 }
for {set i 36} {$i < 66} {incr i 2} { res_link RFB $i [expr {$i + 1}] 2 }
res_drop RFB 66 2 inn

# RG1 and RG2 join under the hop
res_link RFB 33 34 2
res_drop RFB 33 1 inn
res_drop RFB 34 1 ref

# ----------------------------------------------------------------------------
# Lead capacitor
# ----------------------------------------------------------------------------

set top_plate [lead_cap CF 10 $block inn fb2]

# ----------------------------------------------------------------------------
# Tracks, spines and port labels
# ----------------------------------------------------------------------------

draw_tracks

# Port spines rise to one pin row above the block
set pin_y [expr {max($top_y, $top_plate + 3) + 2}]
pin_row $port_nets $pin_y

# the pair tail is probed by the benches
mark tail

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

exit [finish]
