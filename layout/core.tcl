# Amplifier core: inpairs, summing and classab with their joining wires

# ports of each block that rise to the channel, as in the schematics
set block_ports {
    inpairs {inp inn vbn vbp nd1 nd2 pd1 pd2}
    summing {nd1 nd2 nc1 nc2 pd1 pd2 pc1 pc2 vbp vbpc vbnc lt lb gp gn}
    classab {lt lb gp gn out vbn vbp enb enp}
}

# the cascodes' sources, which summing keeps apart, join the fold nodes on their channel rows
set strapped {nc1 nd1 nc2 nd2 pc1 pd1 pc2 pd2}

# channel rows above the blocks, each holding nets whose spans do not overlap
set rows {{nd1 lt} {nd2 lb} {pd1 gp} {pd2 gn} {vbn} {vbp}}
set core_ports {inp inn vbn vbp vbnc vbpc out enb enp}
set track_width 0.5
set track_pitch 1.5
set channel_gap 2.0

# net of the core that a block port lies on
proc port_net {port} {
    global strapped
    if {[dict exists $strapped $port]} {return [dict get $strapped $port]}
    return $port
}

# x of a block port's Metal4 riser in core coordinates
proc port_x {inst net} {
    return [lindex [label_centre $inst $net] 0]
}

# draw the core from its three drawn blocks
proc draw_core {} {
    global block_ports rows core_ports track_width track_pitch channel_gap core_row

    # place the blocks side by side with their rails abutting
    load core
    set x 0
    set top 0
    foreach block {inpairs summing classab} {
        box ${x}um 0um ${x}um 0um
        getcell $block
        identify x$block
        set inst($block) x$block
        set edges [bounds $inst($block)]
        set left($block) [lindex $edges 0]
        set right($block) [lindex $edges 2]
        set height($block) [lindex $edges 3]
        set top [expr {max($top, $height($block))}]
        set x $right($block)
    }
    set width $x
    puts "core: blocks placed, $width um wide, tallest block $top um"

    # raise each block's vdd rail to the tallest one with Metal2
    foreach block {inpairs summing classab} {
        if {$height($block) < $top} {
            rect m2 $left($block) [expr {$height($block) - 2}] $right($block) $top
        }
    }

    # find every riser, then run the channel rows on Metal5
    set row_y [expr {$top + $channel_gap}]
    set channel_top [expr {$row_y + [llength $rows] * $track_pitch + $channel_gap}]
    foreach row $rows {
        foreach net $row {
            set xs {}
            foreach block {inpairs summing classab} {
                foreach port [dict get $block_ports $block] {
                    if {[port_net $port] ne $net} continue
                    set riser [port_x $inst($block) $port]
                    rect m4 [expr {$riser - $track_width/2}] $height($block) [expr {$riser + $track_width/2}] [expr {$row_y + 0.2}]
                    via via4 $riser $row_y
                    lappend xs $riser
                }
            }
            set xs [lsort -real $xs]
            rect m5 [expr {[lindex $xs 0] - 0.2}] [expr {$row_y - $track_width/2}] [expr {[lindex $xs end] + 0.2}] [expr {$row_y + $track_width/2}]
            net_label $net m5 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $row_y
            set first($net) [lindex $xs 0]
            set core_row($net) $row_y
        }
        set row_y [expr {$row_y + $track_pitch}]
    }

    # take each core port up to the channel's top edge on Metal4
    foreach net $core_ports {
        if {[info exists first($net)]} {
            set riser $first($net)
            set bottom [expr {$top + $channel_gap}]
        } else {
            foreach block {inpairs summing classab} {
                if {[lsearch [dict get $block_ports $block] $net] >= 0} {
                    set riser [port_x $inst($block) $net]
                    set bottom $height($block)
                }
            }
        }
        rect m4 [expr {$riser - $track_width/2}] $bottom [expr {$riser + $track_width/2}] $channel_top
        port_label $net m4 $riser [expr {$channel_top - 0.25}]
    }

    # label the rails on Metal2 of the core's own
    rect m2 0 0 2 2
    port_label vss m2 1 1
    rect m2 0 [expr {$top - 2}] 2 $top
    port_label vdd m2 1 [expr {$top - 1}]
    puts "core: channel up to $channel_top um"
}
