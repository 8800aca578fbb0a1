# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cdac_half.tcl

drc off
load cdac_half
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc around {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hole {x y} {
    box values [format %.3fum [expr {$x - 0.5}]] [format %.3fum [expr {$y - 0.5}]] \
        [format %.3fum [expr {$x + 0.5}]] [format %.3fum [expr {$y + 0.5}]]
    erase m4
}

proc pin {name layer x y} {
    global pins
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    lappend pins [list $name $layer $x $y]
}

# pitches
# Each row keeps a band of Metal3 tracks, one per bottom-plate net, under its
# plates and Metal5 via tabs. Row pitch follows from the track count.
set pitch 2.65
set dummy_pitch 3.3
set track_pitch 0.5
proc row_pitch {tracks} { expr {$tracks * 0.5 + 0.7} }
proc pad_y {base tracks} { expr {$base + $tracks * 0.5 + 0.45} }
proc track_y {base k} { expr {$base + 0.35 + $k * 0.5} }

set cols 26
set rows 20
set spine 13
set main_tracks 10
set island_tracks 4

set bus_x0 0.5
set main_x0 21.0
set main_y0 42.7
# Islands step by seven columns, so that each X contact lies under its
# coupling units and neighbouring islands share a ring bar.
set island_left 13.54
set island_y0 4.1
set island_step 18.55
set ring_width 4.0

set main_nets {B8 B7 B6 B5 B4 B3 B2 B1 B0 BD}
set main_pitch_y [row_pitch $main_tracks]
set island_pitch_y 3.3

proc bus_x {net} {
    global main_nets bus_x0 track_pitch
    expr {$bus_x0 + [lsearch $main_nets $net] * $track_pitch}
}
proc col_x {c} { global main_x0 pitch; expr {$main_x0 + $c * $pitch} }
proc row_base {r} { global main_y0 main_pitch_y; expr {$main_y0 + $r * $main_pitch_y} }
proc row_pad {r} { global main_tracks; pad_y [row_base $r] $main_tracks }
proc row_yc {r} { expr {[row_pad $r] + 1.5} }
proc isl_x {k c} { global island_left island_step pitch; expr {$island_left + 7.46 + $k * $island_step + $c * $pitch} }
proc isl_base {j} { global island_y0 island_pitch_y; expr {$island_y0 + $j * $island_pitch_y} }
proc isl_pad {j} { global island_tracks; pad_y [isl_base $j] $island_tracks }
proc isl_yc {j} { expr {[isl_pad $j] + 1.5} }

# common-centroid placement
# Row 0 holds the coupling units of the trim islands, three over each
# island's X contact, and every group has a plain unit on either side.
# Point-symmetric pairs are dealt to the bits by largest remaining share,
# then the odd units go to the leftover places.
set coupling {}
for {set k 0} {$k < 4} {incr k} {
    set c [expr {round(([isl_x $k 1] - $main_x0) / $pitch)}]
    # the group of X3 moves in by one column, off the array edge
    set c [expr {max($c, 2)}]
    lappend coupling [list [expr {$c - 1}] $c [expr {$c + 1}]]
}
set taken [dict create]
foreach group $coupling k {0 1 2 3} {
    foreach c $group { dict set taken [list 0 $c] "X[expr {3 - $k}]" }
}

# side units
# A unit beside a coupling group couples about 0.5 fF to that X and adds
# about 0.03 unit to its own bit through it. These pairs are dealt first, so
# that no X has a unit of its own bit beside it, which would act as an
# always-on unit. The one C4 pair lifts the 32-unit reference on purpose.
set side_nets {B7 B7 B6 B5 B5 B5 B6 B4}
set side {}
foreach group $coupling {
    lappend side [list 0 [expr {[lindex $group 0] - 1}]] [list 0 [expr {[lindex $group end] + 1}]]
}

set need [dict create B8 255 B7 127 B6 63 B5 31 B4 16 B3 8 B2 4 B1 2 B0 1 BD 1]
set pairs {}
set spine_pairs {}
set singles {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set mirror [list [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
        set here [list $r $c]
        if {[dict exists $taken $here]} continue
        if {[dict exists $taken $mirror]} { lappend singles $here; continue }
        if {$r * $cols + $c > [lindex $mirror 0] * $cols + [lindex $mirror 1]} continue
        if {$here in $side} continue
        set dy [expr {($r - ($rows - 1) / 2.0) * $main_pitch_y}]
        set dx [expr {($c - ($cols - 1) / 2.0) * $pitch}]
        set entry [list [expr {hypot($dx, $dy)}] $here $mirror]
        if {$c == $spine || [lindex $mirror 1] == $spine} {
            lappend spine_pairs $entry
        } else {
            lappend pairs $entry
        }
    }
}
set pairs [lsort -real -index 0 $pairs]
set spine_pairs [lsort -real -index 0 $spine_pairs]

set odd {B8 B7 B6 B5 B0 BD}
set dealt [dict create]
foreach net $main_nets {
    dict set dealt $net 0
    dict set want $net [expr {[dict get $need $net] / 2}]
}

# spine pairs
# The TopMetal1 spine over column 13 adds about 0.2 fF to each unit under it
# and 0.1 fF to those of columns 12 and 14, so a pair here carries about
# 0.3 fF more than a plain pair, an eighth of a unit. These pairs are dealt
# by fixed counts that keep every bit's share close to that of the 32-unit
# reference (one pair, in C4).
set spine_order {B4 B8 B7 B8 B6 B8 B7 B8 B8 B7 B6 B8 B7 B8 B8 B7 B6 B8 B7}
foreach pair $spine_pairs net $spine_order {
    dict incr dealt $net
    dict set taken [lindex $pair 1] $net
    dict set taken [lindex $pair 2] $net
}

foreach place $side net $side_nets {
    dict incr dealt $net
    dict set taken $place $net
    dict set taken [list [expr {$rows - 1}] [expr {$cols - 1 - [lindex $place 1]}]] $net
}

# leftover places in the top row, three more pairs for the largest bits
foreach place [lrange $singles 0 1] net {B8 B8} { dict set taken $place $net }
foreach place [lrange $singles 2 3] net {B7 B7} { dict set taken $place $net }
foreach place [lrange $singles 4 5] net {B6 B6} { dict set taken $place $net }
foreach net {B8 B7 B6} { dict incr dealt $net }
set singles [lrange $singles 6 end]
foreach pair $pairs {
    set best ""
    set best_share -1
    foreach net $main_nets {
        set total [dict get $want $net]
        if {$total == 0} continue
        set share [expr {double($total - [dict get $dealt $net]) / $total}]
        if {$share > $best_share} { set best $net; set best_share $share }
    }
    dict incr dealt $best
    dict set taken [lindex $pair 1] $best
    dict set taken [lindex $pair 2] $best
}
foreach place $singles net $odd { dict set taken $place $net }

# wiring balance
# The spine and the array edges change a unit's wiring by up to 0.2 fF, and
# the 32-unit reference magnifies any difference by eight for C8. These
# exchanges of whole pairs, chosen from the extracted wiring of every place,
# bring C8 to C5 back to 2^i at code 8.
proc mirror {place} {
    global rows cols
    list [expr {$rows - 1 - [lindex $place 0]}] [expr {$cols - 1 - [lindex $place 1]}]
}
foreach {first second} {{1 5} {6 14} {7 16} {9 14} {7 0} {4 8} {5 23} {0 18} {1 16} {9 14}} {
    set net [dict get $taken $first]
    set other [dict get $taken $second]
    foreach place [list $first [mirror $first]] { dict set taken $place $other }
    foreach place [list $second [mirror $second]] { dict set taken $place $net }
}

# island placement, rows from the bottom
# G8, G4, G2 and G1 are the binary trim groups and XV the contact from the
# TopMetal1 sheet of X down to its route. There are no always-on units.
set island_map {
    {G4 G8} {G8 G2} {G4 G8} {G8 G1} {G8 G4} {G2 G8} {G8 G4} {G8 XV}
}
set island_rows [llength $island_map]
set island_roles {G8 G4 G2 G1}

# Metal4 shield plane
set plane_right [expr {[col_x [expr {$cols - 1}]] + $dummy_pitch + $ring_width + 1.0}]
set island_right [expr {[isl_x 3 1] + 0.82 + 6.64 + 7.0}]
set top_edge [expr {[row_yc $rows] - 0.82 + $ring_width + 1.0}]
set join_top [expr {[row_base -1] + 3.0}]
rect m4 0 0.5 $island_right $join_top
rect m4 0 $join_top $plane_right $top_edge

# holes for every via stack
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        hole [col_x $c] [row_pad $r]
    }
}
for {set k 0} {$k < 4} {incr k} {
    for {set j 0} {$j < $island_rows} {incr j} {
        for {set c 0} {$c < 2} {incr c} { hole [isl_x $k $c] [isl_pad $j] }
    }
}

