source layout/common.tcl

block_begin bias

# HELPERS

# stripe via: metal 1 grown along the stripe, metal 2 along the horizontal wire
proc stripe_via {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.18}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.18}]]
    paint metal1
    box [um [expr {$x - 0.18}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.18}]] [um [expr {$y + 0.13}]]
    paint metal2
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    paint via1
}

# PFET MIRROR ROW
# Units of two fingers with their tops aligned at y = 0, in an order symmetric about the row
# centre, with dummies at both ends and on both sides of MPC.
set p 0.79
device mp1 sky130_fd_pr__pfet_01v8 w 9.45 l 0.5 nf 2 guard 0
device mp2 sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 2 guard 0
# MP3's 11.5375 um finger is off the 5 nm grid: 11.54 um is drawn (46.16 um in all)
device mp3 sky130_fd_pr__pfet_01v8 w 11.54 l 0.5 nf 2 guard 0
device mpc sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 guard 0 topc 0
set finger(mp1) 9.45
set finger(mp2) 10
set finger(mp0) 10
set finger(mp3) 11.54
set finger(dummy) 10
set cell(mp0) $cell(mp2)
set cell(dummy) $cell(mp2)

set order {dummy dummy mp1 mp2 mp1 mp3 mp1 mp2 mp1 mp0 mp0 mp1 mp2 mp1 mp3 mp1 mp2 mp1 dummy}
set x 1.935
set units {}
foreach key $order {
    if {[llength $units] == 1} {
        # MPC sits between the two left dummies
        set mpc_x [expr {$x - 2.47 + 0.935 + 0.6 + 0.54}]
        place mpc $mpc_x -2.18
        set x [expr {$mpc_x + 0.54 + 0.6 + 0.935}]
    }
    place $key $x [expr {-$finger($key) / 2.0}]
    lappend units [list $key $x]
    set x [expr {$x + 2.47}]
}
set row_right [expr {$x - 2.47 + 0.935}]

# track heights inside the row
set y_pg 0.365
set y_mpc_drain -1.0
set y_pc -2.0
set y_vdd_top -3.0
set y_mpc_gate -4.32
set y_out(mp1) -5.0
set y_out(mp2) -6.0
set y_out(mp3) -7.0
set y_vdd_bottom -8.5
set x_vdd_strap -1.0
set x_pg_down -2.6
set x_mpc_gate_down -1.8

# channel tracks on metal 3 below the row, one a net
set y -14.0
foreach net {vdd pg vss en enb iref vb1 vcas vb2} {
    set track($net) $y
    set y [expr {$y - 0.8}]
}
set track(mp1) $track(vb1)
set track(mp2) $track(vcas)
set track(mp3) $track(vb2)

# gate bar over the top contacts of the sixteen mirror units
set first_x [lindex [lindex $units 2] 1]
set last_x [lindex [lindex $units end-1] 1]
rect metal1 [expr {$first_x - 0.625}] 0.205 [expr {$last_x + 0.625}] 0.525

# supply and output tracks
horizontal metal2 $y_vdd_top [expr {$x_vdd_strap - 0.2}] [expr {$row_right - 0.06}]
horizontal metal2 $y_vdd_bottom [expr {$x_vdd_strap - 0.2}] [expr {$row_right - 0.06}]
set mp0_x {}
foreach unit $units {
    if {[lindex $unit 0] eq "mp0"} {lappend mp0_x [lindex $unit 1]}
}
horizontal metal2 $y_pc [expr {$mpc_x - $p / 2.0 - 0.2}] [expr {[lindex $mp0_x end] + 0.2}]
horizontal metal2 $y_pg $x_pg_down [expr {$first_x - $p}]
vertical metal2 $x_pg_down $track(pg) [expr {$y_pg + 0.2}]
vertical metal2 [expr {$mpc_x + $p / 2.0}] $y_mpc_drain $y_pg
horizontal metal2 $y_mpc_gate $x_mpc_gate_down $mpc_x
vertical metal2 $x_mpc_gate_down $track(vss) [expr {$y_mpc_gate + 0.2}]

