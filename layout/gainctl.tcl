source layout/common.tcl

block_begin gainctl

# HELPERS

# a via on a transistor's stripe, both metals grown along the stripe so that the next stripe keeps
# its spacing
proc stripe_via {x y h} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - $h / 2}]] [um [expr {$x + 0.13}]] [um [expr {$y + $h / 2}]]
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint metal1
    paint metal2
}

# a tap ring's local interconnect up to metal 3
proc tap {x y} {
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.3}]]
    sky130::mcon_draw vert
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.36}] [expr {$x + 0.2}] [expr {$y + 0.36}]
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
}

# take the local interconnect, and with it the diffusion contacts, off a stripe below y; li keeps
# 0.08 um beyond the last contact
proc trim {x y} {
    box [um [expr {$x - 0.1}]] [um -2.6] [um [expr {$x + 0.1}]] [um $y]
    erase locali
    rect locali [expr {$x - 0.085}] [expr {$y - 0.08}] [expr {$x + 0.085}] $y
}

# DEVICES
# MB's stripes carry metal 1 on 60 % of their length, src at the top and mid at the bottom, so the
# two nets' metal runs side by side over 20 % only; the longer li run adds 0.7 ohm against 70 %.
# MB keeps its diffusion contacts over the whole stripe: contacting src and mid at opposite ends
# saves 2 to 9 fF, but the current then runs along 120 ohm/sq diffusion, 0.5 to 10 ohm that
# neither the model nor the count sees. In the high range MBL and MA carry little of the on current
# (in the low range MA carries all of it): their src metal is cut to 15 %, and MBL keeps 70 % on mid,
# where it shares MB's stripe.
device mb sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 24 guard 0 viasrc -60 viadrn +60
device mbl sky130_fd_pr__nfet_01v8_lvt w 5 l 3 nf 8 guard 0 topc 0 viasrc -15 viadrn +70
device ma sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 2 guard 0 viasrc -15 viadrn +15
device n42 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 viagl 100
device n1 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 0 viagl 100
device p84 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 viagl 100
device tgn sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 4 viagl 100
device tgp sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 6 topc 0 viagl 100
device nl10 sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 2 viagl 100
device n10 sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 viagl 100
device n25 sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 5 viagl 100
device nl25 sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 5 viagl 100
device pd sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 topc 0 viagl 100
device mr sky130_fd_pr__nfet_01v8_lvt w 2 l 3 nf 1 guard 0 topc 0
device md sky130_fd_pr__nfet_05v0_nvt w 10 l 0.9 nf 1
device ms sky130_fd_pr__nfet_05v0_nvt w 10 l 0.9 nf 8
device n2 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 topc 0 viagl 100
device rtie sky130_fd_pr__res_high_po_0p35 l 9.1 guard 0
device row sky130_fd_pr__res_high_po_0p35 l 8.3 nx 29
device rq sky130_fd_pr__res_high_po_0p35 l 8.3 nx 7
device rz sky130_fd_pr__res_high_po_0p35 l 3
device rd sky130_fd_pr__res_high_po_0p35 l 20 nx 4
device cgc sky130_fd_pr__cap_mim_m3_1 w 30 l 25 nx 2 ny 2
device cbb sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2
device cba sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device cd sky130_fd_pr__cap_mim_m3_1 w 25 l 25
device c10 sky130_fd_pr__cap_mim_m3_1 w 10 l 10

# CHANNEL ROW
# MA | MBL | MB from west to east; MBL and MB share their end stripe on mid. Stripe centres:
# MB -6.24 + 0.48 k, MBL -32.56 + 3.29 k, MA -34.72 + 0.48 k; odd stripes are src.
# Without its top gate pads the generated MBL sits 0.155 um high: placed that much lower. MB is
# placed 0.48 um west so that its west stripe stays on MBL's end stripe.
flatten_in_place [place mb -0.48 0]
flatten_in_place [place mbl -19.4 -0.155]
place ma -34.24 0
set src_x {-34.24}
set mid_x {-34.72 -33.76}
for {set k 0} {$k <= 24} {incr k} {
    set x [expr {-6.24 + 0.48 * $k}]
    if {$k % 2} {lappend src_x $x} else {lappend mid_x $x}
}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {-32.56 + 3.29 * $k}]
    if {$k % 2} {lappend src_x $x} else {lappend mid_x $x}
}

