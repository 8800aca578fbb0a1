# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cdac_xtalk.tcl

set as_subcell 1
source layout/cdac_half.tcl

load cdac_xtalk
box values 0 0 0 0
getcell cdac_half child 0 0 parent 0 0
drc off

# aggressor line
# TopMetal1 at minimum width and space outside the ring's long side
lassign $ring_edges ring_left ring_bottom ring_right ring_top
set agg_x [expr {$ring_right + 1.64}]
rect m6 $agg_x $ring_bottom [expr {$agg_x + 1.64}] $ring_top
box values [format %.3fum [expr {$agg_x + 0.82}]] [format %.3fum [expr {$ring_top - 1.0}]] \
    [format %.3fum [expr {$agg_x + 0.82}]] [format %.3fum [expr {$ring_top - 1.0}]]
label AGG c m6

# ring tie
# The ring's only path to VSS: Via4 from its Metal5 bar to the plane, on
# the left bar beside row 0.
around via4 [expr {[col_x 0] - $dummy_pitch}] [expr {[row_yc 0] + $main_pitch_y / 2 + 0.8}] 0.4

# ports of the array
# Each label gets a patch of its own metal in this cell, which signoff
# reads as the labelled shape.
foreach pin $pins {
    lassign $pin name layer x y
    if {$name eq "VSS" && $layer eq "m6"} continue
    around $layer $x $y [expr {$layer eq "m6" ? 0.82 : 0.1}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

select top cell
file mkdir build/layout
cd build/layout
save cdac_xtalk
gds write cdac_xtalk
cd ../..
quit -noprompt
