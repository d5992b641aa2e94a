# ----------------------------------------------------------------------------
# draw.tcl    Drawing helpers and the run of one leaf
# ----------------------------------------------------------------------------
# make layout-LEAF runs this file in Magic from the project root with LEAF
# set, and it runs layout/LEAF.tcl. Source and drain strips drop on Metal2
# to Metal3 tracks below their row, gates rise to tracks above it, and Metal4
# spines beside the rows join the tracks of each net. Units are um.

# Each leaf works in build/layout/LEAF, so that scripts may run side by side,
# and writes build/layout/LEAF.gds. Old cells go first, because load would
# read a stale LEAF.mag.
proc begin {top} {
    set ::top $top
    file mkdir build/layout/$top
    file delete -force build/layout/$top.gds
    cd build/layout/$top
    file delete -force {*}[glob -nocomplain *.mag]
    drc off
    snap internal
    load $top -silent
    cellname delete (UNNAMED)
}

set track_pitch 0.8
set device_gap  1.0
set spine_pitch 1.0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 to Metal3 stack on a point of ring or pad metal
proc stack {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    via via2 $x $y
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# A generator cell, its ports and its bounding box, read once per cell
proc generate {type args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    if {![info exists ::ports($cell)]} {
        load $cell
        set found [dict create]
        for {set index 1} {$index <= [port last]} {incr index} {
            set label [port $index name]
            if {[dict exists $found $label]} continue
            findlabel $label
            dict set found $label [lrange [box values] 0 1]
        }
        select top cell
        set ::ports($cell) $found
        set ::extent($cell) [select bbox]
        catch {set ::fixed($cell) [property FIXED_BBOX]}
        select clear
        load $::top
    }
    return $cell
}

# Place a generator cell with its lower-left corner at x y
proc device {name type x y args} {
    set cell [generate $type {*}$args]
    lassign $::extent($cell) x1 y1 x2 y2
    set ox [grid [expr {$x - $x1}]]
    set oy [grid [expr {$y - $y1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $ox $oy
    identify $name
    set ::cell($name) $cell
    set ::origin($name) [list $ox $oy]
    set ::bounds($name) [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    return $::bounds($name)
}

proc pin {name label} {
    lassign $::origin($name) ox oy
    lassign [dict get $::ports($::cell($name)) $label] px py
    list [expr {$ox + $px}] [expr {$oy + $py}]
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------

# Metal3 tracks are drawn at the end, once their spine is known
proc tap_track {net y x} {
    lappend ::tracks($net,$y) $x
}

# Metal2 drop from a pin to the track of its net, with a Via2 on the track
proc drop {net x y track_y} {
    if {$track_y < $y} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track_y - 0.2}]
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track_y + 0.2}]
    }
    via via2 $x $track_y
    tap_track $net $track_y $x
}

proc draw_tracks {} {
    foreach key [lsort [array names ::tracks]] {
        lassign [split $key ,] net y
        set xs $::tracks($key)
        if {[info exists ::spine($net)]} { lappend xs $::spine($net) }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[info exists ::spine($net)]} {
            via via3 $::spine($net) $y
            lappend ::spine_ys($net) $y
        }
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    foreach net [array names ::spine_ys] {
        set x $::spine($net)
        set ys $::spine_ys($net)
        set ::spine_top($net) [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.3}] $::spine_top($net)
    }
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# One row of MOS cells between source and drain tracks below and gate tracks
# above. A device is {name type W l nf drain gate source} with W the total
# width, and its strips alternate drain and source from the left. Gate
# contacts are drawn on top only, so that the strips can run down past the
# diffusion. Returns the box for the row's ring.
proc mos_row {x0 y0 devices below above} {
    set y 0
    foreach net $below {
        set lower($net) [expr {$y0 + 1.5 + $y * $::track_pitch}]
        incr y
    }
    set ydevice [expr {$y0 + 1.5 + [llength $below] * $::track_pitch}]
    set x [expr {$x0 + 1.5}]
    set top $ydevice
    foreach entry $devices {
        lassign $entry name type w l nf drain gate source
        set finger [expr {double($w) / $nf}]
        lassign [device $name $type $x $ydevice w $finger l $l nf $nf topc 1 botc 0 guard 0] bx1 by1 bx2 by2
        set x [expr {$bx2 + $::device_gap}]
        set top [expr {max($top, $by2)}]
    }
    set y 0
    foreach net $above {
        set upper($net) [expr {$top + 1.0 + $y * $::track_pitch}]
        incr y
    }
    foreach entry $devices {
        lassign $entry name type w l nf drain gate source
        if {$nf == 1} {
            set strips [list [pin $name D] [pin $name S]]
            set gates [list [pin $name G]]
        } else {
            set gates {}
            for {set k 0} {$k < $nf} {incr k} { lappend gates [pin $name G$k] }
            set first [pin $name D0]
            set pitch [expr {[lindex [pin $name S1] 0] - [lindex $first 0]}]
            set strips {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strips [list [expr {[lindex $first 0] + $k * $pitch}] [lindex $first 1]]
            }
        }
        set k 0
        foreach strip $strips {
            set net [expr {$k % 2 ? $source : $drain}]
            drop $net {*}$strip $lower($net)
            incr k
        }
        foreach point $gates { drop $gate {*}$point $upper($gate) }
    }
    set ytop [expr {$top + 1.0 + ([llength $above] - 1) * $::track_pitch + 1.5}]
    list $x0 $y0 [expr {$x - $::device_gap + 1.5}] $ytop
}

# Rings take the box of their contact centrelines. Their diffusion is
# widened to 0.5 um because the kit's 0.3 um ring gets a ThickGateOx band
# under the 0.86 um minimum (TGO.f).
proc widen {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    rect $layer [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect $layer [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    rect $layer [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

proc substrate_ring {x1 y1 x2 y2 net {shift 0}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    sg13g2::hvsubconn_guard_draw
    widen hvpsd $x1 $y1 $x2 $y2
    ring_tap $net $x2 [expr {($y1 + $y2) / 2.0 + $shift}]
}

proc well_ring {x1 y1 x2 y2 net} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    sg13g2::hvnwell_draw
    widen hvnsd $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    ring_tap $net $x2 [expr {($y1 + $y2) / 2.0}]
}

proc ring_tap {net x y} {
    set y [grid $y]
    stack $x $y
    tap_track $net $y $x
}

# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------

# Metal3 tracks of the resistor column reach the spines across the ends of
# the row tracks, so each block is moved up until its tracks keep 0.8 um
# from every track drawn before it.
proc clear_of_tracks {y0 offsets} {
    set taken {}
    foreach key [array names ::tracks] { lappend taken [lindex [split $key ,] 1] }
    while 1 {
        set clear 1
        foreach offset $offsets {
            foreach y $taken {
                if {abs($y0 + $offset - $y) < 0.8} { set clear 0 }
            }
        }
        if {$clear} { return [grid $y0] }
        set y0 [expr {$y0 + 0.1}]
    }
}

# One rppd array in its own generator ring, with track channels above and
# below and a ring tap on its left. Returns the block's outer box.
proc res_array {name x0 y0 w l count above below} {
    set cell [generate rppd w $w l $l nx $count bar 0 guard 1]
    lassign $::extent($cell) ex1 ey1 ex2 ey2
    lassign $::fixed($cell) fx1 fy1 fx2 fy2
    set base [expr {1.0 + [llength $below] * $::track_pitch}]
    set offsets [list [expr {$base - $ey1 + ($fy1 + $fy2) / 2.0}]]
    for {set k 0} {$k < [llength $below]} {incr k} {
        lappend offsets [expr {1.0 + $k * $::track_pitch}]
    }
    for {set k 0} {$k < [llength $above]} {incr k} {
        lappend offsets [expr {$base + $ey2 - $ey1 + 1.0 + $k * $::track_pitch}]
    }
    set y0 [clear_of_tracks $y0 $offsets]

    set y 0
    foreach net $below {
        set ::lower($name,$net) [expr {$y0 + 1.0 + $y * $::track_pitch}]
        incr y
    }
    lassign [device $name rppd $x0 [expr {$y0 + $base}] w $w l $l nx $count bar 0 guard 1] bx1 by1 bx2 by2
    set y 0
    foreach net $above {
        set ::upper($name,$net) [expr {$by2 + 1.0 + $y * $::track_pitch}]
        incr y
    }
    lassign $::origin($name) ox oy
    set ::ring($name) [list [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx2}] [expr {$oy + $fy2}]]
    ring_tap vss [expr {$ox + $fx1}] [expr {$oy + ($fy1 + $fy2) / 2.0}]
    list $bx1 $y0 $bx2 [expr {$by2 + 1.0 + [llength $above] * $::track_pitch}]
}

# Terminal k of unit i: 1 on top, 2 at the bottom
proc res_pin {name i k} { pin $name R${k}_$i }

proc res_drop {name i k net} {
    lassign [res_pin $name $i $k] x y
    if {$k == 1} {
        drop $net $x $y $::upper($name,$net)
    } else {
        drop $net $x $y $::lower($name,$net)
    }
}

proc res_link {name i j k} {
    lassign [res_pin $name $i $k] x1 y
    lassign [res_pin $name $j $k] x2 y
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Metal3 hop over a neighbour's terminal
proc res_jump {name i j k} {
    lassign [res_pin $name $i $k] x1 y
    lassign [res_pin $name $j $k] x2 y
    res_pad $name $i $k
    res_pad $name $j $k
    via via2 $x1 $y
    via via2 $x2 $y
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# Metal2 over a terminal pad that has no drop, for the minimum area (M2.d)
proc res_pad {name i k} {
    lassign [res_pin $name $i $k] x y
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}

# Metal1 strap from a terminal to the array's own ring (vss)
proc res_ring {name i k} {
    res_pad $name $i $k
    lassign [res_pin $name $i $k] x y
    lassign $::ring($name) rx1 ry1 rx2 ry2
    set ry [expr {$k == 1 ? $ry2 : $ry1}]
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ry
}

# ----------------------------------------------------------------------------
# Lead capacitor
# ----------------------------------------------------------------------------

# A square MIM above the block box, bottom plate (Metal5) to one net and top
# plate (TopMetal1) to another, both brought down to Metal3 beside it.
# Returns the height of the top plate's tap.
proc lead_cap {name side block bottom top} {
    lassign $block bx1 by1 bx2 by2
    set half [expr {$side / 2.0}]
    set x [expr {$bx1 + 5 + $half}]
    set y [clear_of_tracks [expr {$by2 + 5 + $half}] [list 0 [expr {$half + 1.9}]]]
    device $name cap_cmim [expr {$x - $half - 0.6}] [expr {$y - $half - 0.6}] w $side l $side
    rect metal5 [expr {$x - $half - 3.6}] [expr {$y - 1}] [expr {$x - $half - 0.6}] [expr {$y + 1}]
    via via4 [expr {$x - $half - 2.6}] $y
    via via3 [expr {$x - $half - 2.6}] $y
    rect metal4 [expr {$x - $half - 2.9}] [expr {$y - 0.3}] [expr {$x - $half - 2.3}] [expr {$y + 0.3}]
    tap_track $bottom $y [expr {$x - $half - 2.6}]

    set plate [expr {$y + $half + 4.1}]
    rect metal6 [expr {$x - 2}] $y [expr {$x + 2}] [expr {$plate + 2}]
    rect metal5 [expr {$x - 1}] [expr {$plate - 3}] [expr {$x + 1}] [expr {$plate + 1}]
    via via5 $x $plate 0.45
    via via4 $x [expr {$plate - 2.2}]
    via via3 $x [expr {$plate - 2.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$plate - 2.5}] [expr {$x + 0.3}] [expr {$plate - 1.9}]
    tap_track $top [expr {$plate - 2.2}] $x
    return $plate
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Port spines rise on Metal4 from the top of their spine to one pin row,
# where each is labelled and made a port
proc pin_row {nets pin_y} {
    foreach net $nets {
        set x $::spine($net)
        rect metal4 [expr {$x - 0.3}] $::spine_top($net) [expr {$x + 0.3}] $pin_y
        box values [grid [expr {$x - 0.3}]] [grid [expr {$pin_y - 1}]] [grid [expr {$x + 0.3}]] [grid $pin_y]
        label $net c metal4
        port make
    }
}

# A net that benches probe keeps a label on the top of its spine, with no port
proc mark {net} {
    box values [grid [expr {$::spine($net) - 0.3}]] [grid [expr {$::spine_top($net) - 1}]] \
        [grid [expr {$::spine($net) + 0.3}]] [grid $::spine_top($net)]
    label $net c metal4
}

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

# Prints the cell size and Magic's DRC count, writes ../LEAF.gds and returns
# the count
proc finish {} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    puts [format "cell size = %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    box values $x1 $y1 $x2 $y2
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} { set errors 0 }
    puts "drc_count = $errors"
    if {$errors != 0} {
        foreach {rule boxes} [drc listall why] { puts "  $rule: [llength $boxes] at [lindex $boxes 0]" }
    }
    writeall force
    gds write ../$::top.gds
    extblock ../$::top.gds
    return $errors
}

# Magic writes no EXTBlock (111/0) over rppd, yet reads an rppd back from GDS
# only under it, and LVS extracts from the GDS. It is added here as Magic's
# own output rule would draw it, the resistor poly grown by 0.18 um.
proc extblock {gds} {
    exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grow, close = round(0.18 / layout.dbu), round(0.155 / layout.dbu)
body, poly, block = layout.layer(128, 0), layout.layer(5, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(body))
    if not resistors.is_empty():
        heads = db.Region(cell.shapes(poly)).interacting(resistors)
        cell.shapes(block).insert((resistors + heads).merged().sized(grow).sized(close).sized(-close))
layout.write(sys.argv[1])
} $gds
}

# ----------------------------------------------------------------------------
# Run one leaf
# ----------------------------------------------------------------------------

# Magic exits with status 0 after a script error, so the leaf runs under
# catch, and an error or a script that does not end in finish exits with 2
if {[catch {source layout/$env(LEAF).tcl} problem]} {
    puts stderr "$env(LEAF).tcl: $problem"
    exit 2
}
puts stderr "$env(LEAF).tcl: ended without exit \[finish\]"
exit 2
