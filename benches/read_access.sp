sram16x16 read access: two words written over their inverses and read in both modes, then the weak cell's word
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rowdec.spice
.include ../cells/column.spice
.include ../cells/replica.spice
.include ../cells/sram16x16.spice

* KLU takes about half the CPU time of the default solver on the macro. With
* 544 .ic nodes every operating-point iteration takes about 0.17 s, and
* noopiter, which goes straight to gmin stepping, halves their number. Gear
* integration with a 100 ps step limit gives the figures of a 10 ps trapezoidal
* run within 0.5%, where the trapezoidal rule at 100 ps is 10% off the split.
.options klu noopiter method=gear

* supplies, vdd_array tied to vdd
vvdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* macro
xmem a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ pch_b wl_en we sae self_timed vdd vdd 0 sram16x16

* dout loads: a minimum inverter and 5 fF of wire each, on their own supply
.include dout_loads.spice

* Writes of 0x5555 to word 5 and 0xAAAA to word 10 and reads of both, then the
* same reads self-timed, and a self-timed write and read of word 3, whose cell
* in the last column is the weak read cell. The measured window is the reads,
* from 50 ns. Stimulus, initial image and node names come from python3 -m
* sram.stimulus.
.include generated/macro_nodes.spice
.include generated/read_access_stimulus.spice
.include generated/read_access_ic.spice

* The weak cell's six threshold deviations, with the device names of the
* column in place, from python3 -m sram.weak_cell (make weak-cell).
.include ../build/generated/weak_cell.spice

.control
* clock, dout, the wordlines read, the last column's bitlines, latch and
* local we, the replica wordline and sen_replica, and the storage nodes
save v(clk) v(xmem.wl3) v(xmem.wl5) v(xmem.wl10) v(xmem.sen_replica) v($replica_wl_node)
+ v($last_bl_node) v($last_blb_node) v($last_sl_node) v($last_slb_node) v($last_sen_node) v($last_we_node)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ $storage_nodes
tran 10p 170n 0 100p

* The last column's and the replica's nets are written under fixed names, so
* that the post reads the same waves whichever netlists are in place.
let last_bl = v($last_bl_node)
let last_blb = v($last_blb_node)
let last_sl = v($last_sl_node)
let last_slb = v($last_slb_node)
let last_sen = v($last_sen_node)
let last_we = v($last_we_node)
let replica_wl = v($replica_wl_node)

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xmem.wl3) v(xmem.wl5) v(xmem.wl10) v(xmem.sen_replica) replica_wl
+ last_bl last_blb last_sl last_slb last_sen last_we
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.include generated/storage_snapshot.spice
.end
