# sram16x16 wordline driver, one bitcell row tall, and the NAND rows of the
# replica's logic, drawn alike

# NAND2 or NAND3 with an optional two-finger inverter after it, NMOS below and
# PMOS above, in the cell that is loaded. Inputs from the vss end of the stack:
# a (NAND3 only), b, c. The first two share a diffusion 0.44 um apart and c
# stands 1.00 um after b. Returns the x of each input pad and of the outputs.
# An inverter NMOS wider than the NAND's pushes the gap and the PMOS up, and
# its gates are then joined above its own diffusion.
proc nand_row {x_b n_width p_widths height {driver {}} {stacked 0}} {
    set three [expr {[llength $p_widths] == 3}]
    set x_a [expr {$x_b - 0.44}]
    set x_c [expr {$x_b + 1.00}]
    set x_drive [expr {$x_c + 1.00}]
    set x_drive2 [expr {$x_drive + 0.44}]
    set x_tap [expr {($three ? $x_a : $x_b) - 0.73}]
    lassign [lrange $p_widths end-1 end] p_b p_c
    set p_a [lindex $p_widths 0]
    lassign $driver n_drive p_drive

    # NMOS bottoms and PMOS tops line up. The gap holds the gate contacts and
    # keeps the kit's PMOS well, which reaches 0.31 um below its diffusion,
    # 0.34 um from the NMOS.
    # A row that is stacked upside down on its neighbours keeps its NMOS
    # poly ends 0.13 um and its rail contacts 0.095 um from the edges, half
    # the poly and mcon spacings, on rails 0.30 um wide.
    set n_bottom [expr {$stacked ? 0.26 : 0.20}]
    set edge [expr {$stacked ? 0.095 : 0.045}]
    set rail [expr {$stacked ? 0.30 : 0.26}]
    set n_top [expr {$n_bottom + $n_width}]
    set gap_bottom [expr {$n_bottom + [tcl::mathfunc::max $n_width {*}[lrange $driver 0 0]]}]
    set p_tallest [tcl::mathfunc::max {*}$p_widths {*}[lrange $driver 1 1]]
    set p_top [expr {$gap_bottom + 0.66 + $p_tallest}]
    set y_gate [expr {$n_top + 0.28}]
    set y_drive_gate [expr {$gap_bottom + 0.28}]
    set y_rail [expr {$height - $rail}]
    set n_centre [expr {$n_bottom + $n_width / 2.0}]

    # pull-down stack, c next to the output
    if {$three} {
        channel_fet nfet xna $n_width 0.15 $x_a $n_centre
    }
    channel_fet nfet xnb $n_width 0.15 $x_b $n_centre
    channel_fet nfet xnc $n_width 0.15 $x_c $n_centre

    # pull-ups: vdd, a, out, b, vdd on one diffusion (b alone: vdd, b, out), then c
    if {$three} {
        channel_fet pfet xpa $p_a 0.15 $x_a [expr {$p_top - $p_a / 2.0}]
    }
    channel_fet pfet xpb $p_b 0.15 $x_b [expr {$p_top - $p_b / 2.0}]
    channel_fet pfet xpc $p_c 0.15 $x_c [expr {$p_top - $p_c / 2.0}]

    rect nwell 0 [expr {$gap_bottom + 0.34}] [expr {($driver eq "" ? $x_c : $x_drive2) + 0.545}] $height

    # taps
    rect psd [expr {$x_tap - 0.095}] 0.30 [expr {$x_tap + 0.095}] 0.71
    rect psc [expr {$x_tap - 0.085}] 0.42 [expr {$x_tap + 0.085}] 0.59
    rect li [expr {$x_tap - 0.085}] $edge [expr {$x_tap + 0.085}] 0.67
    set y_ntap [expr {$p_top - 0.35}]
    rect nsd [expr {$x_tap - 0.095}] [expr {$y_ntap - 0.205}] [expr {$x_tap + 0.095}] [expr {$y_ntap + 0.205}]
    rect nsc [expr {$x_tap - 0.085}] [expr {$y_ntap - 0.085}] [expr {$x_tap + 0.085}] [expr {$y_ntap + 0.085}]
    rect li [expr {$x_tap - 0.085}] [expr {$y_ntap - 0.165}] [expr {$x_tap + 0.085}] [expr {$height - $edge}]

    # gates through the gap, each with its contact beside the line
    set lines [list $x_b [expr {$p_top - $p_b}] $x_c [expr {$p_top - $p_c}]]
    if {$three} {
        lappend lines $x_a [expr {$p_top - $p_a}]
    }
    if {$driver ne ""} {
        lappend lines $x_drive [expr {$p_top - $p_drive}] $x_drive2 [expr {$p_top - $p_drive}]
    }
    foreach {x p_start} $lines {
        set n_end [expr {$x >= $x_drive ? $n_bottom + $n_drive : $n_top}]
        rect poly [expr {$x - 0.075}] $n_end [expr {$x + 0.075}] $p_start
    }
    set pads [dict create b [expr {$x_b + 0.09}] c [expr {$x_c - 0.20}]]
    if {$three} {
        dict set pads a [expr {$x_a - 0.09}]
    }
    dict for {input x} $pads {
        poly_contact $x $y_gate
        m1_pad $x $y_gate
    }

    # the node between b and c, across to the c device
    rect li [expr {$x_b + 0.135}] 0.35 [expr {$x_c - 0.135}] 0.52

    # output: the c drains joined through the gap, and the b side pull-up on metal1
    set x_out [expr {$x_c + 0.22}]
    rect li [expr {$x_out - 0.085}] [expr {$n_top - 0.02}] [expr {$x_out + 0.085}] [expr {$p_top - $p_c + 0.02}]
    set y_out [expr {$p_top - 0.205}]
    set x_shared [expr {$three ? $x_a + 0.22 : $x_b + 0.22}]
    foreach x [list $x_shared $x_out] {
        via mcon [expr {$x - 0.085}] [expr {$y_out - 0.085}] [expr {$x + 0.085}] [expr {$y_out + 0.085}]
    }
    rect m1 [expr {$x_shared - 0.145}] [expr {$y_out - 0.115}] [expr {$x_out + 0.145}] [expr {$y_out + 0.115}]

    # supplies: sources up or down to the rails
    set vdd_strips [list [expr {$x_c - 0.22}] $x_tap]
    set vss_strips [list $x_tap]
    if {$three} {
        lappend vdd_strips [expr {$x_a - 0.22}] [expr {$x_b + 0.22}]
        lappend vss_strips [expr {$x_a - 0.22}]
    } else {
        lappend vdd_strips [expr {$x_b - 0.22}]
        lappend vss_strips [expr {$x_b - 0.22}]
    }

    # inverter, two fingers on each side sharing the drain, its gates
    # contacted beside the first finger and fed from the NAND output in the gap
    if {$driver ne ""} {
        set n_centre [expr {$n_bottom + $n_drive / 2.0}]
        set p_centre [expr {$p_top - $p_drive / 2.0}]
        channel_fet nfet xdrn1 $n_drive 0.15 $x_drive $n_centre
        channel_fet nfet xdrn2 $n_drive 0.15 $x_drive2 $n_centre
        channel_fet pfet xdrp1 $p_drive 0.15 $x_drive $p_centre
        channel_fet pfet xdrp2 $p_drive 0.15 $x_drive2 $p_centre
        poly_contact [expr {$x_drive - 0.30}] $y_drive_gate
        rect poly [expr {$x_drive - 0.30}] [expr {$y_drive_gate - 0.165}] [expr {$x_drive2 + 0.075}] [expr {$y_drive_gate + 0.165}]
        rect li [expr {$x_out - 0.085}] [expr {$y_drive_gate - 0.085}] [expr {$x_drive - 0.135}] [expr {$y_drive_gate + 0.085}]
        set x_drain [expr {$x_drive + 0.22}]
        rect li [expr {$x_drain - 0.085}] [expr {$n_bottom + $n_drive - 0.02}] [expr {$x_drain + 0.085}] [expr {$p_top - $p_drive + 0.02}]
        lappend vdd_strips [expr {$x_drive - 0.22}] [expr {$x_drive2 + 0.22}]
        lappend vss_strips [expr {$x_drive - 0.22}] [expr {$x_drive2 + 0.22}]
        dict set pads drain $x_drain
        dict set pads y_drain $n_centre
    }
    foreach x $vdd_strips {
        rect li [expr {$x - 0.085}] [expr {$p_top - 0.02}] [expr {$x + 0.085}] [expr {$height - $edge}]
        via mcon [expr {$x - 0.085}] [expr {$height - $edge - 0.17}] [expr {$x + 0.085}] [expr {$height - $edge}]
    }
    foreach x $vss_strips {
        rect li [expr {$x - 0.085}] $edge [expr {$x + 0.085}] [expr {$n_bottom + 0.02}]
        via mcon [expr {$x - 0.085}] $edge [expr {$x + 0.085}] [expr {$edge + 0.17}]
    }
    dict set pads out $x_out
    dict set pads y_gate $y_gate
    dict set pads y_out $y_out
    dict set pads y_rail $y_rail
    return $pads
}

proc draw_wldrv {} {
    load wldrv
    set height 2.90
    set width 4.70
    set pads [nand_row 1.58 0.64 {0.42 0.42 0.84} $height {0.78 0.75} 1]

    # wl leaves on metal1 at the bitcell's wordline height
    set x_drain [dict get $pads drain]
    via mcon [expr {$x_drain - 0.085}] 0.775 [expr {$x_drain + 0.085}] 0.945
    pin wl m1 [expr {$x_drain - 0.145}] 0.745 $width 0.975

    # The vdd rail stops short of the right edge, where the bitcell's vss rail
    # lies at the same height.
    pin vss m1 0 0 $width [expr {$height - [dict get $pads y_rail]}]
    pin vdd m1 0 [dict get $pads y_rail] [expr {$width - 0.30}] $height

    set y [dict get $pads y_gate]
    foreach {name input} {pa a pb b wl_en c} {
        set x [dict get $pads $input]
        pin $name m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
    return $pads
}