# MB's gates: at L 0.15 the generator alternates the pads top and bottom. The top pads come off,
# so that no gb metal lies by src, and a poly bar joins every finger along the bottom
foreach layer {metal1 viali locali poly} {
    box [um -6.2] [um 2.61] [um 5.72] [um 3.0]
    erase $layer
}
for {set k 0} {$k < 24} {incr k} {
    set x [expr {-6.0 + 0.48 * $k}]
    rect poly [expr {$x - 0.075}] 2.5 [expr {$x + 0.075}] 2.63
}
rect poly -6.075 -2.94 5.115 -2.61

# MBL's src stripes keep their contacts on the top 1 um, away from its long gates
for {set k 1} {$k < 8} {incr k 2} {
    trim [expr {-32.56 + 3.29 * $k}] 1.44
}

# src: stripe vias at the top; the bus lies on MB's stripe ends and runs west over the field just
# north of MBL
foreach x $src_x {
    via1 $x 2.0 0.7
    if {$x < -6.5} {rect metal2 [expr {$x - 0.13}] 1.65 [expr {$x + 0.13}] 2.75}
}
rect metal2 -6.5 1.6 4.94 2.4
rect metal2 -6.5 2.4 -6.2 3.05
rect metal2 -34.37 2.75 -6.2 3.05

# mid: stripe vias at the bottom, metal 2 down to the bus, then up to metal 4 over its width
foreach x $mid_x {
    via1 $x -2.0 0.7
    rect metal2 [expr {$x - 0.15}] -3.6 [expr {$x + 0.15}] -1.6
}
rect metal2 -34.87 -7.6 7.0 -3.6
rect metal2 7.0 -7.6 9.7 -6.6
box [um -34.6] [um -5.4] [um 6.7] [um -4.0]
paint via2
rect metal3 -34.7 -7.7 6.8 -3.9
box [um -34.5] [um -7.4] [um 6.6] [um -6.1]
paint via3
rect metal4 -34.6 -7.5 6.7 -6.0

# gb: strap over the bottom pads of MBL and MB, joined west of MBL and taken north
rect metal1 -33.26 -2.89 4.705 -2.66
rect metal1 -33.26 -2.89 -32.96 6.4

# ga: straps over MA's pads, joined west of MA and taken west
rect metal1 -35.42 3.16 -33.855 3.39
rect metal1 -35.42 -3.39 -34.335 -3.16
rect metal1 -35.42 -3.39 -35.12 3.39
via1 -35.27 0
rect metal2 -39.65 -0.15 -35.12 0.15

# Rtie from the src bus to the mid bus; Mr sits between it and MB
set rtie_x 9.4
place rtie $rtie_x -1.7
via1 $rtie_x 4.1
rect metal2 4.94 2.1 [expr {$rtie_x + 0.15}] 2.4
rect metal2 [expr {$rtie_x - 0.15}] 2.4 [expr {$rtie_x + 0.15}] 4.1
via1 $rtie_x -7.1

# substrate ring, tied up to the vss plane on its east side
box [um -36.4] [um -9.0] [um 11.0] [um 5.6]
sky130::subconn_guard_draw
foreach y {-6.0 -3.0 0.0 3.0} {tap 11.0 $y}

# src pin: a neck from MB's bus to the north edge
rect metal2 -1.5 2.4 1.5 7.5

# RESISTOR ROW
# Rgd, Rbl and Rfq as one row of 29 units of 8.3 um, each string alternating ends. Rgd comes first,
# so that src reaches its head from Rtie's over 3 um; mid enters Rbl at its first unit's foot.
set row_x 24.2
set row_y -2.0
proc unit {k} {
    global row_x
    expr {$row_x + ($k - 14) * 0.83}
}

