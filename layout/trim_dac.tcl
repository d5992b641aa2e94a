# ----------------------------------------------------------------------------
# trim_dac.tcl    Trim DAC layout, common-centroid unit array
# ----------------------------------------------------------------------------

begin trim_dac

# ----------------------------------------------------------------------------
# Unit reference
# ----------------------------------------------------------------------------

set mn_row [mos_row 0 0 {{MN sg13_hv_nmos 1 7.5 1 pdac nbias vss}} {vss pdac} {nbias}]

# ----------------------------------------------------------------------------
# Unit array, one n-well on vdd
# ----------------------------------------------------------------------------

# Bottom row first. Digits are the bit of a unit, D a diode unit of MD and
# x a dummy. Each row is the reverse of its mirror row, so every bit has its
# centroid on the centre unit, which is bit 0 inside the eight diode units.
set array_map {
    {x 5 4 5 3 5 3 5 4 5 x}
    {5 5 4 5 4 2 4 5 4 5 5}
    {5 4 5 3 D D D 5 4 5 5}
    {x 3 2 1 D 0 D 1 2 3 x}
    {5 5 4 5 D D D 3 5 4 5}
    {5 5 4 5 4 2 4 5 4 5 5}
    {x 5 4 5 3 5 3 5 4 5 x}
}
set rows [llength $array_map]
for {set r 0} {$r < $rows} {incr r} {
    if {[lindex $array_map $r] ne [lreverse [lindex $array_map end-$r]]} {
        error "array row $r is not the mirror of row [expr {$rows - 1 - $r}]"
    }
}

set unit {sg13_hv_pmos 2 20 1}
proc dummy {} { list DU[incr ::dummies] {*}$::unit vdd vdd vdd }
proc dummy_row {} {
    set units {}
    foreach position [lindex $::array_map 0] { lappend units [dummy] }
    lappend units [dummy] [dummy]
}

# A dummy at each row end and a dummy row above and below
set array_y [expr {[lindex $mn_row 3] + 3}]
set array_rows [list [mos_row 0 $array_y [dummy_row] {vdd} {vdd}]]
foreach symbols $array_map {
    set units [list [dummy]]
    set drains {}
    foreach symbol $symbols {
        switch $symbol {
            x { lappend units [dummy] }
            D { lappend units [list MD[incr count(D)] {*}$unit pdac pdac vdd]; lappend drains pdac }
            default {
                lappend units [list MU${symbol}_[incr count($symbol)] {*}$unit bit$symbol pdac vdd]
                lappend drains bit$symbol
            }
        }
    }
    lappend units [dummy]
    set below {vdd}
    foreach net {pdac bit0 bit1 bit2 bit3 bit4 bit5} {
        if {$net in $drains} { lappend below $net }
    }
    lappend array_rows [mos_row 0 [lindex $array_rows end 3] $units $below {pdac vdd}]
}
lappend array_rows [mos_row 0 [lindex $array_rows end 3] [dummy_row] {vdd} {vdd}]
set ring_x [lindex $array_rows 0 2]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

# Drains on a and b run left to their spines below the row, trim gates run
# right above it, so the mirror nodes and the trim pins never cross
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches [list MA$bit sg13_hv_pmos 2 1 1 a ref bit$bit]
    lappend switches [list MB$bit sg13_hv_pmos 2 1 1 b trim$bit bit$bit]
}
set switch_row [mos_row 0 [lindex $array_rows end 3] $switches \
    {a b bit0 bit1 bit2 bit3 bit4 bit5} {ref trim0 trim1 trim2 trim3 trim4 trim5}]
set top_y [lindex $switch_row 3]

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

# Every ring spans the array width, so that stacked rings share whole edges
substrate_ring 0 [lindex $mn_row 1] $ring_x [lindex $mn_row 3] vss
foreach row [concat $array_rows [list $switch_row]] {
    lassign $row x1 y1 x2 y2
    well_ring $x1 $y1 $ring_x $y2 vdd
}

# ----------------------------------------------------------------------------
# Spine positions
# ----------------------------------------------------------------------------

# a and b left of the switches, the rest right of the rings with the trim
# pins outermost
set inner_nets {bit0 bit1 bit2 bit3 bit4 bit5 pdac}
set right_ports {vdd vss nbias ref trim0 trim1 trim2 trim3 trim4 trim5}
set spine(a) [grid -4]
set spine(b) [grid -3]
set x [expr {$ring_x + 3}]
foreach net [concat $inner_nets $right_ports] {
    set spine($net) [grid $x]
    set x [expr {$x + $spine_pitch}]
}

# ----------------------------------------------------------------------------
# Tracks, spines and port labels
# ----------------------------------------------------------------------------

draw_tracks
pin_row [concat {a b} $right_ports] [expr {$top_y + 2}]

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

exit [finish]