# unit capacitor
# The Metal5 plate reaches 1.125 um below its MIM, because Via4 must keep
# 0.81 um off a MIM's bottom plate. The stack drops there through a hole in
# the plane to a Metal3 pad and a Metal2 jog to the net's track.
proc stack {x pad} {
    around m4 $x $pad 0.2
    around m3 $x $pad 0.2
    around via4 $x $pad 0.1
    around via3 $x $pad 0.1
}
proc unit {x yc pad track} {
    rect m5 [expr {$x - 1.175}] [expr {$pad - 0.2}] [expr {$x + 1.175}] [expr {$yc + 1.175}]
    around mimcc $x $yc 0.575
    stack $x $pad
    if {$track eq ""} return
    around via2 $x $pad 0.1
    rect m2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$pad + 0.2}]
    around via2 $x $track 0.1
}
proc track {x y x_end} {
    global bus_top
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.1}] [expr {$x_end + 0.25}] [expr {$y + 0.1}]
    around via2 $x $y 0.1
    if {![info exists bus_top($x)] || $bus_top($x) < $y} { set bus_top($x) $y }
}

# main array
# Each plate runs on above its MIM to 0.3 um short of the next row, so that
# the fringe of the TopMetal1 strap lands on the unit's own plate and not on
# the plane.
for {set r 0} {$r < $rows} {incr r} {
    set pad [row_pad $r]
    set yc [row_yc $r]
    set reach [dict create]
    for {set c 0} {$c < $cols} {incr c} {
        set net [dict get $taken [list $r $c]]
        set x [col_x $c]
        # the coupling units keep short plates, which add to the trim node
        if {[string index $net 0] ne "X"} {
            rect m5 [expr {$x - 1.175}] [expr {$pad - 0.2}] [expr {$x + 1.175}] [expr {$yc + 3.7}]
        }
        if {[string index $net 0] eq "X"} {
            unit $x $yc $pad ""
        } else {
            unit $x $yc $pad [track_y [row_base $r] [lsearch $main_nets $net]]
            dict set reach $net $x
        }
    }
    rect m6 [expr {[col_x 0] - 0.575}] [expr {$yc - 0.82}] [expr {[col_x [expr {$cols - 1}]] + 0.575}] [expr {$yc + 0.82}]

    # tracks end at the last unit of their net, to keep plate-to-plate coupling low
    dict for {net x} $reach {
        track [bus_x $net] [track_y [row_base $r] [lsearch $main_nets $net]] $x
    }
}

