# Sense amplifier of one sram16x16 column, drawn from cells/senseamp.spice

# Kit transistor placed by its gate centre (nf 1, no guard ring, contacts on
# li only), with both gate contacts unless told otherwise
proc sa_fet {type name w l cx cy args} {
    channel_fet $type $name $w $l $cx $cy {*}[dict merge {topc 1 botc 1} $args]
}

proc sa_mirror {x} {
    return [expr {4.8 - $x}]
}

# a device and its mirror image, both in the same orientation
proc sa_fet_pair {type left right w l cx cy args} {
    sa_fet $type $left $w $l $cx $cy {*}$args
    sa_fet $type $right $w $l [sa_mirror $cx] $cy {*}$args
}

# Two fingers of width w on one diffusion centred on (cx, cy), l = 0.15, with
# bare gates. The generator would put the gate contacts of fingers this short
# on alternate ends (min_allc), so we turn that off and draw our own.
proc sa_fingers {type name w cx cy} {
    set halfx 0.625
    set below [expr {$w / 2.0 + 0.13}]
    if {$type eq "pfet"} {
        set halfx [expr {$halfx + 0.18}]
        set below [expr {$w / 2.0 + 0.31}]
    }
    set x [expr {$cx - $halfx}]
    set y [expr {$cy - $below}]
    fet $type $name $w 0.15 [format %.3f $x] [format %.3f $y] viasrc 0 viadrn 0 viagate 0 \
        nf 2 topc 0 botc 0 min_allc 0
}

# contact or via centred on (x, y)
proc sa_cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc sa_cut_both {kind x y} {
    sa_cut $kind $x $y
    sa_cut $kind [sa_mirror $x] $y
}

# li up to metal3
proc sa_stack {x y} {
    sa_cut mcon $x $y
    sa_cut via1 $x $y
    sa_cut via2 $x $y
}

proc sa_tap_layers {kind} {
    if {$kind eq "p"} {
        return {psubdiff psubdiffcont}
    }
    return {nsubdiff nsubdiffcont}
}

# Tap strips stop 0.315 um short of the side edges, because their implant
# must keep half the implant spacing from the mirrored neighbour's. A gap
# {x1 x2} leaves the tap out where a device reaches into the rail.
proc sa_tap_rail {kind y {gap {}}} {
    lassign [sa_tap_layers $kind] diff contact
    set pieces [list 0.315 {*}$gap 4.485]
    foreach {x1 x2} $pieces {
        rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect $contact [expr {$x1 + 0.115}] [expr {$y - 0.085}] [expr {$x2 - 0.115}] [expr {$y + 0.085}]
    }
    rect li 0.35 [expr {$y - 0.085}] 4.45 [expr {$y + 0.085}]
}

