read SNM butterfly of the bitcell, wordline and both bitlines at VDD
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bitcell.spice

vsup vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
x1 bl blb wl q qb vdd 0 bitcell

* One source forces q, then qb. Both sweeps must see the same cell, because a
* second instance would draw its own mismatch.
vs s 0 0
rq s q 1e-3
rqb s qb 1e12
.dc vs 0 {vdd} 2m

.control
run
wrdata butterfly_a.txt v(q) v(qb)
alter rq = 1e12
alter rqb = 1e-3
run
wrdata butterfly_b.txt v(q) v(qb)
.endc
.end