# dummy gates to vdd through a bar on their bottom contacts (dummies are 10 um fingers)
foreach unit $units {
    lassign $unit key ux
    if {$key ne "dummy"} continue
    rect metal1 [expr {$ux - 0.625}] -10.525 [expr {$ux + 0.625}] -10.205
    vertical metal2 $ux -10.365 $y_vdd_bottom
}

# vias: sources on both vdd tracks, drains on their own track
foreach unit $units {
    lassign $unit key ux
    foreach k {0 1 2} {
        set sx [expr {$ux + ($k - 1) * $p}]
        if {$key eq "dummy" || $k != 1} {
            via1 $sx $y_vdd_top
            via1 $sx $y_vdd_bottom
        } elseif {$key eq "mp0"} {
            via1 $sx $y_pc
        } else {
            via1 $sx $y_out($key)
        }
    }
    if {$key eq "dummy"} {via1 $ux -10.365}
}
via1 [expr {$first_x - $p}] $y_pg
via1 [expr {$mpc_x - $p / 2.0}] $y_pc
via1 [expr {$mpc_x + $p / 2.0}] $y_mpc_drain
via1 $mpc_x $y_mpc_gate

# n-well and its tap ring, with metal over the top side as the vdd rail
box [um 0] [um -12.8] [um [expr {$row_right + 1.0}]] [um 1.3]
sky130::nwell_draw
box [um 0.5] [um 1.215] [um [expr {$row_right + 0.5}]] [um 1.385]
sky130::mcon_draw horz
rect metal1 0.44 1.15 [expr {$row_right + 0.56}] 1.45
horizontal metal2 1.3 [expr {$x_vdd_strap - 0.14}] [expr {$row_right + 0.5}] 0.5
for {set vx 1.0} {$vx < $row_right} {set vx [expr {$vx + 4.0}]} {via1 $vx 1.3}
vertical metal3 $x_vdd_strap $track(vdd) 1.44 0.4
via2 $x_vdd_strap 1.3
via2 $x_vdd_strap $y_vdd_top
via2 $x_vdd_strap $y_vdd_bottom

# NMOS ROW AND SMALL PFETS
# Every device has its own tap ring; sources at the ring's potential are tied to it on metal 1,
# other terminals leave on metal 2 and climb to their channel track.
set rings {guard 1 viagl 70 viagr 70 viagt 70 viagb 70}
device small_pfet sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 {*}$rings
device inverter_nfet sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 {*}$rings
device reference_switch sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 {*}$rings
device copy_switch sky130_fd_pr__nfet_01v8 w 2.08 l 0.15 nf 1 {*}$rings
device pulldown sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 {*}$rings
device reference sky130_fd_pr__nfet_01v8 w 2 l 1 nf 4 {*}$rings
device copy sky130_fd_pr__nfet_01v8 w 2.11 l 1 nf 2 {*}$rings
device m1_replica sky130_fd_pr__nfet_01v8 w 1.125 l 0.15 nf 6 {*}$rings
device m2_replica sky130_fd_pr__nfet_g5v0d10v5 w 4.16 l 0.5 nf 2 {*}$rings
device cascode_diode sky130_fd_pr__nfet_g5v0d10v5 w 4.16 l 0.5 nf 1 {*}$rings
device m3_replica sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 {*}$rings

set yn -25.0
set gap 1.4
set pitch(0.15) 0.48
set pitch(0.5) 0.79
set pitch(1) 1.29

proc stripe {cx nf p k} {expr {$cx + ($k - $nf / 2.0) * $p}}
proc gate {cx nf p k} {expr {$cx + ($k - 0.5 - $nf / 2.0) * $p}}

proc up {net x y} {
    global track pins
    vertical metal2 $x $y $track($net)
    lappend pins($net) $x
}

