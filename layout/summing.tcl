# Summing stage layout

# place a kit device with its left edge, centre or right edge at x
proc summing_device {name type anchor x y args} {
    device $name $type 0 $y {*}$args
    lassign [bounds $name] left bottom right top
    set shift [expr {$x - [dict get {left 0 centre 0.5 right 1} $anchor] * ($right - $left)}]
    select cell $name
    move e ${shift}um
    select clear
    return [lmap value [bounds $name] {snap $value}]
}

# list the x of every diffusion column of a MOS device, left to right
proc summing_columns {inst} {
    set xs [concat [stripes $inst D] [stripes $inst S]]
    return [lsort -real [lmap x $xs {snap $x}]]
}

# pick every step-th column from index first to index last
proc summing_pick {columns first last step} {
    set picked {}
    set index 0
    foreach x [lrange $columns $first $last] {
        if {$index % $step == 0} {lappend picked $x}
        incr index
    }
    return $picked
}

# split drain columns into two interdigitated sets, ABBA ABBA
proc summing_abba {columns} {
    set a {}
    set b {}
    set index 0
    foreach x $columns {
        if {$index % 4 == 0 || $index % 4 == 3} {lappend a $x} else {lappend b $x}
        incr index
    }
    return [list $a $b]
}

# find the midpoints of the gaps between neighbouring columns
proc summing_gaps {columns} {
    return [lmap a [lrange $columns 0 end-1] b [lrange $columns 1 end] {expr {($a + $b) / 2}}]
}

# find gap midpoints near the wanted gap indices that keep margin from every x in avoid
# A margin of 0.51 um lets a 0.4 um pad pass a 0.2 um stripe at the 0.21 um minimum space, and 0.61 um
# lets it pass another pad.
proc summing_spots {gaps wanted avoid {margin 0.51}} {
    set spots {}
    foreach index $wanted {
        foreach step {0 1 -1 2 -2 3 -3} {
            set x [lindex $gaps [expr {$index + $step}]]
            if {$x eq ""} continue
            set clear 1
            foreach other [concat $avoid $spots] {
                if {abs($x - $other) < $margin} {set clear 0}
            }
            if {$clear} {
                lappend spots $x
                break
            }
        }
    }
    return $spots
}

# mirror x positions about the cell's vertical axis
proc summing_mirror {xs width} {
    return [lmap x $xs {expr {$width - $x}}]
}

# tap a metal1 gate bar up to metal2, or metal3 with up 1
# The metal1 patch is kept to 0.29 x 0.21 um so that it clears the guard ring and the stripe ends by 0.185 um.
proc summing_gate_tap {x y {up 1}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$up} {via via2 $x $y}
}

# join the gate pads of all fingers but the two end dummies along a bar at y
proc summing_gate_bridge {columns y} {
    rect m1 [expr {[lindex $columns 1] + 0.21}] [expr {$y - 0.08}] [expr {[lindex $columns end-1] - 0.21}] [expr {$y + 0.08}]
}

# tie each end dummy's gate pad at bar y to its outer column, with toward 1 where the stripes lie above the bar
proc summing_dummy_ties {columns y toward} {
    set reach [expr {$y + 0.4 * $toward}]
    set back [expr {$y - 0.08 * $toward}]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    rect m1 [expr {$first - 0.15}] $back [expr {$first + 0.3}] $reach
    rect m1 [expr {$last - 0.3}] $back [expr {$last + 0.15}] $reach
}

# run a 0.28 um metal1 link at x between two guard rings or a ring and a rail
proc summing_ring_link {x y1 y2} {
    rect m1 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# end a net as a port wire on metal4 that rises from y to the top edge
proc summing_port_wire {x y top} {
    via via3 $x $y
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] $top
}

