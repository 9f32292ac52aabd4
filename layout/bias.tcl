# Bias: beta multiplier reference, start-up, cascode-bias replicas, enable and power-down

# place a MOS with its guard ring and both gate bars, lower left corner at x y
proc bias_mos {name type x y w l nf args} {
    device $name $type [snap $x] [snap $y] w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 viagate 0 {*}$args
}

# place a row of MOS devices left to right from x, bottoms at y, each guard ring over one side of the last
# specs: {name type w l nf flip}. Where neighbours differ in width, the narrower one leaves the contacts off
# the shared side, so that no contact row partly overlaps another cell's. Returns the right edge.
proc bias_row {x y specs} {
    set count [llength $specs]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $specs $k] name type w l nf flip
        set left 1
        set right 1
        if {$k > 0 && [lindex $specs [expr {$k - 1}] 2] > $w} {set left 0}
        if {$k < $count - 1 && [lindex $specs [expr {$k + 1}] 2] > $w} {set right 0}
        if {$flip} {lassign [list $left $right] right left}
        bias_mos $name $type 0 $y $w $l $nf glc $left grc $right
        if {$flip} {
            select cell $name
            sideways
            select clear
        }
        place_inst $name $x $y
        set inset [expr {[lindex [inst_label $name B] 1] - [inst_edge $name bottom]}]
        set x [expr {[inst_edge $name right] - 2 * $inset}]
    }
    return [expr {$x + 2 * $inset}]
}

# vertical metal4 line at x from y1 to y2, with a via3 at each given y
proc bias_trunk {x y1 y2 ys} {
    rect m4 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.2}]
    foreach y $ys {via via3 $x $y}
}

# a gate contact on a finger's bar, with a metal2 drop to a via2 at y
proc bias_gate {inst finger side y} {
    set x [lindex [inst_fingers $inst] $finger]
    set bar [inst_bar $inst $side]
    pad_via1 $x $bar
    m2_drop $x $bar $y 0.3
    return $x
}

# a diffusion column up to a metal3 line at y that runs to a metal4 riser at x
proc column_to_riser {inst column y riser} {
    set x [lindex [inst_columns $inst] $column]
    m2_drop $x [inst_middle $inst] $y
    m3_line $y [list $x $riser]
    via via3 $riser $y
}

# metal1 link at x between two guard ring sides or a ring and a rail
proc bias_link {x y1 y2} {
    rect m1 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}


# via2 and via3 stacked on a column's metal2 at x y, so a metal4 line at x takes the column
proc bias_stack {x y} {
    via via2 $x $y
    via via3 $x $y
}

# tie a one-finger dummy to its guard ring: both columns and the gate bars
proc bias_dummy {inst} {
    lassign [inst_columns $inst] a b
    set columns [lsort -real [list $a $b]]
    set y [inst_middle $inst]
    rect m1 [inst_ring $inst left] [expr {$y - 0.4}] [lindex $columns 0] [expr {$y + 0.4}]
    rect m1 [lindex $columns 1] [expr {$y - 0.4}] [inst_ring $inst right] [expr {$y + 0.4}]
    set x [lindex [inst_fingers $inst] 0]
    rect m1 [expr {$x - 0.1}] [inst_bar $inst top] [expr {$x + 0.1}] [inst_ring $inst top]
    rect m1 [expr {$x - 0.1}] [inst_ring $inst bottom] [expr {$x + 0.1}] [inst_bar $inst bottom]
}

# label an inner net on a small patch of metal drawn in this cell, so the label has paint of its own
proc bias_name {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    net_label $net $layer $x $y
}

