# ----------------------------------------------------------------------------
# stage1.tcl    Stage-1 layout from the kit's device generators
# ----------------------------------------------------------------------------

begin stage1

# ----------------------------------------------------------------------------
# NMOS: MOS load, mirror row
# ----------------------------------------------------------------------------

# Half the MOS load sits on vss here and half on vdd in the PMOS rows, so
# that out1, which follows vdd/2 with ref, draws no net current from them.
set cc1_row [mos_row 0 0 {{CC1 sg13_hv_nmos 500 10 20 vss out1 vss}} {vss} {out1}]

# Mirror units mirror about the row centre, dummies at both ends, cascodes
# outside them
set mirror {}
set count(MOA) 0; set count(MOB) 0; set count(MDA) 0; set count(MDB) 0
set nets(MOA) {ca a soa}; set nets(MOB) {cb b sob}
set nets(MDA) {a a sa};   set nets(MDB) {b b sb}
foreach kind {MOA MOB MOA MDA MDB MOB MOA MOB MOB MOA MOB MDB MDA MOA MOB MOA} {
    lappend mirror [list $kind[incr count($kind)] sg13_hv_nmos 20 8 1 {*}$nets($kind)]
}
set nmos_row [mos_row 0 [lindex $cc1_row 3] [list \
    {MCA sg13_hv_nmos 240 1 12 x ncas ca} \
    {MRN sg13_hv_nmos 20 1 1 ncas ncas rn} \
    {MBP sg13_hv_nmos 5 2 1 pcas nbias vss} \
    {DN1 sg13_hv_nmos 20 8 1 vss vss vss} \
    {*}$mirror \
    {DN2 sg13_hv_nmos 20 8 1 vss vss vss} \
    {MCB sg13_hv_nmos 240 1 12 out1 ncas cb}] \
    {vss sa sb soa sob a b ca cb x out1 ncas rn pcas} {a b ncas nbias vss}]

# ----------------------------------------------------------------------------
# PMOS on vdd: cascodes, bias, mirror row
# ----------------------------------------------------------------------------

set mirror {}
set count(MPX) 0; set count(MPO) 0
set nets(MPX) {px x spx}; set nets(MPO) {po x spo}
foreach kind {MPX MPO MPX MPO MPX MPO MPO MPX MPO MPX MPO MPX} {
    lappend mirror [list $kind[incr count($kind)] sg13_hv_pmos 20 6 1 {*}$nets($kind)]
}
set vdd_guard [lindex $nmos_row 3]
set pmos_row [mos_row 3 [expr {$vdd_guard + 3}] [list \
    {MQX sg13_hv_pmos 240 1 12 x pcas px} \
    {MRP sg13_hv_pmos 20 1 1 pcas pcas rp} \
    {MBN sg13_hv_pmos 10 2 1 ncas pbias vdd} \
    {MT  sg13_hv_pmos 80 2 4 tail pbias vdd} \
    {DP1 sg13_hv_pmos 20 6 1 vdd vdd vdd} \
    {*}$mirror \
    {DP2 sg13_hv_pmos 20 6 1 vdd vdd vdd} \
    {MQO sg13_hv_pmos 240 1 12 out1 pcas po}] \
    {vdd spx spo px po x out1 tail ncas pcas rp} {x pcas pbias vdd}]

# the other half of the MOS load, in its own row on the same vdd well
set cc2_row [mos_row 3 [lindex $pmos_row 3] {{CC2 sg13_hv_pmos 500 10 20 vdd out1 vdd}} {vdd} {out1}]

# ----------------------------------------------------------------------------
# Input pair, one n-well on tail
# ----------------------------------------------------------------------------

