# sram16x16 row decoder: predecoders and the wl_en buffer under the array, and
# a wordline driver on each bitcell row
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rowdec.tcl
# writes build/gds/rowdec.gds, from the project's root.

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
foreach block {bitcell precharge wdrv senseamp wldrv replica_logic} {
    source $here/$block.tcl
}

# The width is the least that holds the 0.5 um keep-out on the left, the
# eight predecoded lines, the gate rows and the 1.3 um keep-out at column 0.
set rows 16
set width 7.60

# The column's blocks are drawn only to read their heights and the metal3
# lines that cross the decoder at the same heights.
record_pins
array set pads [draw_blocks {senseamp wdrv precharge bitcell wldrv}]
set ::drawing rowdec

set lines {}
set array_base 0
foreach cell {senseamp wdrv precharge} {
    foreach line [metal3_lines $cell] {
        lassign $line name y1 y2
        lappend lines [list $name [expr {$array_base + $y1}] [expr {$array_base + $y2}]]
    }
    lassign [frame $cell] bottom top
    set array_base [expr {$array_base + $top - $bottom}]
}
set cell_height [lindex [frame bitcell] 1]
set top [expr {$array_base + $rows * $cell_height}]

# ---------------------------------------------------------------------------
# Gate rows under the array, in the style of nand_row: NMOS below, PMOS above,
# inputs contacted in the gap. They are placed mirrored, right to left, so
# that their outputs face the address lines on the left.

# inverter with one NMOS finger and PMOS fingers of p_width sharing the drain,
# its gate contacted left of the first finger
proc inverter {name x n_width p_width fingers p_top height} {
    set n_bottom 0.20
    set n_top [expr {$n_bottom + $n_width}]
    set p_bottom [expr {$p_top - $p_width}]
    set y_gate [expr {$n_top + 0.28}]
    set x_last [expr {$x + 0.44 * ($fingers - 1)}]
    channel_fet nfet ${name}n $n_width 0.15 $x [expr {$n_bottom + $n_width / 2.0}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x_finger [expr {$x + 0.44 * $finger}]
        channel_fet pfet ${name}p$finger $p_width 0.15 $x_finger [expr {$p_top - $p_width / 2.0}]
        rect poly [expr {$x_finger - 0.075}] [expr {$y_gate - 0.165}] [expr {$x_finger + 0.075}] $p_bottom
    }
    rect poly [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bottom
    rect poly [expr {$x - 0.30}] [expr {$y_gate - 0.165}] [expr {$x_last + 0.075}] [expr {$y_gate + 0.165}]
    poly_contact [expr {$x - 0.30}] $y_gate

    set x_drain [expr {$x + 0.22}]
    rect li [expr {$x_drain - 0.085}] [expr {$n_top - 0.02}] [expr {$x_drain + 0.085}] [expr {$p_bottom + 0.02}]
    set x_source [expr {$x - 0.22}]
    rect li [expr {$x_source - 0.085}] 0.045 [expr {$x_source + 0.085}] [expr {$n_bottom + 0.02}]
    via mcon [expr {$x_source - 0.085}] 0.045 [expr {$x_source + 0.085}] 0.215
    set vdd_strips [list $x_source]
    if {$fingers % 2 == 0} {
        lappend vdd_strips [expr {$x_last + 0.22}]
    }
    foreach x_strip $vdd_strips {
        rect li [expr {$x_strip - 0.085}] [expr {$p_top - 0.02}] [expr {$x_strip + 0.085}] [expr {$height - 0.04}]
        via mcon [expr {$x_strip - 0.085}] [expr {$height - 0.21}] [expr {$x_strip + 0.085}] [expr {$height - 0.04}]
    }
    return [dict create input [expr {$x - 0.30}] drain $x_drain y_gate $y_gate]
}

# well tap at (x, y), with its li up to the vdd rail
proc well_tap {x y height} {
    rect nsd [expr {$x - 0.095}] [expr {$y - 0.205}] [expr {$x + 0.095}] [expr {$y + 0.205}]
    rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$height - 0.04}]
}

