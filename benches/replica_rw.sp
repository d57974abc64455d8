sram16x16 replica: self-timed reads of a 0 and a 1 with writes between them, replica and one column through the decoder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/predec.spice
.include ../cells/wldrv.spice
.include ../cells/rowdec.spice
.include ../cells/column.spice
.include ../cells/replica.spice
.options method=gear

vvdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* decoder, replica and the column under test, self-timed throughout
xdec a0 a1 a2 a3 wl_en close_b en_row wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xrep en_row pch_b sae self_timed sen_replica close_b vdd vdd 0 replica
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae sen_replica self_timed din dout vdd vdd 0 column

* The other fifteen columns on every wordline and on sen_replica. The values
* are set in .control from the reference column below.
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
cother_sense sen_replica 0 1f

* reference column, idle and precharged, in self-timed mode; wl0 and
* sen_replica each held at half swing through 1 GOhm for a small-signal
* reading of their loads, one at a time
xref ref_wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 ref_sense vdd 0 ref_dout vdd vdd 0 column
rref_wl ref_wl ref_bias 1g
rref_sense ref_sense ref_bias 1g
vref ref_bias 0 {vdd/2}
iref_wl 0 ref_wl dc 0 ac 1
iref_sense 0 ref_sense dc 0 ac 0
cref ref_dout 0 5f

* dout load as in the macro: a minimum inverter and 5 fF of wire
xloadn load_out dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp load_out dout vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire dout 0 5f

* Four cycles of 20 ns after a precharge half-cycle, rising edges at 10, 30,
* 50 and 70 ns: write 0 into word 15, read it, write 1 into it, read it. The
* other words hold 1. Each input goes through 1 kOhm with 100 ps edges.
va0 a0_drive 0 {vdd}
va1 a1_drive 0 {vdd}
va2 a2_drive 0 {vdd}
va3 a3_drive 0 {vdd}
vself_timed self_timed_drive 0 {vdd}
vdin din_drive 0 pwl(0 0 45n 0 45.1n {vdd})
vpch pch_b_drive 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
vwl_en wl_en_drive 0 pwl(0 0 10.3n 0 10.4n {vdd} 18n {vdd} 18.1n 0 30.3n 0 30.4n {vdd} 38n {vdd} 38.1n 0
+ 50.3n 0 50.4n {vdd} 58n {vdd} 58.1n 0 70.3n 0 70.4n {vdd} 78n {vdd} 78.1n 0)
vwe we_drive 0 pwl(0 0 10.3n 0 10.4n {vdd} 18.5n {vdd} 18.6n 0 50.3n 0 50.4n {vdd} 58.5n {vdd} 58.6n 0)
vsae sae_drive 0 pwl(0 0 30.3n 0 30.4n {vdd} 40n {vdd} 40.1n 0 70.3n 0 70.4n {vdd} 80n {vdd} 80.1n 0)
ra0 a0_drive a0 1k
ra1 a1_drive a1 1k
ra2 a2_drive a2 1k
ra3 a3_drive a3 1k
rself_timed self_timed_drive self_timed 1k
rdin din_drive din 1k
rpch pch_b_drive pch_b 1k
rwl_en wl_en_drive wl_en 1k
rwe we_drive we 1k
rsae sae_drive sae 1k

* Initial image, every word 1, and dout at 1. Inner nets use the flat names
* of the extracted column and replica.
.ic v(xcol.q0)={vdd} v(xcol.qb0)=0 v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)={vdd} v(xcol.qb2)=0
.ic v(xcol.q3)={vdd} v(xcol.qb3)=0 v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)={vdd} v(xcol.qb5)=0
.ic v(xcol.q6)={vdd} v(xcol.qb6)=0 v(xcol.q7)={vdd} v(xcol.qb7)=0 v(xcol.q8)={vdd} v(xcol.qb8)=0
.ic v(xcol.q9)={vdd} v(xcol.qb9)=0 v(xcol.q10)={vdd} v(xcol.qb10)=0 v(xcol.q11)={vdd} v(xcol.qb11)=0
.ic v(xcol.q12)={vdd} v(xcol.qb12)=0 v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)={vdd} v(xcol.qb14)=0
.ic v(xcol.q15)={vdd} v(xcol.qb15)=0
.ic v(xcol.xsa_hold)={vdd} v(xcol.xsa_holdb)=0 v(xrep.xsa_hold)={vdd} v(xrep.xsa_holdb)=0
.nodeset v(xref.q0)={vdd} v(xref.qb0)=0 v(xref.xsa_hold)={vdd} v(xref.xsa_holdb)=0

.control
save v(dout) v(sen_replica) v(ref_wl) v(ref_sense) v(vdd)

* loads of one column at half swing, 100 MHz: wordline, then sen_replica.
* Each is used before the next analysis, whose plot hides the vectors of this one.
ac lin 1 100meg 100meg
let column_wl = imag(1/v(ref_wl))/(2*pi*100e6)
let other_wl = 15*column_wl
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter cother$row = $&other_wl
end
let column_wl_ff = column_wl*1e15
echo "wl_column_ff = $&column_wl_ff"

alter @iref_wl[acmag] = 0
alter @iref_sense[acmag] = 1
ac lin 1 100meg 100meg
let column_sense = imag(1/v(ref_sense))/(2*pi*100e6)
let other_sense = 15*column_sense
alter cother_sense = $&other_sense
let column_sense_ff = column_sense*1e15
echo "sense_column_ff = $&column_sense_ff"

tran 10p 90.5n 0 100p

* sen_replica must fire in each read and stay low in each write
meas tran fired_read0 max v(sen_replica) from=30n to=40n
meas tran fired_read1 max v(sen_replica) from=70n to=80n
meas tran fired_write0 max v(sen_replica) from=10n to=30n
meas tran fired_write1 max v(sen_replica) from=50n to=70n

* dout 9.5 ns into each read and again just before the next edge
meas tran read0_early find v(dout) at=39.5n
meas tran read0_late find v(dout) at=49.9n
meas tran read1_early find v(dout) at=79.5n
meas tran read1_late find v(dout) at=89.9n

let half = v(vdd)[0]/2
let errors = (fired_read0 lt half) + (fired_read1 lt half) + (fired_write0 gt half) + (fired_write1 gt half)
let errors = errors + (read0_early gt half) + (read0_late gt half) + (read1_early lt half) + (read1_late lt half)
echo "errors = $&errors"
.endc
.end
