* sram16x16 bitline precharge and equaliser
.subckt precharge bl blb pch_b vdd_array vdd vss

* pch_b buffer
* The first stage is minimum because the pch_b pin feeds 16 columns.
xinvn1 pch_mid pch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 pch_mid pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage drives 1.6 um of PMOS gate, pull-up sized to turn it off quickly
xinvn2 pch_gate pch_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 pch_gate pch_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* precharge pair, 0.6 um: 2.7 ns from a full swing to 10 mV at ss and sf, 1.5 V, -40 C
xpchl bl pch_gate vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpchr blb pch_gate vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* equaliser, minimum: the pair does the charging
xeq bl pch_gate blb vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