# metal-1 jumpers from the unit at x along count units, the first pair on side, reach above and below y
proc jumpers {x y count side {reach 6.0}} {
    for {set i 0} {$i < $count - 1} {incr i} {
        set x1 [expr {$x + $i * 0.83 - 0.125}]
        set top [expr {($side eq "top") == ($i % 2 == 0)}]
        set yj [expr {$top ? $y + $reach : $y - $reach}]
        rect metal1 $x1 [expr {$yj - 0.2}] [expr {$x1 + 1.08}] [expr {$yj + 0.2}]
    }
}

place row $row_x $row_y
jumpers [unit 0] $row_y 12 bottom
jumpers [unit 12] $row_y 12 top
jumpers [unit 24] $row_y 5 bottom

# src from Rtie's head to Rgd's
via1 [unit 0] 4.0
rect metal2 [expr {$rtie_x - 0.15}] 3.85 [expr {[unit 0] + 0.13}] 4.15

# Rbl's end on the vss plane
set last [unit 23]
rect metal1 [expr {$last - 0.2}] -8.2 [expr {$last + 0.2}] -6.6
via1 $last -7.1
rect metal2 [expr {$last - 0.25}] -7.4 [expr {$last + 0.25}] -6.8
via2 $last -7.1
foreach y {-5.0 -3.0} {tap [expr {$row_x - 12.36}] $y}
foreach y {-5.0 -1.0 2.0} {tap [expr {$row_x + 12.36}] $y}

# vss plane over the row, joined to Cgc's bottom plates; vss pin on the north edge. It stays off
# src's wire to Rgd.
rect metal3 10.5 -10.0 41.4 3.45
rect metal3 13.2 3.45 41.4 7.5

# CGC
# bottom plates (metal 3) on vss, top plates (metal 4) on mid, reached from the mid via row
place cgc 0 -36.0
rect metal3 -0.6 -62.2 0.6 -10.0
rect metal3 -32.46 -36.6 32.46 -35.4
# the generator joins an array's rows only by narrow strips: close the gaps between the plates
rect metal4 -32.0 -37.2 -3.0 -34.8
rect metal4 1.3 -37.2 30.3 -34.8
rect metal4 -32.0 -10.9 -3.0 -6.0
rect metal4 1.3 -10.9 6.7 -6.0

# GATE BYPASS
# Cbb (gb) and Cba (ga) in one row west of Cgc, their bottom plates joined to Cgc's and, along the
# top, to a vss plane under the decode
place cbb -66.12 -25.2
place cba -115.71 -25.2
rect metal3 -33.66 -67.9 -32.46 -10.0
rect metal3 -99.78 -40.4 -98.58 -10.0
rect metal3 -131.64 -10.0 -33.66 -9.0

# RANGE DECODE
# One row east to west, each device in its generated ring. Stripes, gates and rings rise on metal 2
# to metal 3 tracks: the pins and their signals above the row, the gates' nets and vss below it.
set row_y -2.8
set track(vctrl) 4.4
set track(vdd) 3.6
set track(range) 2.8
set track(rangeb) 2.0
foreach net {pb xa1 xb1 pa} {set track($net) 1.2}
foreach net {xa xb} {set track($net) -6.8}
set track(gb) -7.6
set track(ga) -8.4
set track(vss) -9.35
# the tail's gate nets leave the row downwards, to their resistors below Cbb
set jog_high -41.1
set jog_low -41.9
set track(da) $jog_high
set track(db) $jog_low

