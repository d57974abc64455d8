sram16x16 column write and read-back: word 15 against the opposite data in the other fifteen words, both polarities
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/predec.spice
.include ../cells/wldrv.spice
.include ../cells/rowdec.spice
.include ../cells/column.spice
.options method=gear

* level stored in words 0 to 14 at the start; word 15 starts there too and is
* written with the opposite level
.param others=1
.param target={1-others}

vvdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* decoder and the column under test
xdec a0 a1 a2 a3 wl_en vdd en_row wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae 0 0 din dout vdd vdd 0 column

* The other fifteen columns on every wordline. The values are set in .control
* from the wordline capacitance of the reference column below.
cother0 wl0 0 1f
cother1 wl1 0 1f
cother2 wl2 0 1f
cother3 wl3 0 1f
cother4 wl4 0 1f
cother5 wl5 0 1f
cother6 wl6 0 1f
cother7 wl7 0 1f
cother8 wl8 0 1f
cother9 wl9 0 1f
cother10 wl10 0 1f
cother11 wl11 0 1f
cother12 wl12 0 1f
cother13 wl13 0 1f
cother14 wl14 0 1f
cother15 wl15 0 1f

* reference column, idle and precharged, wl0 held at half swing through 1 GOhm
* for a small-signal reading of its load
xref ref_wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 ref_dout vdd vdd 0 column
rref ref_wl ref_bias 1g
vref ref_bias 0 {vdd/2}
iref 0 ref_wl dc 0 ac 1
cref ref_dout 0 5f

* dout load as in the macro: a minimum inverter and 5 fF of wire
xloadn load_out dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp load_out dout vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire dout 0 5f

* Three cycles of 20 ns after a precharge half-cycle, rising edges at 10, 30
* and 50 ns: write word 15, read word 15, read word 14. Each input goes
* through 1 kOhm with 100 ps edges; the address moves 5 ns before its cycle.
va0 a0_drive 0 pwl(0 {vdd} 45n {vdd} 45.1n 0)
va1 a1_drive 0 {vdd}
va2 a2_drive 0 {vdd}
va3 a3_drive 0 {vdd}
vdin din_drive 0 {target*vdd}
vpch pch_b_drive 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
vwl_en wl_en_drive 0 pwl(0 0 10.3n 0 10.4n {vdd} 18n {vdd} 18.1n 0 30.3n 0 30.4n {vdd} 38n {vdd} 38.1n 0
+ 50.3n 0 50.4n {vdd} 58n {vdd} 58.1n 0)
vwe we_drive 0 pwl(0 0 10.3n 0 10.4n {vdd} 18.5n {vdd} 18.6n 0)
vsae sae_drive 0 pwl(0 0 30.3n 0 30.4n {vdd} 40n {vdd} 40.1n 0 50.3n 0 50.4n {vdd} 60n {vdd} 60.1n 0)
ra0 a0_drive a0 1k
ra1 a1_drive a1 1k
ra2 a2_drive a2 1k
ra3 a3_drive a3 1k
rdin din_drive din 1k
rpch pch_b_drive pch_b 1k
rwl_en wl_en_drive wl_en 1k
rwe we_drive we 1k
rsae sae_drive sae 1k

* Initial image, and dout holding the level that the first read must change.
* Inner nets use the flat names of the extracted column.
.ic v(xcol.q0)={others*vdd} v(xcol.qb0)={target*vdd} v(xcol.q1)={others*vdd} v(xcol.qb1)={target*vdd}
.ic v(xcol.q2)={others*vdd} v(xcol.qb2)={target*vdd} v(xcol.q3)={others*vdd} v(xcol.qb3)={target*vdd}
.ic v(xcol.q4)={others*vdd} v(xcol.qb4)={target*vdd} v(xcol.q5)={others*vdd} v(xcol.qb5)={target*vdd}
.ic v(xcol.q6)={others*vdd} v(xcol.qb6)={target*vdd} v(xcol.q7)={others*vdd} v(xcol.qb7)={target*vdd}
.ic v(xcol.q8)={others*vdd} v(xcol.qb8)={target*vdd} v(xcol.q9)={others*vdd} v(xcol.qb9)={target*vdd}
.ic v(xcol.q10)={others*vdd} v(xcol.qb10)={target*vdd} v(xcol.q11)={others*vdd} v(xcol.qb11)={target*vdd}
.ic v(xcol.q12)={others*vdd} v(xcol.qb12)={target*vdd} v(xcol.q13)={others*vdd} v(xcol.qb13)={target*vdd}
.ic v(xcol.q14)={others*vdd} v(xcol.qb14)={target*vdd} v(xcol.q15)={others*vdd} v(xcol.qb15)={target*vdd}
.ic v(xcol.xsa_hold)={others*vdd} v(xcol.xsa_holdb)={target*vdd}
.nodeset v(xref.q0)={vdd} v(xref.qb0)=0 v(xref.xsa_hold)={vdd} v(xref.xsa_holdb)=0

.control
save v(dout) v(ref_wl) v(vdd)
let errors = 0
foreach level 1 0
  alterparam others = $level
  reset

  * wordline load of one column at half swing, 100 MHz
  ac lin 1 100meg 100meg
  let column_wl = imag(1/v(ref_wl))/(2*pi*100e6)
  let other_columns = 15*column_wl
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter cother$row = $&other_columns
  end
  let column_wl_ff = column_wl*1e15
  echo "wl_column_ff = $&column_wl_ff"

  tran 10p 70.5n 0 100p

  * dout 9.5 ns into each read and again just before the next edge
  meas tran written_early find v(dout) at=39.5n
  meas tran written_late find v(dout) at=49.9n
  meas tran kept_early find v(dout) at=59.5n
  meas tran kept_late find v(dout) at=69.9n
  let half = v(vdd)[0]/2
  let written_bit = 1 - $level
  let errors = errors + ((written_early gt half) ne written_bit) + ((written_late gt half) ne written_bit)
  let errors = errors + ((kept_early gt half) ne $level) + ((kept_late gt half) ne $level)
end
echo "bit_errors = $&errors"
.endc
.end
