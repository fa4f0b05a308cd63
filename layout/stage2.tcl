source layout/common.tcl

block_begin stage2

# PLACEMENT
# the src and vss pins face the gain-control block, which abuts on the south edge
set column_x 68.4
set m3_y 4.37
set m4_y [expr {$m3_y + 6.57}]
set rs_half 2.8
set rl_half 2.75
set rs_x [expr {$column_x + 17.12}]
set rs_y 7.58
set rl_y 21.15
set rg4_x [expr {$column_x - 4.94}]
set rb2_x 56.1
set rb2_y 11.6
set east [expr {$rs_x + 6.35}]
set top 31.0

# source and drain contacts cover part of each stripe, so that no src or out metal runs beside
# x3 metal; src gets 70 % of its stripe to keep its li run short, x3 the rest
device m3 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 40 guard 1 viagr 80 viasrc +70 viadrn -20
place m3 $column_x $m3_y
device m4 sky130_fd_pr__nfet_01v8_lvt w 6 l 0.15 nf 40 guard 1 viagr 80 viasrc -45 viadrn +45
place m4 $column_x $m4_y
# Rs: units 1 to 4 of six, the end units are dummies tied to vss
device rs sky130_fd_pr__res_high_po_1p41 l [expr {2 * $rs_half}] nx 6 guard 1 viagl 80 viagr 80 viagb 80 viagt 80
place rs $rs_x $rs_y
device rl sky130_fd_pr__res_high_po_5p73 l [expr {2 * $rl_half}] guard 1 viagl 80 viagr 80
place rl $column_x $rl_y
device rg4 sky130_fd_pr__res_high_po_0p35 l 3 guard 1 viagr 80
place rg4 $rg4_x $rl_y
device rb2 sky130_fd_pr__res_high_po_0p35 l 14.1 guard 1 viagt 80
place rb2 $rb2_x $rb2_y
# both MIMs mirrored: bottom-plate contacts face west, top plates leave east. Cg4 keeps the
# 1.34 um that its bottom plate needs from Cc's MIM edge
device cc sky130_fd_pr__cap_mim_m3_1 w 30 l 30
set use(cc) [place cc 15.93 15.5]
device cg4 sky130_fd_pr__cap_mim_m3_1 w 20 l 20
set use(cg4) [place cg4 44.03 20.7]
foreach name {cc cg4} {
    select cell $use($name)
    sideways
}
select clear

# M3 AND M4 STRIPES
# stripe k sits at column_x - 9.6 + 0.48 k; even stripes are x3, odd stripes src (M3) or out (M4)
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {$column_x - 9.6 + 0.48 * $k}]
    if {$k % 2 == 0} {
        via_area via1 [expr {$x - 0.13}] [expr {$m3_y + 1.12}] [expr {$x + 0.13}] [expr {$m3_y + 1.82}]
        via_area via1 [expr {$x - 0.13}] [expr {$m4_y - 2.82}] [expr {$x + 0.13}] [expr {$m4_y - 0.2}]
        rect m2 [expr {$x - 0.16}] [expr {$m3_y + 1.09}] [expr {$x + 0.16}] [expr {$m4_y - 0.17}]
    } else {
        via_area via1 [expr {$x - 0.13}] [expr {$m3_y - 1.82}] [expr {$x + 0.13}] [expr {$m3_y + 0.8}]
        via_area via1 [expr {$x - 0.13}] [expr {$m4_y + 0.2}] [expr {$x + 0.13}] [expr {$m4_y + 2.82}]
        rect m2 [expr {$x - 0.16}] 1.4 [expr {$x + 0.16}] [expr {$m3_y + 0.83}]
        rect m2 [expr {$x - 0.16}] [expr {$m4_y + 0.17}] [expr {$x + 0.16}] [expr {$m4_y + 4.1}]
    }
}
rect m2 [expr {$column_x - 9.76}] [expr {$m3_y + 2.1}] [expr {$column_x + 9.76}] [expr {$m4_y - 3.1}]