# generated geometry from each device's centre: fingers, stripe pitch, stripe bottom and top, gate pad
# rows at the top and bottom (- where there are none), ring metal 1 half height, half width. The
# ring's sides lie 0.57 um beyond the outer stripes
set geom(n42) {1 0.44 -0.055 0.365 - -0.33 0.815 1.0}
set geom(n1) {1 0.44 -0.345 0.655 - -0.62 1.105 1.0}
set geom(p84) {1 0.44 -0.24 0.6 - -0.56 1.05 1.055}
set geom(pd) {1 0.79 -0.345 0.655 - -0.62 1.105 1.175}
set geom(tgn) {4 0.48 -1.0 1.0 1.275 -1.275 1.76 1.74}
set geom(tgp) {6 0.64 -1.82 2.18 - -2.14 2.63 2.755}
set geom(nl10) {2 0.48 -2.5 2.5 2.775 -2.775 3.26 1.26}
set geom(n10) $geom(nl10)
set geom(n25) {5 0.48 -2.5 2.5 2.775 -2.775 3.26 1.98}
set geom(nl25) $geom(n25)

set terminals {}
proc terminal {net x y} {
    global terminals
    lappend terminals [list $net $x $y]
}

# a device with its stripes, gate and ring each given a net; returns the x of its gate's riser
proc fet {key x y gate even odd bulk} {
    global geom track
    lassign $geom($key) nf pitch bottom top pad_top pad_bottom ring
    place $key $x $y
    set east [expr {$nf * $pitch / 2.0 + 0.57}]

    # stripes: a via at the end facing the net's track
    set length [expr {$top - $bottom}]
    set h [expr {min(0.4, $length - 0.1)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$length < 0.5} {
            set ys [expr {$y + ($top + $bottom) / 2.0}]
        } elseif {$track($net) > $y} {
            set ys [expr {$y + $top - 0.05 - $h / 2.0}]
        } else {
            set ys [expr {$y + $bottom + 0.05 + $h / 2.0}]
        }
        stripe_via $xs $ys $h
        terminal $net $xs $ys
    }

    # gate: straps over the pad rows, joined over the ring's east side
    set xg [expr {$x + $east}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0 - 0.145}]
    if {$track($gate) > $y} {
        set yg [expr {$pad_top eq "-" ? $top + 0.3 : $pad_top}]
    } else {
        set yg [expr {$pad_bottom eq "-" ? $bottom - 0.3 : $pad_bottom}]
    }
    set ends [list $yg]
    foreach pad [list $pad_top $pad_bottom] {
        if {$pad eq "-"} continue
        rect metal1 $first [expr {$y + $pad - 0.115}] [expr {$xg + 0.115}] [expr {$y + $pad + 0.115}]
        lappend ends $pad
    }
    set ends [lsort -real $ends]
    rect metal1 [expr {$xg - 0.115}] [expr {$y + [lindex $ends 0] - 0.115}] [expr {$xg + 0.115}] [expr {$y + [lindex $ends end] + 0.115}]
    via1 $xg [expr {$y + $yg}]
    terminal $gate $xg [expr {$y + $yg}]

    # ring: its west side
    set yb [expr {$track($bulk) > $y ? $ring - 0.15 : 0.15 - $ring}]
    via1 [expr {$x - $east}] [expr {$y + $yb}]
    terminal $bulk [expr {$x - $east}] [expr {$y + $yb}]
    return $xg
}

# Mtbn Mtbp Mpdb Mqb Mxa Msa Mda Mdb Msb Mxb Mqa Mpda Mtan Mtap Minvn Minvp from east to west: size,
# gate, even stripes, odd stripes, ring, gap to the next and the net that comes down through it
set decode {
    tgn range vctrl gb vss 1.2 -
    tgp rangeb vctrl gb vdd 1.2 -
    pd db gb pb vss 1.6 rangeb
    n1 rangeb pb vss vss 1.2 -
    nl10 ga gb xa1 vss 1.2 -
    n10 rangeb xa1 xa vss 1.2 -
    n25 xa vss xa vss 1.2 -
    nl25 xb vss xb vss 1.2 -
    n10 range xb1 xb vss 1.2 -
    nl10 gb ga xb1 vss 1.2 -
    n1 range pa vss vss 1.2 -
    pd da ga pa vss 1.6 range
    tgn rangeb vctrl ga vss 1.2 -
    tgp range vctrl ga vdd 1.2 -
    n42 range rangeb vss vss 1.2 -
    p84 range rangeb vdd vdd 0 -
}
set edge -42.0
foreach {key gate even odd bulk gap line} $decode {
    set half_width [lindex $geom($key) end]
    set gate_x($gate) [fet $key [expr {$edge - $half_width}] $row_y $gate $even $odd $bulk]
    set edge [expr {$edge - 2.0 * $half_width - $gap}]
    if {$line ne "-"} {set line_x($line) [expr {$edge + $gap / 2.0}]}
}
foreach net {range rangeb} {terminal $net $line_x($net) $track($net)}