# substrate and well taps, as nand_row draws them but for the well tap's height
proc taps {x y_well height} {
    rect psd [expr {$x - 0.095}] 0.30 [expr {$x + 0.095}] 0.71
    rect psc [expr {$x - 0.085}] 0.42 [expr {$x + 0.085}] 0.59
    rect li [expr {$x - 0.085}] 0.045 [expr {$x + 0.085}] 0.67
    via mcon [expr {$x - 0.085}] 0.045 [expr {$x + 0.085}] 0.215
    well_tap $x $y_well $height
    via mcon [expr {$x - 0.085}] [expr {$height - 0.21}] [expr {$x + 0.085}] [expr {$height - 0.04}]
}

# Rails, and the well cut back to 0.19 um outside the tap: nand_row starts it
# at x 0, which here faces column 0's sense amplifier.
proc gate_row_edges {height} {
    box 0um 0um 0.565um ${height}um
    erase nwell
    rect m1 0.60 0 4.70 0.26
    rect m1 0.60 [expr {$height - 0.26}] 4.70 $height
}

# NAND2 and output inverter of a predecoder; the inverter's PMOS is two
# fingers of 0.42 so that it fits the NAND's height
proc draw_predecode_row {height} {
    load rowdec_predecode
    set pads [nand_row 1.58 0.42 {0.42 0.42} $height]
    set p_top [expr {[dict get $pads y_out] + 0.205}]

    # With devices this small nand_row's well tap stands 0.44 um above the
    # substrate tap, and the implants between them come out narrower than
    # 0.38 um, so it is moved up to the PMOS top.
    set x_tap [expr {1.58 - 0.73}]
    set y_tap [expr {$p_top - 0.35}]
    box [expr {$x_tap - 0.095}]um [expr {$y_tap - 0.205}]um [expr {$x_tap + 0.095}]um [expr {$y_tap + 0.205}]um
    erase nsd
    erase nsc
    well_tap $x_tap $p_top $height

    # the inverter where nand_row would put its driver
    set y [dict get $pads y_gate]
    set x [expr {1.58 + 2.00}]
    set output [inverter xinv $x 0.42 0.42 2 $p_top $height]

    # NAND output to the inverter's gate, as nand_row does for its driver
    rect li [expr {[dict get $pads out] - 0.085}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
    rect nwell 0.565 [expr {$p_top - 0.74}] [expr {$x + 0.44 + 0.545}] $height
    m1_pad [dict get $output drain] $y
    gate_row_edges $height
    dict set pads drain [dict get $output drain]
    return $pads
}

# the two address inverters of a predecoder; each output is taken from its
# PMOS drain on metal1 to the spot where its line stands (x_b_line, x_c_line)
proc draw_address_row {height p_top x_b x_c x_b_line x_c_line} {
    load rowdec_address
    taps [expr {$x_b - 0.73}] $p_top $height
    set y_out [expr {$p_top - 0.205}]
    set pads [dict create y_out $y_out]
    foreach {name x x_line} [list xa $x_b $x_b_line xb $x_c $x_c_line] {
        set inverter [inverter $name $x 0.42 0.42 1 $p_top $height]
        set x_drain [dict get $inverter drain]
        m1_pad [dict get $inverter input] [dict get $inverter y_gate]
        via mcon [expr {$x_drain - 0.085}] [expr {$y_out - 0.085}] [expr {$x_drain + 0.085}] [expr {$y_out + 0.085}]
        rect m1 [expr {$x_line - 0.18}] [expr {$y_out - 0.13}] [expr {$x_drain + 0.145}] [expr {$y_out + 0.13}]
        dict set pads y_gate [dict get $inverter y_gate]
    }
    rect nwell 0.565 [expr {$p_top - 0.74}] [expr {$x_c + 0.545}] $height
    gate_row_edges $height
    return $pads
}

# NAND2 of wl_en (c) and close_b (b), then the two-finger en_row inverter;
# en_row leaves the drain on metal1 above the input pads
proc draw_buffer_row {height y_en} {
    load rowdec_buffer
    set pads [nand_row 1.58 1.28 {1.26 2.70} $height {1.5 1.25}]
    set x [dict get $pads drain]
    via mcon [expr {$x - 0.085}] [expr {$y_en - 0.085}] [expr {$x + 0.085}] [expr {$y_en + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y_en - 0.115}] [expr {$x + 0.145}] [expr {$y_en + 0.115}]
    gate_row_edges $height
    return $pads
}

# ---------------------------------------------------------------------------
# Line positions. The gate rows' own x is counted leftwards from gate_x, so
# that their well ends 1.305 um short of column 0. The b and c pads of every
# gate row stand at the same x, with the true and the inverted address bit on
# a line over the pad and one 0.40 um beside it. The eight predecoded lines
# are 0.34 um apart from the output pads on, low and high alternating, so
# that no two neighbours take a via at the same height.

# gate rows 0.60 um taller than their PMOS top, as the replica's logic rows
set predecode_height 2.30
set buffer_height 5.66
set row_gap 0.35
set band 1.20
set y_en 2.46
set predecode_pads [draw_predecode_row $predecode_height]
set buffer_pads [draw_buffer_row $buffer_height $y_en]

set gate_x [expr {$width - 0.74}]
proc gate {x} {
    return [expr {$::gate_x - $x}]
}
set pad_b [dict get $predecode_pads b]
set pad_c [dict get $predecode_pads c]
set pad_out [dict get $predecode_pads drain]
set x_b_true [gate [expr {$pad_b - 0.40}]]
set x_b_inverted [gate $pad_b]
set x_c_true [gate $pad_c]
set x_c_inverted [gate [expr {$pad_c + 0.40}]]
set x_en [gate [expr {($pad_b + $pad_c) / 2.0}]]
set x_vss [gate [expr {($pad_c + 0.40 + $pad_out) / 2.0}]]
set x_vdd [expr {$x_b_true + 0.44}]
proc line_x {k} {
    return [gate [expr {$::pad_out + 0.34 * $k}]]
}
proc low_x {k} {
    return [line_x [expr {2 * $k}]]
}
proc high_x {k} {
    return [line_x [expr {2 * $k + 1}]]
}

# the address inverters take their inputs under the true bit's line
set p_top [expr {[dict get $predecode_pads y_out] + 0.205}]
set address_pads [draw_address_row $predecode_height $p_top \
    [expr {$pad_b - 0.40 + 0.30}] [expr {$pad_c + 0.30}] $pad_b [expr {$pad_c + 0.40}]]

# lower-left and upper-right corners of a cell in um
proc extent {cell} {
    load $cell
    select top cell
    set values [lmap value [box values] {magic::i2u $value}]
    select clear
    return $values
}

# gate row with its x 0 at gate_x and its bottom at y
proc place_gate_row {cell name y} {
    lassign [extent $cell] x1 y1 x2 y2
    load rowdec
    box [expr {$::gate_x - $x2}]um [expr {$y + $y1}]um [expr {$::gate_x - $x2}]um [expr {$y + $y1}]um
    getcell $cell h
    identify $name
    select clear
}

# vdd and vss as wide as a via2, which leaves no notch between vias
proc supply_track {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] [expr {$y1 - 0.13}] [expr {$x + 0.14}] [expr {$y2 + 0.13}]
}