# GATES
# the generator alternates the gate contacts top and bottom; bars join each row, joiners the bars
set joiner_west [expr {$column_x - 11.15}]
set joiner_east [expr {$column_x - 10.55}]
rect m1 $joiner_west [expr {$m3_y - 2.75}] [expr {$column_x + 9.55}] [expr {$m3_y - 2.16}]
rect m1 $joiner_west [expr {$m3_y + 2.16}] [expr {$column_x + 9.55}] [expr {$m3_y + 2.55}]
rect m1 $joiner_west [expr {$m3_y - 2.75}] $joiner_east [expr {$m3_y + 2.55}]
rect m1 $joiner_west [expr {$m4_y - 3.55}] [expr {$column_x + 9.55}] [expr {$m4_y - 3.16}]
rect m1 $joiner_west [expr {$m4_y + 3.16}] [expr {$column_x + 9.55}] [expr {$m4_y + 3.75}]
rect m1 $joiner_west [expr {$m4_y - 3.55}] $joiner_east [expr {$m4_y + 3.75}]

# SRC
# M3's stripes drop straight onto the bus, whose south edge is the pin
rect m2 [expr {$column_x - 9.5}] 0 [expr {$column_x + 9.5}] 1.5
rect m2 [expr {$column_x + 9.5}] 0 [expr {$rs_x + 3.6}] 0.6
foreach unit {1 2 3 4} {
    set x [expr {$rs_x - 4.725 + 1.89 * $unit}]
    via_area via1 [expr {$x - 0.5}] [expr {$rs_y - $rs_half - 1.8}] [expr {$x + 0.5}] [expr {$rs_y - $rs_half - 0.2}]
    rect m2 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$rs_y - $rs_half - 0.1}]
}

# OUT
set out_bottom [expr {$m4_y + 3.98}]
set out_top [expr {$m4_y + 5.58}]
rect m2 [expr {$column_x - 9.4}] $out_bottom [expr {$column_x + 9.4}] $out_top
rect m2 [expr {$column_x + 9.4}] [expr {$out_top - 0.6}] $east $out_top
via_area via1 [expr {$column_x - 1.2}] [expr {$rl_y - $rl_half - 1.75}] [expr {$column_x + 1.2}] [expr {$rl_y - $rl_half - 0.25}]
rect m2 [expr {$column_x - 1.25}] [expr {$out_top - 0.1}] [expr {$column_x + 1.25}] [expr {$rl_y - $rl_half - 0.25}]

# VDD
rect m1 [expr {$rg4_x - 0.7}] [expr {$top - 3.0}] [expr {$column_x + 3.0}] $top
rect m1 [expr {$column_x - 2.8}] [expr {$rl_y + $rl_half + 0.5}] [expr {$column_x + 2.8}] [expr {$top - 2.9}]
rect m1 [expr {$rg4_x - 0.2}] [expr {$rl_y + 2.0}] [expr {$rg4_x + 0.2}] [expr {$top - 2.9}]

# G3
# Cc's top plate runs under Cg4 to M3's joiner; Rb2 lands on the joiner
rect m4 31.0 2.0 [expr {$joiner_east + 0.3}] 4.0
via_area via1 [expr {$joiner_west + 0.05}] 2.2 [expr {$joiner_east - 0.05}] 3.8
via_area via2 [expr {$joiner_west + 0.05}] 2.2 [expr {$joiner_east - 0.05}] 3.8
via_area via3 [expr {$joiner_west + 0.05}] 2.2 [expr {$joiner_east - 0.05}] 3.8
rect m1 [expr {$rb2_x - 0.125}] 3.0 $joiner_west 3.6

# VG4
# Cg4's top plate runs east to M4's joiner; Rg4 comes down to it on metal 2
rect m4 54.0 11.0 [expr {$joiner_east + 0.3}] 12.6
via_area via1 [expr {$joiner_west + 0.05}] [expr {$m4_y - 3.0}] [expr {$joiner_east - 0.05}] [expr {$m4_y + 3.2}]
via_area via2 [expr {$joiner_west + 0.05}] 11.15 [expr {$joiner_east - 0.05}] 12.45
via_area via3 [expr {$joiner_west + 0.05}] 11.15 [expr {$joiner_east - 0.05}] 12.45
rect m2 $joiner_west [expr {$m4_y - 3.1}] $joiner_east [expr {$rl_y - 2.65}]
rect m2 $joiner_west [expr {$rl_y - 3.35}] [expr {$rg4_x + 0.2}] [expr {$rl_y - 2.65}]
via_area via1 [expr {$rg4_x - 0.13}] [expr {$rl_y - 3.35}] [expr {$rg4_x + 0.13}] [expr {$rl_y - 2.65}]

