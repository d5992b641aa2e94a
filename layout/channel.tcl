# ----------------------------------------------------------------------------
# channel.tcl    Drawn channel core and the curdrop block
# ----------------------------------------------------------------------------

begin channel

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

# One row, top edges aligned at y = 0 so that every leaf's pin row faces the
# routing channel above. Stage 2 is at the far end from stage 1's inp, stage
# 1 sits beside the trim DAC so that a and b stay short.
set leaves {
    xstage2    stage2
    xbias      bias
    xreference reference
    xstage1    stage1
    xtrim      trim_dac
}
set leaf_gap 12
set probed {xbias rtop xreference mid xstage1 tail xstage2 tail}

# Each leaf comes from the GDS that its own configuration signs off. Its box
# and the labels used here (pins and probe marks) are read once.
set used {
    bias      {vss vdd nbias pbias ncas pcas pd pdb rtop}
    reference {vss vdd nbias buf buf_fb pd pdb mid}
    stage1    {vss vdd nbias pbias inp ref a b out1 fb1 tail}
    stage2    {vss vdd pbias ncas pcas inp ref out2 fb2 tail}
    trim_dac  {a b vdd vss nbias ref trim0 trim1 trim2 trim3 trim4 trim5}
}
foreach {instance leaf} $leaves {
    gds read ../$leaf.gds
    load $leaf
    select top cell
    set extent($leaf) [select bbox]
    select clear
    set found [dict create]
    foreach net [dict get $used $leaf] {
        findlabel $net
        dict set found $net [box values]
    }
    set labels($leaf) $found
}
load channel

