# Layout helpers

# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# round a coordinate to the 10 nm grid, so nothing lands off the manufacturing grid
proc snap {value} {
    return [expr {round($value * 100) / 100.0}]
}

# place one via centred on x y, with both metals around it
proc via {kind x y} {
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    set half 0.1
    set pad 0.2
    box [expr {$x-$half}]um [expr {$y-$half}]um [expr {$x+$half}]um [expr {$y+$half}]um
    paint $kind
    box [expr {$x-$pad}]um [expr {$y-$pad}]um [expr {$x+$pad}]um [expr {$y+$pad}]um
    foreach metal $metals($kind) {paint $metal}
}

# place a kit device with its lower left corner at x y
proc device {name type x y args} {
    global fingers
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bounds [box values]
    move e [expr {$x - [lindex $bounds 0]}]um
    move n [expr {$y - [lindex $bounds 1]}]um
    select clear
    if {[dict exists $args nf]} {set fingers($name) [dict get $args nf]}
    return $name
}

# bounding box of a placed instance: llx lly urx ury in um
proc bounds {inst} {
    select cell $inst
    set values [box values]
    select clear
    return $values
}

# centre of a label inside an instance
proc label_centre {inst name} {
    findlabel $inst/$name
    set values [box values]
    return [list [expr {([lindex $values 0] + [lindex $values 2]) / 2.0}] \
                 [expr {([lindex $values 1] + [lindex $values 3]) / 2.0}]]
}

# x of each drain (D) or source (S) stripe of a MOS device
# The generator puts drains on even diffusion columns and sources on odd ones, and
# leaves the last column unlabelled, so the columns are counted from D0 and S1.
proc stripes {inst prefix} {
    global fingers
    set x0 [lindex [label_centre $inst D0] 0]
    set pitch 0
    if {$fingers($inst) > 1} {
        set pitch [expr {[lindex [label_centre $inst S1] 0] - $x0}]
    }
    set first [expr {$prefix eq "D" ? 0 : 1}]
    set xs {}
    for {set column $first} {$column <= $fingers($inst)} {incr column 2} {
        lappend xs [expr {$x0 + $column * $pitch}]
    }
    return $xs
}

# join stripes with a horizontal metal3 strap at y, through via2
proc strap {xs y {width 0.3}} {
    foreach x $xs {via via2 $x $y}
    rect m3 [lindex $xs 0] [expr {$y - $width/2}] [lindex $xs end] [expr {$y + $width/2}]
}

# label a port on drawn metal of the current cell
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# run a port up to the cell's top edge on Metal4, from a via3 at x y, with Metal4 down to bottom
proc port_riser {name x y bottom top} {
    via via3 $x $y
    rect m4 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
    port_label $name m4 $x [expr {$top - 0.25}]
}

# label an inner net so that the extraction keeps its name
proc net_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Magic's DRC count of the cell in the edit window
proc drc_count {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count eq ""} {set count 0}
    puts "drc $cell: $count"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] at [lindex $boxes 0]"}
    }
    return $count
}

# vss and vdd rails on metal1 and metal2 along the bottom and top edges, stitched by via1
proc supply_rails {width height rail} {
    foreach y0 [list 0 [expr {$height - $rail}]] {
        rect m1 0 $y0 $width [expr {$y0 + $rail}]
        rect m2 0 $y0 $width [expr {$y0 + $rail}]
    }
    for {set x 1.5} {$x <= $width - 1.5} {set x [expr {$x + 1.0}]} {
        via via1 $x 0.6
        via via1 $x [expr {$height - 0.6}]
    }
}

# move an instance so that its lower left corner is at x y
proc place_inst {inst x y} {
    set box [bounds $inst]
    select cell $inst
    move e [expr {[snap $x] - [lindex $box 0]}]um
    move n [expr {[snap $y] - [lindex $box 1]}]um
    select clear
}

# one edge of an instance: left, bottom, right or top
proc inst_edge {inst side} {
    lindex [bounds $inst] [lsearch {left bottom right top} $side]
}

# position of a point label inside an instance
# Magic reports a point label as a box one grid unit wide, so its lower left corner is taken.
proc inst_label {inst name} {
    findlabel $inst/$name
    lrange [box values] 0 1
}

# x of every diffusion column of a generated MOS, drains on the even ones, left to right as drawn
# (a flipped instance counts from its right)
proc inst_columns {inst} {
    global fingers
    set names [expr {$fingers($inst) == 1 ? {D S} : {D0 S1}}]
    set x0 [lindex [inst_label $inst [lindex $names 0]] 0]
    set pitch [expr {[lindex [inst_label $inst [lindex $names 1]] 0] - $x0}]
    set xs {}
    for {set column 0} {$column <= $fingers($inst)} {incr column} {
        lappend xs [snap [expr {$x0 + $column * $pitch}]]
    }
    return $xs
}

# x of every gate finger, halfway between columns
proc inst_fingers {inst} {
    set xs [inst_columns $inst]
    set centres {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {lappend centres [expr {($a + $b) / 2.0}]}
    return $centres
}

# y of the diffusion centre, of a gate bar (top or bottom), or of a guard ring side
proc inst_middle {inst} {
    global fingers
    lindex [inst_label $inst [expr {$fingers($inst) == 1 ? "D" : "D0"}]] 1
}

proc inst_bar {inst side} {
    set offset [expr {[lindex [inst_label $inst G] 1] - [inst_middle $inst]}]
    expr {[inst_middle $inst] + ($side eq "top" ? $offset : -$offset)}
}

proc inst_ring {inst side} {
    set y [lindex [inst_label $inst B] 1]
    set inset [expr {min($y - [inst_edge $inst bottom], [inst_edge $inst top] - $y)}]
    switch $side {
        bottom {return [expr {[inst_edge $inst bottom] + $inset}]}
        top {return [expr {[inst_edge $inst top] - $inset}]}
        left {return [expr {[inst_edge $inst left] + $inset}]}
        right {return [expr {[inst_edge $inst right] - $inset}]}
    }
}

# via1 on a gate bar or guard ring, with pads small enough for the gap between them
proc pad_via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 from each column at xs to a gate bar, for a device whose gate is its drain
proc diode_straps {inst xs side} {
    set bar [inst_bar $inst $side]
    set sign [expr {$bar > [inst_middle $inst] ? 1 : -1}]
    foreach x $xs {
        rect m1 [expr {$x - 0.18}] [expr {$bar - $sign * 0.42}] [expr {$x + 0.18}] [expr {$bar + $sign * 0.08}]
    }
}

# metal2 from y1 to y2 at each x, landing on a via2 at y2
proc m2_drop {xs y1 y2 {width 0.2}} {
    foreach x $xs {
        rect m2 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
        via via2 $x $y2
    }
}

# metal2 from y1 to y2 at each x, with no via
proc m2_run {xs y1 y2 {width 0.2}} {
    foreach x $xs {rect m2 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}
}

# horizontal metal3 line at y over all the given x
proc m3_line {y xs} {
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# metal2 from a diffusion column to a guard ring side, with a via1 on the ring
proc column_to_ring {inst x side} {
    set ring [inst_ring $inst $side]
    set y [expr {$side eq "top" ? $ring + 0.05 : $ring - 0.05}]
    pad_via1 $x $y
    m2_run $x [inst_middle $inst] $y 0.3
}