# Cross-coupled units in four rows of six, point-symmetric about the array
# centre (ABBAAB over BAABBA, twice), with a dummy at each row end
set tail_guard [expr {[lindex $cc2_row 3] + 3}]
set pair_y [expr {$tail_guard + 3}]
set count(MP) 0; set count(MM) 0
set nets(MP) {b inp tail}; set nets(MM) {a inn tail}
set pair_rows {}
foreach order {{MP MM MM MP MP MM} {MM MP MP MM MM MP} {MP MM MM MP MP MM} {MM MP MP MM MM MP}} {
    set units [list [list DT[incr dummy] sg13_hv_pmos 50 1 2 tail tail tail]]
    foreach kind $order {
        lappend units [list $kind[incr count($kind)] sg13_hv_pmos 500 1 20 {*}$nets($kind)]
    }
    lappend units [list DT[incr dummy] sg13_hv_pmos 50 1 2 tail tail tail]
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
foreach row [list $cc1_row $nmos_row] {
    substrate_ring 0 [lindex $row 1] $ring_x [lindex $row 3] vss
}
# the two vdd wells share one right side, so that no corner of one ring lands
# on the other's contact row
set well_x [expr {max([lindex $pmos_row 2], [lindex $cc2_row 2])}]
foreach row [list $pmos_row $cc2_row] {
    well_ring [lindex $row 0] [lindex $row 1] $well_x [lindex $row 3] vdd
}
substrate_ring 0 $vdd_guard $ring_x $tail_guard vss 3
foreach row $pair_rows { well_ring {*}$row tail }
substrate_ring 0 $tail_guard $ring_x $top_y vss

# ----------------------------------------------------------------------------
# Spine positions
# ----------------------------------------------------------------------------

# Ports last, out1 beside fb1
set port_nets  {vss vdd nbias pbias inp ref a b out1 fb1}
set inner_nets {tail inn sa sb soa sob spx spo x ncas pcas rn rp}
set x [expr {$ring_x + 3}]
foreach net [concat $inner_nets $port_nets] {
    set spine($net) [grid $x]
    set x [expr {$x + $spine_pitch}]
}
set column_x [expr {$x + 3}]

# ----------------------------------------------------------------------------
# Degeneration array
# ----------------------------------------------------------------------------

# Each schematic unit is two 19 um halves in series, and every net holds
# mirror slots (i and 27 - i), so that each centroid falls on the array
# centre. A and B halves alternate to keep their spread about the centre
# close. A unit is {name net slot slot}: the first half takes the net on top,
# the second its rail on top, and the halves join at the bottom, on Metal2
# when side by side and otherwise over a track of their own.
set units {
    RSPA spx  0 27    RSPD spo  1  2    RSPB spx  3  4    RSPE spo  5 22
    RSOA soa  6 21    RSOD sob  7  8    RSOB soa  9 10    RSOE sob 11 16
    RSB  sb  12 15    RSA  sa  13 14    RSOC soa 17 18    RSOF sob 19 20
    RSPC spx 23 24    RSPF spo 25 26
}
set links {}
foreach {unit net first second} $units {
    if {$second - $first > 1} { lappend links $unit }
}
set block [res_array RDEG $column_x 0 1 19 28 {sa sb soa sob spx spo vdd} $links]
foreach {unit net first second} $units {
    res_drop RDEG $first 1 $net
    if {$net in {spx spo}} { res_drop RDEG $second 1 vdd } else { res_ring RDEG $second 1 }
    if {$unit in $links} {
        res_drop RDEG $first 2 $unit
        res_drop RDEG $second 2 $unit
    } else {
        res_link RDEG $first $second 2
    }
}
set column_y [expr {[lindex $block 3] + 3}]

# ----------------------------------------------------------------------------
# Cascode bias replicas
# ----------------------------------------------------------------------------

# RRN from rn down to the ring, RRP from vdd to rp, three units each
set block [res_array RREP $column_x $column_y 0.5 77 6 {rn vdd} {rp}]
res_drop RREP 0 1 rn
res_link RREP 0 1 2
res_link RREP 1 2 1
res_ring RREP 2 2
res_drop RREP 3 1 vdd
res_link RREP 3 4 2
res_link RREP 4 5 1
res_drop RREP 5 2 rp

# ----------------------------------------------------------------------------
# Feedback array
# ----------------------------------------------------------------------------

# RD1, RF1..RF16, RG, RF17..RF31, RD2. The string runs from fb1 at unit 1
# to inn at unit 32 and hops over RG on Metal3.
set block [res_array RFB [expr {[lindex $block 2] + 2}] $column_y 0.5 38.5 34 {inn} {fb1 ref}]
foreach end {0 33} { res_ring RFB $end 1; res_ring RFB $end 2 }
res_drop RFB 1 2 fb1
for {set i 1} {$i < 16} {incr i 2} { res_link RFB $i [expr {$i + 1}] 1 }
for {set i 2} {$i < 16} {incr i 2} { res_link RFB $i [expr {$i + 1}] 2 }
res_jump RFB 16 18 2
for {set i 18} {$i < 32} {incr i 2} { res_link RFB $i [expr {$i + 1}] 1 }
for {set i 19} {$i < 32} {incr i 2} { res_link RFB $i [expr {$i + 1}] 2 }
res_drop RFB 32 1 inn
res_drop RFB 17 1 inn
res_drop RFB 17 2 ref

# ----------------------------------------------------------------------------
# Lead capacitor
# ----------------------------------------------------------------------------

set top_plate [lead_cap CF 19.8 $block inn fb1]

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
