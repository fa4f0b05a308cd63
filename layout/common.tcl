# Procedures that every block script sources: micron values, rectangles, vias, generated devices and
# their flattening, pins, and the block's start and output. Coordinates are in um.

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc horizontal {layer y x1 x2 {w 0.4}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vertical {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# one cut at (x, y) with the kit's enclosures; via1 may be stretched to h along y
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

# a contact area, which Magic cuts into an array on output, with both its metals around it
proc via_area {layer x1 y1 x2 y2} {
    set margin [dict get {via1 0.03 via2 0.05 via3 0.05} $layer]
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# one generated cell per parameter set, kept with its half size for placing
proc device {key gencell args} {
    global half cell
    box 0 0 0 0
    magic::gencell sky130::$gencell template_$key {*}$args
    select cell template_$key
    set b [box values]
    set half($key) [list [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]]
    set cell($key) [instance list celldef template_$key]
    delete
}

# a use of a generated cell with its origin at (x, y); returns the use's name
proc place {key x y {orient ""}} {
    global cell
    if {$orient eq ""} {
        getcell $cell($key) child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell($key) $orient child 0 0 parent [um $x] [um $y]
    }
}

# a placed device's geometry copied into the top cell, to be edited there
proc flatten_in_place {use} {
    select cell $use
    flatten -doinplace
    select clear
}

# a port, numbered in the order of the calls, which must be that of the subcircuit
proc pin {net layer x1 y1 x2 y2 {position c}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net $position $layer
    port make
}

proc block_begin {name} {
    drc off
    snap internal
    load $name -silent
    cellname delete (UNNAMED)
    file delete -force build/layout/$name
}

proc block_end {name} {
    select top cell
    file mkdir build/layout/$name
    cd build/layout/$name
    writeall force
    gds write $name.gds
    cd ../../..
    quit -noprompt
}
