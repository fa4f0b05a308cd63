source layout/common.tcl
block_begin stage1

proc clear {x1 y1 x2 y2 layers} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers {erase $layer}
}

# a rectangle in M1's row: x from the row's centre, y outward from it on one side (1 north,
# -1 south)
proc band {layer side y1 y2 x1 x2} {
    global m1_x m1_y
    set a [expr {$m1_y + $side * $y1}]
    set b [expr {$m1_y + $side * $y2}]
    rect $layer [expr {$m1_x + $x1}] [expr {min($a, $b)}] [expr {$m1_x + $x2}] [expr {max($a, $b)}]
}

# a substrate tap ring on the box's centre line
proc ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

# PLACEMENT
# Cdc's four plates and Ccas in the north, Cex and M1 in the south band, Rb1 upright between Cdc
# and M2, M2 and Rd in the east column under Ccas. The plate generator always draws a bottom-plate
# contact on the east side: Cdc's west column and Cex are mirrored, so that the contacts face
# outward and the g plane of metal 4 runs unbroken over the plates.
set width 100.0
set height 77.5
set m1_x 40.0
set m1_y 10.5
set m2_x 85.5
set m2_y 20.0
set rb1_x 68.5
set rb1_y 26.5
set rd_x 95.0
set rd_y 12.0

# M1's row: 96 fingers and a dummy at each end, stripes from -row_half to row_half about m1_x
set fingers 96
set row_half [expr {0.24 * ($fingers + 2)}]
# Two rows of poly contacts in each gate bar, not three: the narrower bars and straps take 3.3 fF
# from g to vss, 2.7 fF from g to s1 and 2.2 fF from g to x, for 0.25 ohm more in the gate path
set rows 2
set strap [expr {0.985 + 0.34 * ($rows - 1)}]
# the source bus's top and the drain bus's bottom, from the row's centre line; 0.94 and 1.175 um
# clear of the gate straps instead of 0.14 and 0.375, which takes 2.6 fF from g to s1 and 1.2 fF
# from g to x
set s1_bus [expr {$strap + 0.94}]
set x_bus [expr {$strap + 1.175}]

device cdc sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device ccas sky130_fd_pr__cap_mim_m3_1 w 30 l 30
# Magic counts metal 4 over a bottom plate as wiring capacitance to it, which under a full Cex
# contact put 11 fF more from g to s1: Cex's top contact is a strip of 15 % of the plate
set cex_w 9.0
device cex sky130_fd_pr__cap_mim_m3_1 w $cex_w l $cex_w ccov 15
device m1 sky130_fd_pr__nfet_01v8 w 1.125 l 0.15 nf [expr {$fingers + 2}] guard 0
device m2 sky130_fd_pr__nfet_g5v0d10v5 w 5 l 0.5 nf 40 guard 1
device rb1 sky130_fd_pr__res_high_po_0p69 l 15 guard 1
device rd sky130_fd_pr__res_high_po_5p73 l 3.4 guard 1

foreach y {30.1 61.1} {
    place cdc 17.27 $y h
    place cdc 49.73 $y
}
place ccas 82.73 61.1
# Cex's west edge stays on the s1 pin's strip; metal 3 joins its east edge to the s1 plane
set cex_x [expr {2.27 + $cex_w / 2.0}]
place cex $cex_x 7.5 h
rect m3 [expr {$cex_x + $cex_w / 2.0 - 0.5}] 2.0 15.1 [expr {$m1_y - $s1_bus - 0.26}]
flatten_in_place [place m1 $m1_x $m1_y]
place m2 $m2_x $m2_y 90
place rb1 $rb1_x $rb1_y
place rd $rd_x $rd_y

