* sram16x16 wordline driver
.subckt wldrv pa pb wl_en wl vdd vss

* NAND3
* wl_en is the top device, nearest sel_b. It arrives last, and while it is
* low the stack nodes are cut off from sel_b, so address changes cannot
* share charge onto it.
xnen sel_b wl_en mid_en vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
xnb mid_en pb mid_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93
xna mid_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
* pull-ups set the wordline fall, the wl_en one is widened so the wordline
* is closed before the write driver lets go (0.84 once the drawn decoder's
* en_row wire, 24 fF, slowed that edge)
xpen sel_b wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xpb sel_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xpa sel_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* driver for a 40 fF wordline
* 1.5 um pull-up: 0.72 ns from wl_en to half swing at ss, 1.5 V, -40 C
xdrp wl sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pull-down takes the wordline to 10 percent 0.55 ns after wl_en at ss,
* 125 C on the drawn decoder, two fingers of 0.78
xdrn wl sel_b vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
.ends wldrv
