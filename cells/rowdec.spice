* sram16x16 row decoder
.subckt rowdec a0 a1 a2 a3 wl_en close_b en_row wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* predecoders
xpredec_low a0 a1 low0 low1 low2 low3 vdd vss predec
xpredec_high a2 a3 high0 high1 high2 high3 vdd vss predec

* wl_en buffer for 16 NAND3 inputs, the replica's wordline driver and the
* wire, 21 um of gate
* The first stage is a NAND2 of wl_en and close_b, so that a self-timed read
* closes the wordlines without a stage added to the path of a write's closing
* edge. The stack is twice as wide as the old inverter's NMOS, and the wl_en
* pull-up and the second stage's NMOS are wider, so a write's wordline still
* closes ahead of the write driver's release with the extra drains on en_mid.
* Both grew again (2.7 and 3.0) for the drawn en_row line, whose 24 fF of wire
* against the 6 fF estimate had left the write's wordline closing late.
xenn1 en_mid wl_en en_stack vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.1856 pd=3.14 ps=1.57
xenm1 en_stack close_b vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.1856 as=0.3712 pd=1.57 ps=3.14
xenp1 en_mid wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.3915 as=0.783 pd=2.99 ps=5.98
xenq1 en_mid close_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xenn2 en_row en_mid vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenp2 en_row en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wordline drivers, row i = 4*high + low
xrow0 low0 high0 en_row wl0 vdd vss wldrv
xrow1 low1 high0 en_row wl1 vdd vss wldrv
xrow2 low2 high0 en_row wl2 vdd vss wldrv
xrow3 low3 high0 en_row wl3 vdd vss wldrv
xrow4 low0 high1 en_row wl4 vdd vss wldrv
xrow5 low1 high1 en_row wl5 vdd vss wldrv
xrow6 low2 high1 en_row wl6 vdd vss wldrv
xrow7 low3 high1 en_row wl7 vdd vss wldrv
xrow8 low0 high2 en_row wl8 vdd vss wldrv
xrow9 low1 high2 en_row wl9 vdd vss wldrv
xrow10 low2 high2 en_row wl10 vdd vss wldrv
xrow11 low3 high2 en_row wl11 vdd vss wldrv
xrow12 low0 high3 en_row wl12 vdd vss wldrv
xrow13 low1 high3 en_row wl13 vdd vss wldrv
xrow14 low2 high3 en_row wl14 vdd vss wldrv
xrow15 low3 high3 en_row wl15 vdd vss wldrv
.ends rowdec
