# ----------------------------------------------------------------------------
# stage1.tcl    Stage-1 layout from the kit's device generators
# ----------------------------------------------------------------------------
# Run from the project root (make layout). Source and drain strips drop on
# Metal2 to Metal3 tracks below their row, gates rise to tracks above it, and
# Metal4 spines right of the rows join the tracks of each net. Units are um.

# Magic exits with status 0 after a script error, so the body runs again
# under catch and any error ends Magic with status 2
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]} problem]} {
        puts stderr "stage1.tcl: $problem"
        exit 2
    }
}

# Old cells go first, because load would read a stale stage1.mag
file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain *.mag] stage1.gds
drc off
snap internal
load stage1 -silent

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
        load stage1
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
# NMOS: MOS load, mirror row
# ----------------------------------------------------------------------------

set cc1_row [mos_row 0 0 {{CC1 sg13_hv_nmos 500 10 20 vss out1 vss}} {vss} {out1}]
set cc2_row [mos_row 0 [lindex $cc1_row 3] {{CC2 sg13_hv_nmos 500 10 20 vss out1 vss}} {vss} {out1}]

# Mirror units mirror about the row centre, dummies at both ends, cascodes
# outside them
set mirror {}
set count(MOA) 0; set count(MOB) 0; set count(MDA) 0; set count(MDB) 0
set nets(MOA) {ca a soa}; set nets(MOB) {cb b sob}
set nets(MDA) {a a sa};   set nets(MDB) {b b sb}
foreach kind {MOA MOB MOA MDA MDB MOB MOA MOB MOB MOA MOB MDB MDA MOA MOB MOA} {
    lappend mirror [list $kind[incr count($kind)] sg13_hv_nmos 20 8 1 {*}$nets($kind)]
}
set nmos_row [mos_row 0 [lindex $cc2_row 3] [list \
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

# ----------------------------------------------------------------------------
# Input pair, one n-well on tail
# ----------------------------------------------------------------------------

# Cross-coupled units in four rows of six, point-symmetric about the array
# centre (ABBAAB over BAABBA, twice), with a dummy at each row end
set tail_guard [expr {[lindex $pmos_row 3] + 3}]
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

# PMOS units at the ends, NMOS units mirrored about the centre
set units {
    RSPA spx RSPD spo RSPB spx RSOA soa RSOD sob RSOB soa RSA sa
    RSB sb RSOE sob RSOC soa RSOF sob RSPE spo RSPC spx RSPF spo
}
set block [res_array RDEG $column_x 0 1 38 14 {sa sb soa sob spx spo} {vdd}]
set i 0
foreach {unit net} $units {
    res_drop RDEG $i 1 $net
    if {$net in {spx spo}} { res_drop RDEG $i 2 vdd } else { res_ring RDEG $i 2 }
    incr i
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

# Bottom plate (Metal5) to inn, top plate (TopMetal1) to fb1, both brought
# down to Metal3 beside the MIM
lassign $block bx1 by1 bx2 by2
set cf_side 19.8
set half [expr {$cf_side / 2}]
set cap_x [expr {$bx1 + 5 + $half}]
set cap_y [clear_of_tracks [expr {$by2 + 5 + $half}] [list 0 [expr {$half + 1.9}]]]
device CF cap_cmim [expr {$cap_x - $half - 0.6}] [expr {$cap_y - $half - 0.6}] w $cf_side l $cf_side
rect metal5 [expr {$cap_x - $half - 3.6}] [expr {$cap_y - 1}] [expr {$cap_x - $half - 0.6}] [expr {$cap_y + 1}]
via via4 [expr {$cap_x - $half - 2.6}] $cap_y
via via3 [expr {$cap_x - $half - 2.6}] $cap_y
rect metal4 [expr {$cap_x - $half - 2.9}] [expr {$cap_y - 0.3}] [expr {$cap_x - $half - 2.3}] [expr {$cap_y + 0.3}]
tap_track inn $cap_y [expr {$cap_x - $half - 2.6}]

set top_plate [expr {$cap_y + $half + 4.1}]
rect metal6 [expr {$cap_x - 2}] $cap_y [expr {$cap_x + 2}] [expr {$top_plate + 2}]
rect metal5 [expr {$cap_x - 1}] [expr {$top_plate - 3}] [expr {$cap_x + 1}] [expr {$top_plate + 1}]
via via5 $cap_x $top_plate 0.45
via via4 $cap_x [expr {$top_plate - 2.2}]
via via3 $cap_x [expr {$top_plate - 2.2}]
rect metal4 [expr {$cap_x - 0.3}] [expr {$top_plate - 2.5}] [expr {$cap_x + 0.3}] [expr {$top_plate - 1.9}]
tap_track fb1 [expr {$top_plate - 2.2}] $cap_x

# ----------------------------------------------------------------------------
# Tracks, spines and port labels
# ----------------------------------------------------------------------------

draw_tracks

# Port spines rise to one pin row above the block
set pin_y [expr {max($top_y, $top_plate + 3) + 2}]
foreach net $port_nets {
    set x $spine($net)
    rect metal4 [expr {$x - 0.3}] $spine_top($net) [expr {$x + 0.3}] $pin_y
    box values [grid [expr {$x - 0.3}]] [grid [expr {$pin_y - 1}]] [grid [expr {$x + 0.3}]] [grid $pin_y]
    label $net c metal4
    port make
}

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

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
gds write stage1.gds

# Magic writes no EXTBlock (111/0) over rppd, yet reads an rppd back from GDS
# only under it, and LVS extracts from the GDS. It is added here as Magic's
# own output rule would draw it, the resistor poly grown by 0.18 um.
exec $env(PYTHON_EXE) -c {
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
} stage1.gds

exit [expr {$errors != 0}]