# gb from the channel row, ga from MA
rect metal1 -40.65 6.1 -32.96 6.4
rect metal1 -40.65 $track(gb) -40.35 6.4
via1 -40.5 $track(gb)
terminal gb -40.5 $track(gb)
rect metal2 -39.65 $track(ga) -39.35 0.15
terminal ga -39.5 $track(ga)

# risers, and each track over its risers; gb and ga run on to their capacitors
set span(gb) {-97.6}
set span(ga) {-130.6}
foreach terminal $terminals {
    lassign $terminal net x y
    set y_track $track($net)
    if {$y != $y_track} {
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $y_track)}] [expr {$x + 0.13}] [expr {max($y, $y_track)}]
    }
    if {$net eq "da" || $net eq "db"} continue
    via2 $x $y_track
    lappend span($net) $x
}
foreach net [array names span] {
    if {$net eq "vss"} continue
    set xs [lsort -real $span($net)]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.2}]
}

# gb down to Cbb's top plates, ga down to Cba's
foreach {x1 x2} {-97.9 -69.0 -64.7 -35.9} {
    rect metal4 $x1 -10.9 $x2 -7.3
    for {set x [expr {$x1 + 0.5}]} {$x < min($x2, -41.0)} {set x [expr {$x + 2.0}]} {via3 $x $track(gb)}
}
rect metal4 -130.9 -10.9 -102.0 -8.1
for {set x -130.4} {$x < -102.0} {set x [expr {$x + 2.0}]} {via3 $x $track(ga)}

# pins from the west ends of their tracks to the north edge on metal 3; range's track runs on past vdd's
set pin(vctrl) [lindex [lsort -real $span(vctrl)] 0]
set pin(vdd) [lindex [lsort -real $span(vdd)] 0]
set pin(range) [expr {$pin(vdd) - 1.2}]
rect metal3 [expr {$pin(range) - 0.3}] [expr {$track(range) - 0.2}] [expr {[lindex [lsort -real $span(range)] 0] - 0.3}] [expr {$track(range) + 0.2}]
foreach net {vctrl vdd range} {
    rect metal3 [expr {$pin($net) - 0.3}] [expr {$track($net) - 0.2}] [expr {$pin($net) + 0.3}] 7.5
}

# TAIL
# Cda and Cdb below Cbb, the resistor chains between them; bottom plates joined to the row above
set x_cda -85.73
set x_cdb -47.09
set x_rda -69.105
set x_rdb -63.715
set y_tail -55.2
place cd $x_cda $y_tail
place cd $x_cdb $y_tail
place rd $x_rda $y_tail
place rd $x_rdb $y_tail
rect metal3 -99.16 -42.5 -72.3 -40.4
rect metal3 -60.52 -42.5 -33.66 -40.4

# four units in series, alternating ends, so that both ends of a chain are at its top
proc chain {x y} {
    jumpers [expr {$x - 1.5 * 0.83}] $y 4 bottom 11.85
    foreach u {0 3} {via1 [expr {$x + ($u - 1.5) * 0.83}] [expr {$y + 11.0}] 0.7}
}
chain $x_rda $y_tail
chain $x_rdb $y_tail

# rings tied to the neighbouring bottom plates
foreach y {-60.0 -55.0 -50.0} {
    tap [expr {$x_rda - 1.985}] $y
    rect metal3 -72.3 [expr {$y - 0.3}] [expr {$x_rda - 1.985 + 0.3}] [expr {$y + 0.3}]
    tap [expr {$x_rdb + 1.985}] $y
    rect metal3 [expr {$x_rdb + 1.985 - 0.3}] [expr {$y - 0.3}] -60.52 [expr {$y + 0.3}]
}

