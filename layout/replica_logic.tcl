# sram16x16 replica logic: replica wordline driver, rwl loads, detector,
# sen_replica NAND2 and driver, close_b NAND3, one column wide. It sits where
# a column has its sense amplifier and write driver, and carries their metal3
# lines at the same heights.

# instance of a cell with its lower-left corner at (x, y)
proc place_at {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select clear
}

proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14} $kind]
    via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 track at x from y1 to y2, either way round
proc track {x y1 y2} {
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect metal2 [expr {$x - 0.07}] [expr {$y1 - 0.13}] [expr {$x + 0.07}] [expr {$y2 + 0.13}]
}

# NAND rows as their own cells, with their rails
proc draw_logic_row {cell height args} {
    load $cell
    set pads [nand_row 1.58 {*}$args]
    rect m1 0 0 4.70 0.26
    rect m1 0 [dict get $pads y_rail] 4.70 $height
    return $pads
}

# rails: metal3 lines {name y1 y2} to carry across at their heights;
# wldrv_pads: what draw_wldrv returned
proc draw_replica_logic {height rails wldrv_pads} {
    set width 4.80
    set x_row 0.05

    # the wordline driver and the two NAND rows, from the bottom
    # The sen_replica driver is two fingers of 1.5 and 3.0, which makes the
    # sense row 1.74 um taller than the NAND2 needs.
    set sense_height 5.96
    set close_pads [draw_logic_row replica_close 3.56 1.26 {0.84 0.84 0.84} 3.56]
    set sense_pads [draw_logic_row replica_sense $sense_height 1.26 {0.84 0.84} $sense_height {1.5 3.0}]
    load replica_logic
    set rows [dict create xrwl 0.35 xclose 3.60 xsense 7.51]
    set row_heights [dict create xrwl 2.90 xclose 3.56 xsense $sense_height]
    dict for {row cell} {xrwl wldrv xclose replica_close xsense replica_sense} {
        place_at $cell $row $x_row [dict get $rows $row]
    }
    set y_sense [dict get $rows xsense]

    # Input tracks stand over the wldrv's pads, which the NAND rows share.
    set x_self [expr {$x_row + [dict get $close_pads a]}]
    set x_sae [expr {$x_row + [dict get $close_pads b]}]
    set x_c [expr {$x_row + [dict get $close_pads c]}]
    set x_sen [expr {$x_row + [dict get $sense_pads drain]}]
    set x_rwl 3.15
    set x_close 0.62
    set x_vss 0.24
    set x_vdd 4.56
    set y_gate(xrwl) [expr {[dict get $rows xrwl] + [dict get $wldrv_pads y_gate]}]
    set y_gate(xclose) [expr {[dict get $rows xclose] + [dict get $close_pads y_gate]}]
    set y_gate(xsense) [expr {$y_sense + [dict get $sense_pads y_gate]}]

    # rwl loads: three gates on one diffusion, every terminal but the gate at vdd
    set y_loads [expr {$y_sense + $sense_height + 0.30}]
    set y_load_centre [expr {$y_loads + 0.60 + 1.50}]
    foreach name {xrwlc0 xrwlc1 xrwlc2} step {0 1 2} {
        channel_fet pfet $name 3.0 1.0 [expr {1.11 + 1.29 * $step}] $y_load_centre botc 1
    }
    set load_strips {0.465 1.755 3.045 4.335}
    set y_load_gates [expr {$y_loads + 0.28}]
    rect li 0.61 [expr {$y_load_gates - 0.085}] 4.19 [expr {$y_load_gates + 0.085}]
    m1_pad $x_rwl $y_load_gates

    # its well tap across the top, under the strips and the vdd rail
    set y_load_tap [expr {$y_loads + 3.60 + 0.475}]
    rect nsd 0.32 [expr {$y_load_tap - 0.205}] 4.48 [expr {$y_load_tap + 0.205}]
    rect nsc 0.43 [expr {$y_load_tap - 0.085}] 4.37 [expr {$y_load_tap + 0.085}]
    rect li 0.35 [expr {$y_load_tap - 0.085}] 4.45 [expr {$y_load_tap + 0.085}]
    foreach x $load_strips {
        rect li [expr {$x - 0.085}] [expr {$y_loads + 3.58}] [expr {$x + 0.085}] $y_load_tap
        via mcon [expr {$x - 0.085}] [expr {$y_load_tap - 0.085}] [expr {$x + 0.085}] [expr {$y_load_tap + 0.085}]
    }
    rect m1 $x_row [expr {$y_load_tap - 0.145}] [expr {$width - $x_row}] [expr {$y_load_tap + 0.145}]
    set y_loads_top [expr {$y_load_tap + 0.40}]
    rect nwell 0.05 [expr {$y_sense + $sense_height}] 4.66 $y_loads_top

    # detector, an inverter on rbl below the precharge, whose well keeps 0.7 um
    # clear of the top edge for the precharge's own
    set y_detector [expr {$height - 0.70 - 3.56}]
    set x_detector 1.10
    set n_top [expr {$y_detector + 0.62}]
    set p_top [expr {$n_top + 0.66 + 1.68}]
    channel_fet nfet xdetn 0.42 0.15 $x_detector [expr {$y_detector + 0.41}]
    channel_fet pfet xdetp 1.68 0.15 $x_detector [expr {$p_top - 0.84}]
    rect nwell 0.30 [expr {$n_top + 0.34}] 3.40 [expr {$y_detector + 3.56}]
    set y_detector_gate [expr {$n_top + 0.34}]
    set x_rbl 0.90
    rect poly [expr {$x_detector - 0.075}] $n_top [expr {$x_detector + 0.075}] [expr {$p_top - 1.68}]
    poly_contact $x_rbl $y_detector_gate
    m1_pad $x_rbl $y_detector_gate
    set x_fired_strip [expr {$x_detector + 0.22}]
    rect li [expr {$x_fired_strip - 0.085}] [expr {$n_top - 0.02}] [expr {$x_fired_strip + 0.085}] [expr {$p_top - 1.66}]
    set y_fired [expr {$y_detector + 0.53}]
    via mcon [expr {$x_fired_strip - 0.085}] [expr {$y_fired - 0.085}] [expr {$x_fired_strip + 0.085}] [expr {$y_fired + 0.085}]
    rect m1 [expr {$x_fired_strip - 0.145}] [expr {$y_fired - 0.115}] [expr {$x_c + 0.145}] [expr {$y_fired + 0.115}]
    set x_strip [expr {$x_detector - 0.22}]
    rect li [expr {$x_strip - 0.085}] [expr {$y_detector + 0.045}] [expr {$x_strip + 0.085}] [expr {$y_detector + 0.22}]
    via mcon [expr {$x_strip - 0.085}] [expr {$y_detector + 0.045}] [expr {$x_strip + 0.085}] [expr {$y_detector + 0.215}]
    rect li [expr {$x_strip - 0.085}] [expr {$p_top - 0.02}] [expr {$x_strip + 0.085}] [expr {$y_detector + 3.52}]
    via mcon [expr {$x_strip - 0.085}] [expr {$y_detector + 3.35}] [expr {$x_strip + 0.085}] [expr {$y_detector + 3.52}]

    # detector taps, right of the fired via
    set x_tap 3.00
    set y_ptap [expr {$y_detector + 0.41}]
    rect psd [expr {$x_tap - 0.095}] [expr {$y_ptap - 0.205}] [expr {$x_tap + 0.095}] [expr {$y_ptap + 0.205}]
    rect psc [expr {$x_tap - 0.085}] [expr {$y_ptap - 0.085}] [expr {$x_tap + 0.085}] [expr {$y_ptap + 0.085}]
    rect li [expr {$x_tap - 0.085}] [expr {$y_detector + 0.045}] [expr {$x_tap + 0.085}] [expr {$y_ptap + 0.165}]
    via mcon [expr {$x_tap - 0.085}] [expr {$y_detector + 0.045}] [expr {$x_tap + 0.085}] [expr {$y_detector + 0.215}]
    set y_ntap [expr {$p_top - 0.40}]
    rect nsd [expr {$x_tap - 0.095}] [expr {$y_ntap - 0.205}] [expr {$x_tap + 0.095}] [expr {$y_ntap + 0.205}]
    rect nsc [expr {$x_tap - 0.085}] [expr {$y_ntap - 0.085}] [expr {$x_tap + 0.085}] [expr {$y_ntap + 0.085}]
    rect li [expr {$x_tap - 0.085}] [expr {$y_ntap - 0.165}] [expr {$x_tap + 0.085}] [expr {$y_detector + 3.52}]
    via mcon [expr {$x_tap - 0.085}] [expr {$y_detector + 3.35}] [expr {$x_tap + 0.085}] [expr {$y_detector + 3.52}]
    rect m1 $x_row $y_detector [expr {$width - $x_row}] [expr {$y_detector + 0.26}]
    rect m1 $x_row [expr {$y_detector + 3.30}] [expr {$width - $x_row}] [expr {$y_detector + 3.56}]
    dict set rows xdetector $y_detector
    dict set row_heights xdetector 3.56

    # metal3 lines at the column's heights
    foreach line $rails {
        lassign $line name y1 y2
        rect metal3 0 $y1 $width $y2
    }

    # Supplies: a metal2 column each, on every row rail and every metal3 line of
    # its net. The wldrv's vdd rail stops short of its right edge, so it is
    # carried on to the vdd column here.
    rect m1 4.35 [expr {[dict get $rows xrwl] + [dict get $wldrv_pads y_rail]}] [expr {$width - $x_row}] [expr {[dict get $rows xrwl] + 2.90}]
    rect metal2 [expr {$x_vss - 0.10}] 0 [expr {$x_vss + 0.10}] $height
    rect metal2 [expr {$x_vdd - 0.10}] 0 [expr {$x_vdd + 0.10}] $height
    dict for {row y} $rows {
        via_at via1 $x_vss [expr {$y + 0.13}]
        via_at via1 $x_vdd [expr {$y + [dict get $row_heights $row] - 0.13}]
    }
    via_at via1 $x_vdd $y_load_tap
    foreach line $rails {
        lassign $line name y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        switch $name {
            vss {via_at via2 $x_vss $y}
            vdd {via_at via2 $x_vdd $y}
        }
    }

    # phase lines down to the rows
    set y_sen [expr {$y_sense + [dict get $sense_pads y_drain]}]
    set reach [dict create self_timed [list $x_self $y_gate(xrwl) $y_gate(xclose)] \
        sae [list $x_sae $y_gate(xrwl) $y_gate(xsense)] \
        sen_replica [list $x_sen $y_sen $y_sen]]
    foreach line $rails {
        lassign $line name y1 y2
        if {![dict exists $reach $name]} {
            continue
        }
        lassign [dict get $reach $name] x low high
        set y [expr {($y1 + $y2) / 2.0}]
        via_at via2 $x $y
        dict set reach $name [list $x [tcl::mathfunc::min $low $y] [tcl::mathfunc::max $high $y]]
    }
    dict for {name span} $reach {
        lassign $span x low high
        track $x $low $high
    }
    foreach row {xrwl xclose} {
        via_at via1 $x_self $y_gate($row)
    }
    foreach row {xrwl xclose xsense} {
        via_at via1 $x_sae $y_gate($row)
    }

    # sen_replica leaves the driver's drain in the NMOS row
    via mcon [expr {$x_sen - 0.085}] [expr {$y_sen - 0.085}] [expr {$x_sen + 0.085}] [expr {$y_sen + 0.085}]
    rect m1 [expr {$x_sen - 0.145}] [expr {$y_sen - 0.145}] [expr {$x_sen + 0.145}] [expr {$y_sen + 0.145}]
    via_at via1 $x_sen $y_sen

    # fired, from the detector down to both NANDs
    track $x_c $y_gate(xclose) $y_fired
    foreach row {xclose xsense} {
        via_at via1 $x_c $y_gate($row)
    }
    via_at via1 $x_c $y_fired

    # en_row up from the bottom edge to the wordline driver
    track $x_c 0.13 $y_gate(xrwl)
    via_at via1 $x_c $y_gate(xrwl)

    # close_b from the NAND3 output down to the bottom edge
    set y_close [expr {[dict get $rows xclose] + [dict get $close_pads y_out]}]
    rect m1 [expr {$x_close - 0.145}] [expr {$y_close - 0.115}] [expr {$x_row + 1.58 - 0.44 + 0.22}] [expr {$y_close + 0.115}]
    via_at via1 $x_close $y_close
    track $x_close 0.13 $y_close

    # rwl from the driver's wl up through the loads to the top edge
    set y_wl [expr {[dict get $rows xrwl] + 0.86}]
    rect m1 [expr {$x_rwl - 0.145}] [expr {$y_wl - 0.115}] 3.80 [expr {$y_wl + 0.115}]
    via_at via1 $x_rwl $y_wl
    via_at via1 $x_rwl $y_load_gates
    track $x_rwl $y_wl [expr {$height - 0.13}]

    # rbl from the top edge, where the precharge's bl track starts, to the detector
    via_at via1 $x_rbl $y_detector_gate
    rect metal2 0.76 [expr {$y_detector_gate - 0.13}] 1.04 $height

    return [dict create \
        rwl [list metal2 [expr {$x_rwl - 0.07}] $y_wl [expr {$x_rwl + 0.07}] $y_load_gates] \
        fired [list metal2 [expr {$x_c - 0.07}] $y_gate(xsense) [expr {$x_c + 0.07}] $y_fired] \
        en_row [list metal2 [expr {$x_c - 0.07}] 0 [expr {$x_c + 0.07}] 0.40] \
        close_b [list metal2 [expr {$x_close - 0.07}] 0 [expr {$x_close + 0.07}] 0.40]]
}