# top-plate spine, leaving the ring through its one TopMetal1 gap
set spine_x [col_x $spine]
rect m6 [expr {$spine_x - 0.82}] [expr {[row_yc 0] - 0.82}] [expr {$spine_x + 0.82}] $top_edge
pin TOP m6 $spine_x [expr {$top_edge - 0.5}]

# trim islands
# X is one TopMetal1 sheet over its 21 units. The rows sit at the smallest
# TopMetal1 pitch, and the outer plates reach 4 um past the units, so the
# sheet's fringe ends on the units' own plates and not on the ring's Metal5.
# The ring keeps its TopMetal1 5.5 um off the sheet. Local buses under the
# ring take the trim nets down to the bottom edge.
set sheet_gap 5.5
set wide 4.0
set ballast 0.4
for {set k 0} {$k < 4} {incr k} {
    set bit [expr {8 - $k}]
    set low [expr {15 - 4 * $k}]
    set role_net [dict create G8 TB$low G4 TB[expr {$low - 1}] G2 TB[expr {$low - 2}] G1 TB[expr {$low - 3}]]
    set left [isl_x $k 0]
    set right [isl_x $k 1]
    set top_row [expr {$island_rows - 1}]
    set sheet [list [expr {$left - 0.82}] [expr {[isl_yc 0] - 0.82}] [expr {$right + 0.82}] [expr {[isl_yc $top_row] + 0.82}]]
    lassign $sheet s1 s2 s3 s4
    set x1 [expr {$s1 - $sheet_gap - 1.64}]
    set y1 [expr {$s2 - $sheet_gap - 1.64}]
    set x2 [expr {$s3 + $sheet_gap + 1.64}]
    set y2 [expr {$s4 + $sheet_gap + 1.64}]

    # VSS ring: Metal5 frame up to the plates, TopMetal1 band outside
    rect m5 $x1 $y1 $x2 $y2
    box values [format %.3fum [expr {$left - 1.475 - $wide}]] [format %.3fum [expr {[isl_pad 0] - 0.5 - $wide}]] \
        [format %.3fum [expr {$right + 1.475 + $wide}]] [format %.3fum [expr {[isl_yc $top_row] + 1.475 + $wide}]]
    erase m5
    rect m6 $x1 $y1 [expr {$x1 + 1.64}] $y2
    rect m6 [expr {$x2 - 1.64}] $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 [expr {$y1 + 1.64}]
    rect m6 $x1 [expr {$y2 - 1.64}] $x2 $y2
    for {set y [expr {$y1 + 2.5}]} {$y < $y2 - 2.5} {set y [expr {$y + 4.0}]} {
        foreach x [list [expr {$x1 + 0.82}] [expr {$x2 - 0.82}]] {
            around via5 $x $y 0.31
            around via4 $x [expr {$y + 1.2}] 0.1
        }
    }
    for {set x [expr {$x1 + 3.0}]} {$x < $x2 - 2.5} {set x [expr {$x + 4.0}]} {
        foreach y [list [expr {$y1 + 0.82}] [expr {$y2 - 0.82}]] {
            around via5 $x $y 0.31
            around via4 [expr {$x + 1.2}] $y 0.1
        }
    }

    # units, with the outer plates widened under the sheet's edges
    for {set j 0} {$j < $island_rows} {incr j} {
        set pad [isl_pad $j]
        set yc [isl_yc $j]
        set reach [dict create]
        foreach role [lindex $island_map $j] c {0 1} {
            set x [isl_x $k $c]
            if {$role eq "XV"} continue
            unit $x $yc $pad [track_y [isl_base $j] [lsearch $island_roles $role]]
            rect m5 [expr {$x - 1.175 - $wide * ($c == 0)}] [expr {$pad - 0.2 - $wide * ($j == 0)}] \
                [expr {$x + 1.175 + $wide * ($c == 1)}] [expr {$yc + 1.175 + $wide * ($j == $top_row)}]
            dict set reach $role $x
        }
        dict for {role x} $reach {
            track [expr {$left - 3.0 - 0.5 * [lsearch $island_roles $role]}] \
                [track_y [isl_base $j] [lsearch $island_roles $role]] $x
        }
    }
    rect m6 {*}$sheet

    # local buses
    foreach role $island_roles {
        set x [expr {$left - 3.0 - 0.5 * [lsearch $island_roles $role]}]
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$bus_top($x) + 0.2}]
        pin [dict get $role_net $role] m2 $x 0.3
    }

    # node X: sheet down to Metal2 at the top row
    set pad [isl_pad $top_row]
    set yc [isl_yc $top_row]
    stack $right $pad
    around via2 $right $pad 0.1
    rect m5 [expr {$right - 0.31}] [expr {$pad - 0.2}] [expr {$right + 0.31}] [expr {$yc + 0.31}]
    around via5 $right $yc 0.31

    # straight route up to the coupling units in row 0 of the array
    # The X pin is a label on this route in the gap between the island ring
    # and the array ring, where trim_reset connects. A stub out to the side
    # of the island cost X about 1.4 fF.
    set c1 [lindex $coupling $k 0]
    set c3 [lindex $coupling $k end]
    set row_pad0 [row_pad 0]
    if {$right < [col_x $c1] - 0.01 || $right > [col_x $c3] + 0.01} { error "island $k is not under its coupling units" }
    # The join runs on Metal2. On Metal3 it ran 0.4 um under the C8 track of
    # row 1 and doubled the coupling of every X to C8.
    foreach c [lindex $coupling $k] { around via2 [col_x $c] $row_pad0 0.1 }
    rect m2 [expr {[col_x $c1] - 0.2}] [expr {$row_pad0 - 0.1}] [expr {[col_x $c3] + 0.2}] [expr {$row_pad0 + 0.1}]
    rect m2 [expr {$right - 0.1}] [expr {$pad - 0.2}] [expr {$right + 0.1}] [expr {$row_pad0 + 0.2}]
    pin X[expr {3 - $k}] m2 $right [expr {($y2 + [row_yc -1] + 0.82 - $ring_width) / 2}]

    # ballast
    # The Metal3 strip along the route adds about 2 fF to X, which brings code
    # 8 from about 1.04 to 1.00 unit.
    rect m3 [expr {$right - $ballast / 2}] [expr {$pad - 0.2}] [expr {$right + $ballast / 2}] [expr {$main_y0 - 0.3}]
}