# G1 AND G
# Bottom plates on one metal-3 sheet out to the west edge, top plates under one metal-4 sheet. The
# sheet comes down to M1 only at the two ends of its row, over the gate stacks there: metal 4 over
# the row would couple g to the drain and source stripes.
rect m3 0 14.9 65.66 76.3
rect m4 3.0 15.1 64.0 76.1
rect m4 6.1 [expr {7.5 + $cex_w / 2.0 - 1.0}] 7.9 15.1
rect m4 14.6 [expr {$m1_y - $strap}] [expr {$m1_x - $row_half - 0.35}] 15.1
rect m4 [expr {$m1_x + $row_half + 0.35}] [expr {$m1_y - $strap}] [expr {$m1_x + $row_half + 2.25}] 14.5
rect m4 [expr {$m1_x + $row_half - 0.6}] 14.4 [expr {$m1_x + $row_half + 1.05}] 15.1

# M1 GATE
# The generator draws 1.13 um of diffusion for 1.125 um, so its top 5 nm comes off, and so do its
# alternate pads. Poly bars along the top and bottom of the row join the fingers at both ends;
# poly contacts, li and a row of mcons strap each bar to metal 1, which the drain (top) or source
# (bottom) stripes cross on metal 2. No vias along the straps: their metal-2 pads between the
# stripes and a bar above them put 15 fF more on g to s1 and 10 fF on g to x.
clear [expr {$m1_x - $row_half - 0.5}] [expr {$m1_y + 0.56}] [expr {$m1_x + $row_half + 0.5}] [expr {$m1_y + 0.565}] {ndiff nmos}
foreach side {1 -1} {
    set far [expr {$m1_y + $side * ($strap + 0.775)}]
    foreach {offset layers} {0.565 {poly pc} 0.57 m1 0.59 {li mcon}} {
        set near [expr {$m1_y + $side * $offset}]
        clear [expr {$m1_x - $row_half - 0.5}] [expr {min($near, $far)}] [expr {$m1_x + $row_half + 0.5}] [expr {max($near, $far)}] $layers
    }
}
set bar [expr {$row_half - 0.645}]
foreach side {1 -1} {
    for {set j 1} {$j <= $fingers} {incr j} {
        set x [expr {0.24 - $row_half + 0.48 * $j}]
        band poly $side 0.565 0.64 [expr {$x - 0.075}] [expr {$x + 0.075}]
    }
    band poly $side 0.64 [expr {$strap + 0.02}] -$bar $bar
    band pc $side 0.755 [expr {$strap - 0.06}] [expr {-$bar + 0.08}] [expr {$bar - 0.08}]
    band li $side 0.755 [expr {$strap - 0.06}] -$bar $bar
    band mcon $side 0.755 [expr {$strap - 0.06}] [expr {-$bar + 0.055}] [expr {$bar - 0.055}]
    band m1 $side 0.705 $strap [expr {-$row_half - 1.7}] [expr {$row_half + 1.7}]

    # dummies: gates through their own pads to their outer stripes, which are on s1
    foreach end {-1 1} {
        set x [expr {$end * ($row_half - 0.24)}]
        set outer [expr {$end * ($row_half + 0.325)}]
        set contact [expr {$end * ($row_half + 0.16)}]
        band poly $side 0.565 1.005 [expr {$x - 0.075}] [expr {$x + 0.075}]
        band poly $side 0.675 1.005 [expr {min($outer, $x)}] [expr {max($outer, $x)}]
        band pc $side 0.755 0.925 [expr {$contact - 0.085}] [expr {$contact + 0.085}]
        band li $side 0.755 0.925 [expr {min($outer, $end * ($row_half - 0.085))}] [expr {max($outer, $end * ($row_half - 0.085))}]
        band li $side 0.54 0.84 [expr {$end * $row_half - 0.085}] [expr {$end * $row_half + 0.085}]
    }
}

