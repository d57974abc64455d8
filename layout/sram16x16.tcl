# sram16x16 top: replica column, decoder and 16 columns placed by abutment
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sram16x16.tcl
# reads the blocks' GDS from build/gds (make layout) and writes build/gds/sram16x16.gds and
# sram16x16.lef, from the project's root.

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl

set columns 16

# The blocks share their subcells, drawn by the same procs, so each is read once.
gds noduplicates true
foreach cell {column replica rowdec} {
    gds read build/gds/$cell.gds
}

# a label's box in its own cell, in um
proc label_box {cell name} {
    load $cell
    select top cell
    if {[catch {findlabel $name}]} {
        error "$cell has no label $name"
    }
    set values [lmap value [box values] {magic::i2u $value}]
    select clear
    return $values
}

proc width_of {cell} {
    load $cell
    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

lassign [width_of rowdec] decoder_width decoder_height
lassign [width_of column] pitch column_height
lassign [width_of replica] replica_width replica_height
if {abs($decoder_height - $column_height) > 1e-6} {
    error "rowdec is $decoder_height um tall, the column $column_height um"
}

# Floorplan from the left: the replica, the decoder, whose left margin keeps
# the replica's wordlines (rwl and the dummies' vss) clear of its own, then
# the columns with every odd one mirrored, so that neighbours meet edge to like
# edge. A strip below the replica and the decoder carries en_row and close_b
# between them, and the decoder's inputs down to the macro's edge.
set strip 1.20
set x_decoder $replica_width
set x_columns [expr {$x_decoder + $decoder_width}]
set right [expr {$x_columns + $columns * $pitch}]
set y0 $strip

load sram16x16
proc place_at {cell name x y {orientation ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation
    identify $name
    select clear
}
place_at replica xrep 0 $y0
place_at rowdec xdec $x_decoder $y0
for {set bit 0} {$bit < $columns} {incr bit} {
    place_at column xcol$bit [expr {$x_columns + $bit * $pitch}] $y0 [expr {$bit % 2 ? "h" : ""}]
}

# a pin of the macro, with the direction and use that its LEF gives
proc macro_pin {name layer x1 y1 x2 y2} {
    pin $name $layer $x1 $y1 $x2 $y2
    switch -glob $name {
        vdd* {port class inout; port use power}
        vss {port class inout; port use ground}
        dout* {port class output; port use signal}
        default {port class input; port use signal}
    }
}

# a label of column bit, in the top's x and the column's own y (odd columns
# are mirrored)
proc column_label {bit net} {
    lassign [label_box column $net] x1 y1 x2 y2
    load sram16x16
    if {$bit % 2} {
        lassign [list [expr {$::pitch - $x2}] [expr {$::pitch - $x1}]] x1 x2
    }
    set x0 [expr {$::x_columns + $bit * $::pitch}]
    return [list [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2]
}

# x of a metal2 pin at a block's bottom edge, in the top's coordinates
proc pin_x {cell name x_origin} {
    lassign [label_box $cell $name] x1 y1 x2 y2
    load sram16x16
    return [expr {$x_origin + ($x1 + $x2) / 2.0}]
}

# en_row and close_b: metal2 down from both blocks, metal1 across the strip
load sram16x16
foreach {net y} {close_b 0.80 en_row 0.30} {
    set x_from [pin_x rowdec $net $x_decoder]
    set x_to [pin_x replica $net 0]
    foreach x [list $x_from $x_to] {
        rect metal2 [expr {$x - 0.07}] [expr {$y - 0.13}] [expr {$x + 0.07}] [expr {$y0 + 0.20}]
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect metal1 [expr {$x_to - 0.16}] [expr {$y - 0.16}] [expr {$x_from + 0.16}] [expr {$y + 0.16}]
}

# decoder inputs down to the bottom edge
foreach net {a0 a1 a2 a3 wl_en} {
    set x [pin_x rowdec $net $x_decoder]
    macro_pin $net metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] [expr {$y0 + 0.20}]
}

# each column's din (metal4) and dout (metal2) down to the bottom edge
for {set bit 0} {$bit < $columns} {incr bit} {
    foreach {net layer} {din metal4 dout metal2} {
        lassign [column_label $bit $net] x1 y1 x2 y2
        macro_pin $net$bit $layer $x1 0 $x2 [expr {$y0 + $y2}]
    }
}

# phase pins on their metal3 lines at the right edge
foreach net {pch_b we sae self_timed} {
    lassign [label_box column $net] x1 y1 x2 y2
    load sram16x16
    macro_pin $net metal3 [expr {$right - 0.40}] [expr {$y0 + $y1}] $right [expr {$y0 + $y2}]
}

# Supply straps: every column's vdd and vss straps (metal4) down to the bottom
# edge, and its vdd_array strap (metal3) up to the top edge, over the empty
# space beside the replica's upper half.
for {set bit 0} {$bit < $columns} {incr bit} {
    foreach {net layer} {vdd metal4 vss metal4} {
        lassign [column_label $bit $net] x1 y1 x2 y2
        macro_pin $net $layer $x1 0 $x2 [expr {$y0 + $y2}]
    }
    lassign [column_label $bit vdd_array] x1 y1 x2 y2
    macro_pin vdd_array metal3 $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $replica_height}]
}

# checks and output
load sram16x16
set errors [full_drc sram16x16]
puts "sram16x16: [format %.2f [expr {$right}]] x [format %.2f [expr {$y0 + $replica_height}]] um, Magic DRC errors: $errors"
gds write build/gds/sram16x16.gds

# The LEF is written here, because the pins' direction and use live in the
# database and a GDS does not carry them. Everything but the pins is one
# obstruction a layer, so that a router keeps off the macro's own wiring.
lef write build/gds/sram16x16.lef -hide
quit -noprompt
