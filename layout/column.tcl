# sram16x16 column: sense amplifier, write driver, precharge and 16 bitcells
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl
# writes build/gds/column.gds, and each block on its own, from the project's root.

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
foreach block {bitcell precharge wdrv senseamp} {
    source $here/$block.tcl
}

set pitch 4.80
set rows 16

# blocks
set probes(senseamp) [draw_senseamp]
set probes(wdrv) [draw_wdrv]
set probes(precharge) [draw_precharge]
set probes(bitcell) [draw_bitcell]

# instance of a block in the column, upside down if flipped
proc place {cell name y {flipped 0}} {
    return [place_block column $cell $name $y $flipped]
}

# net label over a block's metal, in the column's coordinates
proc probe {name spot y {flipped 0}} {
    lassign $spot layer x1 y1 x2 y2
    if {$flipped} {
        lassign [list [expr {$y - $y2}] [expr {$y - $y1}]] y1 y2
    } else {
        lassign [list [expr {$y + $y1}] [expr {$y + $y2}]] y1 y2
    }
    tag $name $layer $x1 $y1 $x2 $y2
}

# stack, from the bottom
load column
set y 0
foreach {cell name} {senseamp xsa wdrv xwd precharge xpch} {
    set base($name) $y
    set y [expr {$y + [place $cell $name $y]}]
}
set array_base $y

# every odd row upside down, so that neighbours share their rails
set cell_height [lindex [frame bitcell] 1]
for {set row 0} {$row < $rows} {incr row} {
    set flipped [expr {$row % 2}]
    set origin [expr {$array_base + ($row + $flipped) * $cell_height}]
    place bitcell xbit$row $origin $flipped
    set origins($row) [list $origin $flipped]
}
set top [expr {$array_base + $rows * $cell_height}]
load column

# Supply straps. The periphery's supply lines are metal3 pieces in each block,
# joined here by metal4 straps; the cells' vss rails (metal1) meet a metal2
# strap and their vdd_array rails (metal3) a metal3 strap, both running down
# to the precharge's lines of the same net.
set supply_lines {
    xsa {vdd 0.25 0.65 vss 5.69 6.09 vdd 9.05 9.45 vdd 12.55 12.95 vss 17.05 17.45 vdd 23.00 23.40}
    xwd {vdd 0.44 0.77 vss 1.715 2.045}
    xpch {vdd 1.075 1.405 vss 2.35 2.68}
}
set strap_x {vss {0.40 0.80} vdd {4.00 4.40}}
set reach {vss {} vdd {}}
dict for {block lines} $supply_lines {
    foreach {net y1 y2} $lines {
        lassign [dict get $strap_x $net] x1 x2
        set y1 [expr {$base($block) + $y1}]
        set y2 [expr {$base($block) + $y2}]
        via via3 $x1 [expr {($y1 + $y2) / 2 - 0.16}] $x2 [expr {($y1 + $y2) / 2 + 0.16}]
        dict lappend reach $net $y1 $y2
    }
}
dict for {net span} $reach {
    lassign [dict get $strap_x $net] x1 x2
    pin $net metal4 $x1 [tcl::mathfunc::min {*}$span] $x2 [tcl::mathfunc::max {*}$span]
}

set pair_rail [expr {$cell_height - 0.2725}]
rect metal2 2.27 [expr {$base(xpch) + 2.28}] 2.53 $top
for {set row 0} {$row < $rows} {incr row 2} {
    set y [expr {$array_base + $row * $cell_height + $pair_rail}]
    via via1 2.27 [expr {$y - 0.13}] 2.53 [expr {$y + 0.13}]
}
pin vdd_array metal3 2.30 [expr {$base(xpch) + 2.98}] 2.60 $top

# ports on the blocks' own lines
tag bl metal2 0.76 $array_base 1.04 $top
tag blb metal2 3.76 $array_base 4.04 $top
for {set row 0} {$row < $rows} {incr row} {
    lassign $origins($row) origin flipped
    if {$flipped} {
        pin wl$row metal1 0 [expr {$origin - 0.975}] $pitch [expr {$origin - 0.745}]
    } else {
        pin wl$row metal1 0 [expr {$origin + 0.745}] $pitch [expr {$origin + 0.975}]
    }
}
pin sen_replica metal3 0 [expr {$base(xsa) + 1.10}] $pitch [expr {$base(xsa) + 1.50}]
pin sae metal3 0 [expr {$base(xsa) + 1.89}] $pitch [expr {$base(xsa) + 2.29}]
pin self_timed metal3 0 [expr {$base(xsa) + 2.59}] $pitch [expr {$base(xsa) + 2.99}]
pin dout metal2 0.32 $base(xsa) 0.60 [expr {$base(xsa) + 0.40}]
pin din metal4 2.25 $base(xsa) 2.55 [expr {$base(xsa) + 0.40}]
foreach {block cell net} {xwd wdrv we xpch precharge pch_b} {
    lassign [dict get $probes($cell) $net] layer x1 y1 x2 y2
    pin $net metal3 $x1 [expr {$base($block) + $y1}] $x2 [expr {$base($block) + $y2}]
}

# probe labels, named as the flat extraction names the schematic's nets
foreach row [array names origins] {
    lassign $origins($row) origin flipped
    probe q$row [dict get $probes(bitcell) q] $origin $flipped
    probe qb$row [dict get $probes(bitcell) qb] $origin $flipped
}
dict for {net spot} $probes(senseamp) {
    probe xsa_$net $spot $base(xsa)
}

# The write driver's we_gate runs on li only, so its label goes on a metal1
# pad dropped onto that li.
lassign [dict get $probes(wdrv) we_gate] layer x1 y1 x2 y2
via mcon $x1 [expr {$base(xwd) + $y1}] $x2 [expr {$base(xwd) + $y2}]
probe xwd_we_gate [list metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.115}] [expr {$x2 + 0.06}] [expr {$y2 + 0.115}]] $base(xwd)

# checks and output
set errors [full_drc column]
puts "column: [format %.2f $pitch] x [format %.2f $top] um, Magic DRC errors: $errors"
file mkdir build/gds
foreach cell {bitcell precharge wdrv senseamp column} {
    load $cell
    gds write build/gds/$cell.gds
}
quit -noprompt