# The straps join at both ends of the row, beyond the dummies, and go up there to metal 4 through
# the largest stacks that fit: each end feeds half the row. The west stack keeps 1.2 um from Cex's
# bottom plate and the Cdc plates, the east one stays under the drain bus.
set west_stack [list 14.95 [expr {$m1_y - $s1_bus + 0.6}] [expr {$m1_x - $row_half - 0.4}] 13.6]
set east_stack [list [expr {$m1_x + $row_half + 0.4}] [expr {$m1_y - $s1_bus + 0.6}] [expr {$m1_x + $row_half + 2.2}] [expr {$m1_y + $x_bus - 0.4}]]
foreach end {-1 1} stack [list $west_stack $east_stack] {
    lassign $stack x1 y1 x2 y2
    set inner [expr {$m1_x + $end * ($row_half + 0.32)}]
    rect m1 [expr {min($inner, $x1)}] [expr {min($y1, $m1_y - $strap)}] [expr {max($inner, $x2)}] [expr {max($y2, $m1_y + $strap)}]
    foreach via {via1 via2 via3} {
        via_area $via $x1 $y1 $x2 $y2
    }
}
ring [expr {$m1_x - $row_half - 2.6}] [expr {$m1_y - $strap - 0.525}] [expr {$m1_x + $row_half + 2.6}] [expr {$m1_y + $strap + 0.525}]

# M1 STRIPES
# the source stripes (the dummies' outer ones too) go down to s1, the drain stripes up to x; both
# narrow where they cross the gate straps, to keep their coupling to g down
for {set k 0} {$k <= $fingers + 2} {incr k} {
    set x [expr {$m1_x - $row_half + 0.48 * $k}]
    if {$k % 2 == 1 || $k == 0 || $k == $fingers + 2} {
        via_area via1 [expr {$x - 0.13}] [expr {$m1_y - 0.535}] [expr {$x + 0.13}] [expr {$m1_y + 0.2}]
        rect m2 [expr {$x - 0.16}] [expr {$m1_y - 0.59}] [expr {$x + 0.16}] [expr {$m1_y + 0.23}]
        rect m2 [expr {$x - 0.1}] [expr {$m1_y - $s1_bus - 0.035}] [expr {$x + 0.1}] [expr {$m1_y - 0.59}]
    } else {
        via_area via1 [expr {$x - 0.13}] [expr {$m1_y - 0.2}] [expr {$x + 0.13}] [expr {$m1_y + 0.535}]
        rect m2 [expr {$x - 0.16}] [expr {$m1_y - 0.23}] [expr {$x + 0.16}] [expr {$m1_y + 0.59}]
        rect m2 [expr {$x - 0.08}] [expr {$m1_y + 0.59}] [expr {$x + 0.08}] [expr {$m1_y + $x_bus + 0.15}]
    }
}

# S1
# the source bus drops onto a metal-3 plane that runs west into Cex's bottom plate and the pin
rect m2 [expr {$m1_x - $row_half - 0.16}] [expr {$m1_y - $s1_bus - 2.035}] [expr {$m1_x + $row_half + 0.16}] [expr {$m1_y - $s1_bus}]
rect via2 [expr {$m1_x - $row_half}] [expr {$m1_y - $s1_bus - 1.935}] [expr {$m1_x + $row_half}] [expr {$m1_y - $s1_bus - 0.335}]
rect m3 15.0 1.5 [expr {$m1_x + $row_half + 0.3}] [expr {$m1_y - $s1_bus - 0.26}]
rect m3 0 2.0 1.5 13.0

# X
set x_bus_west [expr {$m2_x - 5.3}]
set x_bus_east [expr {$m2_x - 3.8}]
rect m2 [expr {$m1_x - $row_half + 0.8}] [expr {$m1_y + $x_bus}] $x_bus_east [expr {$m1_y + $x_bus + 1.25}]
rect m3 66.9 [expr {$m1_y + $x_bus}] $x_bus_east [expr {$m1_y + $x_bus + 1.25}]
rect via2 67.0 [expr {$m1_y + $x_bus + 0.1}] [expr {$x_bus_west - 0.1}] [expr {$m1_y + $x_bus + 1.15}]
rect m2 $x_bus_west [expr {$m2_y - 16.1}] $x_bus_east [expr {$m2_y + 16.1}]
rect m3 $x_bus_west [expr {$m2_y - 16.1}] $x_bus_east [expr {$m2_y + 16.1}]
rect via2 [expr {$x_bus_west + 0.1}] [expr {$m2_y - 16.0}] [expr {$x_bus_east - 0.1}] [expr {$m2_y + 16.0}]