# dummy ring
# The dummies sit on the ring's Metal5 bars under its TopMetal1 bars, so
# both plates are on the ring. The ring is a VSS piece of its own, tied to
# the plane by the level above at one place.
set xl [expr {[col_x 0] - $dummy_pitch}]
set xr [expr {[col_x [expr {$cols - 1}]] + $dummy_pitch}]
set yb [row_yc -1]
set yt [row_yc $rows]
rect m5 [expr {$xl - 1.175}] [expr {$yb - 1.175}] [expr {$xl + 1.175}] [expr {$yt + 1.175}]
rect m5 [expr {$xr - 1.175}] [expr {$yb - 1.175}] [expr {$xr + 1.175}] [expr {$yt + 1.175}]
rect m5 [expr {$xl - 1.175}] [expr {$yb - 1.175}] [expr {$xr + 1.175}] [expr {$yb + 1.175}]
rect m5 [expr {$xl - 1.175}] [expr {$yt - 1.175}] [expr {$xr + 1.175}] [expr {$yt + 1.175}]
set ol [expr {$xl + 0.82 - $ring_width}]
set or [expr {$xr - 0.82 + $ring_width}]
set ob [expr {$yb + 0.82 - $ring_width}]
set ot [expr {$yt - 0.82 + $ring_width}]
rect m6 $ol $ob [expr {$xl + 0.82}] $ot
rect m6 [expr {$xr - 0.82}] $ob $or $ot
rect m6 $ol $ob $or [expr {$yb + 0.82}]
rect m6 $ol [expr {$yt - 0.82}] [expr {$spine_x - 2.46}] $ot
rect m6 [expr {$spine_x + 2.46}] [expr {$yt - 0.82}] $or $ot
for {set r -1} {$r <= $rows} {incr r} {
    around mimcc $xl [row_yc $r] 0.575
    around mimcc $xr [row_yc $r] 0.575
    if {$r < $rows} {
        around via5 $xl [expr {[row_yc $r] + $main_pitch_y / 2}] 0.31
        around via5 $xr [expr {[row_yc $r] + $main_pitch_y / 2}] 0.31
    }
}
for {set c 0} {$c < $cols} {incr c} {
    around mimcc [col_x $c] $yb 0.575
    if {abs($c - $spine) > 1} { around mimcc [col_x $c] $yt 0.575 }
}