proc draw_summing {} {
    load summing
    set width 96.0
    set centre [expr {$width / 2}]
    set rail 2.0
    set row_gap 2.0
    set twin_gap 2.0
    set track 0.8
    set common {guard 1 topc 1 botc 1 viagate 0}

    # place the sinks, ABBA between two end dummies
    set box(mns) [summing_device mns sg13_lv_nmos centre $centre [expr {$rail + 1.0}] \
        w 4 l 4 nf 10 conn_gates 0 {*}$common]

    # place the NMOS cascode twins
    set y [expr {[lindex $box(mns) 3] + $row_gap}]
    set box(mnc1) [summing_device mnc1 sg13_lv_nmos right [expr {$centre - $twin_gap / 2}] $y \
        w 5 l 1 nf 20 conn_gates 1 {*}$common]
    set box(mnc2) [summing_device mnc2 sg13_lv_nmos left [expr {$centre + $twin_gap / 2}] $y \
        w 5 l 1 nf 20 conn_gates 1 {*}$common]

    # place the PMOS cascode twins
    set y [expr {[lindex $box(mnc1) 3] + $row_gap}]
    set box(mpc1) [summing_device mpc1 sg13_lv_pmos right [expr {$centre - $twin_gap / 2}] $y \
        w 5 l 1 nf 24 conn_gates 1 {*}$common]
    set box(mpc2) [summing_device mpc2 sg13_lv_pmos left [expr {$centre + $twin_gap / 2}] $y \
        w 5 l 1 nf 24 conn_gates 1 {*}$common]

    # place the fold sources, ABBA between two end dummies
    set y [expr {[lindex $box(mpc1) 3] + $row_gap}]
    set box(mps) [summing_device mps sg13_lv_pmos centre $centre $y \
        w 8 l 2 nf 38 conn_gates 0 {*}$common]
    set height [expr {[lindex $box(mps) 3] + 1.0 + $rail}]

    # read the columns and the gate bar offset from the placed devices
    foreach inst {mns mnc1 mnc2 mpc1 mpc2 mps} {
        set columns($inst) [summing_columns $inst]
        lassign $box($inst) left($inst) bottom($inst) right($inst) top($inst)
    }
    set bar [snap [expr {$top(mpc1) - [lindex [label_centre mpc1 G] 1]}]]

    # draw the supply rails, metal1 and metal2 joined by via1
    foreach base [list 0 [expr {$height - $rail}]] {
        rect m1 0 $base $width [expr {$base + $rail}]
        rect m2 0 $base $width [expr {$base + $rail}]
        for {set x 1} {$x < $width} {incr x} {via via1 $x [expr {$base + $rail / 2}]}
    }

    # set the port tracks, fold nodes left and outputs right with the biases between
    set x_nd1 3.0
    set x_nd2 5.0
    set x_pd1 7.0
    set x_pd2 9.0
    set x_nc1 11.0
    set x_pc1 13.0
    set x_nc2 [expr {$width - 11}]
    set x_pc2 [expr {$width - 13}]
    set x_lt [expr {$width - 9}]
    set x_lb [expr {$width - 7}]
    set x_gp [expr {$width - 5}]
    set x_gn [expr {$width - 3}]
    set x_vbp [lindex [summing_spots [summing_gaps $columns(mps)] {17} {}] 0]
    set x_vbpc $centre
    set x_vbnc [expr {$width - $x_vbp}]

    # run the source and dummy columns of mps up to vdd
    set supply [concat [lindex $columns(mps) 0] [summing_pick $columns(mps) 1 end 2] [lindex $columns(mps) end]]
    foreach x $supply {rect m2 [expr {$x - 0.1}] [expr {$bottom(mps) + 2}] [expr {$x + 0.1}] [expr {$height - 1}]}

    # run the source and dummy columns of mns down to vss
    set supply [concat [lindex $columns(mns) 0] [summing_pick $columns(mns) 1 end 2] [lindex $columns(mns) end]]
    foreach x $supply {rect m2 [expr {$x - 0.1}] 1 [expr {$x + 0.1}] [expr {$top(mns) - 2}]}

    # join the main gates of mps and mns, and tie their dummies to the supply columns
    summing_gate_bridge $columns(mps) [expr {$bottom(mps) + $bar}]
    summing_dummy_ties $columns(mps) [expr {$top(mps) - $bar}] -1
    summing_gate_bridge $columns(mns) [expr {$top(mns) - $bar}]
    summing_dummy_ties $columns(mns) [expr {$bottom(mns) + $bar}] 1

    # strap the mps drains to nd1 and nd2
    set y_nd1 [expr {$bottom(mps) + $bar + $track}]
    set y_nd2 [expr {$y_nd1 + $track}]
    lassign [summing_abba [summing_pick $columns(mps) 2 end-2 2]] drains_nd1 drains_nd2
    strap $drains_nd1 $y_nd1
    strap $drains_nd2 $y_nd2
    rect m3 $x_nd1 [expr {$y_nd1 - 0.15}] [lindex $drains_nd1 0] [expr {$y_nd1 + 0.15}]
    rect m3 $x_nd2 [expr {$y_nd2 - 0.15}] [lindex $drains_nd2 0] [expr {$y_nd2 + 0.15}]

    # strap the PMOS cascodes, sources to nc1 and nc2 and drains to lt and gp
    set y_source [expr {$top(mpc1) - $bar - $track}]
    set y_gp [expr {$bottom(mpc1) + $bar + $track}]
    set y_lt [expr {$y_gp + $track}]
    strap [concat $x_nc1 [summing_pick $columns(mpc1) 1 end 2]] $y_source
    strap [concat [summing_pick $columns(mpc2) 1 end 2] $x_nc2] $y_source
    strap [concat [summing_pick $columns(mpc1) 0 end 2] $x_lt] $y_lt
    strap [concat [summing_pick $columns(mpc2) 0 end 2] $x_gp] $y_gp

    # strap the NMOS cascodes, sources to pc1 and pc2 and drains to lb and gn
    set y_pd [expr {$bottom(mnc1) + $bar + $track}]
    set y_lb [expr {$top(mnc1) - $bar - $track}]
    set y_gn [expr {$y_lb - $track}]
    strap [concat $x_pc1 [summing_pick $columns(mnc1) 1 end 2]] $y_pd
    strap [concat [summing_pick $columns(mnc2) 1 end 2] $x_pc2] $y_pd
    strap [concat [summing_pick $columns(mnc1) 0 end 2] $x_lb] $y_lb
    strap [concat [summing_pick $columns(mnc2) 0 end 2] $x_gn] $y_gn

    # pick the spots where lb drops to the sink gates
    set spots_lb [summing_spots [summing_gaps $columns(mnc1)] {11 17} $columns(mns)]

    # strap the sink drains to pd1 and pd2
    set y_pd1 [expr {$top(mns) - $bar - $track}]
    set y_pd2 [expr {$y_pd1 - $track}]
    lassign [summing_abba [summing_pick $columns(mns) 2 end-2 2]] drains_pd1 drains_pd2
    strap [concat $x_pd1 $drains_pd1] $y_pd1
    strap [concat $x_pd2 $drains_pd2] $y_pd2

    # feed lb from the mnc1 drains down to the sink gates
    foreach x $spots_lb {
        set y_gate [expr {$top(mns) - $bar}]
        summing_gate_tap $x $y_gate 0
        via via2 $x $y_lb
        rect m2 [expr {$x - 0.1}] $y_gate [expr {$x + 0.1}] $y_lb
    }

    # tap the fold source gates for vbp
    summing_gate_tap $x_vbp [expr {$bottom(mps) + $bar}]

    # tap the PMOS cascode gates and join the twins for vbpc
    set taps [summing_spots [summing_gaps $columns(mpc1)] {5 17} {}]
    set taps [concat $taps [summing_mirror $taps $width]]
    set y_vbpc [expr {$bottom(mpc1) + $bar}]
    foreach x $taps {summing_gate_tap $x $y_vbpc}
    strap [lsort -real $taps] $y_vbpc

    # tap the NMOS cascode gates and join the twins for vbnc
    set taps [summing_spots [summing_gaps $columns(mnc1)] {5 14} {}]
    set taps [concat $taps [summing_mirror $taps $width]]
    set y_vbnc [expr {$top(mnc1) - $bar}]
    foreach x $taps {summing_gate_tap $x $y_vbnc}
    strap [lsort -real $taps] $y_vbnc

    # link the guard rings to their rails
    set ring 0.46
    foreach x [list [expr {$left(mps) + 4}] $centre [expr {$right(mps) - 4}]] {
        summing_ring_link $x [expr {$top(mps) - $ring}] [expr {$height - 1}]
    }
    foreach inst {mpc1 mpc2} {
        foreach x [list [expr {$left($inst) + 3}] [expr {$right($inst) - 3}]] {
            summing_ring_link $x [expr {$top($inst) - $ring}] [expr {$bottom(mps) + $ring}]
        }
    }
    foreach x [list [expr {$left(mns) + 3}] [expr {$right(mnc1) - 3}] [expr {$left(mnc2) + 3}] [expr {$right(mns) - 3}]] {
        summing_ring_link $x [expr {$top(mns) - $ring}] [expr {$bottom(mnc1) + $ring}]
    }
    foreach x [list [expr {$left(mns) + 3}] $centre [expr {$right(mns) - 3}]] {
        summing_ring_link $x 1 [expr {$bottom(mns) + $ring}]
    }

    # run every signal port up to the top edge on metal4
    foreach {name x y} [list nd1 $x_nd1 $y_nd1 nd2 $x_nd2 $y_nd2 pd1 $x_pd1 $y_pd1 pd2 $x_pd2 $y_pd2 \
            nc1 $x_nc1 $y_source nc2 $x_nc2 $y_source pc1 $x_pc1 $y_pd pc2 $x_pc2 $y_pd \
            vbp $x_vbp [expr {$bottom(mps) + $bar}] vbpc $x_vbpc $y_vbpc vbnc $x_vbnc $y_vbnc \
            lt $x_lt $y_lt lb $x_lb $y_lb gp $x_gp $y_gp gn $x_gn $y_gn] {
        summing_port_wire $x $y $height
        port_label $name m4 $x [expr {$height - 0.25}]
    }
    port_label vdd m2 [expr {$centre + 0.5}] [expr {$height - $rail / 2}]
    port_label vss m2 [expr {$centre + 0.5}] [expr {$rail / 2}]
}