# M2 STRIPES
# turned a quarter: stripes run east-west, even ones (source) leave west to x, odd ones (drain)
# east to d1
set d1_bus_west [expr {$m2_x + 3.8}]
set d1_bus_east [expr {$m2_x + 5.3}]
for {set k 0} {$k <= 40} {incr k} {
    set y [expr {$m2_y - 15.8 + 0.79 * $k}]
    if {$k % 2 == 0} {
        via_area via1 [expr {$m2_x - 2.4}] [expr {$y - 0.13}] [expr {$m2_x - 0.2}] [expr {$y + 0.13}]
        rect m2 $x_bus_east [expr {$y - 0.25}] [expr {$m2_x - 0.17}] [expr {$y + 0.25}]
    } else {
        via_area via1 [expr {$m2_x + 0.2}] [expr {$y - 0.13}] [expr {$m2_x + 2.4}] [expr {$y + 0.13}]
        rect m2 [expr {$m2_x + 0.17}] [expr {$y - 0.25}] $d1_bus_west [expr {$y + 0.25}]
    }
}

# VCAS
# gate straps over both rows of pads, joined beyond the ring at both ends; up to Ccas's top
# plate in the north, down to the pin in the south
foreach side {-1 1} {
    set x [expr {$m2_x + $side * 2.775}]
    rect m1 [expr {$x - 0.115 - ($side < 0 ? 0.3 : 0)}] [expr {$m2_y - 17.4}] [expr {$x + 0.115 + ($side > 0 ? 0.3 : 0)}] [expr {$m2_y + 17.4}]
}
foreach side {-1 1} {
    set y [expr {$m2_y + $side * 17.15}]
    rect m1 [expr {$m2_x - 3.19}] [expr {$y - 0.25}] [expr {$m2_x + 3.19}] [expr {$y + 0.25}]
    via_area via1 [expr {$m2_x - 1.0}] [expr {$y - 0.19}] [expr {$m2_x + 1.0}] [expr {$y + 0.19}]
}
set y [expr {$m2_y + 17.15}]
via_area via2 [expr {$m2_x - 1.0}] [expr {$y - 0.19}] [expr {$m2_x + 1.0}] [expr {$y + 0.19}]
via_area via3 [expr {$m2_x - 1.0}] [expr {$y - 0.19}] [expr {$m2_x + 1.0}] [expr {$y + 0.19}]
rect m4 [expr {$m2_x - 1.05}] [expr {$y - 0.24}] [expr {$m2_x + 1.05}] 46.6
rect m2 [expr {$m2_x - 1.0}] 0 [expr {$m2_x + 1.0}] [expr {$m2_y - 16.9}]

# D1
# the drain bus runs down to Rd's foot, and on metal 3 to the east edge
rect m2 $d1_bus_west [expr {$m2_y - 15.3}] $d1_bus_east [expr {$m2_y + 15.3}]
rect m3 $d1_bus_west [expr {$m2_y - 15.3}] $d1_bus_east [expr {$m2_y + 15.3}]
rect via2 [expr {$d1_bus_west + 0.1}] [expr {$m2_y - 15.2}] [expr {$d1_bus_east - 0.1}] [expr {$m2_y + 15.2}]
via_area via1 [expr {$rd_x - 2.7}] [expr {$rd_y - 3.66}] [expr {$rd_x + 2.7}] [expr {$rd_y - 1.74}]
rect m2 $d1_bus_west [expr {$rd_y - 3.7}] [expr {$rd_x + 2.75}] [expr {$rd_y - 1.7}]
rect via2 [expr {$d1_bus_east + 0.1}] [expr {$rd_y - 3.6}] [expr {$rd_x + 2.6}] [expr {$rd_y - 1.8}]
rect m3 $d1_bus_west [expr {$rd_y - 3.7}] $width [expr {$rd_y - 1.7}]

# VDD
via_area via1 [expr {$rd_x - 2.7}] [expr {$rd_y + 1.74}] [expr {$rd_x + 2.7}] [expr {$rd_y + 3.66}]
rect m2 [expr {$rd_x - 2.75}] [expr {$rd_y + 1.7}] $width [expr {$rd_y + 3.7}]

