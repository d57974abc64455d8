* sram16x16 dout loads, shared by the macro benches
* a minimum inverter and 5 fF of wire on each dout
.subckt dout_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire in vss 5f
.ends dout_load
xload0 dout0 vdd_load 0 dout_load
xload1 dout1 vdd_load 0 dout_load
xload2 dout2 vdd_load 0 dout_load
xload3 dout3 vdd_load 0 dout_load
xload4 dout4 vdd_load 0 dout_load
xload5 dout5 vdd_load 0 dout_load
xload6 dout6 vdd_load 0 dout_load
xload7 dout7 vdd_load 0 dout_load
xload8 dout8 vdd_load 0 dout_load
xload9 dout9 vdd_load 0 dout_load
xload10 dout10 vdd_load 0 dout_load
xload11 dout11 vdd_load 0 dout_load
xload12 dout12 vdd_load 0 dout_load
xload13 dout13 vdd_load 0 dout_load
xload14 dout14 vdd_load 0 dout_load
xload15 dout15 vdd_load 0 dout_load

