drc off
snap internal
cellname rename (UNNAMED) gainctl
file delete -force build/layout/gainctl

# HELPERS

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y {h 0.26}} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - $h / 2}]] [um [expr {$x + 0.13}]] [um [expr {$y + $h / 2}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# metal 1 up to metal 4 at one point
proc stack {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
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

# one generated cell per parameter set
proc device {key gencell args} {
    global cell
    box 0 0 0 0
    magic::gencell sky130::$gencell template_$key {*}$args
    set cell($key) [instance list celldef template_$key]
    select cell template_$key
    delete
}

proc place {key x y} {
    global cell
    getcell $cell($key) child 0 0 parent [um $x] [um $y]
}

# a placed device's geometry copied into the top cell, to be edited there
proc flatten_in_place {use} {
    select cell $use
    flatten -doinplace
    select clear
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
# neither the model nor the count sees. MBL and MA carry little of the on current: their src
# metal is cut to 15 %, and MBL keeps 70 % on mid, where it shares MB's stripe.
device mb sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 24 guard 0 viasrc -60 viadrn +60
device mbl sky130_fd_pr__nfet_01v8_lvt w 5 l 3 nf 8 guard 0 topc 0 viasrc -15 viadrn +70
device ma sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 2 guard 0 viasrc -15 viadrn +15
device n42 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 viagl 100
device n1 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 0 viagl 100
device p84 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 viagl 100
device p2 sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 topc 0 viagl 100
device rtie sky130_fd_pr__res_high_po_0p35 l 9.1 guard 0
device rbl sky130_fd_pr__res_high_po_0p35 l 8.3 nx 12
device cgc sky130_fd_pr__cap_mim_m3_1 w 30 l 25 nx 2 ny 2
device cbb sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2 ny 2
device cba sky130_fd_pr__cap_mim_m3_1 w 30 l 30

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
rect metal2 7.0 -7.6 17.6 -6.6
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

# Rtie from the src bus to the mid bus
place rtie 9.0 -1.7
via1 9.0 4.1
rect metal2 4.94 2.1 9.15 2.4
rect metal2 8.85 2.4 9.15 4.1
via1 9.0 -7.1

# substrate ring, tied up to the vss plane on its east side
box [um -36.4] [um -9.0] [um 11.0] [um 5.6]
sky130::subconn_guard_draw
foreach y {-6.0 -3.0 0.0 3.0} {tap 11.0 $y}

# src pin: a neck from MB's bus to the north edge
rect metal2 -1.5 2.4 1.5 7.5

# RBL
# 12 units of 8.3 um in series, alternating ends; mid enters at the first unit's foot
place rbl 22.0 -2.0
for {set i 0} {$i < 11} {incr i} {
    set x1 [expr {22.0 + ($i - 5.5) * 0.83 - 0.125}]
    set x2 [expr {$x1 + 0.83 + 0.25}]
    if {$i % 2} {rect metal1 $x1 -8.2 $x2 -7.8} else {rect metal1 $x1 3.8 $x2 4.2}
}
set first [expr {22.0 - 5.5 * 0.83}]
set last [expr {22.0 + 5.5 * 0.83}]
via1 $first -7.1
rect metal1 [expr {$last - 0.2}] -8.2 [expr {$last + 0.2}] -6.6
via1 $last -7.1
rect metal2 [expr {$last - 0.25}] -7.4 [expr {$last + 0.25}] -6.8
via2 $last -7.1
foreach y {-6.0 -2.0 2.0} {tap [expr {22.0 - 5.305}] $y}

# vss plane over Rbl, joined to Cgc's bottom plates; vss pin on the north edge
rect metal3 10.5 -10.0 32.46 7.5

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
# Cbb (gb) and Cba (ga) west of Cgc, their bottom plates joined to Cgc's
place cbb -66.12 -41.0
place cba -115.71 -25.2
rect metal3 -33.66 -71.8 -32.46 -10.0
rect metal3 -99.78 -40.2 -98.58 -10.0
rect metal3 -66.72 -71.8 -65.52 -10.0

# LOGIC
# one row of small devices, gates taken south and stripes north to the horizontal tracks
set track(vctrl) 0.8
set track(gb) 1.5
set track(ga) 2.2
set track(rangeb) 2.9
set track(vss) 3.6
set track(vdd) 4.3
set track(range) -4.8
set track(rangeb_gate) -5.5
# generated geometry from each small device's centre: stripe top, gate pad, ring top
set stripe_top(n42) 0.365
set stripe_top(n1) 0.655
set stripe_top(p84) 0.6
set stripe_top(p2) 1.18
set pad(n42) -0.33
set pad(n1) -0.62
set pad(p84) -0.56
set pad(p2) -1.14
set ring(n42) 0.815
set ring(n1) 1.105
set ring(p84) 1.05
set ring(p2) 1.63

# Mtbn Mtbp Mpdb Mtan Mtap Mpda Minvn Minvp from east to west: size, gate, drain, source, bulk
set yc -2.0
set logic {
    n1 range gb vctrl vss
    p2 rangeb_gate gb vctrl vdd
    n42 rangeb_gate gb vss vss
    n1 rangeb_gate ga vctrl vss
    p2 range ga vctrl vdd
    n42 range ga vss vss
    n42 range rangeb vss vss
    p84 range rangeb vdd vdd
}
set xc -44.0
foreach {key gate drain source bulk} $logic {
    place $key $xc $yc
    set xd [expr {$xc - 0.22}]
    set xs [expr {$xc + 0.22}]
    set xr [expr {$xc - 0.79}]
    set top [expr {$yc + $stripe_top($key)}]
    rect metal1 [expr {$xd - 0.115}] $top [expr {$xd + 0.115}] $track($drain)
    via1 $xd $track($drain)
    rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] $track($source)
    via1 $xs $track($source)
    rect metal1 [expr {$xr - 0.115}] [expr {$yc + $ring($key)}] [expr {$xr + 0.115}] $track($bulk)
    via1 $xr $track($bulk)
    rect metal1 [expr {$xc - 0.145}] $track($gate) [expr {$xc + 0.145}] [expr {$yc + $pad($key)}]
    via1 $xc $track($gate)
    set xc [expr {$xc - 3.6}]
}
foreach {net x1 x2} {
    vctrl -74.4 -43.6
    gb -51.6 -40.3
    ga -100.7 -39.5
    rangeb -72.8 -65.5
    vss -66.7 -41.3
    vdd -76.6 -47.2
    range -75.6 -43.6
    rangeb_gate -72.8 -47.3
} {
    rect metal2 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
}

# rangeb from the inverter's drains to the gates' track
rect metal1 -72.65 $track(rangeb_gate) -72.35 $track(rangeb)
via1 -72.5 $track(rangeb)
via1 -72.5 $track(rangeb_gate)

# vss track down to Cbb's bottom plate
via2 -41.5 $track(vss)
rect metal3 -41.8 -10.0 -41.2 [expr {$track(vss) + 0.3}]

# gb: from the row along the north side, into the logic, and down to Cbb's top plates
rect metal1 -40.65 6.1 -32.96 6.4
rect metal1 -40.65 -8.1 -40.35 6.4
via1 -40.5 $track(gb)
stack -40.5 -8.1
rect metal4 -97.9 -8.6 -40.2 -7.6
rect metal4 -97.9 -10.9 -69.0 -7.6
rect metal4 -64.7 -10.9 -35.9 -7.6

# ga: from MA into the logic's track, and down to Cba's top plate
rect metal2 -39.65 -0.15 -39.35 2.35
rect metal1 -100.85 -8.1 -100.55 $track(ga)
via1 -100.7 $track(ga)
stack -100.7 -8.1
rect metal4 -130.9 -8.6 -100.4 -7.6
rect metal4 -130.9 -10.9 -102.0 -7.6

# pins from the west end of the tracks to the north edge on metal 3
foreach {net x} {vctrl -74.1 range -75.3 vdd -76.3} {
    via2 $x $track($net)
    rect metal3 [expr {$x - 0.3}] [expr {$track($net) - 0.3}] [expr {$x + 0.3}] 7.5
}

# LABELS
# ports in the order of the subcircuit
set index 0
foreach {net layer x1 y1 x2 y2} {
    src metal2 -1.5 6.9 1.5 7.5
    vctrl metal3 -74.4 6.9 -73.8 7.5
    range metal3 -75.6 6.9 -75.0 7.5
    vdd metal3 -76.6 6.9 -76.0 7.5
    vss metal3 10.5 6.9 32.46 7.5
} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [incr index]
}

# OUTPUT
select top cell
file mkdir build/layout/gainctl
cd build/layout/gainctl
writeall force
gds write gainctl.gds
quit -noprompt
