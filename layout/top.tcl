# Whole buffer: bias beside the core

# space between bias and the core, bridged by the rails on Metal2
set bias_gap 2.0

# Metal5 tracks above the channel's last row, one a net, from a bias riser to its core riser;
# the last track is left for the follower's strap from inn to out
set top_tracks {vbnc vbpc enb enp}
set top_track_width 0.3
set top_track_pitch 0.6

# x of a port's riser in the current cell
proc riser_x {inst net} {
    return [lindex [label_centre $inst $net] 0]
}

# drop from a Metal5 track onto a riser below it, with a Metal4 piece of this cell's own under the via
proc riser_via {x y} {
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via4 $x $y
}

# label a pin on a Metal4 piece of this cell's own at the top of a riser
proc riser_pin {name x top} {
    rect m4 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top
    port_label $name m4 $x [expr {$top - 0.25}]
}

# a Metal5 track at y from x1 to x2, with a via onto the riser at x1 and, unless told, at x2
proc top_track {net y x1 x2 {via_at_end 1}} {
    global top_track_width
    set xs [lsort -real [list $x1 $x2]]
    riser_via $x1 $y
    if {$via_at_end} {riser_via $x2 $y}
    rect m5 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $top_track_width / 2}] [expr {[lindex $xs 1] + 0.2}] [expr {$y + $top_track_width / 2}]
    net_label $net m5 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $y
}

# draw rropamp from the drawn bias and core
proc draw_rropamp {} {
    global bias_gap top_tracks top_track_pitch core_row pins pin_top strap_y rail_x

    # place bias at the origin and the core to its right
    load rropamp
    box 0um 0um 0um 0um
    getcell bias
    identify xbias
    lassign [bounds xbias] - - bias_right bias_top
    set core_left [expr {$bias_right + $bias_gap}]
    box ${core_left}um 0um ${core_left}um 0um
    getcell core
    identify xcore
    lassign [bounds xcore] - - right top
    if {abs($top - $bias_top) > 0.001} {
        puts "rropamp: bias is $bias_top um tall against the core's $top um"
        exit 1
    }
    puts "rropamp: bias and core placed, [expr {$right}] um by $top um"

    # bridge the rails across the gap: vss at the bottom, and the core's vdd rail, 2 um wide on
    # its tallest block, up to bias's at the top
    set core_vdd [lindex [label_centre xcore vdd] 1]
    rect m2 $bias_right 0 $core_left 2
    rect m2 $bias_right [expr {$core_vdd - 1}] $core_left $top

    # extend the core's vbn and vbp channel rows over bias to its risers; the rows already
    # hold a via on the core's riser, so the extension only overlaps them
    foreach net {vbn vbp} {
        top_track $net $core_row($net) [riser_x xbias $net] [riser_x xcore $net] 0
    }

    # run the other bias lines on tracks above the channel
    set y [expr {$core_row(vbp) + 0.7}]
    foreach net $top_tracks {
        top_track $net $y [riser_x xbias $net] [riser_x xcore $net]
        set y [expr {$y + $top_track_pitch}]
    }
    set strap_y $y

    # label the pins at the tops of their risers and on the rails
    set pin_top $top
    foreach net {inp inn out} {set pins($net) [riser_x xcore $net]}
    set pins(en) [riser_x xbias en]
    foreach net {inp inn out en} {riser_pin $net $pins($net) $top}
    set rail_x [expr {($bias_right + $core_left) / 2.0}]
    port_label vss m2 $rail_x 1
    port_label vdd m2 $rail_x [expr {$top - 1}]
}

# draw tolrailbuffer: rropamp with inn strapped to out on the last track
proc draw_tolrailbuffer {} {
    global pins pin_top strap_y rail_x

    # place rropamp at the origin
    load tolrailbuffer
    box 0um 0um 0um 0um
    getcell rropamp
    identify xamp
    lassign [bounds xamp] - - right top

    # strap inn to out
    top_track out $strap_y $pins(inn) $pins(out)

    # label the pins as rropamp does, with in for inp
    riser_pin in $pins(inp) $pin_top
    riser_pin out $pins(out) $pin_top
    riser_pin en $pins(en) $pin_top
    rect m2 [expr {$rail_x - 0.5}] 0 [expr {$rail_x + 0.5}] 2
    rect m2 [expr {$rail_x - 0.5}] [expr {$top - 2}] [expr {$rail_x + 0.5}] $top
    port_label vss m2 $rail_x 1
    port_label vdd m2 $rail_x [expr {$top - 1}]
    puts "tolrailbuffer: [expr {$right}] um by $top um"
}