proc gate_up {net x y} {
    via1 $x $y
    up $net $x $y
}

proc leave {net xs y xe {direction up}} {
    horizontal metal2 $y $xs $xe 0.3
    stripe_via $xs $y
    if {$direction eq "up"} {up $net $xe [expr {$y - 0.15}]}
}

# the unused bottom gate contact of a single thin finger is too small alone
proc patch {cx w offset} {
    global yn
    rect metal1 [expr {$cx - 0.145}] [expr {$yn - $w / 2.0 - $offset - 0.23}] [expr {$cx + 0.145}] [expr {$yn - $w / 2.0 - $offset + 0.115}]
}

proc stub {xs xr y} {rect metal1 [expr {min($xs, $xr)}] [expr {$y - 0.15}] [expr {max($xs, $xr)}] [expr {$y + 0.15}]}

set cursor 0.0
proc place_next {key} {
    global cursor half gap yn
    set cx [expr {$cursor + [lindex $half($key) 0]}]
    place $key $cx $yn
    set cursor [expr {$cx + [lindex $half($key) 0] + $gap}]
    return $cx
}
proc ring_x {key cx side {offset 0.265}} {
    global half
    expr {$cx + $side * ([lindex $half($key) 0] - $offset)}
}
proc ring_y {key side {offset 0.265}} {
    global half yn
    expr {$yn + $side * ([lindex $half($key) 1] - $offset)}
}
proc exit_x {key cx side} {
    global half
    expr {$cx + $side * ([lindex $half($key) 0] + 0.4)}
}

# en inverter and the mirror gate pull-up: sources tied to their n-well rings
foreach {key drain} {pullup pg small_pfet enb} {
    set cx [place_next small_pfet]
    set at($key) $cx
    stub [expr {$cx - 0.24}] [ring_x small_pfet $cx -1] $yn
    leave $drain [expr {$cx + 0.24}] $yn [exit_x small_pfet $cx 1]
    gate_up en $cx [expr {$yn + 0.5 + 0.32}]
    patch $cx 1 0.32
}
rect metal1 [ring_x small_pfet $at(pullup) 1] [expr {$yn - 0.45}] [ring_x small_pfet $at(small_pfet) -1] [expr {$yn - 0.15}]
via1 [expr {$at(pullup) + 0.5}] [ring_y small_pfet 1]
up vdd [expr {$at(pullup) + 0.5}] [ring_y small_pfet 1]

set cx [place_next inverter_nfet]
set at(inverter_nfet) $cx
stub [expr {$cx - 0.24}] [ring_x inverter_nfet $cx -1] $yn
leave enb [expr {$cx + 0.24}] $yn [exit_x inverter_nfet $cx 1]
gate_up en $cx [expr {$yn + 0.25 + 0.275}]
patch $cx 0.5 0.275
via1 [expr {$cx + 0.5}] [ring_y inverter_nfet 1]
up vss [expr {$cx + 0.5}] [ring_y inverter_nfet 1]

# reference diode MR behind its switch MSR; MN1 behind MSN
set cx [place_next reference_switch]
set at(reference_switch) $cx
stub [expr {$cx - 0.24}] [ring_x reference_switch $cx -1] $yn
gate_up en $cx [expr {$yn + 2 + 0.275}]
patch $cx 4 0.275
set sr_start [expr {$cx + 0.24}]

set cx [place_next reference]
set at(reference) $cx
set p $pitch(1)
foreach k {0 2 4} {stripe_via [stripe $cx 4 $p $k] [expr {$yn - 0.45}]}
horizontal metal2 [expr {$yn - 0.45}] $sr_start [stripe $cx 4 $p 4] 0.3
stripe_via $sr_start [expr {$yn - 0.45}]
stripe_via [stripe $cx 4 $p 1] [expr {$yn + 0.45}]
leave iref [stripe $cx 4 $p 3] [expr {$yn + 0.45}] [exit_x reference $cx 1]
horizontal metal2 [expr {$yn + 0.45}] [stripe $cx 4 $p 1] [stripe $cx 4 $p 3] 0.3
rect metal1 [expr {[gate $cx 4 $p 1] - 0.45}] [expr {$yn + 1.16}] [expr {[gate $cx 4 $p 4] + 0.45}] [expr {$yn + 1.5}]
gate_up iref $cx [expr {$yn + 1.33}]

