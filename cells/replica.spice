* sram16x16 replica column for the self-timed read
.subckt replica en_row pch_b sae self_timed sen_replica close_b vdd vdd_array vss

* replica wordline driver, a wordline driver of the decoder hung on en_row
* so that rwl rises behind the same wl_en buffer as the real wordlines; it
* only rises in a self-timed read
xrwl self_timed sae en_row rwl vdd vss wldrv

* rwl load: the six replica cells' pass gates, and PMOS gates with source,
* drain and well at vdd, which stay inverted over the first half of the
* swing as a wordline's load does, for the rest of 16 columns (2.7 fF a
* column); 9 um2 puts rwl's half swing just behind the last column's
xrwlc0 vdd rwl vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=1.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrwlc1 vdd rwl vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=1.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrwlc2 vdd rwl vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=1.0 ad=0.87 as=0.87 pd=6.58 ps=6.58

* six replica cells, qb tied high so that q holds 0 and each pulls rbl down
* through its own pass gate and pull-down, as a read does
* Six cells average the replica's own mismatch, and past four cells the
* rbl fall is a small part of the wordline to sen time.
xcell0 rbl rblb rwl rq0 vdd_array vdd_array vss bitcell
xcell1 rbl rblb rwl rq1 vdd_array vdd_array vss bitcell
xcell2 rbl rblb rwl rq2 vdd_array vdd_array vss bitcell
xcell3 rbl rblb rwl rq3 vdd_array vdd_array vss bitcell
xcell4 rbl rblb rwl rq4 vdd_array vdd_array vss bitcell
xcell5 rbl rblb rwl rq5 vdd_array vdd_array vss bitcell

* dummy cells, wordline at vss and q tied high, for the junctions of a
* real bitline without leakage that would speed rbl up
xdummy6 rbl rblb vss vdd_array dqb6 vdd_array vss bitcell
xdummy7 rbl rblb vss vdd_array dqb7 vdd_array vss bitcell
xdummy8 rbl rblb vss vdd_array dqb8 vdd_array vss bitcell
xdummy9 rbl rblb vss vdd_array dqb9 vdd_array vss bitcell
xdummy10 rbl rblb vss vdd_array dqb10 vdd_array vss bitcell
xdummy11 rbl rblb vss vdd_array dqb11 vdd_array vss bitcell
xdummy12 rbl rblb vss vdd_array dqb12 vdd_array vss bitcell
xdummy13 rbl rblb vss vdd_array dqb13 vdd_array vss bitcell
xdummy14 rbl rblb vss vdd_array dqb14 vdd_array vss bitcell
xdummy15 rbl rblb vss vdd_array dqb15 vdd_array vss bitcell

* the periphery of a real column on rbl and rblb, idle: precharge, a write
* driver held off, and a sense amplifier whose sen stays low, so that rbl
* sees the isolation device and the latch node behind it as a bitline does
xpch rbl rblb pch_b vdd_array vdd vss precharge
xwd rbl rblb vss vss vdd vss wdrv
xsa rbl rblb vss vss vss sa_dout vdd vss senseamp

* detector: fired rises once rbl falls below its trip point
* The 1.68 pull-up puts the trip point at about 60 % of VDD, 56 ps
* earlier than a 0.84 pull-up at ss, 1.5 V, -40 C.
xdetp fired rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdetn fired rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sen_replica = sae and fired, one driver for the 16 sense amplifiers and
* the line across them
xsnp1 sense_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xsnp2 sense_b fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xsnn1 sense_b fired sense_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xsnn2 sense_m sae vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
* The driver is 6.0/3.0 because the sense amplifiers' NAND2 switches on
* sen_replica's edge across the 16 columns, and 3.0/1.5 left sen 0.34 ns
* behind sen_replica at ss, 1.5 V, -40 C.
xsdp sen_replica sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdn sen_replica sense_b vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* close_b = not (self_timed and sae and fired), back to the decoder's wl_en
* NAND2, so the wordlines close once the read is sensed
xclp1 close_b self_timed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xclp2 close_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xclp3 close_b fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcln1 close_b fired close_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xcln2 close_m1 sae close_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55
xcln3 close_m2 self_timed vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
.ends replica