# chain ends: each line comes down, turns along its level and drops onto its unit; the outer line
# of each pair takes the lower level and the unit on its own side, so that none crosses another
set head [expr {$y_tail + 11.0}]
foreach {net x_from y_from level x_to} [list \
    range $line_x(range) $track(range) $jog_low [expr {$x_rda - 1.245}] \
    da $gate_x(da) $jog_high $jog_high [expr {$x_rda + 1.245}] \
    rangeb $line_x(rangeb) $track(rangeb) $jog_high [expr {$x_rdb - 1.245}] \
    db $gate_x(db) $jog_low $jog_low [expr {$x_rdb + 1.245}]] {
    rect metal2 [expr {$x_from - 0.13}] $level [expr {$x_from + 0.13}] $y_from
    rect metal2 [expr {min($x_from, $x_to) - 0.13}] [expr {$level - 0.13}] [expr {max($x_from, $x_to) + 0.13}] [expr {$level + 0.13}]
    rect metal2 [expr {$x_to - 0.13}] $head [expr {$x_to + 0.13}] $level
}

# da and db up to metal 4 beside their units, where metal 3 keeps 1.34 um from the capacitors, and
# onto the top plates; da passes north of Cda's bottom-plate strip
set y_stack [expr {$y_tail + 12.2}]
foreach x [list [expr {$x_rda + 1.245}] [expr {$x_rdb + 1.245}]] {
    via2 $x $y_stack
    rect metal3 [expr {$x - 0.3}] [expr {$y_stack - 0.3}] [expr {$x + 0.3}] [expr {$y_stack + 0.3}]
    via3 $x $y_stack
}
set x [expr {$x_rda + 1.245}]
rect metal4 [expr {$x - 0.3}] [expr {$y_stack - 0.3}] [expr {$x + 0.3}] -41.0
rect metal4 -77.0 -41.6 [expr {$x + 0.3}] -41.0
rect metal4 -77.0 -43.3 -76.0 -41.0
set x [expr {$x_rdb + 1.245}]
rect metal4 [expr {$x - 0.3}] [expr {$y_stack - 0.3}] -59.0 [expr {$y_stack + 0.3}]

# SINK
# Mr between MB and Rtie, Md and Msw east of the row, Ms, Rq and Rz in a column east of Cgc; Cd and
# Cfq lie over the row on the vss plane.
set mr_x 7.0
set mr_y 0.605
set md_x 39.37
set sw_x 42.97
set sw_y -4.0
set ms_x 38.6
set ms_y -16.3
set rq_x 37.17
set rq_top -30.65
set rz_x 42.9
set rz_y -28.0

# Cd and Cfq over the row; Cfq keeps 0.4 um between its top plate and Cd's bottom-plate contact,
# both wide metal 4
place c10 19.2 -1.5
place c10 31.1 -1.5

