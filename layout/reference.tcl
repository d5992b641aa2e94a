# ----------------------------------------------------------------------------
# reference.tcl    Mid-supply reference layout, divider and follower
# ----------------------------------------------------------------------------

begin reference

# ----------------------------------------------------------------------------
# NMOS: filter and load capacitors
# ----------------------------------------------------------------------------

set cap_row [mos_row 0 0 {{CM sg13_hv_nmos 50 50 5 vss mid vss}} {vss} {mid}]

# ----------------------------------------------------------------------------
# NMOS: tail, follower pair, output load
# ----------------------------------------------------------------------------

# Pair units in ABBA order twice, dummies at both ends. The power-down
# switches close the row: MBD pulls buf to vss, MND opens the divider's foot.
set pair {}
set count(MP) 0; set count(MM) 0
set nets(MP) {a mid tail}; set nets(MM) {buf buf_fb tail}
foreach kind {MP MM MM MP MP MM MM MP} {
    lappend pair [list $kind[incr count($kind)] sg13_hv_nmos 20 4 2 {*}$nets($kind)]
}
set pair_row [mos_row 0 [lindex $cap_row 3] [list \
    {MT  sg13_hv_nmos 20 2 4 tail nbias vss} \
    {DN1 sg13_hv_nmos 10 4 1 vss vss vss} \
    {*}$pair \
    {DN2 sg13_hv_nmos 10 4 1 vss vss vss} \
    {CB  sg13_hv_nmos 50 20 5 vss buf vss} \
    {MBD sg13_hv_nmos 1 1 1 buf pd vss} \
    {MND sg13_hv_nmos 4 1 1 dbot pdb vss}] \
    {a vss tail buf dbot} {nbias mid buf_fb buf vss pd pdb}]

# ----------------------------------------------------------------------------
# PMOS mirror
# ----------------------------------------------------------------------------

# Diode and output halves in ABBA order, dummies at both ends
set mirror {}
set count(MDA) 0; set count(MOB) 0
set nets(MDA) {a a vdd}; set nets(MOB) {buf a vdd}
foreach kind {MDA MOB MOB MDA} {
    lappend mirror [list $kind[incr count($kind)] sg13_hv_pmos 2 8 1 {*}$nets($kind)]
}
set vdd_guard [lindex $pair_row 3]
set pmos_row [mos_row 3 [expr {$vdd_guard + 3}] [list \
    {DP1 sg13_hv_pmos 2 8 1 vdd vdd vdd} \
    {*}$mirror \
    {DP2 sg13_hv_pmos 2 8 1 vdd vdd vdd} \
    {MPD sg13_hv_pmos 15 1 1 dtop pd vdd}] \
    {a vdd buf dtop} {a vdd pd}]
set top_guard [expr {[lindex $pmos_row 3] + 3}]

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

set ring_x 0
foreach row [list $cap_row $pair_row $pmos_row] {
    set ring_x [expr {max($ring_x, [lindex $row 2] + 3)}]
}
foreach row [list $cap_row $pair_row] {
    substrate_ring 0 [lindex $row 1] $ring_x [lindex $row 3] vss
}
well_ring {*}$pmos_row vdd

# The guard's tap sits in the gap below the well ring. At the side's centre
# its track would meet the well ring's vdd tap, and a few um higher the
# mirror's gate tracks.
substrate_ring 0 $vdd_guard $ring_x $top_guard vss [expr {1.5 - ($top_guard - $vdd_guard) / 2.0}]

# ----------------------------------------------------------------------------
# Spine positions
# ----------------------------------------------------------------------------

set port_nets  {vss vdd nbias buf buf_fb pd pdb}
set inner_nets {tail a mid dtop dbot}
set x [expr {$ring_x + 3}]
foreach net [concat $inner_nets $port_nets] {
    set spine($net) [grid $x]
    set x [expr {$x + $spine_pitch}]
}
set column_x [expr {$x + 3}]

# ----------------------------------------------------------------------------
# Divider array
# ----------------------------------------------------------------------------

# RT and RB interleave as ABBA six times between two end dummies, so both
# halves share one centroid. Each half is a series string that alternates
# Metal2 links between neighbours and Metal3 hops over the other half.
set block [res_array RDIV $column_x 0 0.5 77 26 {dtop mid dbot} {}]
foreach end {0 25} { res_ring RDIV $end 1; res_ring RDIV $end 2 }

# RT from dtop at unit 1 to mid at unit 24
res_drop RDIV 1 1 dtop
for {set i 1} {$i < 24} {incr i 4} {
    res_jump RDIV $i [expr {$i + 3}] 2
    if {$i + 4 < 24} { res_link RDIV [expr {$i + 3}] [expr {$i + 4}] 1 }
}
res_drop RDIV 24 1 mid

# RB from mid at unit 2 to dbot at unit 23
res_drop RDIV 2 1 mid
for {set i 2} {$i < 23} {incr i 4} {
    res_link RDIV $i [expr {$i + 1}] 2
    if {$i + 4 < 23} { res_jump RDIV [expr {$i + 1}] [expr {$i + 4}] 1 }
}
res_drop RDIV 23 1 dbot

# ----------------------------------------------------------------------------
# Tracks, spines and port labels
# ----------------------------------------------------------------------------

draw_tracks

set pin_y [expr {max($top_guard, [lindex $block 3]) + 2}]
pin_row $port_nets $pin_y

# mid is probed by the benches
mark mid

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

exit [finish]