# buses and pins
foreach net $main_nets {
    set x [bus_x $net]
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$bus_top($x) + 0.2}]
    pin $net m2 $x 0.3
}
pin VSS m4 [expr {$main_x0 - 7.5}] [expr {$main_y0 + 20.0}]
pin VSS m6 [expr {$ol + 1.0}] [expr {$main_y0 + 20.0}]

set ring_edges [list $ol $ob $or $ot]
if {[info exists as_subcell]} return

select top cell
file mkdir build/layout
cd build/layout

# unit centres and nets for the layout plot
set out [open cdac_half_units.txt w]
dict for {place net} $taken {
    puts $out [format "%.3f %.3f %s" [col_x [lindex $place 1]] [row_yc [lindex $place 0]] $net]
}
for {set k 0} {$k < 4} {incr k} {
    for {set j 0} {$j < $island_rows} {incr j} {
        foreach role [lindex $island_map $j] c {0 1} {
            if {$role eq "XV"} continue
            set net TB[expr {15 - 4 * $k - [lsearch $island_roles $role]}]
            puts $out [format "%.3f %.3f %s" [isl_x $k $c] [isl_yc $j] $net]
        }
    }
}
for {set r -1} {$r <= $rows} {incr r} {
    foreach x [list $xl $xr] { puts $out [format "%.3f %.3f VSS" $x [row_yc $r]] }
}
for {set c 0} {$c < $cols} {incr c} {
    puts $out [format "%.3f %.3f VSS" [col_x $c] $yb]
    if {abs($c - $spine) > 1} { puts $out [format "%.3f %.3f VSS" [col_x $c] $yt] }
}
close $out

save cdac_half
gds write cdac_half
cd ../..
quit -noprompt
