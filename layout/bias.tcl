# ----------------------------------------------------------------------------
# bias.tcl    Beta-multiplier bias layout with cascode replicas
# ----------------------------------------------------------------------------

begin bias

# ----------------------------------------------------------------------------
# NMOS: beta-multiplier array, start-up, replicas
# ----------------------------------------------------------------------------

# MN1 at the centre of the eight MN2 units, dummies at both ends. The
# power-down holds close the row: MSL holds st and MNS nbias at vss.
set array {}
set count(MN2) 0
foreach kind {MN2 MN2 MN2 MN2 MN1 MN2 MN2 MN2 MN2} {
    if {$kind eq "MN1"} {
        lappend array {MN1 sg13_hv_nmos 5 2 1 nbias nbias vss}
    } else {
        lappend array [list MN2_[incr count(MN2)] sg13_hv_nmos 5 2 1 pbias nbias rtop]
    }
}
set nmos_row [mos_row 0 0 [list \
    {DN1 sg13_hv_nmos 5 2 1 vss vss vss} \
    {*}$array \
    {DN2 sg13_hv_nmos 5 2 1 vss vss vss} \
    {MSD sg13_hv_nmos 1 2 1 st nbias vss} \
    {MSI sg13_hv_nmos 1 1 1 pbias st nbias} \
    {MPN sg13_hv_nmos 2.5 2 1 pcas nbias vss} \
    {MCN sg13_hv_nmos 10 1 1 ncas ncas ns} \
    {MSL sg13_hv_nmos 1 1 1 st pd vss} \
    {MNS sg13_hv_nmos 1 1 1 nbias pd vss} \
    {MIN sg13_hv_nmos 1 1 1 pdb pd vss}] \
    {vss rtop pbias nbias st pcas ncas ns pdb} {nbias st ncas vss pd}]

# ----------------------------------------------------------------------------
# PMOS on vdd: mirror, replicas, start-up pull-up
# ----------------------------------------------------------------------------

# MP1 and MP2 as two 5 um halves each in ABBA order, dummies at both ends.
# The power-down holds and the inverter close the row: MPS holds pbias at
# vdd, MSW opens the pull-up stack at its vdd end.
set vdd_guard [lindex $nmos_row 3]
set mirror_row [mos_row 3 [expr {$vdd_guard + 3}] [list \
    {DP1   sg13_hv_pmos 5 2 1 vdd vdd vdd} \
    {MP1_1 sg13_hv_pmos 5 2 1 nbias pbias vdd} \
    {MP2_1 sg13_hv_pmos 5 2 1 pbias pbias vdd} \
    {MP2_2 sg13_hv_pmos 5 2 1 pbias pbias vdd} \
    {MP1_2 sg13_hv_pmos 5 2 1 nbias pbias vdd} \
    {DP2   sg13_hv_pmos 5 2 1 vdd vdd vdd} \
    {MCP   sg13_hv_pmos 5 2 1 ncas pbias vdd} \
    {MPC   sg13_hv_pmos 10 1 1 pcas pcas ps} \
    {MPS   sg13_hv_pmos 1 1 1 pbias pdb vdd} \
    {MIP   sg13_hv_pmos 2 1 1 pdb pd vdd} \
    {MSW   sg13_hv_pmos 1 1 1 su3 pd vdd}] \
    {vdd nbias pbias ncas pcas ps pdb su3} {pbias pcas vdd pdb pd}]

# The 100 um pull-up gates stack one to a row, from vdd up to st
set pmos_rows [list $mirror_row]
set y [lindex $mirror_row 3]
foreach unit {
    {MSU3 sg13_hv_pmos 0.5 100 1 su2 nbias su3}
    {MSU2 sg13_hv_pmos 0.5 100 1 su1 nbias su2}
    {MSU1 sg13_hv_pmos 0.5 100 1 st nbias su1}
} {
    lassign $unit name type w l nf drain gate source
    set row [mos_row 3 $y [list $unit] [list $drain $source] {nbias}]
    lappend pmos_rows $row
    set y [lindex $row 3]
}
set top_guard [expr {$y + 3}]

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

# Well rings of the stacked rows share their edges and one right side
set well_x 0
foreach row $pmos_rows { set well_x [expr {max($well_x, [lindex $row 2])}] }
set ring_x [expr {max([lindex $nmos_row 2], $well_x) + 3}]
substrate_ring 0 0 $ring_x $vdd_guard vss
foreach row $pmos_rows {
    lassign $row x1 y1 x2 y2
    well_ring $x1 $y1 $well_x $y2 vdd
}

# The guard's tap sits in the gap below the well rings, clear of the row
# tracks and well taps that a tap at the side's centre would meet
substrate_ring 0 $vdd_guard $ring_x $top_guard vss [expr {1.5 - ($top_guard - $vdd_guard) / 2.0}]

# ----------------------------------------------------------------------------
# Spine positions
# ----------------------------------------------------------------------------

set port_nets  {vss vdd nbias pbias ncas pcas pd pdb}
set inner_nets {st su1 su2 su3 ns ps rtop}
set x [expr {$ring_x + 3}]
foreach net [concat $inner_nets $port_nets] {
    set spine($net) [grid $x]
    set x [expr {$x + $spine_pitch}]
}
set column_x [expr {$x + 3}]

# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------

# RB between two dummies, rtop on top and vss at the bottom
set block [res_array RBM $column_x 0 1 105 3 {rtop} {}]
foreach end {0 2} { res_ring RBM $end 1; res_ring RBM $end 2 }
res_drop RBM 1 1 rtop
res_ring RBM 1 2
set column_top [lindex $block 3]

# RCN, three units from ns down to the ring
set block [res_array RCN [expr {[lindex $block 2] + 2}] 0 0.5 128 3 {ns} {}]
res_drop RCN 0 1 ns
res_link RCN 0 1 2
res_link RCN 1 2 1
res_ring RCN 2 2
set column_top [expr {max($column_top, [lindex $block 3])}]

# RCP, three units from vdd down to ps
set block [res_array RCP [expr {[lindex $block 2] + 2}] 0 0.5 154 3 {vdd} {ps}]
res_drop RCP 0 1 vdd
res_link RCP 0 1 2
res_link RCP 1 2 1
res_drop RCP 2 2 ps
set column_top [expr {max($column_top, [lindex $block 3])}]

# ----------------------------------------------------------------------------
# Tracks, spines and port labels
# ----------------------------------------------------------------------------

draw_tracks

set pin_y [expr {max($top_guard, $column_top) + 2}]
pin_row $port_nets $pin_y

# rtop is probed by the benches
mark rtop

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

exit [finish]
