write margin of the bitcell, wordline swept up until the cell flips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bitcell.spice

vsup vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vwl wl 0 0

* side 1 writes 0 into q = 1, side 2 writes 0 into qb = 1
x1 low high wl q1 qb1 vdd 0 bitcell
x2 high low wl q2 qb2 vdd 0 bitcell
.nodeset v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd}

* The sweep runs past VDD so that a cell needing more still gives a negative margin.
.dc vwl 0 {vdd + 0.6} 1m

.control
run
meas dc flip1 when v(q1)=v(qb1)
meas dc flip2 when v(q2)=v(qb2)
let supply = v(vdd)[0]
let wm1_mv = 1000 * (supply - flip1)
let wm2_mv = 1000 * (supply - flip2)
let wm_mv = wm1_mv
if wm2_mv < wm1_mv
  let wm_mv = wm2_mv
end
print wm1_mv wm2_mv
print wm_mv
.endc
.end
