sram16x16 whole macro extracted flat: two words written over their inverses and read in both modes at 50 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rowdec.spice
.include ../cells/column.spice
.include ../cells/sram16x16.spice

* Solver and integration as in the other macro benches. The figures are counts
* of dout levels sampled 9.5 and 19.9 ns into each read and of storage nodes
* at the window starts, as in pattern, so this bench takes pattern's 300 ps
* step limit. On the schematic at tt (2026-12-26) a 100 ps run gave the same counts, with
* every sampled dout and storage node within 1 uV, for 90 CPU s against 72 s.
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

* Writes of 0x5555 to word 5 and 0xAAAA to word 10 in chain mode over their
* inverses, reads of both in chain mode, then the same reads self-timed. The
* stimulus, the initial image and the storage nodes, named as in the flat
* extraction, come from python3 -m sram.stimulus.
.include generated/macro_rw_nodes.spice
.include generated/macro_rw_stimulus.spice
.include generated/macro_rw_ic.spice

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ $storage_nodes
tran 10p 130n 0 300p

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.include generated/storage_snapshot.spice
.end