# a row's y in the decoder's coordinates
proc lift {y origin flipped} {
    return [expr {$flipped ? $origin - $y : $origin + $y}]
}

# rails of a gate row to the vdd and vss lines
proc gate_row_rails {y height} {
    via_at via1 $::x_vss [expr {$y + 0.13}]
    via_at via1 $::x_vdd [expr {$y + $height - 0.13}]
}

# Horizontal metal1 from x1 to x2 at y, with a via1 at each x in vias. It is
# as tall as a via1's metal1, which leaves no notch between a via and a pad.
proc jog {x1 x2 y vias} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    if {$x2 > $x1} {
        rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
    foreach x $vias {
        via_at via1 $x $y
    }
}

# ---------------------------------------------------------------------------
# wl_en buffer
set y_buffer 0.50
place_gate_row rowdec_buffer xbuffer $y_buffer
set y [expr {$y_buffer + [dict get $buffer_pads y_gate]}]
via_at via1 $x_b_inverted $y
via_at via1 $x_c_true $y
track $x_b_inverted 0.13 $y
track $x_c_true 0.13 $y
gate_row_rails $y_buffer $buffer_height
via_at via1 $x_c_inverted [expr {$y_buffer + $buffer_height - 0.13}]

# Above the input pads: en_row from the drain to its bottom pin line and up
# its own line, and a2 and a3 over to the lines of the high predecoder.
set y [expr {$y_buffer + $y_en}]
jog [line_x 0] $x_vdd $y [list $x_en $x_vdd]
track $x_vdd 0.13 $y
set y_en_start $y
set y [expr {$y_buffer + $y_en + 0.40}]
jog [line_x 2] $x_b_true $y [list [line_x 2] $x_b_true]
track [line_x 2] 0.13 $y
set entry(high,b) $y
set y [expr {$y_buffer + $y_en + 0.80}]
jog [line_x 0] $x_c_true $y [list [line_x 0] $x_c_true]
track [line_x 0] 0.13 $y
set entry(high,c) $y