set cx [place_next copy]
set at(copy) $cx
leave pg [stripe $cx 2 $p 1] [expr {$yn + 0.45}] [exit_x copy $cx -1]
foreach k {0 2} {stripe_via [stripe $cx 2 $p $k] [expr {$yn - 0.45}]}
set sn_start [stripe $cx 2 $p 0]
rect metal1 [expr {[gate $cx 2 $p 1] - 0.45}] [expr {$yn + 1.215}] [expr {[gate $cx 2 $p 2] + 0.45}] [expr {$yn + 1.555}]
gate_up iref $cx [expr {$yn + 1.385}]

set cx [place_next copy_switch]
set at(copy_switch) $cx
stripe_via [expr {$cx - 0.24}] [expr {$yn - 0.45}]
horizontal metal2 [expr {$yn - 0.45}] $sn_start [expr {$cx - 0.24}] 0.3
stub [expr {$cx + 0.24}] [ring_x copy_switch $cx 1] $yn
gate_up en $cx [expr {$yn + 1.04 + 0.275}]
patch $cx 2.08 0.275

# power-down pull-downs on vb1, vcas, vb2
foreach net {vb1 vcas vb2} {
    set cx [place_next pulldown]
    set at(pulldown_$net) $cx
    stub [expr {$cx - 0.24}] [ring_x pulldown $cx -1] $yn
    leave $net [expr {$cx + 0.24}] $yn [exit_x pulldown $cx 1]
    gate_up enb $cx [expr {$yn + 0.5 + 0.275}]
    patch $cx 1 0.275
}

# M1 replica: six fingers of M1's unit, the outer two dummies on vss
# The gap to M2R gives back the two added fingers, so that the row to its right keeps its place.
# The generator centres the 1.125 um finger on the 5 nm grid and draws it 1.13 um wide.
set cx [place_next m1_replica]
set at(m1_replica) $cx
set p $pitch(0.15)
set cursor [expr {$cursor - 2 * $p}]
stub [stripe $cx 6 $p 0] [ring_x m1_replica $cx -1] $yn
stub [stripe $cx 6 $p 6] [ring_x m1_replica $cx 1] $yn
foreach k {0 1 3 5 6} {stripe_via [stripe $cx 6 $p $k] [expr {$yn - 0.3}]}
horizontal metal2 [expr {$yn - 0.3}] [stripe $cx 6 $p 0] [stripe $cx 6 $p 6] 0.3
foreach k {2 4} {stripe_via [stripe $cx 6 $p $k] [expr {$yn + 0.3}]}
set x1_start [stripe $cx 6 $p 2]
set top_pad [expr {$yn + 0.565 + 0.275}]
set bottom_pad [expr {$yn - 0.565 - 0.275}]

# gate bars: the top one climbs left of the x1 wire, the bottom one by the detour
rect metal1 [expr {[gate $cx 6 $p 1] - 0.18}] [expr {$top_pad - 0.115}] [expr {[gate $cx 6 $p 4] + 0.145}] [expr {$top_pad + 0.115}]
rect metal1 [expr {[gate $cx 6 $p 3] - 0.145}] [expr {$bottom_pad - 0.115}] [expr {[gate $cx 6 $p 5] + 0.145}] [expr {$bottom_pad + 0.115}]
gate_up vb1 [gate $cx 6 $p 1] $top_pad
vertical metal1 [gate $cx 6 $p 6] $top_pad [ring_y m1_replica 1] 0.29
vertical metal1 [gate $cx 6 $p 1] [ring_y m1_replica -1] $bottom_pad 0.29
set detour [expr {$yn - [lindex $half(m1_replica) 1] - 0.5}]
via1 [gate $cx 6 $p 3] $bottom_pad
vertical metal2 [gate $cx 6 $p 3] [expr {$detour - 0.15}] $bottom_pad
horizontal metal2 $detour [exit_x m1_replica $cx -1] [gate $cx 6 $p 3] 0.3
up vb1 [exit_x m1_replica $cx -1] [expr {$detour - 0.15}]

