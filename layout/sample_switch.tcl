# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sample_switch.tcl

drc off

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc around {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# devices
# Each generator draws into a cell of its own at the origin, taking the
# finger width. It adds the guard ring, via1 on every contact and a Metal2
# bar over the gate contacts. set_y_to_guard moves the rings 0.08 um further
# out, because the default leaves the gate ends 0.25 um from the taps, which
# fails pSD.i and pSD.j.
proc device {name kind width gate_side} {
    load $name
    box values 0 0 0 0
    set top [expr {$gate_side eq "top"}]
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] [list w $width l 0.13 nf 2 \
        guard 1 set_y_to_guard 0.3 conn_gates 1 doports 0 topc $top botc [expr {!$top}]]]
    select top cell
    return [box values]
}
set nmos [device sample_switch_nmos sg13_lv_nmos 1.0 bottom]
set pmos [device sample_switch_pmos sg13_lv_pmos 1.5 top]

# placement
# NMOS below with its gate contact at the bottom, PMOS above with its gate
# contact at the top. The outlines abut, which keeps the n-well 0.31 um off
# the NMOS substrate ring.
load sample_switch
set x [expr {-[lindex $nmos 0]}]
set y_n [expr {-[lindex $nmos 1]}]
set y_p [expr {$y_n + [lindex $nmos 3] - [lindex $pmos 1]}]
set width [expr {2 * $x}]
set height [expr {$y_p + [lindex $pmos 3]}]
foreach {name y} [list sample_switch_nmos $y_n sample_switch_pmos $y_p] {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $name child 0 0
}

# OUT column
# Offsets from the device origins follow the generators' drawing at these
# sizes. The shared middle diffusion of each device is OUT, which keeps the top
# plate's junction small. Only this Metal2 column crosses between the devices.
rect m2 [expr {$x - 0.1}] [expr {$y_n - 0.27}] [expr {$x + 0.1}] [expr {$y_p + 0.52}]

# gates out on Metal2
# The fill between the via tabs of each gate bar avoids M2.b notches.
rect m2 [expr {$x - 0.355}] [expr {$y_n - 0.77}] [expr {$x + 0.355}] [expr {$y_n - 0.48}]
rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$y_n - 0.77}]
rect m2 [expr {$x - 0.355}] [expr {$y_p + 0.73}] [expr {$x + 0.355}] [expr {$y_p + 1.02}]
rect m2 [expr {$x - 0.1}] [expr {$y_p + 1.02}] [expr {$x + 0.1}] $height

# IN on Metal3
# A bar across each device joins its outer contacts, and the two bars meet
# at the left edge. Running IN beside the OUT column between the devices
# cost 1.95 fF from IN to OUT.
set y_in_n [expr {$y_n + 0.1}]
set y_in_p [expr {$y_p - 0.1}]
foreach y [list $y_in_n $y_in_p] {
    rect m3 0 [expr {$y - 0.2}] [expr {$x + 0.61}] [expr {$y + 0.2}]
    around via2 [expr {$x - 0.51}] $y 0.1
    around via2 [expr {$x + 0.51}] $y 0.1
}
rect m3 0 [expr {$y_in_n - 0.2}] 0.4 [expr {$y_in_p + 0.2}]

# OUT up to TopMetal1 between the devices, on a 10 nm grid for TM1.a
set y_out [expr {round(($y_n + $y_p) * 50) / 100.0}]
around via2 $x $y_out 0.1
around m3 $x $y_out 0.2
around via3 $x $y_out 0.1
around m4 $x $y_out 0.2
around via4 $x $y_out 0.1
around m5 $x $y_out 0.31
around via5 $x $y_out 0.31
rect m6 [expr {$x - 0.82}] [expr {$y_out - 0.82}] $width [expr {$y_out + 0.82}]

# supply rails over the outer sides of the guard rings
rect m1 0 [expr {$y_n - 1.155}] $width [expr {$y_n - 0.995}]
rect m1 0 [expr {$y_p + 1.245}] $width [expr {$y_p + 1.405}]

# pins
pin IN m3 0.2 $y_in_n
pin OUT m6 [expr {$width - 0.5}] $y_out
pin EN m2 $x 0.2
pin EN_B m2 $x [expr {$height - 0.2}]
pin VSS m1 0.2 [expr {$y_n - 1.075}]
pin VDD m1 0.2 [expr {$y_p + 1.325}]

property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]

select top cell
file mkdir build/layout
cd build/layout
writeall force sample_switch sample_switch_nmos sample_switch_pmos
gds write sample_switch
cd ../..
quit -noprompt
