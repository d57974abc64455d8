# sram16x16 replica column: logic, precharge, six replica cells and ten
# dummies, then copies of the write driver and sense amplifier upside down
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/replica.tcl
# writes build/gds/replica.gds and build/gds/wldrv.gds, from the project's root.

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
foreach block {bitcell precharge wdrv senseamp wldrv replica_logic} {
    source $here/$block.tcl
}

set pitch 4.80
set rows 16
set replica_rows 6

# Pins are recorded, so that the metal3 lines of the sense amplifier and the
# write driver are read as drawn at this run.
record_pins
array set probes [draw_blocks {senseamp wdrv precharge bitcell wldrv}]

# instance of a block in the replica, upside down if flipped
proc place {cell name y {flipped 0}} {
    return [place_block replica $cell $name $y $flipped]
}

# a block's y in the replica's coordinates
proc lift {y origin flipped} {
    return [expr {$flipped ? $origin - $y : $origin + $y}]
}

# shape of a block, in the replica's coordinates
proc shape {layer x1 y1 x2 y2 origin flipped} {
    lassign [lsort -real [list [lift $y1 $origin $flipped] [lift $y2 $origin $flipped]]] y1 y2
    rect $layer $x1 $y1 $x2 $y2
}

proc probe {name spot origin flipped} {
    lassign $spot layer x1 y1 x2 y2
    lassign [lsort -real [list [lift $y1 $origin $flipped] [lift $y2 $origin $flipped]]] y1 y2
    tag $name $layer $x1 $y1 $x2 $y2
}

set sa_height [expr {[lindex [frame senseamp] 1] - [lindex [frame senseamp] 0]}]
set wd_height [expr {[lindex [frame wdrv] 1] - [lindex [frame wdrv] 0]}]
set cell_height [lindex [frame bitcell] 1]

# The logic takes the place of the column's sense amplifier and write driver,
# with their supply lines and the phase lines it uses at the same heights.
set logic_height [expr {$sa_height + $wd_height}]
set rails {}
foreach line [metal3_lines senseamp] {
    if {[lindex $line 0] in {vss vdd sae sen_replica self_timed}} {
        lappend rails $line
    }
}
foreach line [metal3_lines wdrv] {
    lassign $line name y1 y2
    if {$name in {vss vdd}} {
        lappend rails [list $name [expr {$sa_height + $y1}] [expr {$sa_height + $y2}]]
    }
}

foreach name {sae self_timed sen_replica} {
    if {[lsearch -index 0 $rails $name] < 0} {
        error "senseamp draws no $name line on metal3"
    }
}
set logic_probes [draw_replica_logic $logic_height $rails $probes(wldrv)]

# stack, from the bottom
set ::drawing replica
load replica
place_at replica_logic xlogic 0 0
set pch_base $logic_height
set array_base [expr {$pch_base + [place precharge xpch $pch_base]}]
for {set row 0} {$row < $rows} {incr row} {
    set flipped [expr {$row % 2}]
    set origin [expr {$array_base + ($row + $flipped) * $cell_height}]
    set name [expr {$row < $replica_rows ? "xcell$row" : "xdummy$row"}]
    place bitcell $name $origin $flipped
    set origins($row) [list $origin $flipped]
}
set array_top [expr {$array_base + $rows * $cell_height}]

# The copies sit 0.10 um above the array, where the write driver's stacks
# keep 0.34 um from the bitcell's well.
set gap 0.10
set wd_origin [expr {$array_top + $gap + $wd_height}]
set sa_origin [expr {$wd_origin + $sa_height}]
place wdrv xwd $wd_origin 1
place senseamp xsa $sa_origin 1
set top $sa_origin
load replica
foreach x {0.76 3.76} {
    rect metal2 $x [expr {$array_top - 0.10}] [expr {$x + 0.28}] [expr {$array_top + $gap + 0.10}]
}