# vdd reaches the lowest metal3 vdd line on the spare c line beside the buffer
foreach line $lines {
    lassign $line name y1 y2
    if {$name eq "vdd"} {
        set y_vdd_low [expr {($y1 + $y2) / 2.0}]
        break
    }
}
track $x_c_inverted $y_vdd_low [expr {$y_buffer + $buffer_height - 0.13}]
via_at via2 $x_c_inverted $y_vdd_low

# ---------------------------------------------------------------------------
# Predecoders: the address inverters, then outputs 0 to 3. Output k's NAND2
# takes the inverted first bit for k = 0 and 2 and the inverted second bit
# for k = 0 and 1, as cells/predec.spice.
set y [expr {$y_buffer + $buffer_height + $row_gap}]
foreach zone {high low} {
    place_gate_row rowdec_address x${zone}_address $y
    gate_row_rails $y $predecode_height
    set y_gate [expr {$y + [dict get $address_pads y_gate]}]
    set y_out [expr {$y + [dict get $address_pads y_out]}]
    via_at via1 $x_b_true $y_gate
    via_at via1 $x_c_true $y_gate
    via_at via1 $x_b_inverted $y_out
    via_at via1 $x_c_inverted $y_out
    set start(b_inverted) $y_out
    set start(c_inverted) $y_out

    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$y + $predecode_height + $row_gap}]
        place_gate_row rowdec_predecode x${zone}_predecode$k $y
        gate_row_rails $y $predecode_height
        set y_gate [expr {$y + [dict get $predecode_pads y_gate]}]
        set y_pads($k) $y_gate
        if {$k % 2} {
            jog $x_b_inverted $x_b_true $y_gate [list $x_b_true]
        } else {
            via_at via1 $x_b_inverted $y_gate
        }
        if {$k < 2} {
            jog $x_c_true $x_c_inverted $y_gate [list $x_c_inverted]
        } else {
            via_at via1 $x_c_true $y_gate
        }
        set x_line [expr {$zone eq "low" ? [low_x $k] : [high_x $k]}]
        jog [line_x 0] $x_line $y_gate [list $x_line]
        set output_start($zone,$k) $y_gate
    }
    track $x_b_true $entry($zone,b) $y_pads(3)
    track $x_c_true $entry($zone,c) $y_pads(3)
    track $x_b_inverted $start(b_inverted) $y_pads(2)
    track $x_c_inverted $start(c_inverted) $y_pads(1)

    # a0 and a1 come up on the lines of low outputs 3 and 2, which start
    # higher, and cross over between the predecoders
    if {$zone eq "high"} {
        set y_band [expr {$y + $predecode_height}]
        set y [expr {$y_band + 0.40}]
        jog [low_x 3] $x_b_true $y [list [low_x 3] $x_b_true]
        track [low_x 3] 0.13 $y
        set entry(low,b) $y
        set y [expr {$y_band + 0.80}]
        jog [low_x 2] $x_c_true $y [list [low_x 2] $x_c_true]
        track [low_x 2] 0.13 $y
        set entry(low,c) $y
        set y [expr {$y_band + $band}]
    }
}
set predecode_top [expr {$y + $predecode_height}]
if {$predecode_top > $array_base - 0.5} {
    error "predecoders reach y $predecode_top, over the array's base $array_base"
}

