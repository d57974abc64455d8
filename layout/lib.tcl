# Drawing helpers shared by the block scripts (coordinates in um)

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact or via with the kit's own enclosures: mcon, via1, via2 or via3
proc via {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

# metal piece labelled as a port of the cell being drawn
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# metal piece labelled with a net name only (probe points, not ports)
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# kit transistor at (x, y), its lower-left corner; returns the instance name
proc fet {type name w l x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    set params [list w $w l $l nf 1 guard 0 {*}$args]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    select cell $name
    set values [box values]
    set dx [expr {[lindex $values 0] - [magic::u2i $x]}]
    set dy [expr {[lindex $values 1] - [magic::u2i $y]}]
    move [expr {-$dx}]i [expr {-$dy}]i
    select clear
    return $name
}

# lower-left and upper-right corners of an instance in um
proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {magic::i2u $value}]
}

# kit transistor centred at (x, y), turned 90 to lay its gate along x
proc centred_fet {type name w x y {turn 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {$turn != 0} {
        rotate $turn
    }
    set values [box values]
    set dx [expr {[magic::u2i $x] - ([lindex $values 0] + [lindex $values 2]) / 2}]
    set dy [expr {[magic::u2i $y] - ([lindex $values 1] + [lindex $values 3]) / 2}]
    move ${dx}i ${dy}i
    select clear
    return $name
}

# the same shape on both halves, mirrored about the column centre line
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {4.80 - $x2}] $y1 [expr {4.80 - $x1}] $y2
}

proc mirrored_via {kind x1 y1 x2 y2} {
    via $kind $x1 $y1 $x2 $y2
    via $kind [expr {4.80 - $x2}] $y1 [expr {4.80 - $x1}] $y2
}

# bl and blb on their metal2 tracks, bottom edge to top edge, as ports
proc bitline_tracks {height} {
    pin bl metal2 0.76 0 1.04 $height
    pin blb metal2 3.76 0 4.04 $height
}

# metal1 bus over a row of li contacts whose lower edge is at y, from the
# first contact to the last one or to x_end
proc contact_bus {xs y {x_end ""}} {
    foreach x $xs {
        via mcon $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    if {$x_end eq ""} {
        set x_end [expr {[lindex $xs end] + 0.2}]
    }
    rect m1 [expr {[lindex $xs 0] - 0.03}] [expr {$y - 0.06}] $x_end [expr {$y + 0.23}]
}

# Kit transistor placed by the centre of its channel (nf 1, no guard ring,
# contacts on li only, no gate contact unless topc or botc is given). The
# offsets are the generator's own extents: diffusion 0.29 um past the gate, a
# PMOS's nwell 0.18 um beyond that, and below the channel either the gate
# contact or the bare 0.13 um poly end.
proc channel_fet {type name w l cx cy args} {
    set options [dict merge {topc 0 botc 0} $args]
    set halfx [expr {$l / 2.0 + 0.29}]
    if {$type eq "pfet"} {
        set halfx [expr {$halfx + 0.18}]
        set below [expr {[dict get $options botc] ? 0.50 : 0.31}]
    } else {
        set below [expr {[dict get $options botc] ? 0.44 : 0.13}]
    }
    set x [expr {$cx - $halfx}]
    set y [expr {$cy - $w / 2.0 - $below}]
    fet $type $name $w $l [format %.3f $x] [format %.3f $y] viasrc 0 viadrn 0 viagate 0 {*}$options
}

# poly contact with its licon centred on (x, y): poly and li pads around it
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# mcon centred on (x, y) under a metal1 pad of the minimum area
proc m1_pad {x y} {
    via mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# height of a block from its frame, which every block fills exactly in x
proc frame {cell} {
    load $cell
    select top cell
    set values [lmap value [box values] {magic::i2u $value}]
    select clear
    lassign $values x1 y1 x2 y2
    if {abs($x1) > 1e-6 || abs($x2 - 4.80) > 1e-6} {
        error "$cell spans x $x1 to $x2, not the column pitch"
    }
    return [list $y1 $y2]
}

# instance of a block in the top cell with its origin at (0, y), upside down
# if flipped; returns the block's height
proc place_block {top_cell cell name y {flipped 0}} {
    lassign [frame $cell] bottom top
    load $top_cell
    if {$flipped} {
        box 0um [expr {$y - $top}]um 0um [expr {$y - $top}]um
        getcell $cell v
    } else {
        box 0um [expr {$y + $bottom}]um 0um [expr {$y + $bottom}]um
        getcell $cell
    }
    identify $name
    select clear
    return [expr {$top - $bottom}]
}

# From here on every pin is also recorded under the cell named in ::drawing,
# so that a script can read a block's metal3 lines as drawn at this run.
proc record_pins {} {
    rename ::pin ::plain_pin
    proc ::pin {name layer x1 y1 x2 y2} {
        lappend ::pins($::drawing) [list $name $layer $x1 $y1 $x2 $y2]
        plain_pin $name $layer $x1 $y1 $x2 $y2
    }
}

# each block drawn by its draw_ proc, as a dict of what each returned
proc draw_blocks {cells} {
    set drawn {}
    foreach cell $cells {
        set ::drawing $cell
        set ::pins($cell) {}
        dict set drawn $cell [draw_$cell]
    }
    return $drawn
}

# {name y1 y2} of each metal3 pin that a block drew
proc metal3_lines {cell} {
    set lines {}
    foreach record $::pins($cell) {
        lassign $record name layer x1 y1 x2 y2
        if {$layer in {metal3 m3 met3}} {
            lappend lines [list $name $y1 $y2]
        }
    }
    return $lines
}

# Magic's full rules over the loaded cell: prints each rule broken and
# returns the count of errors
proc full_drc {name} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "$name DRC: $why ([llength $boxes])"
    }
    return [drc list count total]
}