set x 0
foreach {instance leaf} $leaves {
    lassign $extent($leaf) x1 y1 x2 y2
    set ox [grid [expr {$x - $x1}]]
    set oy [grid [expr {-$y2}]]
    box values 0 0 0 0
    getcell $leaf child 0 0 parent $ox $oy
    identify $instance
    set origin($instance) [list $ox $oy]
    set place($instance) [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    set leaf_of($instance) $leaf
    set x [expr {$ox + $x2 + $leaf_gap}]
}
set right [expr {$x - $leaf_gap}]
set bottom 0
foreach {instance leaf} $leaves { set bottom [expr {min($bottom, [lindex $place($instance) 1])}] }

# Centre x of a leaf pin or probe mark in channel coordinates
proc at {instance label} {
    lassign $::origin($instance) ox oy
    lassign [dict get $::labels($::leaf_of($instance)) $label] x1 y1 x2 y2
    grid [expr {$ox + ($x1 + $x2) / 2.0}]
}

# ----------------------------------------------------------------------------
# Routing channel
# ----------------------------------------------------------------------------

# Metal5 tracks run along the channel and Metal4 stubs rise to them from the
# pins, so no wire crosses a leaf. Bias lines lie lowest, then vdd, then the
# signal nets, and vss lies above all of them so that its stubs can shield
# inp up to the edge.
set signal_width 0.4
set supply_width 4.0
set pitch 1.0

set y 3.0
foreach net {nbias pbias ncas pcas pd pdb} {
    set track($net) $y
    set y [expr {$y + $pitch}]
}
set y [expr {$y - $pitch + 0.5 + $supply_width / 2 + 0.5}]
set track(vdd) $y
set y [expr {$y + $supply_width / 2 + 1.0}]
foreach net {a b fb1 ref_trim ref_rg2 ref_rg1} {
    set track($net) $y
    set y [expr {$y + $pitch}]
}
set y [expr {$y - $pitch + 0.5 + $supply_width / 2 + 0.5}]
set track(vss) $y
set edge [grid [expr {$y + $supply_width / 2 + 4.0}]]

proc stub {x y1 y2 {half 0.3}} {
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Pin to its track: Metal4 stub and a Via4 on the track
proc to_track {x net} {
    set y $::track($net)
    stub $x -1 [expr {$y + 0.3}]
    via via4 $x $y
    lappend ::ends($net) $x
}

proc draw_channel_tracks {} {
    foreach net [array names ::ends] {
        set xs $::ends($net)
        set half [expr {$net in {vdd vss} ? $::supply_width / 2 : $::signal_width / 2}]
        set y $::track($net)
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
    }
}

# Port on the edge: Metal4 stub from y1 to the edge, labelled at its top
proc edge_pin {x y1 net} {
    stub $x $y1 $::edge
    box values [grid [expr {$x - 0.3}]] [grid [expr {$::edge - 1}]] [grid [expr {$x + 0.3}]] $::edge
    label $net c metal4
    port make
}

# ----------------------------------------------------------------------------
# Supplies and bias
# ----------------------------------------------------------------------------

foreach {instance leaf} $leaves {
    foreach net {vdd vss nbias pbias ncas pcas} {
        if {[dict exists $labels($leaf) $net]} { to_track [at $instance $net] $net }
    }
}

# Supply straps run the whole width, with their pins at the far left
lappend ends(vdd) 0.3 [expr {$right - 0.3}]
lappend ends(vss) 0.3 [expr {$right - 0.3}]
foreach {net x} {vss 2.0 vdd 5.0} {
    rect metal4 [expr {$x - 1}] [expr {$track($net) - 1}] [expr {$x + 1}] $edge
    for {set k -1} {$k <= 1} {incr k} { via via4 [expr {$x + 0.5 * $k}] $track($net) }
    box values [grid [expr {$x - 1}]] [grid [expr {$edge - 1}]] [grid [expr {$x + 1}]] $edge
    label $net c metal4
    port make
}

# Power-down: pd rises from the bias leaf to its edge pin and runs along to
# the reference; pdb runs from the bias leaf's inverter to the reference.
set pd_x [at xbias pd]
edge_pin $pd_x -1 pd
via via4 $pd_x $track(pd)
lappend ends(pd) $pd_x
to_track [at xreference pd] pd
to_track [at xbias pdb] pdb
to_track [at xreference pdb] pdb

# ----------------------------------------------------------------------------
# Stage 1, trim DAC and stage 2
# ----------------------------------------------------------------------------

foreach net {a b} {
    to_track [at xstage1 $net] $net
    to_track [at xtrim $net] $net
}

# inp rises alone to the edge between vss shields that start above the
# neighbouring stubs
set inp_x [at xstage1 inp]
edge_pin $inp_x -1 inp
foreach side {-1 1} {
    set x [expr {$inp_x + $side * 1.0}]
    stub $x [expr {$track(vss) - 0.3}] $edge
    via via4 $x $track(vss)
}

# out1 and fb1 side by side, fb1 also along to stage 2's input
set x [at xstage1 fb1]
edge_pin [at xstage1 out1] -1 out1
edge_pin $x -1 fb1
via via4 $x $track(fb1)
lappend ends(fb1) $x
to_track [at xstage2 inp] fb1

# out2 and out side by side at the far end
edge_pin [at xstage2 out2] -1 out2
edge_pin [at xstage2 fb2] -1 out

foreach bit {0 1 2 3 4 5} { edge_pin [at xtrim trim$bit] -1 trim$bit }

# ----------------------------------------------------------------------------
# Reference star
# ----------------------------------------------------------------------------

# buf runs alone to its pin. ref is rooted at its own pin, a Metal4 bar on
# the edge from which the follower's sense line and one branch each to Rg1,
# Rg2 and the trim DAC leave.
edge_pin [at xreference buf] -1 buf
set root [at xreference buf_fb]
stub $root -1 $edge
set k 1
foreach {branch instance} {ref_rg1 xstage1 ref_rg2 xstage2 ref_trim xtrim} {
    set x [expr {$root + $k * $pitch}]
    stub $x [expr {$track($branch) - 0.3}] $edge
    via via4 $x $track($branch)
    lappend ends($branch) $x
    to_track [at $instance ref] $branch
    incr k
}
rect metal4 [expr {$root - 0.3}] [expr {$edge - 1}] [expr {$root + ($k - 1) * $pitch + 0.3}] $edge
box values [grid [expr {$root - 0.3}]] [grid [expr {$edge - 1}]] [grid [expr {$root + 0.3}]] $edge
label ref c metal4
port make

draw_channel_tracks

# ----------------------------------------------------------------------------
# Substrate ties between the leaves
# ----------------------------------------------------------------------------

# A p+ ring in each gap, tied up to the vss strap
set previous ""
foreach {instance leaf} $leaves {
    if {$previous ne ""} {
        set x1 [expr {[lindex $place($previous) 2] + 3}]
        set x2 [expr {[lindex $place($instance) 0] - 3}]
        set y1 [expr {max([lindex $place($previous) 1], [lindex $place($instance) 1])}]
        box values [grid $x1] [grid $y1] [grid $x2] [grid -3]
        sg13g2::hvsubconn_guard_draw
        widen hvpsd $x1 $y1 $x2 -3
        set x [grid [expr {($x1 + $x2) / 2.0}]]
        rect metal1 [expr {$x - 0.25}] -3.25 [expr {$x + 0.25}] -1.5
        stack $x -1.5
        rect metal3 [expr {$x - 0.3}] -1.8 [expr {$x + 0.3}] -1.2
        via via3 $x -1.5
        stub $x -1.8 [expr {$track(vss) + 0.3}]
        via via4 $x $track(vss)
    }
    set previous $instance
}

# ----------------------------------------------------------------------------
# Probe marks
# ----------------------------------------------------------------------------

# A net probed inside a leaf is labelled on a copy of its mark in this cell,
# because a label inside a subcell names no net of the flat extraction
proc probe_marks {prefix} {
    foreach {instance net} $::probed {
        lassign $::origin($instance) ox oy
        lassign [dict get $::labels($::leaf_of($instance)) $net] x1 y1 x2 y2
        box values [grid [expr {$ox + $x1}]] [grid [expr {$oy + $y1}]] [grid [expr {$ox + $x2}]] [grid [expr {$oy + $y2}]]
        paint metal4
        label ${prefix}${instance}_$net c metal4
    }
}
probe_marks ""

set errors [finish]

# ----------------------------------------------------------------------------
# curdrop: the channel with its three loops closed
# ----------------------------------------------------------------------------

cd ../../..
begin curdrop
box values 0 0 0 0
getcell channel child 0 0 parent 0 0
identify xchannel

# Straps on the edge: out1 to fb1, out2 to out, buf to the ref root
foreach {from to} [list [at xstage1 out1] [at xstage1 fb1] [at xstage2 out2] [at xstage2 fb2] \
                       [at xreference buf] $root] {
    rect metal4 [expr {$from - 0.3}] [expr {$edge - 1}] [expr {$to + 0.3}] $edge
}

set pins [list vss 2.0 vdd 5.0 inp $inp_x ref $root out [at xstage2 fb2] pd $pd_x]
foreach bit {0 1 2 3 4 5} { lappend pins trim$bit [at xtrim trim$bit] }
foreach {net x} $pins {
    set half [expr {$net in {vdd vss} ? 1.0 : 0.3}]
    box values [grid [expr {$x - $half}]] [grid [expr {$edge - 1}]] [grid [expr {$x + $half}]] $edge
    paint metal4
    label $net c metal4
    port make
}
probe_marks xchannel_

exit [expr {$errors + [finish]}]
