write margin of the bitcell, each side on its own cell and wordline, swept up one at a time until the cell flips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bitcell.spice

vsup vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vwl1 wl1 0 0
vwl2 wl2 0 0

* side 1 writes 0 into q1 = 1, side 2 writes 0 into qb2 = 1
* Two cells on one wordline are not independent: once one flips, the next
* sweep point can carry the other over before its own trip point. So each
* side has its own cell, with its own mismatch draw, and its own wordline,
* which stays at 0 V while the other side is swept.
x1 low high wl1 q1 qb1 vdd 0 bitcell
x2 high low wl2 q2 qb2 vdd 0 bitcell
.nodeset v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd}

* The coarse sweep runs past VDD so that a cell needing more still gives a
* negative margin.
.dc vwl1 0 {vdd + 0.6} 10m

.control
* Each side is found by a 10 mV sweep and timed by a 1 mV sweep from 20 mV
* below its last held point, on the grid of a full 1 mV sweep. A .nodeset
* acts at every sweep's first point, so each sweep starts from the held
* states. The fine flip must fall inside the coarse step that flipped.
* Each sweep opens a new plot, so the figures and the sweep limits are kept
* in the const plot, where they must exist before the first sweep.
let wm1_mv = 0
let wm2_mv = 0
let top = 0
let start = 0
let stop = 0

* side 1
run
let last = length(v(q1)) - 1
if v(q1)[last] gt v(qb1)[last]
  echo "write_margin: ERROR side 1 did not flip inside the sweep"
  quit 1
end
meas dc coarse when v(q1)=v(qb1) > /dev/null
let const.start = 0.01 * floor(coarse / 0.01 + 1e-6) - 0.02
let const.stop = start + 0.04
let const.top = v(vdd)[0] + 0.6
dc vwl1 $&start $&stop 1m
let last = length(v(q1)) - 1
if v(q1)[0] lt v(qb1)[0] or v(q1)[last] gt v(qb1)[last]
  echo "write_margin: ERROR side 1 did not flip inside the fine sweep"
  quit 1
end
meas dc flip1 when v(q1)=v(qb1)
if flip1 lt start + 0.02 or flip1 gt start + 0.03
  echo "write_margin: ERROR side 1 flipped outside its coarse step"
  quit 1
end
let const.wm1_mv = 1000 * (v(vdd)[0] - flip1)

* side 2
dc vwl2 0 $&top 10m
let last = length(v(q2)) - 1
if v(qb2)[last] gt v(q2)[last]
  echo "write_margin: ERROR side 2 did not flip inside the sweep"
  quit 1
end
meas dc coarse when v(q2)=v(qb2) > /dev/null
let const.start = 0.01 * floor(coarse / 0.01 + 1e-6) - 0.02
let const.stop = start + 0.04
dc vwl2 $&start $&stop 1m
let last = length(v(q2)) - 1
if v(qb2)[0] lt v(q2)[0] or v(qb2)[last] gt v(q2)[last]
  echo "write_margin: ERROR side 2 did not flip inside the fine sweep"
  quit 1
end
meas dc flip2 when v(q2)=v(qb2)
if flip2 lt start + 0.02 or flip2 gt start + 0.03
  echo "write_margin: ERROR side 2 flipped outside its coarse step"
  quit 1
end
let const.wm2_mv = 1000 * (v(vdd)[0] - flip2)

setplot const
let wm_mv = wm1_mv
if wm2_mv lt wm1_mv
  let wm_mv = wm2_mv
end
print wm1_mv wm2_mv
print wm_mv
.endc
.end
