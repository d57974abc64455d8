sram16x16 standby: array current with the clock stopped, wordlines low and bitlines precharged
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

* supplies, vdd_array from its own source so that its current is read alone
vvdd vdd 0 {vdd}
vvdd_array vdd_array 0 {vdd}
vload vdd_load 0 {vdd}

* macro
xmem a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ pch_b wl_en we sae self_timed vdd vdd_array 0 sram16x16

* dout loads: a minimum inverter and 5 fF of wire each, on their own supply
.include dout_loads.spice

* Three idle cycles with the clock and pch_b held low. The current is averaged
* over the last two, 30 to 70 ns, from a transient because a failed operating
* point would leave cells at mid-rail. Stimulus, initial image (checkerboard)
* and node names come from python3 -m sram.stimulus.
.include generated/macro_nodes.spice
.include generated/standby_stimulus.spice
.include generated/standby_ic.spice

.control
* the array current, and the storage nodes for the mid-rail count
save i(vvdd_array)
+ $storage_nodes
tran 10p 70n 0 100p

set wr_singlescale
set wr_vecnames
wrdata waves.txt i(vvdd_array)
.endc

.include generated/storage_snapshot.spice
.end