# narrow tap, contact centred on (x, y)
proc sa_tap {kind x y} {
    lassign [sa_tap_layers $kind] diff contact
    rect $diff [expr {$x - 0.095}] [expr {$y - 0.205}] [expr {$x + 0.095}] [expr {$y + 0.205}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# metal2 probe spot, as returned to the level above
proc sa_spot {x1 y1 x2 y2} {
    return [list metal2 {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

# metal3 line across the whole column, labelled as a port
proc sa_rail {name y width} {
    set half [expr {$width / 2.0}]
    pin $name metal3 0 [expr {$y - $half}] 4.8 [expr {$y + $half}]
}

# NAND gate contacts of both halves: the outer gates up to metal2 (sl_low and
# slb_low), the inner gates joined across the column on metal1 (sen)
proc sa_nand_inputs {y x_outer x_inner} {
    sa_cut_both mcon $x_outer $y
    sa_cut_both via1 $x_outer $y
    sa_cut_both mcon $x_inner $y
    rect metal1 1.605 [expr {$y - 0.13}] [sa_mirror 1.605] [expr {$y + 0.13}]
    sa_cut via1 2.4 $y
}

proc draw_senseamp {} {
    load senseamp
    box values 0 0 0 0

    # gate centres of the outer and inner slots of each half, and the outer slot's strips
    set x_outer 0.68
    set x_inner 1.75
    set strip_outer [expr {$x_outer - 0.22}]
    set strip_middle [expr {$x_outer + 0.22}]

    # Delay chain and mode select, from the bottom. The input row faces the
    # stack row across the input rails. The stack row holds the upper device
    # of the sen and chain1 NAND2 stacks and the mode inverter, whose source
    # reaches the lower tap rail on li, so it needs no tap of its own. The
    # replica NAND2 devices are 1.26 um wide, too tall to sit one in each of
    # those rows, so both share one diffusion at the left of the foot row,
    # which reaches down into the stack row.
    set y_tap_bottom 0.45
    set y_input_p 1.77
    set y_stack_n 2.95
    set y_foot_n 4.57
    set y_tap_low [expr {$y_foot_n + 1.32}]
    set y_chain_n [expr {$y_tap_low + 0.48}]
    set y_chain_p [expr {$y_chain_n + 1.56}]
    set y_tap_chain [expr {$y_chain_p + 1.32}]
    set y_late_p [expr {$y_tap_chain + 1.32}]

    # gate contact centres of those rows, and the input rails
    set y_input_gate [expr {$y_input_p + 0.32}]
    set y_stack_gate [expr {$y_stack_n - 0.275}]
    set y_foot_gate [expr {$y_foot_n - 0.275}]
    set y_chain_n_gate [expr {$y_chain_n + 0.695}]
    set y_chain_p_gate [expr {$y_chain_p - 0.32}]
    set y_late_gate [expr {$y_late_p + 0.32}]
    set y_sen_replica 1.3
    set y_sae $y_input_gate
    set y_self_timed 2.79

    # replica stack diffusion centre, 0.27 um under the lower tap, and its gate contacts
    set y_replica [expr {$y_tap_low - 1.105}]
    set y_replica_gate [expr {$y_replica - 0.905}]

    # set and reset NAND, output latch and latch rows, from the bottom
    set y_reset_p [expr {$y_late_p + 1.48}]
    set y_tap_nand [expr {$y_reset_p + 0.7}]
    set y_hold_p [expr {$y_reset_p + 1.4}]
    set y_hold_n [expr {$y_reset_p + 3.3}]
    set y_reset_n [expr {$y_reset_p + 4.5}]
    set y_tap_high [expr {$y_reset_p + 5.2}]
    set y_tail [expr {$y_reset_p + 6.65}]
    set y_detector_n [expr {$y_tail - 0.55}]
    set y_latch [expr {$y_tail + 1.8}]
    set y_restore [expr {$y_latch + 2.7}]
    set y_iso [expr {$y_restore + 1.5}]
    set top [expr {$y_iso + 1.15}]
    set y_holdb_jog [expr {$y_late_gate + 0.44}]

    # wells
    rect nwell 0 [expr {$y_restore - 1.0}] 4.8 $top
    rect nwell 0 [expr {$y_chain_p - 0.5}] 4.8 [expr {$y_hold_p + 0.8}]
    rect nwell 0 0 4.8 [expr {$y_input_p + 0.5}]

    # ---------------------------------------------------------------
    # isolation pair and fallen-node detector PMOS
    sa_fet_pair pfet xisol xisor 1 0.15 1.68 $y_iso botc 0
    sa_fet_pair pfet xdlp xdrp 0.42 0.15 $x_outer $y_iso botc 0

    # sen across the isolation gates
    rect li 1.515 [expr {$y_iso + 0.735}] 3.285 [expr {$y_iso + 0.905}]
    sa_cut mcon 2.4 [expr {$y_iso + 0.82}]
    sa_cut via1 2.4 [expr {$y_iso + 0.82}]

    # bl and blb from the top edge, jogged onto the isolation sources
    set y_bitline [expr {$y_iso - 0.25}]
    mirrored metal2 0.76 [expr {$y_bitline - 0.13}] 1.04 $top
    mirrored metal2 0.76 [expr {$y_bitline - 0.13}] 1.59 [expr {$y_bitline + 0.13}]
    sa_cut_both mcon 1.46 $y_bitline
    sa_cut_both via1 1.46 $y_bitline

    # sl onto the detector gate
    set y_detector_p_gate [expr {$y_iso + 0.53}]
    sa_cut_both mcon $x_outer $y_detector_p_gate
    mirrored metal1 [expr {$x_outer - 0.145}] [expr {$y_detector_p_gate - 0.115}] 2.08 [expr {$y_detector_p_gate + 0.115}]
    sa_cut_both mcon 1.9 [expr {$y_iso + 0.4}]
    sa_cut_both via1 1.9 [expr {$y_iso + 0.4}]

    # ---------------------------------------------------------------
    # restoring pair
    sa_fet_pair pfet xlpl xlpr 1 0.15 1.68 $y_restore topc 0

    # sl between isolation and restoring drains
    mirrored li 1.815 [expr {$y_restore + 0.5}] 1.985 [expr {$y_iso - 0.5}]

    # upper vdd: tap, detector and restoring sources
    sa_tap n $strip_middle $y_restore
    sa_tap n [sa_mirror $strip_middle] $y_restore
    mirrored li [expr {$strip_middle - 0.085}] $y_restore [expr {$strip_middle + 0.085}] [expr {$y_iso - 0.2}]
    mirrored li [expr {$strip_middle - 0.085}] [expr {$y_restore - 0.085}] 1.545 [expr {$y_restore + 0.085}]
    sa_stack 1.1 $y_restore
    sa_stack [sa_mirror 1.1] $y_restore

    # ---------------------------------------------------------------
    # latch pair
    sa_fet_pair nfet xlnl xlnr 2 0.5 1.505 $y_latch botc 0

    # latch drains onto the sl and slb trunks
    sa_cut_both mcon 1.9 [expr {$y_latch + 0.5}]
    sa_cut_both via1 1.9 [expr {$y_latch + 0.5}]
    mirrored metal2 1.83 [expr {$y_tail + 0.015}] 1.97 [expr {$y_iso + 0.53}]

    # gate columns: restoring and latch gate of each side
    mirrored li 1.515 [expr {$y_latch + 1.19}] 1.755 [expr {$y_restore - 0.735}]

    # cross-coupling, sl low and slb high, each the mirror of the other
    set y_cross_sl [expr {$y_latch + 1.36}]
    set y_cross_slb [expr {$y_latch + 1.80}]
    sa_cut via1 1.9 $y_cross_sl
    rect metal1 1.72 [expr {$y_cross_sl - 0.13}] [sa_mirror 1.49] [expr {$y_cross_sl + 0.13}]
    sa_cut mcon [sa_mirror 1.635] $y_cross_sl
    sa_cut via1 [sa_mirror 1.9] $y_cross_slb
    rect metal1 1.49 [expr {$y_cross_slb - 0.13}] [sa_mirror 1.72] [expr {$y_cross_slb + 0.13}]
    sa_cut mcon 1.635 $y_cross_slb

    # ---------------------------------------------------------------
    # tail, turned so that its drain faces both latch sources alike
    fet nfet xtail 1 0.15 0 0 viasrc 0 viadrn 0 viagate 0
    select cell xtail
    clockwise 90
    select clear
    lassign [bounds xtail] x1 y1 x2 y2
    select cell xtail
    move [expr {2.4 - ($x1 + $x2) / 2.0}]um [expr {$y_tail - ($y1 + $y2) / 2.0}]um
    select clear

    # tail line joining both latch sources
    set y_tail_line [expr {$y_tail + 0.4}]
    mirrored li 1.025 $y_tail_line 1.195 [expr {$y_latch - 0.9}]
    rect li 1.025 $y_tail_line [sa_mirror 1.025] [expr {$y_tail_line + 0.2}]
    rect li 1.88 [expr {$y_tail + 0.2}] 2.92 $y_tail_line

    # sen onto both tail gate contacts
    rect metal1 1.48 [expr {$y_tail - 0.115}] 3.32 [expr {$y_tail + 0.115}]
    sa_cut_both mcon 1.625 $y_tail
    sa_cut via1 2.4 $y_tail

    # fallen-node detector NMOS
    sa_fet_pair nfet xdln xdrn 0.84 0.15 $x_outer $y_detector_n botc 0

    # sl onto the detector gate
    set y_detector_n_gate [expr {$y_detector_n + 0.695}]
    mirrored li [expr {$x_outer - 0.165}] [expr {$y_detector_n_gate - 0.085}] 1.245 [expr {$y_detector_n_gate + 0.085}]
    sa_cut_both mcon 1.16 $y_detector_n_gate
    sa_cut_both via1 1.16 $y_detector_n_gate
    mirrored metal2 1.03 [expr {$y_detector_n_gate - 0.13}] 1.97 [expr {$y_detector_n_gate + 0.13}]

    # sl_low from the PMOS to the NMOS detector
    sa_cut_both mcon $strip_outer [expr {$y_iso - 0.05}]
    mirrored metal1 [expr {$strip_outer - 0.07}] [expr {$y_detector_n - 0.1}] [expr {$strip_outer + 0.07}] [expr {$y_iso + 0.03}]
    sa_cut_both mcon $strip_outer $y_detector_n

    # detector and tail sources down to the tap rail
    mirrored li [expr {$strip_middle - 0.085}] $y_tap_high [expr {$strip_middle + 0.085}] [expr {$y_detector_n - 0.3}]
    rect li 1.88 $y_tap_high 2.92 [expr {$y_tail - 0.2}]

    # ---------------------------------------------------------------
    # upper vss tap rail
    sa_tap_rail p $y_tap_high
    sa_stack 1.3 $y_tap_high
    sa_stack [sa_mirror 1.3] $y_tap_high

    # sl_low down to the NAND inputs on metal2
    sa_cut_both via1 $x_outer $y_detector_n
    mirrored metal1 [expr {$strip_outer - 0.07}] [expr {$y_detector_n - 0.13}] [expr {$x_outer + 0.13}] [expr {$y_detector_n + 0.13}]
    mirrored metal2 [expr {$x_outer - 0.07}] [expr {$y_reset_p - 0.71}] [expr {$x_outer + 0.07}] $y_detector_n

    # reset and set NAND2, NMOS
    sa_fet_pair nfet xrn2 xsn2 0.42 0.15 $x_outer $y_reset_n topc 0
    sa_fet_pair nfet xrn1 xsn1 0.42 0.15 $x_inner $y_reset_n topc 0
    mirrored li [expr {$strip_outer - 0.085}] [expr {$y_reset_n + 0.2}] [expr {$strip_outer + 0.085}] $y_tap_high
    mirrored li [expr {$strip_middle - 0.085}] [expr {$y_reset_n - 0.085}] 1.615 [expr {$y_reset_n + 0.085}]

    # output latch NAND2, NMOS
    sa_fet_pair nfet xbn2 xhn2 0.42 0.15 $x_outer $y_hold_n topc 0
    sa_fet_pair nfet xbn1 xhn1 0.42 0.15 $x_inner $y_hold_n topc 0
    mirrored li [expr {$strip_middle - 0.085}] [expr {$y_hold_n - 0.085}] 1.615 [expr {$y_hold_n + 0.085}]

    # vss of the lower NAND stack, around the upper gate contact
    mirrored li 0.175 $y_hold_n [expr {$strip_outer + 0.085}] [expr {$y_hold_n + 0.23}]
    mirrored li 0.175 $y_hold_n 0.345 [expr {$y_reset_n + 0.23}]
    mirrored li 0.175 [expr {$y_reset_n - 0.23}] [expr {$strip_outer + 0.085}] [expr {$y_reset_n + 0.23}]

    # NAND inputs on the lower gate contacts: sl_low, sen
    set y_reset_n_gates [expr {$y_reset_n - 0.485}]
    sa_nand_inputs $y_reset_n_gates $x_outer $x_inner

    # reset_n and set_n out of the NMOS stack
    set y_reset_n_out [expr {$y_reset_n + 0.1}]
    sa_cut_both mcon 1.97 $y_reset_n_out
    sa_cut_both via1 1.175 $y_reset_n_out
    mirrored metal1 0.995 [expr {$y_reset_n_out - 0.13}] 2.115 [expr {$y_reset_n_out + 0.13}]
    mirrored metal2 1.105 [expr {$y_reset_p - 0.18}] 1.245 $y_reset_n_out

    # holdb and hold out of the NMOS stack
    set y_hold_n_out [expr {$y_hold_n - 0.1}]
    sa_cut_both mcon 1.97 $y_hold_n_out
    sa_cut_both via1 2.0 $y_hold_n_out

    # ---------------------------------------------------------------
    # output latch NAND2, PMOS, gates facing the NMOS gates
    sa_fet_pair pfet xbp2 xhp2 0.42 0.15 $x_outer $y_hold_p botc 0
    sa_fet_pair pfet xbp1 xhp1 0.42 0.15 $x_inner $y_hold_p botc 0
    mirrored li [expr {$strip_middle - 0.085}] [expr {$y_hold_p - 0.085}] 1.615 [expr {$y_hold_p + 0.085}]
    mirrored li [expr {$x_outer - 0.165}] [expr {$y_hold_p + 0.445}] [expr {$x_outer + 0.165}] [expr {$y_hold_n - 0.4}]
    mirrored li [expr {$x_inner - 0.165}] [expr {$y_hold_p + 0.445}] [expr {$x_inner + 0.165}] [expr {$y_hold_n - 0.4}]

    # reset_n and set_n onto the latch inputs
    set y_reset_link [expr {$y_hold_p + 0.6}]
    sa_cut_both via1 1.175 $y_reset_link
    sa_cut_both mcon $x_inner $y_reset_link
    mirrored metal1 0.995 [expr {$y_reset_link - 0.13}] 1.895 [expr {$y_reset_link + 0.13}]

    # cross-coupling of the output latch
    set y_holdb_cross [expr {$y_hold_p + 1.0}]
    set y_hold_cross [expr {$y_hold_p + 1.4}]
    sa_cut via1 2.0 $y_holdb_cross
    rect metal1 1.82 [expr {$y_holdb_cross - 0.13}] [sa_mirror [expr {$x_outer - 0.145}]] [expr {$y_holdb_cross + 0.13}]
    sa_cut mcon [sa_mirror $x_outer] $y_holdb_cross
    sa_cut via1 [sa_mirror 2.0] $y_hold_cross
    rect metal1 [expr {$x_outer - 0.145}] [expr {$y_hold_cross - 0.13}] [sa_mirror 1.82] [expr {$y_hold_cross + 0.13}]
    sa_cut mcon $x_outer $y_hold_cross
    rect metal2 1.93 [expr {$y_holdb_jog - 0.07}] 2.07 $y_hold_n_out
    rect metal2 [sa_mirror 2.13] $y_hold_cross [sa_mirror 1.87] $y_hold_n_out
    rect metal2 [sa_mirror 2.07] $y_hold_p [sa_mirror 1.93] $y_hold_cross

    # holdb and hold from the PMOS pair
    sa_cut_both mcon 1.4 $y_hold_p
    sa_cut_both via1 2.0 $y_hold_p
    mirrored metal1 1.255 [expr {$y_hold_p - 0.13}] 2.18 [expr {$y_hold_p + 0.13}]

    # PMOS sources down to the tap rail
    mirrored li [expr {$strip_outer - 0.085}] $y_tap_nand [expr {$strip_outer + 0.085}] [expr {$y_hold_p - 0.2}]
    mirrored li 1.885 $y_tap_nand 2.055 [expr {$y_hold_p - 0.2}]

    # ---------------------------------------------------------------
    # NAND vdd tap rail
    sa_tap_rail n $y_tap_nand
    sa_stack 1.59 $y_tap_nand
    sa_stack [sa_mirror 1.59] $y_tap_nand

    # reset and set NAND2, PMOS
    sa_fet_pair pfet xrp2 xsp2 0.42 0.15 $x_outer $y_reset_p topc 0
    sa_fet_pair pfet xrp1 xsp1 0.42 0.15 $x_inner $y_reset_p topc 0
    mirrored li [expr {$strip_outer - 0.085}] [expr {$y_reset_p + 0.2}] [expr {$strip_outer + 0.085}] $y_tap_nand
    mirrored li 1.885 [expr {$y_reset_p + 0.2}] 2.055 $y_tap_nand
    mirrored li [expr {$strip_middle - 0.085}] [expr {$y_reset_p - 0.085}] 1.615 [expr {$y_reset_p + 0.085}]
    sa_cut_both mcon 1.175 $y_reset_p
    sa_cut_both via1 1.175 $y_reset_p

    # NAND inputs on the gate contacts: sl_low, sen
    set y_reset_p_gates [expr {$y_reset_p - 0.53}]
    sa_nand_inputs $y_reset_p_gates $x_outer $x_inner

    # ---------------------------------------------------------------
    # chain PMOS: output inverter, second stage, first-stage mode input
    sa_fet pfet xop 0.84 0.15 $x_outer [expr {$y_chain_p + 0.42}] topc 0
    sa_fet pfet xc2p 0.42 1.5 2.355 [expr {$y_chain_p + 0.21}] topc 0
    sa_fet pfet xc1q 0.42 0.15 4.03 [expr {$y_chain_p + 0.21}] topc 0
    rect li [expr {$strip_middle - 0.085}] [expr {$y_chain_p + 0.6}] [expr {$strip_middle + 0.085}] $y_tap_chain
    rect li 1.375 [expr {$y_chain_p + 0.2}] 1.545 $y_tap_chain
    rect li 3.725 [expr {$y_chain_p + 0.2}] 3.895 $y_tap_chain

    # late PMOS: replica NAND2 mode input, sen driver replica input in two
    # fingers with sen between them, third stage
    sa_fet pfet xrsq 0.42 0.15 $x_outer [expr {$y_late_p - 0.21}] botc 0
    sa_fingers pfet xc4q 1.0 2.4 [expr {$y_late_p - 0.5}]
    sa_fet pfet xc3p 0.42 0.5 3.85 [expr {$y_late_p - 0.21}] botc 0
    rect li [expr {$strip_outer - 0.085}] $y_tap_chain [expr {$strip_outer + 0.085}] [expr {$y_late_p - 0.2}]
    foreach x {1.92 2.88} {
        rect li [expr {$x - 0.085}] $y_tap_chain [expr {$x + 0.085}] [expr {$y_late_p - 0.9}]
    }
    rect li 4.16 $y_tap_chain 4.33 [expr {$y_late_p - 0.2}]

    # xc4q gates joined above the diffusion
    rect poly 2.085 [expr {$y_late_p + 0.08}] 2.715 $y_late_gate
    poly_contact 2.4 $y_late_gate

    # delay chain vdd tap rail, left open where xc4q reaches into it
    sa_tap_rail n $y_tap_chain {1.505 3.295}
    sa_stack 3.9 $y_tap_chain

    # replica_b from the replica NAND2 onto the sen driver gate
    rect li 0.815 [expr {$y_late_p - 0.15}] 1.185 [expr {$y_late_p + 0.02}]
    rect li 1.015 [expr {$y_late_p - 0.15}] 1.185 [expr {$y_late_gate + 0.085}]
    rect li 1.015 [expr {$y_late_gate - 0.085}] 2.4 [expr {$y_late_gate + 0.085}]

    # sen out of the late row
    set y_late_mid [expr {$y_late_p - 0.64}]
    sa_cut mcon 2.4 $y_late_mid
    sa_cut via1 2.4 $y_late_mid

    # ---------------------------------------------------------------
    # chain NMOS: output inverter, third stage, second stage
    sa_fet nfet xon 0.42 0.15 $x_outer [expr {$y_chain_n + 0.21}] botc 0
    sa_fet nfet xc3n 0.42 0.75 1.98 [expr {$y_chain_n + 0.21}] botc 0
    sa_fet nfet xc2n 0.42 0.15 3.7 [expr {$y_chain_n + 0.21}] botc 0
    rect li [expr {$strip_middle - 0.085}] $y_tap_low [expr {$strip_middle + 0.085}] [expr {$y_chain_n + 0.2}]
    rect li 1.375 $y_tap_low 1.545 [expr {$y_chain_n + 0.2}]
    rect li 3.835 $y_tap_low 4.005 [expr {$y_chain_n + 0.2}]

    # holdb gate column, and chain1 from the second-stage NMOS gate to the PMOS gate
    rect li [expr {$x_outer - 0.165}] [expr {$y_chain_n_gate - 0.085}] [expr {$x_outer + 0.165}] [expr {$y_chain_p_gate + 0.085}]
    rect li 3.525 [expr {$y_chain_n_gate - 0.085}] 3.695 [expr {$y_chain_p_gate + 0.085}]
    rect li 3.0 [expr {$y_chain_p_gate - 0.085}] 3.695 [expr {$y_chain_p_gate + 0.085}]

    # holdb onto the output inverter
    sa_cut mcon $x_outer $y_chain_n_gate
    sa_cut via1 1.3 $y_chain_n_gate
    rect metal1 [expr {$x_outer - 0.145}] [expr {$y_chain_n_gate - 0.115}] 1.48 [expr {$y_chain_n_gate + 0.115}]
    rect metal2 1.23 $y_chain_n_gate 1.37 [expr {$y_holdb_jog + 0.07}]
    rect metal2 1.23 [expr {$y_holdb_jog - 0.07}] 2.07 [expr {$y_holdb_jog + 0.07}]

    # dout from both output devices down to the bottom edge
    set y_chain_n_mid [expr {$y_chain_n + 0.21}]
    set y_chain_p_mid [expr {$y_chain_p + 0.42}]
    foreach y [list $y_chain_n_mid $y_chain_p_mid] {
        sa_cut mcon $strip_outer $y
        sa_cut via1 0.6 $y
    }
    rect metal2 0.53 0 0.67 $y_chain_p_mid
    pin dout metal2 0.32 0 0.60 0.4

    # chain2 out of the second stage, onto the third-stage gates
    set y_chain_p_low [expr {$y_chain_p + 0.21}]
    sa_cut mcon 3.48 $y_chain_n_mid
    sa_cut mcon 3.25 $y_chain_p_low
    rect metal1 3.23 [expr {$y_chain_n_mid - 0.115}] 3.625 [expr {$y_chain_n_mid + 0.115}]
    rect metal1 3.23 $y_chain_n_mid 3.37 $y_chain_p_low
    sa_cut mcon 2.2 $y_chain_n_gate
    rect metal1 2.055 [expr {$y_chain_n_gate - 0.115}] 3.37 [expr {$y_chain_n_gate + 0.115}]
    sa_cut via1 3.3 $y_chain_p_low
    rect metal2 3.23 $y_chain_p_low 3.37 $y_late_gate
    sa_cut via1 3.3 $y_late_gate
    sa_cut mcon 3.85 $y_late_gate
    rect metal1 3.3 [expr {$y_late_gate - 0.115}] 3.85 [expr {$y_late_gate + 0.115}]

    # chain1 onto the second-stage gates and the first-stage mode pull-up
    sa_cut mcon 3.7 $y_chain_n_gate
    sa_cut via1 4.2 $y_chain_n_gate
    rect metal1 3.555 [expr {$y_chain_n_gate - 0.115}] 4.38 [expr {$y_chain_n_gate + 0.115}]
    sa_cut mcon 4.25 $y_chain_p_low
    sa_cut via1 4.2 $y_chain_p_low
    rect metal2 4.13 $y_stack_gate 4.27 $y_chain_p_low

    # chain3 out of the third stage, down to the sen driver gates
    sa_cut mcon 2.5 $y_chain_n_mid
    sa_cut via1 2.85 $y_chain_n_mid
    rect metal1 2.355 [expr {$y_chain_n_mid - 0.13}] 3.03 [expr {$y_chain_n_mid + 0.13}]
    set y_late_low [expr {$y_late_p - 0.21}]
    sa_cut mcon 3.455 $y_late_low
    sa_cut via1 2.85 $y_late_low
    rect metal1 2.85 [expr {$y_late_low - 0.115}] 3.455 [expr {$y_late_low + 0.115}]
    rect metal2 2.78 $y_input_gate 2.92 $y_late_low

    # self_timed_b onto the first-stage mode pull-up
    sa_cut via1 3.8 $y_chain_p_gate
    sa_cut mcon 4.03 $y_chain_p_gate
    rect metal1 3.8 [expr {$y_chain_p_gate - 0.115}] 4.03 [expr {$y_chain_p_gate + 0.115}]

    # ---------------------------------------------------------------
    # lower vss tap rail
    sa_tap_rail p $y_tap_low
    sa_stack 1.32 $y_tap_low
    sa_stack 3.35 $y_tap_low

    # foot row: lower device of the sen and chain1 NAND2 stacks
    sa_fet nfet xc4m 0.84 0.15 3.12 [expr {$y_foot_n + 0.42}] topc 0
    sa_fet nfet xc1m 0.84 0.15 4.12 [expr {$y_foot_n + 0.42}] topc 0
    foreach x {3.34 4.34} {
        rect li [expr {$x - 0.085}] [expr {$y_foot_n + 0.6}] [expr {$x + 0.085}] $y_tap_low
    }

    # Replica NAND2 stack on one diffusion: vss, xrsm (self_timed), replica_m,
    # xrsn (sen_replica), replica_b. Both gate contacts sit below it, each
    # pushed 0.03 um outwards to keep the poly spacing between them.
    sa_fingers nfet xrs 1.26 1.61 $y_replica
    poly_contact 1.34 $y_replica_gate
    poly_contact 1.88 $y_replica_gate
    rect li 1.045 [expr {$y_replica + 0.6}] 1.215 $y_tap_low

    # stack row: mode inverter, upper device of the sen and chain1 NAND2 stacks
    sa_fet nfet xstn 0.42 0.15 $x_outer [expr {$y_stack_n + 0.21}] topc 0
    rect li [expr {$strip_outer - 0.085}] [expr {$y_stack_n + 0.2}] [expr {$strip_outer + 0.085}] $y_tap_low
    foreach {name x} {xc4n 2.92 xc1n 3.92} {
        sa_fet nfet $name 0.84 0.15 $x [expr {$y_stack_n + 0.42}] topc 0
    }

    # Stack middle nodes rise between the foot gate contacts: each upper device
    # sits 0.2 um off its lower device, so that its strip clears the lower gate
    # contact and lands on the lower device's drain.
    set y_riser_top [expr {$y_foot_n + 0.15}]
    foreach {x_upper x_lower} {2.7 2.9 3.7 3.9} {
        rect li [expr {$x_upper - 0.085}] [expr {$y_stack_n + 0.8}] [expr {$x_upper + 0.085}] $y_riser_top
        rect li [expr {min($x_upper, $x_lower) - 0.085}] [expr {$y_foot_n - 0.02}] [expr {max($x_upper, $x_lower) + 0.085}] $y_riser_top
    }

    # self_timed: input-row gate to the mode inverter gate, then across and up
    # to the replica stack, with the rail's stack on the way
    rect li [expr {$x_outer - 0.165}] [expr {$y_input_gate - 0.085}] [expr {$x_outer + 0.165}] [expr {$y_stack_gate + 0.085}]
    rect li [expr {$x_outer - 0.165}] [expr {$y_stack_gate - 0.085}] 1.425 [expr {$y_stack_gate + 0.085}]
    rect li 1.255 [expr {$y_stack_gate - 0.085}] 1.425 [expr {$y_replica_gate + 0.085}]
    sa_stack 1.34 $y_self_timed
    rect metal2 0.88 [expr {$y_self_timed - 0.13}] 1.47 [expr {$y_self_timed + 0.13}]
    rect metal2 0.88 $y_self_timed 1.02 $y_late_gate
    sa_cut via1 0.95 $y_late_gate
    sa_cut mcon $x_outer $y_late_gate

    # self_timed_b from the mode inverter onto both first-stage mode gates
    set y_input_mid [expr {$y_input_p - 0.21}]
    set y_foot_mid [expr {$y_foot_n + 0.21}]
    set y_mode_drain [expr {$y_stack_n + 0.27}]
    sa_cut mcon $strip_outer $y_input_mid
    sa_cut mcon $strip_middle $y_mode_drain
    rect metal1 [expr {$strip_outer - 0.07}] $y_input_mid [expr {$strip_outer + 0.07}] $y_foot_mid
    rect metal1 [expr {$strip_outer - 0.07}] [expr {$y_mode_drain - 0.115}] $strip_middle [expr {$y_mode_drain + 0.115}]
    rect metal1 [expr {$strip_outer - 0.07}] [expr {$y_foot_mid - 0.13}] 4.19 [expr {$y_foot_mid + 0.13}]
    sa_cut mcon 4.12 $y_foot_gate
    rect metal1 4.05 $y_foot_gate 4.19 $y_foot_mid
    sa_cut via1 3.8 $y_foot_mid
    rect metal2 3.73 $y_foot_mid 3.87 $y_chain_p_gate

    # replica_b from the replica stack onto the sen driver foot gate, and up
    sa_cut mcon 2.09 $y_foot_gate
    rect metal1 1.59 [expr {$y_foot_gate - 0.115}] 3.265 [expr {$y_foot_gate + 0.115}]
    sa_cut mcon 3.12 $y_foot_gate
    sa_cut via1 1.72 $y_foot_gate
    rect metal2 1.65 $y_foot_gate 1.79 $y_late_gate
    sa_cut via1 1.72 $y_late_gate
    sa_cut mcon 1.72 $y_late_gate

    # ---------------------------------------------------------------
    # input row: mode inverter, replica NAND2, sen driver and first stage
    foreach {name w x} {xstp 0.42 0.68 xrsp 0.42 1.88 xc4p 0.84 2.92 xc1p 0.42 3.92} {
        sa_fet pfet $name $w 0.15 $x [expr {$y_input_p - $w / 2.0}] botc 0
    }

    # input sources down to the bottom tap rail
    foreach x {0.9 1.66 2.7 3.7} {
        rect li [expr {$x - 0.085}] $y_tap_bottom [expr {$x + 0.085}] [expr {$y_input_p - 0.3}]
    }

    # gate columns across to the stack row: chain3, sae, and sen_replica on to the replica stack
    foreach x {2.92 3.92} {
        rect li [expr {$x - 0.165}] [expr {$y_input_gate - 0.085}] [expr {$x + 0.165}] [expr {$y_stack_gate + 0.085}]
    }
    rect li 1.715 [expr {$y_input_gate - 0.085}] 2.045 [expr {$y_replica_gate + 0.085}]

    # replica_b from the input row beside the sen_replica column, up to the replica stack
    set y_replica_low [expr {$y_replica - 0.65}]
    rect li 2.015 [expr {$y_input_p - 0.15}] 2.385 [expr {$y_input_p + 0.02}]
    rect li 2.215 [expr {$y_input_p - 0.15}] 2.385 [expr {$y_replica_low + 0.17}]
    rect li 2.005 $y_replica_low 2.385 [expr {$y_replica_low + 0.17}]

    # NAND2 outputs from the input row to the stack row, beside the gate
    # columns: sen, chain1
    foreach {x_jog x_strip} {3.34 3.14 4.34 4.14} {
        rect li [expr {$x_jog - 0.085}] [expr {$y_input_p - 0.15}] [expr {$x_jog + 0.085}] [expr {$y_stack_n + 0.15}]
        foreach y [list [expr {$y_input_p - 0.15}] [expr {$y_stack_n - 0.02}]] {
            rect li [expr {min($x_jog, $x_strip) - 0.085}] $y [expr {max($x_jog, $x_strip) + 0.085}] [expr {$y + 0.17}]
        }
    }

    # rails onto the gates: sae, sen_replica
    sa_stack 3.92 $y_sae
    sa_cut via2 1.88 $y_sen_replica
    rect metal2 1.81 $y_sen_replica 1.95 $y_input_gate
    sa_cut via1 1.88 $y_input_gate
    sa_cut mcon 1.88 $y_input_gate

    # chain3 onto the sen driver gates
    sa_cut mcon 2.92 $y_input_gate
    sa_cut via1 2.85 $y_input_gate

    # sen into its trunk, which runs to the isolation gates
    sa_cut mcon 3.34 $y_stack_gate
    sa_cut via1 2.4 $y_stack_gate
    rect metal1 2.22 [expr {$y_stack_gate - 0.13}] 3.485 [expr {$y_stack_gate + 0.13}]
    rect metal2 2.33 [expr {$y_stack_gate - 0.13}] 2.47 [expr {$y_iso + 0.95}]

    # chain1 up to the second stage
    sa_cut mcon 4.34 $y_stack_gate
    sa_cut via1 4.2 $y_stack_gate

    # bottom vdd tap rail
    # A via2 onto the vdd strap here would touch the dout pin, so the tap
    # reaches the strap through metal1 and a via1 above the pin instead.
    sa_tap_rail n $y_tap_bottom
    sa_stack 3.0 $y_tap_bottom
    sa_cut mcon 0.45 $y_tap_bottom
    sa_cut via1 0.25 0.75
    rect metal1 0.07 [expr {$y_tap_bottom - 0.115}] 0.595 0.88

    # ---------------------------------------------------------------
    # Each supply reaches the block in separate wells or tap rails, so a
    # metal2 strap joins its metal3 rails here: vdd on the left, vss on the right.
    rect metal2 0.07 0.57 0.21 $y_restore
    rect metal2 4.59 $y_tap_low 4.73 $y_restore
    foreach y [list $y_tap_chain $y_tap_nand $y_restore] {
        via via2 0.07 [expr {$y - 0.14}] 0.35 [expr {$y + 0.14}]
    }
    foreach y [list $y_tap_low $y_tap_high] {
        via via2 4.45 [expr {$y - 0.14}] 4.73 [expr {$y + 0.14}]
    }

    # metal3 rails and din
    sa_rail vdd $y_tap_bottom 0.4
    sa_rail sen_replica $y_sen_replica 0.4
    sa_rail sae $y_sae 0.4
    sa_rail self_timed $y_self_timed 0.4
    sa_rail vss $y_tap_low 0.4
    sa_rail vdd $y_tap_chain 0.4
    sa_rail vdd $y_tap_nand 0.4
    sa_rail vss $y_tap_high 0.4
    sa_rail vdd $y_restore 0.4
    pin din metal4 2.25 0 2.55 $top

    # bitline ports
    pin bl metal2 0.76 [expr {$top - 0.3}] 1.04 $top
    pin blb metal2 3.76 [expr {$top - 0.3}] 4.04 $top

    # probe points
    set probes [dict create \
        sl [sa_spot 1.77 [expr {$y_latch + 0.37}] 2.03 [expr {$y_latch + 0.63}]] \
        slb [sa_spot 2.77 [expr {$y_latch + 0.37}] 3.03 [expr {$y_latch + 0.63}]] \
        sen [sa_spot 2.27 [expr {$y_tail - 0.13}] 2.53 [expr {$y_tail + 0.13}]] \
        hold [sa_spot 2.67 [expr {$y_hold_cross - 0.13}] 2.93 [expr {$y_hold_cross + 0.13}]] \
        holdb [sa_spot 1.87 [expr {$y_holdb_cross - 0.13}] 2.13 [expr {$y_holdb_cross + 0.13}]]]
    dict for {name spot} $probes {
        tag $name {*}$spot
    }
    return $probes
}