# ---------------------------------------------------------------------------
# Wordline drivers, each at its bitcell's height and flip, right edge at the
# column. pa is joined at the pad's height, pb below the pads (midway to the
# vss rail) and wl_en above them (midway to the NAND3 output), where the
# driver holds no metal1.
set wldrv $pads(wldrv)
lassign [extent wldrv] x1 y1 x2 y2
if {abs($y2 - $y1 - $cell_height) > 1e-6} {
    error "wldrv is [expr {$y2 - $y1}] um tall, not the row pitch $cell_height"
}
load rowdec
set x_row [expr {$width - $x2}]
set y_gate [dict get $wldrv y_gate]
set rail [expr {$cell_height - [dict get $wldrv y_rail]}]
set y_below [expr {round(50 * ($rail + $y_gate - 0.145)) / 100.0}]
set y_above [expr {round(50 * ($y_gate + 0.145 + [dict get $wldrv y_out] - 0.115)) / 100.0}]
foreach input {a b c} {
    set x_pad($input) [expr {$x_row + [dict get $wldrv $input]}]
}
for {set row 0} {$row < $rows} {incr row} {
    set flipped [expr {$row % 2}]
    set origin [expr {$array_base + ($row + $flipped) * $cell_height}]
    if {$flipped} {
        box ${x_row}um [expr {$origin - $cell_height}]um ${x_row}um [expr {$origin - $cell_height}]um
        getcell wldrv v
    } else {
        box ${x_row}um ${origin}um ${x_row}um ${origin}um
        getcell wldrv
    }
    identify xrow$row
    select clear

    set low [expr {$row % 4}]
    set high [expr {$row / 4}]
    set y [lift $y_gate $origin $flipped]
    jog [low_x $low] $x_pad(a) $y [list [low_x $low]]
    set last_use(low,$low) $y

    set y_pb [lift $y_below $origin $flipped]
    jog [high_x $high] [expr {$x_pad(b) + 0.13}] $y_pb [list [high_x $high]]
    lassign [lsort -real [list $y $y_pb]] y1 y2
    rect m1 [expr {$x_pad(b) - 0.13}] $y1 [expr {$x_pad(b) + 0.13}] $y2
    set last_use(high,$high) $y_pb

    set y_en_row [lift $y_above $origin $flipped]
    jog $x_en [expr {$x_pad(c) + 0.13}] $y_en_row [list $x_en]
    lassign [lsort -real [list $y $y_en_row]] y1 y2
    rect m1 [expr {$x_pad(c) - 0.13}] $y1 [expr {$x_pad(c) + 0.13}] $y2

    set y_wl [lift 0.86 $origin $flipped]
    pin wl$row m1 [expr {$width - 0.30}] [expr {$y_wl - 0.115}] $width [expr {$y_wl + 0.115}]
}

# Supplies on every row rail: vss on the even row boundaries, vdd on the odd
# ones. The topmost via stays inside the cell's top edge.
for {set boundary 0} {$boundary <= $rows} {incr boundary} {
    set y [expr {$array_base + $boundary * $cell_height}]
    if {$boundary == 0} {
        set y [expr {$y + 0.13}]
    } elseif {$boundary == $rows} {
        set y [expr {$y - 0.18}]
    }
    if {$boundary % 2} {
        via_at via1 $x_vdd $y
        set vdd_top $y
    } else {
        via_at via1 $x_vss $y
        set vss_top $y
    }
}

# lines up through the rows
for {set k 0} {$k < 4} {incr k} {
    track [low_x $k] $output_start(low,$k) $last_use(low,$k)
    track [high_x $k] $output_start(high,$k) $last_use(high,$k)
}
track $x_en $y_en_start $y_en_row
supply_track $x_vdd [expr {$y_buffer + $buffer_height - 0.13}] $vdd_top
supply_track $x_vss [expr {$y_buffer + 0.13}] $vss_top

# ---------------------------------------------------------------------------
# metal3 lines across the whole width, supplies joined to their own (the
# lowest vdd line above, beside the buffer)
foreach line $lines {
    lassign $line name y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    switch $name {
        vdd {
            if {$y > $y_vdd_low} {
                via_at via2 $x_vdd $y
            }
            pin vdd metal3 0 $y1 $width $y2
        }
        vss {
            via_at via2 $x_vss $y
            pin vss metal3 0 $y1 $width $y2
        }
        default {
            rect metal3 0 $y1 $width $y2
        }
    }
}

# ports at the bottom edge
foreach {name x} [list a0 [low_x 3] a1 [low_x 2] a2 [line_x 2] a3 [line_x 0] \
        wl_en $x_c_true close_b $x_b_inverted en_row $x_vdd] {
    pin $name metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.40
}

# checks and output
set errors [full_drc rowdec]
puts "rowdec: [format %.2f $width] x [format %.2f $top] um, Magic DRC errors: $errors"
file mkdir build/gds
gds write build/gds/rowdec.gds
quit -noprompt