# RB1
# Cdc's east bottom-plate contacts stand on metal 4 between Rb1 and the g plane, so g leaves Rb1's
# bottom end on metal 1, under the x route, to the end of M1's top gate strap. vb1 leaves the top
# end on metal 1 east of Rb1, down to the pin.
set g_end [expr {$rb1_y - 8.5}]
set vb1_end [expr {$rb1_y + 8.5}]
set vb1_x [expr {$rb1_x + 4.0}]
rect m1 [expr {$rb1_x - 0.2}] [expr {$m1_y + $strap - 0.5}] [expr {$rb1_x + 0.2}] $g_end
rect m1 [expr {$m1_x + $row_half - 0.5}] [expr {$m1_y + $strap - 0.5}] [expr {$rb1_x + 0.2}] [expr {$m1_y + $strap}]
rect m1 [expr {$rb1_x - 0.2}] [expr {$vb1_end - 0.3}] [expr {$vb1_x + 0.2}] [expr {$vb1_end + 0.3}]
rect m1 [expr {$vb1_x - 0.2}] 1.2 [expr {$vb1_x + 0.2}] [expr {$vb1_end + 0.3}]
via_area via1 [expr {$vb1_x - 0.2}] 1.3 [expr {$vb1_x + 0.2}] 1.9
rect m2 [expr {$vb1_x - 0.5}] 0 [expr {$vb1_x + 0.5}] 1.95

# VSS
# a tap ring round the block with metal 1 over it; the devices' rings join it in li, Ccas's
# bottom plate on metal 3 at the east edge
ring 0.4 0.4 [expr {$width - 0.4}] [expr {$height - 0.4}]
foreach {x1 y1 x2 y2} [list 0.15 0.15 [expr {$width - 0.15}] 0.65 \
    0.15 [expr {$height - 0.65}] [expr {$width - 0.15}] [expr {$height - 0.15}] \
    0.15 0.15 0.65 [expr {$height - 0.15}] \
    [expr {$width - 0.65}] 0.15 [expr {$width - 0.15}] [expr {$height - 0.15}]] {
    rect m1 $x1 $y1 $x2 $y2
}
rect mcon 1.0 0.315 [expr {$width - 1.0}] 0.485
rect mcon 1.0 [expr {$height - 0.485}] [expr {$width - 1.0}] [expr {$height - 0.315}]
rect mcon 0.315 1.0 0.485 [expr {$height - 1.0}]
rect mcon [expr {$width - 0.485}] 1.0 [expr {$width - 0.315}] [expr {$height - 1.0}]
rect li [expr {$m1_x - 0.15}] 0.4 [expr {$m1_x + 0.15}] [expr {$m1_y - $strap - 0.525}]
rect li [expr {$rb1_x + 0.5}] 0.4 [expr {$rb1_x + 0.8}] [expr {$rb1_y - 10.1}]
rect li [expr {$m2_x + 3.38}] 0.4 [expr {$m2_x + 3.55}] [expr {$m2_y - 16.4}]
rect li [expr {$rd_x + 3.4}] [expr {$rd_y - 0.15}] [expr {$width - 0.4}] [expr {$rd_y + 0.15}]
rect m3 98.6 50.0 $width 72.0
via_area via2 [expr {$width - 0.55}] 50.2 [expr {$width - 0.25}] 71.8
via_area via1 [expr {$width - 0.55}] 50.2 [expr {$width - 0.25}] 71.8

# PINS
pin g1 m3 0 40.0 0.6 52.0
pin s1 m3 0 2.0 0.6 13.0
pin d1 m3 [expr {$width - 0.6}] [expr {$rd_y - 3.7}] $width [expr {$rd_y - 1.7}]
pin vb1 m2 [expr {$vb1_x - 0.5}] 0 [expr {$vb1_x + 0.5}] 0.6
pin vcas m2 [expr {$m2_x - 1.0}] 0 [expr {$m2_x + 1.0}] 0.6
pin vdd m2 [expr {$width - 0.6}] [expr {$rd_y + 1.7}] $width [expr {$rd_y + 3.7}]
pin vss m3 [expr {$width - 0.6}] 50.0 $width 72.0

block_end stage1
