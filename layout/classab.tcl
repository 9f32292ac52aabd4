# Class-AB control and output stage

# place a MOS with its guard ring and both gate bars
proc classab_mos {name type x y w l nf {gatevia 0}} {
    device $name $type [snap $x] [snap $y] w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 viagate $gatevia
}

proc classab_width {inst} {
    expr {[inst_edge $inst right] - [inst_edge $inst left]}
}

proc classab_height {inst} {
    expr {[inst_edge $inst top] - [inst_edge $inst bottom]}
}

proc classab_centre {inst} {
    expr {([inst_edge $inst left] + [inst_edge $inst right]) / 2.0}
}

proc classab_even {xs} {
    set picked {}
    foreach {even odd} $xs {lappend picked $even}
    return $picked
}

proc classab_odd {xs} {
    set picked {}
    foreach {even odd} $xs {if {$odd ne ""} {lappend picked $odd}}
    return $picked
}

# metal1 straps from a guard ring side to y, so the ring takes its supply
proc classab_tie {inst side y xs} {
    set ring [inst_ring $inst $side]
    foreach x $xs {rect m1 [expr {$x - 0.13}] $ring [expr {$x + 0.13}] $y}
}

# x positions spread over a guard ring side, clear of its corners
proc classab_ring_xs {inst count} {
    set inset [expr {[lindex [inst_label $inst B] 1] - [inst_edge $inst bottom]}]
    set x1 [expr {[inst_edge $inst left] + $inset + 0.4}]
    set x2 [expr {[inst_edge $inst right] - $inset - 0.4}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {lappend xs [expr {$x1 + $k * ($x2 - $x1) / ($count - 1)}]}
    return $xs
}

# via1 to a guard ring side at x, with a metal2 stub to y
# The contact sits 50 nm outside the ring centre so that its pad keeps 0.18 um from the gate bar.
proc classab_well {inst x y} {
    set ring [inst_ring $inst bottom]
    pad_via1 $x [expr {$ring - 0.05}]
    m2_drop $x $ring $y 0.3
}

# a gate bar's contact up to a metal3 line that runs to a metal4 riser at x; returns the line's y
proc classab_gate_to_riser {inst finger side riser} {
    set x [lindex [inst_fingers $inst] $finger]
    set y [inst_bar $inst $side]
    pad_via1 $x $y
    via via2 $x $y
    m3_line $y [list $x $riser]
    via via3 $riser $y
    return $y
}

proc draw_classab {} {
    load classab
    set height 51.0
    set rail 2.0
    set left 12.5
    set track 2.0
    set lane 1.0
    set miller 22.5

    # place the bottom NMOS row: stack sink, replica, output halves around their replica finger
    classab_mos mspi sg13_lv_nmos $left 2.3 4 2 5
    classab_mos msn2 sg13_lv_nmos [expr {[inst_edge mspi right] + 1}] 2.3 2 2 5
    classab_mos mon_left sg13_lv_nmos [expr {[inst_edge msn2 right] + 1}] 2.3 1 0.8 7
    classab_mos msn1 sg13_lv_nmos [expr {[inst_edge mon_left right] + 1}] 2.3 1 0.8 1
    classab_mos mon_right sg13_lv_nmos [expr {[inst_edge msn1 right] + 1}] 2.3 1 0.8 7

    # place the top PMOS row under the rail, output halves on the NMOS axis
    # The output halves take the generator's metal2 gate bars, since a via between their stripes does not fit.
    set top [expr {$height - 2.3}]
    set axis [expr {([inst_edge mon_left left] + [inst_edge mon_right right]) / 2.0}]
    classab_mos msp1 sg13_lv_pmos 0 0 5 0.35 1
    place_inst msp1 [expr {$axis - [classab_width msp1] / 2}] [expr {$top - [classab_height msp1]}]
    set row [inst_edge msp1 bottom]
    classab_mos mop_right sg13_lv_pmos [expr {[inst_edge msp1 right] + 1}] $row 5 0.35 7 100
    classab_mos mop_left sg13_lv_pmos 0 0 5 0.35 7 100
    place_inst mop_left [expr {[inst_edge msp1 left] - 1 - [classab_width mop_left]}] $row
    classab_mos msni sg13_lv_pmos 0 0 8 2 4
    place_inst msni $left [expr {$top - [classab_height msni]}]
    classab_mos msp2 sg13_lv_pmos 0 0 4 2 4
    place_inst msp2 [expr {[inst_edge mop_left left] - 2.5 - [classab_width msp2]}] [expr {$top - [classab_height msp2]}]

    # set the routing levels of the channels above and below the middle rows
    set vbn [inst_bar mspi top]
    set sn1 [expr {[inst_edge mspi top] + 0.2}]
    set gn_low [expr {$sn1 + $lane}]
    set vabn [expr {$sn1 + 2 * $lane}]
    set vbp [expr {[inst_edge msni bottom] - $lane}]
    set gp_high [expr {$vbp - $lane}]
    set sp1 [expr {$vbp - 2 * $lane}]
    set vabp [expr {$vbp - 3 * $lane}]

    # place the floating sources, replica beside class-AB pair, centred between the channels
    classab_mos mrn sg13_lv_nmos 0 0 2 2 9
    classab_mos mrp sg13_lv_pmos 0 0 4 2 7
    set block [expr {[classab_height mrn] + 5 * $lane + [classab_height mrp]}]
    set row [expr {($vabn + $vabp - $block) / 2.0}]
    place_inst mrn $left $row
    classab_mos mabn sg13_lv_nmos [expr {[inst_edge mrn right] + 1}] $row 2 2 9
    set lt [expr {[inst_edge mrn top] + $lane}]
    set lb [expr {$lt + $lane}]
    set gp [expr {$lt + 2 * $lane}]
    set gn [expr {$lt + 3 * $lane}]
    set row [expr {$gn + $lane}]
    place_inst mrp [expr {[classab_centre mrn] - [classab_width mrp] / 2}] $row
    classab_mos mabp sg13_lv_pmos [expr {[classab_centre mabn] - [classab_width mrp] / 2}] $row 4 2 7

    # place the nulling resistors and the Miller capacitors right of the transistors
    set right [expr {max([inst_edge mon_right right], [inst_edge mop_right right])}]
    set vbn_x [expr {$right + 1.5}]
    set vbp_x [expr {$vbn_x + $track}]
    # rz1 is flipped so that its gp head sits at the top, next to the gp line of the output PMOS.
    device rz1 rppd [expr {$vbp_x + 1.5}] 2.4 w 1 l 28 bar 0
    set x [inst_edge rz1 left]
    select cell rz1
    upsidedown
    select clear
    place_inst rz1 $x 2.4
    device rz2 rppd [expr {[inst_edge rz1 right] + 1}] 2.4 w 1 l 28 bar 0
    set bus [expr {[inst_edge rz2 right] + 1.5}]
    set plate [expr {$bus + 5.0}]
    device cc1a cap_cmim $plate 0 w $miller l $miller
    set cap [classab_height cc1a]
    set low [expr {($height - 2 * $cap - 1.0) / 2}]
    set high [expr {$low + $cap + 1.0}]
    place_inst cc1a $plate $low
    device cc1b cap_cmim [inst_edge cc1a right] $low w $miller l $miller
    device cc2a cap_cmim $plate $high w $miller l $miller
    device cc2b cap_cmim [inst_edge cc1a right] $high w $miller l $miller
    set width [expr {[inst_edge cc1b right] + 1.0}]

    # draw the rails on metal1 and metal2, stitched by via1
    supply_rails $width $height $rail

    # tie the guard rings of the outer rows to their rails
    foreach inst {mspi msn2 mon_left msn1 mon_right} {classab_tie $inst bottom 1.0 [classab_ring_xs $inst 3]}
    foreach inst {msni mop_left msp1 mop_right} {classab_tie $inst top [expr {$height - 1.0}] [classab_ring_xs $inst 2]}
    foreach inst {rz1 rz2} {
        set x [lindex [inst_label $inst B] 0]
        rect m1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] [inst_ring $inst bottom]
    }

    # tie the middle NMOS rings down to the rings of the bottom row
    set xs [classab_ring_xs mrn 2]
    rect m1 [expr {[lindex $xs 0] - 0.13}] [inst_ring mspi top] [expr {[lindex $xs 0] + 0.13}] [inst_ring mrn bottom]
    rect m1 [expr {[lindex $xs 1] - 0.13}] [inst_ring msn2 top] [expr {[lindex $xs 1] + 0.13}] [inst_ring mrn bottom]
    set xs [classab_ring_xs mabn 2]
    rect m1 [expr {[lindex $xs 0] - 0.13}] [inst_ring msn2 top] [expr {[lindex $xs 0] + 0.13}] [inst_ring mabn bottom]
    rect m1 [expr {[lindex $xs 1] - 0.13}] [inst_ring mon_right top] [expr {[lindex $xs 1] + 0.13}] [inst_ring mabn bottom]

    # wire the stack sink: sources to vss, drains up to vabp, gate along its bar as vbn
    set columns [inst_columns mspi]
    m2_run [classab_odd $columns] [inst_middle mspi] 1.0
    m2_drop [classab_even $columns] [inst_middle mspi] $sn1
    foreach x [inst_fingers mspi] {
        pad_via1 $x $vbn
        via via2 $x $vbn
    }
    m3_line $vbn [concat [inst_fingers mspi] $vbn_x]

    # place the cut switch left of the sink, its vabp column under the vabp riser
    # The gate contact sits on the top bar, between the two columns' drops, and rises to the enp line.
    set vabp_x [expr {$left - 2.5}]
    classab_mos mcut_spi sg13_lv_nmos 0 2.3 3 0.8 1
    place_inst mcut_spi [expr {[inst_edge mcut_spi left] + $vabp_x - [lindex [inst_columns mcut_spi] end]}] 2.3
    classab_tie mcut_spi bottom 1.0 [classab_ring_xs mcut_spi 2]
    set spd_x [lindex [inst_columns mcut_spi] 0]
    m2_drop $spd_x [inst_middle mcut_spi] $sn1
    m3_line $sn1 [concat $spd_x [classab_even $columns]]
    set enp_low [expr {$vabn + 1.4}]
    set cut_gate [lindex [inst_fingers mcut_spi] 0]
    pad_via1 $cut_gate [inst_bar mcut_spi top]
    m2_drop $cut_gate [inst_bar mcut_spi top] $enp_low

    # wire the NMOS replica: drain and gate to vabn, source to sn1
    set columns [inst_columns msn2]
    m2_drop [classab_even $columns] [inst_middle msn2] $vabn
    m2_drop [classab_odd $columns] [inst_middle msn2] $sn1
    diode_straps msn2 [classab_even $columns] top

    # wire the output NMOS halves: sources to vss, gates up to gn, drains to the out plate
    set out_low [inst_middle mon_left]
    foreach inst {mon_left mon_right} {
        set columns [inst_columns $inst]
        m2_run [classab_odd $columns] [inst_middle $inst] 1.0
        foreach x [classab_even $columns] {via via2 $x $out_low}
        foreach x [inst_fingers $inst] {pad_via1 $x [inst_bar $inst top]}
        m2_drop [inst_fingers $inst] [inst_bar $inst top] $gn_low 0.3
    }

    # wire the replica finger as a diode from sn1 to vss
    set columns [inst_columns msn1]
    m2_run [lindex $columns 1] [inst_middle msn1] 1.0
    m2_drop [lindex $columns 0] [inst_middle msn1] $sn1
    diode_straps msn1 [lindex $columns 0] top
    m3_line $sn1 [concat [classab_odd [inst_columns msn2]] [lindex $columns 0]]

    # wire the middle NMOS: stripes up to the floating source lines, gates down to vabn
    foreach {inst drain source} {mrn lt lb mabn gp gn} {
        set columns [inst_columns $inst]
        m2_drop [classab_even $columns] [inst_middle $inst] [set $drain]
        m2_drop [classab_odd $columns] [inst_middle $inst] [set $source]
        foreach x [inst_fingers $inst] {pad_via1 $x [inst_bar $inst bottom]}
        m2_drop [inst_fingers $inst] [inst_bar $inst bottom] $vabn 0.3
    }
    set vabn_x [expr {$left - 1.5}]
    m3_line $vabn [concat $vabn_x [inst_fingers mabn] [inst_fingers msn2]]

    # wire the middle PMOS: stripes and well down to the floating source lines, gates up to vabp
    foreach {inst drain source} {mrp lb lt mabp gn gp} {
        set columns [inst_columns $inst]
        m2_drop [classab_even $columns] [inst_middle $inst] [set $drain]
        m2_drop [classab_odd $columns] [inst_middle $inst] [set $source]
        foreach x [inst_fingers $inst] {pad_via1 $x [inst_bar $inst top]}
        m2_drop [inst_fingers $inst] [inst_bar $inst top] $vabp 0.3
        classab_well $inst [lindex [inst_fingers $inst] 3] [set $source]
    }

    # wire the PMOS replica in its own well: drain and gate to vabp, source and well to sp1
    set columns [inst_columns msp2]
    m2_drop [classab_even $columns] [inst_middle msp2] $vabp
    m2_drop [classab_odd $columns] [inst_middle msp2] $sp1
    diode_straps msp2 [classab_even $columns] bottom
    set msp2_well [expr {[lindex $columns 0] + ([lindex $columns 1] - [lindex $columns 0]) / 4}]
    classab_well msp2 $msp2_well $sp1
    m3_line $vabp [concat $vabp_x [inst_fingers mrp] [inst_fingers mabp] $columns]

    # wire the stack source: drains to vabn, sources up to vdd, gate down to vbp
    set columns [inst_columns msni]
    set y [expr {[inst_middle msni] - 2.5}]
    foreach x [classab_even $columns] {via via2 $x $y}
    m3_line $y [concat $vabn_x [classab_even $columns]]
    via via2 $vabn_x $y
    m2_drop $vabn_x $y $vabn
    foreach x [classab_odd $columns] {
        for {set k 1} {$k <= 3} {incr k} {via via2 $x [expr {[inst_middle msni] + $k}]}
    }
    rect m3 [expr {[lindex $columns 0] - 0.2}] [expr {[inst_middle msni] + 0.5}] [expr {[lindex $columns end] + 0.2}] [expr {$height - 0.3}]
    foreach x [inst_fingers msni] {pad_via1 $x [inst_bar msni bottom]}
    m2_drop [inst_fingers msni] [inst_bar msni bottom] $vbp 0.3
    m3_line $vbp [concat [inst_fingers msni] $vbp_x]

    # join vabp between the cut switch below and the gates above
    m2_drop $vabp_x [inst_middle mcut_spi] $vabp

    # pick the gp and gn risers right of the floating sources, gn on a gate finger of the NMOS half
    set clear [expr {max([inst_edge mabp right], [lindex [inst_columns mabn] end]) + 0.6}]
    foreach x [inst_fingers mon_right] {
        set gn_x $x
        if {$x >= $clear + $track} break
    }
    set gp_x [expr {$gn_x - $track}]
    if {$gp_x < $clear} {error "classab: no room for the gp riser"}

    # place the power-down clamps right of the gn riser, NMOS over the lower channel and PMOS under the upper one
    # One NMOS instance holds the gn clamp, its foot and the vabn clamp on columns gn, gnfoot, vss and vabn.
    # One PMOS instance holds the vabp and gp clamps on columns vabp, vdd and gp. The lift sits on the gnfoot column.
    set enp_x [expr {$gn_x + 1.1}]
    set enb_x [expr {$vbn_x + 1.2}]
    classab_mos mclamp_n sg13_lv_nmos [expr {$gn_x + 1.4}] [expr {$vabn + 0.4}] 1 1 3
    classab_mos mclamp_p sg13_lv_pmos [expr {$gn_x + 1.4}] 0 1 2 2
    place_inst mclamp_p [inst_edge mclamp_p left] [expr {$vabp - 1.1 - [classab_height mclamp_p]}]
    classab_mos mlift_gn sg13_lv_pmos 0 0 1 1 1
    set gnfoot_x [lindex [inst_columns mclamp_n] 1]
    place_inst mlift_gn [expr {[inst_edge mlift_gn left] + $gnfoot_x - [lindex [inst_columns mlift_gn] 0]}] \
        [expr {[inst_edge mclamp_p bottom] - 1.4 - [classab_height mlift_gn]}]

    # wire the NMOS clamps: gn up to its line, gnfoot up to the lift, vss to the ring, vabn down to its line
    lassign [inst_columns mclamp_n] gn_col gnfoot_col vss_col vabn_col
    m2_drop $gn_col [inst_middle mclamp_n] $gn
    m3_line $gn [list $gn_x $gn_col]
    m2_run $gnfoot_col [inst_middle mclamp_n] [inst_middle mlift_gn]
    column_to_ring mclamp_n $vss_col bottom
    m2_drop $vabn_col [inst_middle mclamp_n] $vabn
    m3_line $vabn [list [lindex [inst_fingers mabn] end] $vabn_col]
    set ring_x [expr {[inst_edge mon_right right] + 1.1}]
    rect m1 [expr {$ring_x - 0.13}] 1.0 [expr {$ring_x + 0.13}] [inst_ring mclamp_n bottom]

    # wire the PMOS clamps: vabp up to its line, gp up to gp_high, vdd to the ring and the ring to the rail
    lassign [inst_columns mclamp_p] vabp_col vdd_col gp_col
    m2_drop $vabp_col [inst_middle mclamp_p] $vabp
    m3_line $vabp [list [lindex [inst_fingers mabp] end] $vabp_col]
    m2_drop $gp_col [inst_middle mclamp_p] $gp_high
    column_to_ring mclamp_p $vdd_col top
    classab_tie mclamp_p top [expr {$height - 1.0}] [classab_ring_xs mclamp_p 2]

    # wire the lift: drain on gnfoot, source and ring to vdd through the PMOS clamps' ring
    set lift_vdd [lindex [inst_columns mlift_gn] 1]
    column_to_ring mlift_gn $lift_vdd top
    set x [lindex [classab_ring_xs mlift_gn 2] 1]
    rect m1 [expr {$x - 0.13}] [inst_ring mlift_gn top] [expr {$x + 0.13}] [inst_ring mclamp_p bottom]

    # take the enable phases to their risers: enb from the NMOS clamps and the lift, enp from the PMOS clamps
    # and, along a metal3 line under the middle NMOS row, from the cut switch
    set enb_low [classab_gate_to_riser mclamp_n 2 top $enb_x]
    classab_gate_to_riser mlift_gn 0 bottom $enb_x
    classab_gate_to_riser mclamp_p 0 bottom $enp_x
    m3_line $enp_low [list $cut_gate $enp_x]
    via via3 $enp_x $enp_low

    # wire the output PMOS halves and their replica: drains to the out strap, sources to the vdd plate
    set middle [inst_middle mop_left]
    set gates {}
    foreach inst {mop_left mop_right} {
        set columns [inst_columns $inst]
        foreach x [classab_even $columns] {
            foreach dy {-1.9 -1.2 -0.5} {via via2 $x [expr {$middle + $dy}]}
        }
        foreach x [classab_odd $columns] {
            foreach dy {0.7 1.4 2.1} {via via2 $x [expr {$middle + $dy}]}
        }
        foreach k {1 5} {
            set x [lindex [inst_fingers $inst] $k]
            if {abs($x - $gp_x) > 0.8} {lappend gates $x}
        }
    }
    m2_drop $gates [inst_bar mop_left bottom] $gp_high 0.3
    set columns [inst_columns msp1]
    foreach dy {0.7 1.4 2.1} {via via2 [lindex $columns 1] [expr {$middle + $dy}]}
    diode_straps msp1 [lindex $columns 0] bottom
    m2_drop [lindex $columns 0] $middle $sp1
    m3_line $sp1 [concat $msp2_well [classab_odd [inst_columns msp2]] [lindex $columns 0]]
    set first [expr {[lindex [inst_columns mop_left] 0] - 0.2}]
    set last [expr {[lindex [inst_columns mop_right] end] + 0.2}]
    rect m3 $first [expr {$middle + 0.4}] $last [expr {$height - 0.3}]
    for {set x [expr {$first + 0.4}]} {$x <= $last - 0.4} {set x [expr {$x + 0.8}]} {via via2 $x [expr {$height - 1.4}]}
    foreach x [classab_odd [inst_columns msni]] {via via2 $x [expr {$height - 1.4}]}

    # join gp and gn from the floating sources to the output gates and the nulling resistors
    via via2 $gp_x $gp
    m2_drop $gp_x $gp $gp_high
    via via2 $gn_x $gn
    m2_drop $gn_x $gn $gn_low
    set rz1_x [lindex [inst_label rz1 R2] 0]
    m2_drop $rz1_x [lindex [inst_label rz1 R2] 1] $gp_high
    m3_line $gp_high [concat $gates $gp_x $rz1_x]
    set rz2_x [lindex [inst_label rz2 R2] 0]
    m2_drop $rz2_x [lindex [inst_label rz2 R2] 1] $gn_low
    m3_line $gn_low [concat [inst_fingers mon_left] [inst_fingers mon_right] $gn_x $rz2_x]

    # draw the floating source lines out to the port tracks
    set ports {}
    foreach net {lt lb gp gn} {lappend ports [expr {2.5 + [llength $ports] * $track}]}
    m3_line $lt [concat [lindex $ports 0] [classab_odd [inst_columns mrp]] [classab_even [inst_columns mrn]] [lindex [inst_fingers mrp] 3]]
    m3_line $lb [concat [lindex $ports 1] [classab_even [inst_columns mrp]] [classab_odd [inst_columns mrn]]]
    m3_line $gp [concat [lindex $ports 2] $gp_x]
    m3_line $gn [concat [lindex $ports 3] $gn_x]

    # draw the 2 um out path: strap through the PMOS halves, plate over the NMOS halves, bus between them
    rect m3 $first [expr {$middle - 2.2}] [expr {$bus + 2}] [expr {$middle - 0.2}]
    rect m3 [expr {[lindex [inst_columns mon_left] 0] - 0.2}] [expr {$out_low - 0.3}] [expr {$bus + 2}] [expr {$out_low + 1.7}]
    rect m3 $bus [expr {$out_low - 0.3}] [expr {$bus + 2}] [expr {$height - 3.0}]

    # join the top plates on TopMetal1 and bring them down to the out bus
    set contact 0.8
    set centre [expr {$height / 2}]
    rect m6 [expr {$plate - 2.6}] [expr {$low + $contact}] [expr {$plate + $contact}] [expr {$height - $low - $contact}]
    foreach row [list $low $high] {
        rect m6 [expr {$plate + $cap - $contact}] [expr {$row + $contact}] [expr {$plate + $cap + $contact}] [expr {$row + $cap - $contact}]
    }
    rect m5 [expr {$plate - 3.4}] [expr {$centre - 1}] [expr {$plate - 0.6}] [expr {$centre + 1}]
    rect via5 [expr {$plate - 1.9}] [expr {$centre - 0.4}] [expr {$plate - 1.1}] [expr {$centre + 0.4}]
    rect m4 $bus [expr {$centre - 1}] [expr {$plate - 0.6}] [expr {$centre + 1}]
    foreach dy {-0.5 0.5} {
        via via3 [expr {$bus + 0.5}] [expr {$centre + $dy}]
        via via3 [expr {$bus + 1.5}] [expr {$centre + $dy}]
        via via4 [expr {$plate - 3.0}] [expr {$centre + $dy}]
    }

    # join each row of bottom plates to its resistor through a metal5 tab
    # The tab stretches to stay on its row's bottom plate when the capacitors are drawn smaller.
    set cz1 [expr {$out_low + 2.7}]
    set x [lindex [inst_label rz1 R1] 0]
    m2_drop $x [lindex [inst_label rz1 R1] 1] $cz1
    set cz2 [lindex [inst_label rz2 R1] 1]
    via via2 [lindex [inst_label rz2 R1] 0] $cz2
    foreach {net x y row} [list cz1 $x $cz1 $low cz2 [lindex [inst_label rz2 R1] 0] $cz2 $high] {
        set reach [expr {min(max($y, $row + 1.0), $row + $cap - 1.0)}]
        via via3 $x $y
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$plate - 0.6}] [expr {$y + 0.25}]
        rect m5 [expr {$plate - 1.6}] [expr {min($y, $reach) - 1}] [expr {$plate + 0.1}] [expr {max($y, $reach) + 1}]
        via via4 [expr {$plate - 0.9}] $y
        net_label $net m4 [expr {$x + 1.0}] $y
    }

    # label the ports in cell order, then the inner nets
    port_riser lt [lindex $ports 0] $lt [expr {$lt - 0.25}] $height
    port_riser lb [lindex $ports 1] $lb [expr {$lb - 0.25}] $height
    port_riser gp [lindex $ports 2] $gp [expr {$gp - 0.25}] $height
    port_riser gn [lindex $ports 3] $gn [expr {$gn - 0.25}] $height
    port_riser out [expr {$bus + 1}] [expr {$height - 3.3}] [expr {$height - 3.55}] $height
    port_riser vbn $vbn_x $vbn [expr {$vbn - 0.25}] $height
    port_riser vbp $vbp_x $vbp [expr {$vbp - 0.25}] $height
    port_riser enb $enb_x $enb_low [expr {$enb_low - 0.25}] $height
    port_riser enp $enp_x $enp_low [expr {$enp_low - 0.25}] $height
    port_label vdd m2 [expr {$width / 2}] [expr {$height - 1.0}]
    port_label vss m2 [expr {$width / 2}] 1.0
    net_label sp1 m3 [expr {[lindex [inst_columns msp1] 0] - 1.0}] $sp1
    net_label vabp m3 [expr {$vabp_x + 1.0}] $vabp
    net_label vabn m3 [expr {$vabn_x + 1.0}] $vabn
    net_label sn1 m3 [expr {[lindex [inst_columns msn1] 0] - 1.0}] $sn1
    net_label spd m3 [expr {$spd_x + 1.0}] $sn1
    net_label gnfoot m2 $gnfoot_col [expr {([inst_middle mclamp_n] + [inst_middle mlift_gn]) / 2}]
}
