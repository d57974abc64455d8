* sram16x16 write driver
.subckt wdrv bl blb din we vdd vss

* we buffer
* The first stage is minimum because the we pin feeds 16 columns.
xwen1 we_mid we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwep1 we_mid we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage drives 1.7 um of stack gate
xwen2 we_gate we_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwep2 we_gate we_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* din inverter
xdinn din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdinp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks, din = 0 pulls bl and din = 1 pulls blb
* At 0.84 um a 40 fF bitline is down to 10 percent of VDD 0.63 ns after we at
* fs, 1.5 V, -40 C, before the wordline opens. The we device sits on the
* bitline side, so a bitline sees one off drain during reads.
xwel bl we_gate pull_bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xdatl pull_bl din_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xwer blb we_gate pull_blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xdatr pull_blb din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
.ends wdrv