proc draw_bias {} {
    load bias
    set height 64.0
    set rail 2.0
    set left 2.0

    # --- placement ---

    # beta multiplier pair on the vss rail, K = 8: M1's two fingers between the halves of M2, which are
    # mirror images, so that both devices centre on M1's drain; a dummy finger at each end
    set right [bias_row $left 2.3 {
        {dn1 sg13_lv_nmos 4 2 1 0}
        {m2a sg13_lv_nmos 4 2 8 0}
        {m1 sg13_lv_nmos 4 2 2 0}
        {m2b sg13_lv_nmos 4 2 8 1}
        {dn2 sg13_lv_nmos 4 2 1 1}
    }]
    set width [snap [expr {$right + $left}]]

    # PMOS mirror units under the vdd rail, sharing source columns: M4, the M3 diode and M5 on pb,
    # M8's diode and M11 on vbp. Each unit is two fingers about one drain, the finest split that
    # two fingers allow, so each diode sits beside its copies. Then the PMOS replica: the three
    # series source fingers M17..M19 in one diffusion beside the replica cascode M10.
    set row [expr {$height - 2.3 - 10.1}]
    bias_row 9.0 $row {
        {dp1 sg13_lv_pmos 8 2 1 0}
        {mpb sg13_lv_pmos 8 2 6 0}
        {mvbp sg13_lv_pmos 8 2 4 0}
        {dp2 sg13_lv_pmos 8 2 1 1}
        {m1719 sg13_lv_pmos 8 2 3 0}
        {m10 sg13_lv_pmos 5 1 3 0}
    }

    # reference resistor: four straight 34.8 um segments, their rings overlapped into one, joined by
    # metal2 at alternate ends so that both ends of the chain sit at the bottom, nr over M2's sources
    # and the foot on vss. One instance of four (nx 4) would put the segments 0.48 um apart, closer
    # than EXTBlock's 0.31 um space allows once each is covered 0.18 um beyond.
    set x 0.3
    foreach inst {r1a r1b r1c r1d} {
        device $inst rppd $x 9.4 w 1 l 34.8 bar 0
        set inset [expr {[lindex [inst_label $inst B] 1] - [inst_edge $inst bottom]}]
        set x [expr {[inst_edge $inst right] - 2 * $inset}]
    }

    # NMOS replica: the cascode replica M12 (5u/1u fingers, as the summing cascodes) beside the four
    # series sink fingers M13..M16 in one diffusion; then the vbn diode M6 and its copies M7 and M9
    bias_row 10.0 11.6 {
        {m12 sg13_lv_nmos 5 1 3 0}
        {m1316 sg13_lv_nmos 4 4 4 0}
        {m6 sg13_lv_nmos 4 2 2 0}
        {m7 sg13_lv_nmos 4 2 2 0}
        {m9 sg13_lv_nmos 4 2 2 0}
    }

    # small NMOS: start-up MS3 and MS1, the clamps, the inverters' NMOS halves
    bias_row 10.0 24.5 {
        {ms3 sg13_lv_nmos 1 1 1 0}
        {ms1 sg13_lv_nmos 0.5 1 1 0}
        {mc3 sg13_lv_nmos 0.3 1 1 0}
        {mc2 sg13_lv_nmos 0.3 1 1 0}
        {mc4 sg13_lv_nmos 0.3 1 1 0}
        {mc5 sg13_lv_nmos 0.3 1 1 0}
        {mi1n sg13_lv_nmos 0.5 1 1 0}
        {mi2n sg13_lv_nmos 0.5 1 1 0}
    }

    # small PMOS over them, each inverter half and the clamps that share a gate line on one column
    set x [expr {[inst_edge mc3 left]}]
    bias_row $x 33.2 {
        {mh2 sg13_lv_pmos 0.5 1 1 0}
        {mc1 sg13_lv_pmos 1 1 1 0}
        {mc6 sg13_lv_pmos 1 1 1 0}
        {mc7 sg13_lv_pmos 1 1 1 0}
        {mi1p sg13_lv_pmos 3 1 1 0}
        {mi2p sg13_lv_pmos 3 1 1 0}
    }

    # M2's header in a well of its own on pb, right of the small rows
    bias_mos mh1 sg13_lv_pmos 37.5 24.5 8 0.5 2

    # start-up pull-up: MS2 under MS4, rings shared, under the mirror row
    # At w 0.15 the generator's gate bars come within 0.12 um of the column pads; 0.34 um from gate to
    # poly contact keeps metal1 apart.
    bias_mos ms2 sg13_lv_pmos 10 46.5 0.15 40 1 gate_to_polycont 0.34
    set inset [expr {[lindex [inst_label ms2 B] 1] - [inst_edge ms2 bottom]}]
    bias_mos ms4 sg13_lv_pmos 10 [expr {[inst_edge ms2 top] - 2 * $inset}] 0.15 40 1 gate_to_polycont 0.34

    # --- rails and supply ties ---

    supply_rails $width $height $rail

    # bottom row ring to vss, top row ring to vdd
    set ring [inst_ring m2a bottom]
    for {set x 3.0} {$x < $width - 3.0} {set x [expr {$x + 4.0}]} {bias_link $x 1.0 $ring}
    set ring [inst_ring mpb top]
    for {set x 10.0} {$x < [inst_edge m1719 right] - 1.0} {set x [expr {$x + 4.0}]} {bias_link $x $ring [expr {$height - 1.0}]}
    bias_link [expr {[inst_ring m10 right] - 0.6}] [inst_ring m10 top] [expr {$height - 1.0}]

    # middle NMOS rings down to the ring below: resistor and replica row to the bottom row, small row to the replica row
    foreach x {3.0 5.0} {bias_link $x [inst_ring dn1 top] [inst_ring r1a bottom]}
    foreach x {10.6 35.2 49.8} {bias_link $x [inst_ring m2a top] [inst_ring m12 bottom]}
    bias_link 10.6 [inst_ring m12 top] [inst_ring mc4 bottom]
    bias_link 20.3 [inst_ring m1316 top] [inst_ring mc4 bottom]

    # PMOS rings up: start-up pair to the mirror row, small row to the start-up pair
    # The wells are joined across the gap between the two upper rows.
    foreach x {14.0 45.0} {bias_link $x [inst_ring ms4 top] [inst_ring mpb bottom]}
    rect nwell [inst_edge ms4 left] [expr {[inst_edge ms4 top] - 0.5}] [inst_edge ms4 right] [expr {[inst_edge mpb bottom] + 0.5}]
    bias_link [expr {[inst_ring mi2p right] - 0.5}] [inst_ring mi2p top] [inst_ring ms2 bottom]

    # dummies to their rings
    foreach inst {dn1 dn2 dp1 dp2} {bias_dummy $inst}

    # --- beta multiplier ---

    # M1: drain to its gate bars, sources to the ring
    lassign [inst_columns m1] m1s1 m1d m1s2
    diode_straps m1 $m1d top
    foreach x [list $m1s1 $m1s2] {column_to_ring m1 $x bottom}

    # M2: sources (even columns) on the nr strap, drains (odd columns) on the m2d strap
    set nr_y [expr {[inst_middle m2a] - 1.0}]
    set m2d_y [expr {[inst_middle m2a] + 1.0}]
    set sources {}
    set drains {}
    foreach inst {m2a m2b} {
        foreach {s d} [inst_columns $inst] {
            lappend sources $s
            if {$d ne ""} {lappend drains $d}
        }
    }
    set r1_nr [inst_label r1a R2]
    strap [lsort -real $sources] $nr_y
    m3_line $nr_y [concat $sources [lindex $r1_nr 0]]
    strap [lsort -real $drains] $m2d_y
    net_label nr m3 [expr {[lindex $sources 0] + 1.2}] $nr_y
    net_label m2d m3 [expr {[lindex $drains 0] + 1.2}] $m2d_y

    # nr up to the first resistor segment on metal3
    lassign $r1_nr x y
    via via2 $x $y
    rect m3 [expr {$x - 0.15}] $nr_y [expr {$x + 0.15}] $y

    # the gate line nb1 over the bottom row, one contact on each gate bar
    set nb1_low [expr {[inst_edge m2a top] + 1.0}]
    set gates {}
    lappend gates [bias_gate m2a 7 top $nb1_low]
    lappend gates [bias_gate m1 0 top $nb1_low]
    lappend gates [bias_gate m2b 7 top $nb1_low]

    # --- reference resistor ---

    # join the segments: tops of 0 and 1, bottoms of 1 and 2, tops of 2 and 3
    foreach {a b head net} {r1a r1b R1 nr1 r1b r1c R2 nr2 r1c r1d R1 nr3} {
        lassign [inst_label $a $head] xa y
        lassign [inst_label $b $head] xb
        rect m2 [expr {$xa - 0.43}] [expr {$y - 0.185}] [expr {$xb + 0.43}] [expr {$y + 0.185}]
        net_label $net m2 [expr {($xa + $xb) / 2.0}] $y
    }
    # R1's lower end on vss: the last segment's foot to the resistor's ring
    lassign [inst_label r1d R2] x y
    pad_via1 $x [expr {[inst_ring r1d bottom] - 0.05}]
    m2_run $x [expr {[inst_ring r1d bottom] - 0.05}] $y 0.3

    # --- channel levels ---

    # over the replica row (C), between the small rows (T), between the small PMOS and the start-up pair (E)
    set c1 [expr {[inst_edge m12 top] + 0.9}]
    set c2 [expr {$c1 + 0.8}]
    set c3 [expr {$c2 + 0.8}]
    for {set k 1} {$k <= 7} {incr k} {set t$k [expr {[inst_edge ms3 top] + 0.4 + 0.8 * $k}]}
    set e1 [expr {[inst_edge mi1p top] + 0.9}]
    set e2 [expr {$e1 + 0.8}]
    set su $t1
    set nb1 $t2
    set enb $t3
    set pb $t4

    # --- metal4 verticals: the port risers and the inner trunks ---

    # risers over the mirror drains they take: vbn on M5, vbp on M8, vbnc on M11, vbpc on M10
    set mpb_columns [inst_columns mpb]
    set mvbp_columns [inst_columns mvbp]
    set nb1_x [lindex $mpb_columns 1]
    set pb_x [lindex $mpb_columns 3]
    set vbn_x [lindex $mpb_columns 5]
    set vbp_x [lindex $mvbp_columns 1]
    set vbnc_x [lindex $mvbp_columns 3]
    set vbpc_x [lindex [inst_columns m10] 1]
    # the enable risers between and beside them, 2 um or more apart centre to centre
    set en_x [snap [expr {$vbn_x - 2.05}]]
    set enb_x [snap [expr {($vbn_x + $vbp_x) / 2.0}]]
    set enp_x [snap [expr {($vbp_x + $vbnc_x) / 2.0}]]
    set su_x [lindex [inst_columns ms2] 0]
    set sh_x [expr {$su_x + 1.6}]
    set m2d_x [lindex [inst_columns mh1] 1]

    # --- mirror row ---

    set tap [expr {[inst_middle mpb] - 1.6}]
    foreach inst {mpb mvbp} {
        foreach {s d} [inst_columns $inst] {column_to_ring $inst $s top}
    }
    diode_straps mpb [lindex $mpb_columns 3] bottom
    diode_straps mvbp [lindex $mvbp_columns 1] bottom
    foreach x [list $nb1_x $pb_x $vbn_x $vbp_x $vbnc_x] {bias_stack $x $tap}

    # PMOS replica: M17 source to the ring, prep strap, both gate bars joined, M10 drains to the bar
    lassign [inst_columns m1719] vdd_col prep2_col prep1_col prep_col
    lassign [inst_columns m10] a b c d
    column_to_ring m1719 $vdd_col top
    diode_straps m10 [list $b $d] bottom
    set prep_y [expr {[inst_middle m10] - 1.8}]
    strap [list $prep_col $a $c] $prep_y
    net_label prep m3 [expr {($prep_col + $a) / 2.0}] $prep_y
    bias_name prep2 m2 $prep2_col [inst_middle m1719]
    bias_name prep1 m2 $prep1_col [inst_middle m1719]
    set bar [inst_bar m10 bottom]
    set xa [lindex [inst_fingers m1719] end]
    set xb [lindex [inst_fingers m10] 0]
    foreach x [list $xa $xb] {
        pad_via1 $x $bar
        via via2 $x $bar
    }
    m3_line $bar [list $xa $xb]
    bias_stack $vbpc_x [expr {[inst_middle m10] + 1.3}]

    # --- start-up pull-up ---

    # fill the columns' pads to metal1 area
    foreach inst {ms2 ms4} {
        foreach x [inst_columns $inst] {
            rect m1 [expr {$x - 0.19}] [expr {[inst_middle $inst] - 0.15}] [expr {$x + 0.19}] [expr {[inst_middle $inst] + 0.15}]
        }
    }
    lassign [inst_columns ms2] su_col ms_col
    # ms: MS2's source up to MS4's drain, MS4 a diode
    m2_run $ms_col [inst_middle ms2] [inst_middle ms4] 0.3
    diode_straps ms4 $ms_col top
    net_label ms m2 $ms_col [expr {([inst_middle ms2] + [inst_middle ms4]) / 2.0}]
    # su: MS2's drain onto the su trunk
    bias_stack $su_col [inst_middle ms2]
    # sh: MS4's source to the sh trunk
    set y [inst_middle ms4]
    via via2 $su_col $y
    m3_line $y [list $su_col $sh_x]
    via via3 $sh_x $y
    # MS2's gate on nb1
    set x $nb1_x
    set y [expr {[inst_edge ms2 bottom] - 0.4}]
    pad_via1 $x [inst_bar ms2 bottom]
    m2_drop $x [inst_bar ms2 bottom] $y 0.3
    via via3 $x $y

    # --- replica and diode row ---

    # M12: drains to its gate bar, sources and the first sink finger on the nrep strap
    lassign [inst_columns m12] a b c d
    diode_straps m12 [list $a $c] top
    set nrep_y [expr {[inst_middle m1316] - 1.4}]
    lassign [inst_columns m1316] n0 n1 n2 n3 n4
    strap [list $b $d $n0] $nrep_y
    net_label nrep m3 [expr {($d + $n0) / 2.0}] $nrep_y
    bias_name nrep1 m2 $n1 [inst_middle m1316]
    bias_name nrep2 m2 $n2 [inst_middle m1316]
    bias_name nrep3 m2 $n3 [inst_middle m1316]
    column_to_ring m1316 $n4 bottom
    # vbnc line over the replica: both gate bars to the vbnc riser
    set xs [list [bias_gate m12 0 top $c1] [bias_gate m1316 1 top $c1] $vbnc_x]
    m3_line $c1 $xs
    via via3 $vbnc_x $c1
    # M6 a diode; M6, M7 and M9 sources to the ring; their gates on the vbn line
    foreach inst {m6 m7 m9} {
        lassign [inst_columns $inst] s d s2
        foreach x [list $s $s2] {column_to_ring $inst $x bottom}
    }
    diode_straps m6 [lindex [inst_columns m6] 1] top
    set xs [list $vbn_x [bias_gate m6 1 top $c2] [bias_gate m7 0 top $c2] [bias_gate m9 0 top $c2]]
    m3_line $c2 $xs
    via via3 $vbn_x $c2
    # M7's drain to the vbp riser, M9's drain to the vbpc riser
    column_to_riser m7 1 $c3 $vbp_x
    column_to_riser m9 1 $c1 $vbpc_x

    # --- small rows ---

    # fill the 0.3 um clamps' column pads to metal1 area, clear of their gate bars
    foreach inst {mc2 mc3 mc4 mc5} {
        foreach x [inst_columns $inst] {
            rect m1 [expr {$x - 0.21}] [expr {[inst_middle $inst] - 0.11}] [expr {$x + 0.21}] [expr {[inst_middle $inst] + 0.11}]
        }
    }

    # sources to the rings: NMOS to vss below, PMOS to vdd above
    foreach inst {ms3 ms1 mc3 mc2 mc4 mc5 mi1n mi2n} {column_to_ring $inst [lindex [inst_columns $inst] 1] bottom}
    foreach inst {mh2 mc1 mc6 mc7 mi1p mi2p} {column_to_ring $inst [lindex [inst_columns $inst] 1] top}

    # su: MS3's and MC3's drains, on the su trunk
    set xs [list $su_x]
    foreach inst {ms3 mc3} {
        set x [lindex [inst_columns $inst] 0]
        m2_drop $x [inst_middle $inst] $su
        lappend xs $x
    }
    m3_line $su $xs
    via via3 $su_x $su
    net_label su m3 [expr {$su_x + 1.0}] $su

    # MS1's gate on su
    bias_gate ms1 0 top $su

    # nb1: MS3's gate and MC2's drain, on the nb1 trunk
    set xs [list [bias_gate ms3 0 top $nb1] $nb1_x]
    set x [lindex [inst_columns mc2] 0]
    m2_drop $x [inst_middle mc2] $nb1
    lappend xs $x
    m3_line $nb1 $xs
    via via3 $nb1_x $nb1

    # pb: MS1's and MC1's drains and MH1's sources and well, on the pb trunk
    set xs [list $pb_x]
    set x [lindex [inst_columns ms1] 0]
    m2_drop $x [inst_middle ms1] $pb
    lappend xs $x
    set x [lindex [inst_columns mc1] 0]
    m2_drop $x [inst_middle mc1] $pb
    lappend xs $x
    lassign [inst_columns mh1] a b c
    foreach x [list $a $c] {via via2 $x $pb}
    lappend xs $a $c
    column_to_ring mh1 $a bottom
    m3_line $pb $xs
    via via3 $pb_x $pb
    net_label pb m3 [expr {$pb_x + 1.0}] $pb

    # vbn, vbnc: clamp drains MC4 and MC5 to their risers
    column_to_riser mc4 0 $t1 $vbn_x
    column_to_riser mc5 0 $t2 $vbnc_x

    # vbp, vbpc: clamp drains MC6 and MC7 to their risers
    column_to_riser mc6 0 $t5 $vbp_x
    column_to_riser mc7 0 $t6 $vbpc_x

    # inverters: drains and gates joined on one metal2 column each, NMOS top to PMOS bottom
    foreach {n p} {mi1n mi1p mi2n mi2p} {
        set x [lindex [inst_columns $n] 0]
        m2_run $x [inst_middle $n] [inst_middle $p]
        set g [lindex [inst_fingers $n] 0]
        pad_via1 $g [inst_bar $n top]
        pad_via1 $g [inst_bar $p bottom]
        m2_run $g [inst_bar $n top] [inst_bar $p bottom] 0.3
    }
    lassign [inst_columns mi1n] enb_col
    lassign [inst_fingers mi1n] en_col
    lassign [inst_columns mi2n] enp_col
    lassign [inst_fingers mi2n] enb_gate

    # en: the first inverter's gates to the en riser, on the top level, free over that span
    via via2 $en_col $t7
    m3_line $t7 [list $en_col $en_x]
    via via3 $en_x $t7

    # enp: the second inverter's drains to the enp riser
    via via2 $enp_col $t1
    m3_line $t1 [list $enp_col $enp_x]
    via via3 $enp_x $t1

    # enb: the first inverter's drains, the second's gates, the NMOS clamps' gates and MH2's gate
    set xs [list $enb_col $enb_gate $enb_x]
    foreach x [list $enb_col $enb_gate] {via via2 $x $enb}
    via via3 $enb_x $enb
    set mc3_gate [lindex [inst_fingers mc3] 0]
    pad_via1 $mc3_gate [inst_bar mc3 top]
    pad_via1 $mc3_gate [inst_bar mh2 bottom]
    m2_run $mc3_gate [inst_bar mc3 top] [inst_bar mh2 bottom] 0.3
    lappend xs $mc3_gate
    # MH2's and MC3's gates on enb
    via via2 $mc3_gate $enb
    # MC2's gate on enb
    bias_gate mc2 0 top $enb
    foreach inst {mc4 mc5} {lappend xs [bias_gate $inst 0 top $enb]}
    m3_line $enb $xs

    # enp: PMOS clamp gates MC1, MC6, MC7 above the small PMOS row
    set xs [list $enp_x]
    foreach inst {mc1 mc6 mc7} {lappend xs [bias_gate $inst 0 top $e1]}
    m3_line $e1 $xs
    via via3 $enp_x $e1

    # sh: MH2's drain up to the sh trunk
    column_to_riser mh2 0 $e2 $sh_x
    net_label sh m3 [expr {($x + $sh_x) / 2.0}] $e2

    # MH1: drain on the m2d trunk, gate up to the enb riser
    set y [expr {[inst_middle mh1] - 3.0}]
    bias_stack $m2d_x $y
    set g [lindex [inst_fingers mh1] 0]
    set bar [inst_bar mh1 top]
    rect m1 [expr {$g - 0.15}] [expr {$bar - 0.105}] [expr {$g + 0.15}] [expr {$bar + 0.105}]
    rect via1 [expr {$g - 0.1}] [expr {$bar - 0.1}] [expr {$g + 0.1}] [expr {$bar + 0.1}]
    rect m2 [expr {$g - 0.1}] [expr {$bar - 0.15}] [expr {$g + 0.1}] $e2
    via via2 $g $e2
    m3_line $e2 [list $enb_x $g]
    via via3 $enb_x $e2

    # nb1 low line on the bottom row's gates, trunk at nb1_x
    m3_line $nb1_low [concat $gates $nb1_x]
    net_label nb1 m3 [expr {$nb1_x + 1.0}] $nb1_low

    # --- metal4 ---

    bias_trunk $nb1_x $nb1_low $tap [list $nb1_low $nb1 $tap]
    bias_trunk $pb_x $pb $tap [list $pb]
    bias_trunk $su_x $su [inst_middle ms2] {}
    bias_trunk $sh_x $e2 [inst_middle ms4] {}
    bias_trunk $m2d_x $m2d_y [expr {[inst_middle mh1] - 3.0}] [list $m2d_y]

    # ports in cell order, each from its lowest connection to the top edge
    port_riser vbn $vbn_x $c2 [expr {$c2 - 0.25}] $height
    port_riser vbnc $vbnc_x $c1 [expr {$c1 - 0.25}] $height
    port_riser vbp $vbp_x $c3 [expr {$c3 - 0.25}] $height
    port_riser vbpc $vbpc_x $c1 [expr {$c1 - 0.25}] $height
    port_riser en $en_x $t7 [expr {$t7 - 0.25}] $height
    port_riser enb $enb_x $enb [expr {$enb - 0.25}] $height
    port_riser enp $enp_x $t1 [expr {$t1 - 0.25}] $height
    port_label vdd m2 [expr {$width / 2}] [expr {$height - 1.0}]
    port_label vss m2 [expr {$width / 2}] 1.0
    puts "bias: $width um wide, $height um tall"
    foreach net {vbn vbnc vbp vbpc en enb enp} {puts "bias: riser $net at x [set ${net}_x]"}
}