# Replica cells hold qb at vdd_array through an li bridge to the well tap's
# strip. Dummies hold q at vdd_array across their pull-up, and their
# wordlines meet the vss strap.
for {set row 0} {$row < $rows} {incr row} {
    lassign $origins($row) origin flipped
    if {$row < $replica_rows} {
        shape li 2.425 2.215 2.595 2.385 $origin $flipped
    } else {
        shape li 1.60 1.545 1.90 1.815 $origin $flipped
        set y [lift 0.86 $origin $flipped]
        via via1 2.27 [expr {$y - 0.13}] 2.53 [expr {$y + 0.13}]
    }
}

# rwl strap, up from the logic through the precharge to the replica cells
set rwl_top [lift 0.86 {*}$origins([expr {$replica_rows - 1}])]
rect metal2 3.08 $pch_base 3.22 [expr {$rwl_top + 0.13}]
for {set row 0} {$row < $replica_rows} {incr row} {
    set y [lift 0.86 {*}$origins($row)]
    via via1 3.02 [expr {$y - 0.13}] 3.28 [expr {$y + 0.13}]
}

# the cells' vss and vdd_array straps, as in the column
set pair_rail [expr {$cell_height - 0.2725}]
rect metal2 2.27 [expr {$pch_base + 2.28}] 2.53 $array_top
for {set row 0} {$row < $rows} {incr row 2} {
    set y [expr {$array_base + $row * $cell_height + $pair_rail}]
    via via1 2.27 [expr {$y - 0.13}] 2.53 [expr {$y + 0.13}]
}
pin vdd_array metal3 2.30 [expr {$pch_base + 2.98}] 2.60 $array_top

# Supply straps on metal4 over the whole height, on every vss and vdd line.
# The copies' inputs (we, din, and the sense amplifier's phase lines) are
# held at vss on the same strap.
set strap_x {vss {0.40 0.80} vdd {4.00 4.40}}
set lines {}
foreach line $rails {
    lassign $line name y1 y2
    if {$name in {vss vdd}} {
        lappend lines $name $y1 $y2
    }
}
foreach line [metal3_lines precharge] {
    lassign $line name y1 y2
    if {$name in {vss vdd}} {
        lappend lines $name [expr {$pch_base + $y1}] [expr {$pch_base + $y2}]
    }
}
foreach {cell origin} [list wdrv $wd_origin senseamp $sa_origin] {
    foreach line [metal3_lines $cell] {
        lassign $line name y1 y2
        if {$name ne "vdd"} {
            set name vss
        }
        lappend lines $name [lift $y2 $origin 1] [lift $y1 $origin 1]
    }
}
foreach {net y1 y2} $lines {
    lassign [dict get $strap_x $net] x1 x2
    via via3 $x1 [expr {($y1 + $y2) / 2 - 0.16}] $x2 [expr {($y1 + $y2) / 2 + 0.16}]
}
set din_tie [lift 1.00 $wd_origin 1]
rect metal4 0.40 [expr {$din_tie - 0.20}] 2.55 [expr {$din_tie + 0.20}]
dict for {net span} $strap_x {
    lassign $span x1 x2
    pin $net metal4 $x1 0 $x2 $top
}

# ports
foreach line $rails {
    lassign $line name y1 y2
    if {$name ni {vss vdd}} {
        pin $name metal3 0 $y1 $pitch $y2
    }
}
lassign [dict get $probes(precharge) pch_b] layer x1 y1 x2 y2
pin pch_b metal3 $x1 [expr {$pch_base + $y1}] $x2 [expr {$pch_base + $y2}]
foreach net {en_row close_b} {
    pin $net {*}[dict get $logic_probes $net]
}

# probe labels, named as the flat extraction names the schematic's nets
tag rbl metal2 0.76 $array_base 1.04 $array_top
tag rblb metal2 3.76 $array_base 4.04 $array_top
tag rwl metal2 3.08 $array_base 3.22 $rwl_top
tag fired {*}[dict get $logic_probes fired]
foreach net {hold holdb} {
    probe xsa_$net [dict get $probes(senseamp) $net] $sa_origin 1
}

# checks and output
set errors [full_drc replica]
puts "replica: [format %.2f $pitch] x [format %.2f $top] um, logic [format %.2f $logic_height] um, Magic DRC errors: $errors"
file mkdir build/gds
foreach cell {wldrv replica} {
    load $cell
    gds write build/gds/$cell.gds
}
quit -noprompt