# VB2
via_area via1 [expr {$rb2_x - 0.13}] [expr {$rb2_y + 7.3}] [expr {$rb2_x + 0.13}] [expr {$rb2_y + 8.8}]
rect m2 [expr {$rb2_x - 0.16}] [expr {$rb2_y + 7.27}] [expr {$rb2_x + 0.6}] [expr {$rb2_y + 8.83}]
rect m2 [expr {$rb2_x + 0.2}] [expr {$rb2_y + 7.27}] [expr {$rb2_x + 0.6}] $top

# VSS
# the guard rings chain through metal 1 to the Rs ring, whose corner drops to the vss pin;
# Cg4's bottom plate and Rb2's ring join on a metal-3 strip along the north edge
set ring_tie [expr {$column_x + 10.0}]
rect m1 $ring_tie [expr {$m3_y - 2.3}] [expr {$ring_tie + 0.6}] [expr {$top - 0.2}]
rect m1 $ring_tie 3.0 [expr {$rs_x - 5.85}] 6.5
rect m1 [expr {$column_x + 3.3}] [expr {$rl_y - 2.0}] [expr {$ring_tie + 0.6}] [expr {$rl_y + 2.0}]
rect m1 [expr {$rg4_x + 0.6}] [expr {$rl_y - 1.0}] [expr {$column_x - 3.3}] [expr {$rl_y + 1.0}]
rect m1 [expr {$rs_x - 5.4}] [expr {$rs_y + $rs_half + 1.25}] [expr {$rs_x + 5.4}] [expr {$rs_y + $rs_half + 2.65}]
rect m1 [expr {$rs_x - 6.1}] [expr {$rs_y - $rs_half - 1.95}] [expr {$rs_x - 4.5}] [expr {$rs_y - $rs_half - 0.05}]
rect m1 [expr {$rs_x + 4.5}] [expr {$rs_y - $rs_half - 1.95}] [expr {$rs_x + 6.1}] [expr {$rs_y - $rs_half - 0.05}]
rect m1 [expr {$rs_x + 4.0}] 0.2 [expr {$rs_x + 4.6}] [expr {$rs_y - $rs_half - 2.55}]
via_area via1 [expr {$rs_x + 4.05}] 0.3 [expr {$rs_x + 4.55}] 1.2
via_area via2 [expr {$rs_x + 4.05}] 0.3 [expr {$rs_x + 4.55}] 1.2
rect m3 [expr {$rs_x + 3.9}] 0 $east 1.4
rect m3 33.1 [expr {$top - 1.4}] [expr {$ring_tie + 0.6}] $top
via_area via1 [expr {$ring_tie + 0.05}] [expr {$top - 1.2}] [expr {$ring_tie + 0.55}] [expr {$top - 0.4}]
via_area via2 [expr {$ring_tie + 0.05}] [expr {$top - 1.2}] [expr {$ring_tie + 0.55}] [expr {$top - 0.4}]
rect m1 [expr {$rb2_x - 0.55}] [expr {$rb2_y + 9.6}] [expr {$rb2_x - 0.15}] [expr {$top - 0.2}]
via_area via1 [expr {$rb2_x - 0.52}] [expr {$top - 1.2}] [expr {$rb2_x - 0.18}] [expr {$top - 0.4}]
via_area via2 [expr {$rb2_x - 0.52}] [expr {$top - 1.2}] [expr {$rb2_x - 0.18}] [expr {$top - 0.4}]

# PINS
pin in m3 0 14.5 0.4 16.5
pin out m2 [expr {$east - 0.5}] [expr {$out_top - 0.6}] $east $out_top
pin src m2 [expr {$column_x - 9.5}] 0 [expr {$column_x + 9.5}] 0.5
pin vb2 m2 [expr {$rb2_x + 0.2}] [expr {$top - 0.5}] [expr {$rb2_x + 0.6}] $top
pin vdd m1 [expr {$rg4_x - 0.7}] [expr {$top - 0.5}] [expr {$column_x + 3.0}] $top
pin vss m3 [expr {$rs_x + 3.9}] 0 $east 0.5

# OUTPUT
block_end stage2