# M2 replica cascode (5 V)
set cx [place_next m2_replica]
set at(m2_replica) $cx
set p $pitch(0.5)
foreach k {0 2} {stripe_via [stripe $cx 2 $p $k] [expr {$yn + 0.5}]}
horizontal metal2 [expr {$yn + 0.5}] $x1_start [stripe $cx 2 $p 2] 0.3
leave vb1 [stripe $cx 2 $p 1] [expr {$yn - 0.5}] [exit_x m2_replica $cx 1]
rect metal1 [expr {[gate $cx 2 $p 1] - 0.23}] [expr {$yn + 2.24}] [expr {[gate $cx 2 $p 2] + 0.23}] [expr {$yn + 2.58}]
gate_up vcas $cx [expr {$yn + 2.41}]

# M3 replica over Rrep
set cx [place_next m3_replica]
set at(m3_replica) $cx
leave vb2 [expr {$cx - 0.24}] [expr {$yn + 0.5}] [exit_x m3_replica $cx -1]
leave r0 [expr {$cx + 0.24}] [expr {$yn - 0.5}] [exit_x m3_replica $cx 1] down
gate_up vb2 $cx [expr {$yn + 2 + 0.275}]
patch $cx 4 0.275
set x_r0 [exit_x m3_replica $cx 1]

# vcas diode (5 V) over RC
set cx [place_next cascode_diode]
set at(cascode_diode) $cx
leave vcas [expr {$cx - 0.395}] $yn [exit_x cascode_diode $cx -1]
leave xc [expr {$cx + 0.395}] $yn [exit_x cascode_diode $cx 1] down
gate_up vcas $cx [expr {$yn + 2.08 + 0.275}]
set x_xc [exit_x cascode_diode $cx 1]

# ring ties on metal 1 between neighbouring tap rings (all on vss)
set previous ""
foreach key {inverter_nfet reference_switch reference copy copy_switch pulldown_vb1 pulldown_vcas pulldown_vb2 m1_replica m2_replica m3_replica cascode_diode} {
    set kind [regsub {_v.*} $key ""]
    set offset [expr {$key in {m2_replica cascode_diode} ? 0.325 : 0.265}]
    if {$previous ne ""} {
        rect metal1 $previous [expr {$yn - 0.45}] [ring_x $kind $at($key) -1 $offset] [expr {$yn - 0.15}]
    }
    set previous [ring_x $kind $at($key) 1 $offset]
}

# RESISTORS
# Rrep: twelve units in one generated row, the two outer ones dummies on vss; the chain starts
# (r0) on the unit nearest M3R and meanders along the row through pad bars. RC lies beside it.
set rrep_l 5.6
device rrep sky130_fd_pr__res_high_po_1p41 w 1.41 l $rrep_l nx 12 {*}$rings
device rc sky130_fd_pr__res_high_po_1p41 w 1.41 l 20 {*}$rings
set res_top [expr {$yn - 3.37 - 1.3}]
set res_pitch 1.89

