* sram16x16 sense amplifier with its sense-enable delay chain
.subckt senseamp bl blb sae sen_replica self_timed dout vdd vss

* sense-enable delay chain, sae to sen
* Most of the delay is the slow rise of chain2 through the long pull-up of
* the second stage, because a long PMOS buys the most delay per femtofarad
* switched. Every falling sae edge passes through short devices, so sen
* drops quickly at the end of a read.
* mode select
* In self-timed mode the first stage holds chain1 high, so the chain stays
* idle and sen follows sen_replica alone.
xstp self_timed_b self_timed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstn self_timed_b self_timed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* first stage: NAND2 of sae and self_timed_b, its NMOS stack as strong as
* the minimum inverter it replaced
xc1p chain1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xc1q chain1 self_timed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xc1n chain1 sae chain1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xc1m chain1_m self_timed_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
* delay stage: 0.42/1.5 pull-up charging the next gates
xc2p chain2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2n chain2 chain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* load of the delay stage: long gates, and a weak pull-up that limits the
* crowbar current while chain2 rises slowly
xc3p chain3 chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3n chain3 chain2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sen_replica gated by self_timed, low in chain mode
xrsp replica_b sen_replica vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrsq replica_b self_timed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrsn replica_b sen_replica replica_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xrsm replica_m self_timed vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
* sen driver: NAND2 of chain3 and replica_b, so either mode raises sen
* The chain's pull-up stays at 0.84 (about 100 ps edges into the isolation,
* tail and gate inputs). The replica's is 2.0, so that sen follows
* sen_replica within 0.26 ns at ss, 1.5 V, -40 C with 7.7 fF of drawn wire on
* sen, well inside the 0.39 ns by which the chain trails it at ff, 1.95 V.
* The stacked pull-down matches the old 0.42 inverter.
xc4p sen chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xc4q sen replica_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xc4n sen chain3 sen_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xc4m sen_m replica_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26

* bitline isolation: W = 1 keeps the latch nodes within a few tens of mV of
* the bitlines while sen is low, with a small gate load on sen
xisol sl sen bl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisor slb sen blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch: the NMOS pair sets the offset, 4.3 mV threshold sigma each at 2/0.5
xlnl sl slb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
xlnr slb sl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
* restoring pair: conducts only once a node has fallen, so its mismatch
* counts little; W = 1 stops the common-mode droop well above the detectors
xlpl sl slb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
xlpr slb sl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
* tail switched by sen
xtail tail sen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fallen-node detectors
* Set and reset are taken from these rather than from sl and slb, because
* both latch nodes are still high when sen rises. The strong pull-down puts
* the trip point below the common-mode droop of the resolving latch.
xdlp sl_low sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdln sl_low sl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrp slb_low slb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrn slb_low slb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset and set gated by sen, minimum NAND2
* A falling sen releases both before the isolation devices can pull the low
* latch node back up, and a low sen holds them off through write cycles.
xrp1 reset_n sen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrp2 reset_n sl_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrn1 reset_n sen reset_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrn2 reset_m sl_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xsp1 set_n sen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xsp2 set_n slb_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xsn1 set_n sen set_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xsn2 set_m slb_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* output latch, hold high for a stored 1, minimum NAND2
xhp1 hold set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xhp2 hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xhn1 hold set_n hold_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xhn2 hold_m holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xbp1 holdb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xbp2 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xbn1 holdb reset_n holdb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xbn2 holdb_m hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* dout driver: a minimum inverter and 5 fF with edges under 0.2 ns at ss, -40 C
xop dout holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon dout holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends senseamp
