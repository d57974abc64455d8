sram16x16 pattern: checkerboard and its inverse written to every word and read back in both modes at 50 MHz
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
* This bench's figures are counts of dout levels sampled 9.5 and 19.9 ns into
* each read, 4 ns or more after dout settles at any corner, so it runs at a
* 1 ns step limit: at all five corners every figure and every sampled dout
* equal those of the 300 ps runs, which matched the 100 ps runs at tt, for
* about a tenth less CPU.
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

* Clock, phases, address, data and mode for 96 cycles: the checkerboard
* written in chain mode and read in both modes, then the inverse written in
* self-timed mode and read in both. The initial image is the inverse
* checkerboard, so the first writes flip every cell. The includes come from
* python3 -m sram.stimulus, whose cycle list also gives the post its expected
* words and modes.
.include generated/macro_nodes.spice
.include generated/pattern_stimulus.spice
.include generated/pattern_ic.spice

.control
* dout, and the storage nodes for the mid-rail count
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ $storage_nodes
tran 10p 1930n 0 1n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.include generated/storage_snapshot.spice
.end