set cy [expr {$res_top - [lindex $half(rrep) 1]}]
set cx [lindex $half(rrep) 0]
place rrep $cx $cy
set pad [expr {($rrep_l - 0.16) / 2.0 + 1.08}]
proc unit_x {i} {
    global cx res_pitch
    expr {$cx + ($i - 5.5) * $res_pitch}
}
proc ring_contact {x y} {
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}
foreach {i j} {10 9 8 7 6 5 4 3 2 1} {
    rect metal1 [unit_x $i] [expr {$cy - $pad - 0.45}] [unit_x $j] [expr {$cy - $pad + 0.45}]
}
foreach {i j} {9 8 7 6 5 4 3 2} {
    rect metal1 [unit_x $i] [expr {$cy + $pad - 0.45}] [unit_x $j] [expr {$cy + $pad + 0.45}]
}
set ring_top [expr {$cy + [lindex $half(rrep) 1] - 0.265}]
set ring_bottom [expr {$cy - [lindex $half(rrep) 1] + 0.265}]
foreach i {0 1 11} {
    vertical metal1 [unit_x $i] [expr {$cy + $pad}] $ring_top 1.2
    ring_contact [unit_x $i] $ring_top
}
foreach i {0 11} {
    vertical metal1 [unit_x $i] $ring_bottom [expr {$cy - $pad}] 0.6
    ring_contact [unit_x $i] $ring_bottom
}
set jog [expr {$res_top + 0.5}]
vertical metal2 $x_r0 [expr {$jog - 0.15}] [expr {$yn - 0.35}]
horizontal metal2 $jog [unit_x 10] $x_r0 0.3
vertical metal2 [unit_x 10] [expr {$cy + $pad}] [expr {$jog + 0.15}]
via1 [unit_x 10] [expr {$cy + $pad}]
vertical metal1 $at(inverter_nfet) $ring_top [ring_y inverter_nfet -1] 0.6
set rrep_ring_right [expr {$cx + [lindex $half(rrep) 0] - 0.265}]

set rc_pad [expr {(20 - 0.16) / 2.0 + 1.08}]
set rc_x [expr {$x_xc - $rc_pad}]
set rc_y [expr {$res_top - [lindex $half(rc) 0]}]
set rc_ring_left [expr {$rc_x - [lindex $half(rc) 1] + 0.265}]
place rc $rc_x $rc_y 90
vertical metal2 $x_xc $rc_y [expr {$yn + 0.15}]
via1 $x_xc $rc_y
stub [expr {$rc_x - $rc_pad}] $rc_ring_left $rc_y
rect metal1 $rrep_ring_right [expr {$rc_y - 0.15}] $rc_ring_left [expr {$rc_y + 0.15}]
ring_contact $rrep_ring_right $rc_y

# CHANNEL TRACKS AND PORTS
# the mirror outputs come down right of the NMOS row's last climbing wire
set x_out(mp3) [expr {$x_xc + 1.0}]
set x_out(mp2) [expr {$x_xc + 1.8}]
set x_out(mp1) [expr {$x_xc + 2.6}]
foreach key {mp1 mp2 mp3} {
    set first ""
    foreach unit $units {
        if {[lindex $unit 0] eq $key && $first eq ""} {set first [lindex $unit 1]}
    }
    horizontal metal2 $y_out($key) [expr {$first - 0.2}] [expr {$x_out($key) + 0.15}]
    vertical metal2 $x_out($key) $track($key) $y_out($key)
}

lappend pins(pg) $x_pg_down
lappend pins(vss) $x_mpc_gate_down
lappend pins(vb1) $x_out(mp1)
lappend pins(vcas) $x_out(mp2)
lappend pins(vb2) $x_out(mp3)
set port_x -3.4
foreach net {vdd pg vss en enb iref vb1 vcas vb2} {
    set xs [lsort -real $pins($net)]
    set left [expr {[lindex $xs 0] - 0.2}]
    if {$net in {vdd vss en iref vb1 vcas vb2}} {set left $port_x}
    horizontal metal3 $track($net) $left [expr {[lindex $xs end] + 0.2}]
    foreach px $xs {via2 $px $track($net)}
}
foreach net {vdd vss en iref vb1 vcas vb2} {
    pin $net metal3 $port_x [expr {$track($net) - 0.2}] [expr {$port_x + 0.4}] [expr {$track($net) + 0.2}] e
}

# WRITE
block_end bias