# via2 and via3 on one spot, metal 3 grown to its minimum area. Inside the vss plane the island
# needs a 0.4 um moat, and it must stay 1.34 um from any MIM plate.
proc stack {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc moat {x y} {
    box [um [expr {$x - 0.7}]] [um [expr {$y - 0.7}]] [um [expr {$x + 0.7}]] [um [expr {$y + 0.7}]]
    erase metal3
}

# Mr, turned so that its drain runs under the src bus and its gate pad faces MB's gb strap. The
# pad's upper half comes off, since it ended 0.16 um from the drain.
flatten_in_place [place mr $mr_x $mr_y 90]
via1 [expr {$mr_x + 0.2}] 2.25
rect metal1 4.705 -2.89 [expr {$mr_x - 1.005}] -2.66
rect metal1 [expr {$mr_x - 1.235}] -2.89 [expr {$mr_x - 1.005}] [expr {$mr_y - 1.0}]
box [um [expr {$mr_x - 1.3}]] [um $mr_y] [um [expr {$mr_x - 0.95}]] [um [expr {$mr_y + 1.6}]]
foreach layer {metal1 viali locali pc} {erase $layer}

# q: from Mr's source across the row to Rfq's head, then down to Rq
via1 [expr {$mr_x + 0.2}] -1.04
rect metal2 [expr {$mr_x + 0.07}] -1.19 [expr {[unit 24] + 0.15}] -0.89
via1 [unit 24] [expr {$row_y + 5.1}]
rect metal2 [expr {[unit 24] - 0.15}] [expr {$rq_top + 4.95}] [expr {[unit 24] + 0.15}] [expr {$row_y + 5.1}]
set first [expr {$rq_x - 2.49}]
rect metal2 [expr {[unit 24] - 0.15}] [expr {$rq_top + 4.95}] [expr {$first + 0.13}] [expr {$rq_top + 5.25}]
via1 $first [expr {$rq_top + 5.1}]

# gd: from Rgd's end over the row to Md's gate, and down to Cd's top plate
set x [unit 11]
via1 $x [expr {$row_y + 5.6}]
rect metal2 [expr {$x - 0.15}] [expr {$row_y + 5.6}] [expr {$x + 0.15}] 5.85
rect metal2 [expr {$x - 0.15}] 5.55 [expr {$md_x + 0.15}] 5.85
rect metal2 [expr {$md_x - 0.15}] [expr {$row_y + 5.275}] [expr {$md_x + 0.15}] 5.85
via1 $md_x [expr {$row_y + 5.275}]
moat $x 5.7
stack $x 5.7
rect metal4 [expr {$x - 0.2}] 3.0 [expr {$x + 0.2}] 5.9

# Md: z on its west stripe, dmd on its east one
place md $md_x $row_y
stripe_via [expr {$md_x - 0.595}] [expr {$row_y - 4.75}] 0.4
stripe_via [expr {$md_x + 0.595}] [expr {$sw_y - 0.595}] 0.4
tap [expr {$md_x - 1.265}] 0.0

# Msw: dmd from Md, vdd from the decode's track on metal 4, en up to the north edge
set geom(n2) {1 0.44 -0.845 1.155 - -1.12 1.605 1.0}
set track(en) 7.5
set track(dmd) -9.0
set en_x [fet n2 $sw_x $sw_y en dmd vdd vss]
rect metal2 [expr {$md_x + 0.465}] [expr {$sw_y - 0.745}] [expr {$sw_x - 0.09}] [expr {$sw_y - 0.445}]
rect metal2 [expr {$en_x - 0.15}] [expr {$sw_y + 1.455}] [expr {$en_x + 0.15}] 7.5
rect metal2 40.85 [expr {$sw_y - 1.6}] [expr {$sw_x - 0.66}] [expr {$sw_y - 1.31}]
via2 41.0 [expr {$sw_y - 1.455}]
set x [expr {$sw_x + 0.22}]
rect metal2 [expr {$x - 0.13}] [expr {$sw_y + 0.905}] [expr {$x + 0.13}] 6.9
stack $x 6.9
set x_vdd [lindex [lsort -real $span(vdd)] end]
via3 $x_vdd $track(vdd)
rect metal4 [expr {$x_vdd - 0.2}] [expr {$track(vdd) - 0.2}] [expr {$x_vdd + 0.2}] 7.1
rect metal4 [expr {$x_vdd - 0.2}] 6.75 [expr {$x + 0.2}] 7.05

# Ms: gates strapped along the top pads, drains (odd stripes) up to metal 4, sources (even stripes)
# on a metal-2 strap along the bottom
place ms $ms_x $ms_y
rect metal1 [expr {$ms_x - 4.595}] [expr {$ms_y + 5.16}] [expr {$ms_x + 4.595}] [expr {$ms_y + 5.39}]
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$ms_x - 4.76 + 1.19 * $k}]
    if {$k % 2} {
        set y [expr {$ms_y + 4.5}]
        stripe_via $x $y 0.26
        stack $x $y
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] -8.45
    } else {
        stripe_via $x [expr {$ms_y - 4.5}] 0.26
    }
}
rect metal2 [expr {$ms_x - 4.89}] [expr {$ms_y - 4.65}] [expr {$ms_x + 4.89}] [expr {$ms_y - 4.35}]
foreach x [list [expr {$ms_x - 5.43}] [expr {$ms_x + 5.43}]] {tap $x [expr {$ms_y - 3.7}]}

