* sram16x16 column: one bit of every word
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din dout vdd vdd_array vss

* cells
xbit0 bl blb wl0 q0 qb0 vdd_array vss bitcell
xbit1 bl blb wl1 q1 qb1 vdd_array vss bitcell
xbit2 bl blb wl2 q2 qb2 vdd_array vss bitcell
xbit3 bl blb wl3 q3 qb3 vdd_array vss bitcell
xbit4 bl blb wl4 q4 qb4 vdd_array vss bitcell
xbit5 bl blb wl5 q5 qb5 vdd_array vss bitcell
xbit6 bl blb wl6 q6 qb6 vdd_array vss bitcell
xbit7 bl blb wl7 q7 qb7 vdd_array vss bitcell
xbit8 bl blb wl8 q8 qb8 vdd_array vss bitcell
xbit9 bl blb wl9 q9 qb9 vdd_array vss bitcell
xbit10 bl blb wl10 q10 qb10 vdd_array vss bitcell
xbit11 bl blb wl11 q11 qb11 vdd_array vss bitcell
xbit12 bl blb wl12 q12 qb12 vdd_array vss bitcell
xbit13 bl blb wl13 q13 qb13 vdd_array vss bitcell
xbit14 bl blb wl14 q14 qb14 vdd_array vss bitcell
xbit15 bl blb wl15 q15 qb15 vdd_array vss bitcell

* periphery
xpch bl blb pch_b vdd_array vdd vss precharge
xwd bl blb din we vdd vss wdrv
xsa bl blb sae dout vdd vss senseamp

* Estimated bitline wire, 40 um each side. The devices on a bitline give about
* 14 fF with the provisional cell, so the wire brings it to the 40 fF that the
* energy and split budgets assume. Drop these once the column is extracted.
cwire_bl bl vss 26f
cwire_blb blb vss 26f
.ends column
