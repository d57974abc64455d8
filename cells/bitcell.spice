* sram16x16 6T bitcell
* Sizes are the chosen point of the iso-area study (doc/sizing_study.rst):
* footprint A, cell ratio 1.26, pull-up ratio 0.84.
.subckt bitcell bl blb wl q qb vdd vss

* pass gates: 0.50 rather than 0.42, since the kit's threshold sigma falls from
* 55 to 44 mV and the read cell sigma holds while write margin gains 52 mV
xpg1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.500 l=0.150 ad=0.0725 as=0.0725 pd=0.790 ps=0.790
xpg2 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.500 l=0.150 ad=0.0725 as=0.0725 pd=0.790 ps=0.790

* pull-downs: set the footprint, the smallest one that reaches 6 sigma on both margins
xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.630 l=0.150 ad=0.0914 as=0.0914 pd=0.920 ps=0.920
xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.630 l=0.150 ad=0.0914 as=0.0914 pd=0.920 ps=0.920

* pull-ups: minimum width, the kit's PMOS is weak enough to write against
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.150 ad=0.1218 as=0.0609 pd=1.420 ps=0.710
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.150 ad=0.1218 as=0.0609 pd=1.420 ps=0.710

.ends bitcell