# mid: a metal-4 strip from Cgc's top plate over its top edge to Ms's drains, and down into Rbl's
# first unit, so that no mid wire runs under Rgd's feet
rect metal4 28.0 -10.8 30.0 -8.45
rect metal4 [expr {[unit 12] - 0.3}] -9.05 [expr {$ms_x + 3.77}] -8.45
set x [unit 12]
via1 $x -7.1
rect metal2 [expr {$x - 0.13}] -8.35 [expr {$x + 0.13}] -7.1
moat $x -8.35
stack $x -8.35

# z: Md's source down to Ms's middle source stripe
stripe_via $ms_x [expr {$ms_y + 4.5}] 0.26
rect metal2 [expr {$ms_x - 0.13}] [expr {$ms_y + 4.5}] [expr {$md_x - 0.465}] [expr {$row_y - 4.5}]

# qf: Rfq's end down to Ms's gate strap, and on metal 4 to Cfq's top plate
set x [unit 28]
via1 $x [expr {$row_y - 5.1}]
rect metal2 [expr {$x - 0.35}] [expr {$ms_y + 5.1}] [expr {$x + 0.15}] [expr {$row_y - 4.92}]
via1 [expr {$x - 0.1}] [expr {$ms_y + 5.275}]
rect metal2 [expr {$x - 0.35}] -7.95 37.43 -7.65
moat 37.3 -7.8
stack 37.3 -7.8
rect metal4 33.5 -8.0 37.5 -7.6
rect metal4 33.5 -8.0 34.5 -6.0

# Rq: 7 units, q in at the west end's top, vss out at the east end's foot
place rq $rq_x $rq_top
jumpers $first $rq_top 7 bottom
set x [expr {$rq_x + 2.49}]
via1 $x [expr {$rq_top - 5.1}]
via2 $x [expr {$rq_top - 5.1}]
tap [expr {$rq_x - 3.23}] [expr {$rq_top - 2.0}]
tap [expr {$rq_x + 3.23}] [expr {$rq_top - 2.0}]

# Rz from the source strap to vss
place rz $rz_x $rz_y
via1 $rz_x [expr {$rz_y + 2.5}]
rect metal2 [expr {$rz_x - 0.15}] [expr {$rz_y + 2.5}] [expr {$rz_x + 0.15}] [expr {$ms_y - 4.35}]
via1 $rz_x [expr {$rz_y - 2.5}]
via2 $rz_x [expr {$rz_y - 2.5}]
tap [expr {$rz_x + 0.74}] [expr {$rz_y - 2.0}]

# vss sheet over the column, joined to Cgc's bottom plates
rect metal3 32.46 -53.0 44.4 -19.5

# LABELS
# ports in the order of the subcircuit
foreach {net layer x1 y1 x2 y2} [list \
    src metal2 -1.5 6.9 1.5 7.5 \
    vctrl metal3 [expr {$pin(vctrl) - 0.3}] 6.9 [expr {$pin(vctrl) + 0.3}] 7.5 \
    range metal3 [expr {$pin(range) - 0.3}] 6.9 [expr {$pin(range) + 0.3}] 7.5 \
    en metal2 [expr {$en_x - 0.15}] 6.9 [expr {$en_x + 0.15}] 7.5 \
    vdd metal3 [expr {$pin(vdd) - 0.3}] 6.9 [expr {$pin(vdd) + 0.3}] 7.5 \
    vss metal3 13.5 6.9 36.0 7.5] {
    pin $net $layer $x1 $y1 $x2 $y2
}

# OUTPUT
block_end gainctl
