Bitcell sizing study
====================

The bitcell's sizes come from an iso-area study in the manner of Section IV of
"Performance and Area Scaling Benefits of FD-SOI Technology for 6-T SRAM Cells
at the 22-nm Node" (Shin et al., IEEE Transactions on Electron Devices, 2010),
carried to this kit. At a fixed footprint the pull-down and pull-up widths stay
put and the pass-gate width W_PG is swept, which moves the cell ratio
(W_PD/W_PG) and the pull-up ratio (W_PU/W_PG) together. Each point is judged by
cell sigma, the margin over its standard deviation, for read SNM and for write
margin, and the chosen point maximises the smaller of the two.

Everything on this page was made by ``make sizing-study`` (``python3 -m
sram.study``), which writes doc/study/sizing_study.csv, corner_scan.csv,
trip_points.csv and sizing_study.png. All figures are from the schematic cell
with typical-sized junctions, in ngspice with the kit's models.

Method
------

Footprints
   A footprint is set by W_PD, W_PU and the channel length (0.15 um for all six
   devices). Its area is estimated from the logic rules: two gates in series on
   each diffusion strip (licon.1, licon.11) and the strips side by side with
   difftap.3, difftap.8 and difftap.9 spacings. W_PG can grow up to W_PD without
   changing it, because the pass gate and pull-down share one strip. The
   estimate is not a layout, and the drawn cell will differ.

Margins
   Read SNM is the smaller butterfly lobe with the wordline and both bitlines at
   VDD (sram/snm.py). Write margin is VDD minus the wordline voltage at which the
   cell flips, one bitline at 0 V. Each side is written in a cell of its own, on
   a wordline of its own, and the two wordlines are swept one at a time while
   the other stays at 0 V, so that a flip on one side cannot carry the other
   over (see "The write deck" below).

Cell sigma
   For each point the six devices are moved by one kit threshold sigma either
   way, one at a time, and each margin's sensitivity is taken from the central
   difference. Cell sigma is f(0) / sqrt(sum of (df/dx_i sigma_i)^2). The read
   figure is the worse of the two lobes, each taken on its own, because the
   minimum of two lobes has a kink at the symmetric cell and its central
   difference would read near zero. The write figure likewise takes each side
   on its own and reports the worse side's cell sigma.

Threshold sigma
   The kit's mismatch is a threshold shift only, and its delvto expression
   multiplies the Pelgrom term by size factors that punish small devices. We
   read the matching constants and the expression from the PDK
   (sram/kit.py). A 0.42/0.15 nfet has 55.4 mV, a 0.63/0.15 one 33.4 mV, and
   a 0.42/0.15 pfet 23.3 mV.

Deviations
   A deviation is added to the kit's own delvto of the inner device, never put
   in its place, because the corner's shift lives in the same parameter
   (tests/test_deviation.py checks this at ss).

Conditions
   Read is judged at sf and 125 C, write at fs at both -40 and 125 C, all at
   1.5 V. In this kit sf has the strong NMOS and the weak PMOS: a test inverter
   (nfet 0.42/0.15, pfet 0.84/0.15, 1.8 V, 27 C) trips at 0.781 V at sf,
   0.883 V at tt and 0.985 V at fs (trip_points.csv).

Results
-------

Footprint A is the chosen one. Its rows, and the best point of the two larger
footprints, are below (sizing_study.csv has all 18 points).

.. list-table::
   :header-rows: 1

   * - Footprint
     - W_PD, W_PU (um)
     - Area (um2)
     - W_PG (um)
     - Cell ratio
     - Pull-up ratio
     - Read SNM, sf 125 C (mV)
     - Read sigma
     - Write margin, fs (mV)
     - Write sigma
   * - A
     - 0.63, 0.42
     - 3.17
     - 0.42
     - 1.50
     - 1.00
     - 244.9
     - 7.86
     - 341.7
     - 6.47
   * - A
     - 0.63, 0.42
     - 3.17
     - 0.46
     - 1.37
     - 0.91
     - 235.2
     - 7.89
     - 371.7
     - 7.99
   * - **A (chosen)**
     - 0.63, 0.42
     - 3.17
     - **0.50**
     - **1.26**
     - **0.84**
     - 227.0
     - 7.90
     - 393.7
     - 9.52
   * - A
     - 0.63, 0.42
     - 3.17
     - 0.55
     - 1.15
     - 0.76
     - 218.5
     - 7.89
     - 414.7
     - 11.30
   * - A
     - 0.63, 0.42
     - 3.17
     - 0.63
     - 1.00
     - 0.67
     - 196.9
     - 7.37
     - 450.6
     - 14.74
   * - B (best)
     - 0.84, 0.42
     - 3.53
     - 0.59
     - 1.42
     - 0.71
     - 249.5
     - 11.73
     - 426.7
     - 12.67
   * - C (best)
     - 1.26, 0.42
     - 4.25
     - 0.76
     - 1.66
     - 0.55
     - 263.4
     - 17.98
     - 474.6
     - 19.05

.. image:: study/sizing_study.png
   :alt: write cell sigma against read cell sigma for the three footprints

Why these ratios
----------------

The pass gate is the smallest device of the cell, and at the kit's 0.42 um
minimum width its threshold sigma is 55 mV, more than twice that of the
pull-down beside it. It therefore sets most of the read SNM's spread. Widening
it from 0.42 to 0.50 um lowers the cell ratio from 1.50 to 1.26 and costs 18 mV
of nominal SNM, but its sigma falls to 44 mV, so the read cell sigma stays at
7.9 while the write cell sigma rises from 6.5 to 9.5. Beyond about 0.55 um the
lost ratio wins and read sigma falls. This is the trade of the FD-SOI study's
Fig. 7, and here it is driven by the kit's size-dependent mismatch rather than
by the device type.

The kit's PMOS is weak, so a minimum-width pull-up (pull-up ratio 0.84) leaves
the write margin at 394 mV at the write corner with no long-channel pull-up.
The same weakness is why the worst read corner is sf, where the weak PMOS holds
the high node least firmly.

The devices are 1.8 V ones run from 1.5 V up. The threshold is then a large
share of the supply, so a cell ratio of only 1.26 still keeps 227 mV of read SNM
at the worst corner, well above the 120 mV limit and the 150 mV target. A cell
ratio near 2, as in the 22 nm cells of the FD-SOI study, is not needed here.

We take the smallest footprint whose best point reaches the 6 sigma target on
both margins. Footprint B buys read sigma 11.7 for 11% more area and footprint C
buys 18 for 34% more. These are the iso-yield steps of the study. The chosen
cell has an estimated area of 3.17 um2 against 3.53 and 4.25 um2.

Corner scan
-----------

The chosen cell's nominal margins at every corner and both temperature ends
(corner_scan.csv) confirm the study's corners. Read SNM at 1.5 V is lowest at
sf, 125 C (227.0 mV) and highest at fs, -40 C (379.9 mV). Write margin is lowest
at fs, 1.5 V, where 125 C (393.7 mV) sits 3 mV below -40 C (396.6 mV). That is
why the study runs both fs ends and keeps the worse.

The write deck
--------------

An earlier version of the study swept both written cells on one wordline
source. Once one cell flipped, the next sweep point could carry the other over
before its own trip point. At W_PG 0.50, fs, -40 C and 1.5 V, with side 1's pass
gate (xpg1) one kit sigma weaker, that deck read 387.6 mV for side 1, one step
after side 2 flipped at 388.6 mV, where side 1 in a cell of its own reads
358.6 mV (the old and the new write deck of sram/study.py, run on that one
case on the schematic cell). Without mismatch both cells flip at the same step, so the nominal
margins were right, but the sensitivities were too small and every write cell
sigma of the table read about 1.19 times too high (11.31 against 9.52 at the
chosen point). Each side now has its own cell and wordline, and the table, the
plot and the figures on this page are from that deck (``make sizing-study`` on
2026-12-26). The read figures, the nominal margins and the corner scan did not
change, and neither did the chosen point, because its smaller cell sigma is
the read one.

Limits of the method
--------------------

The sensitivities are linear, from one-sigma steps, so the study's cell sigma
is an estimate. The read SNM cell sigma rows of the sign-off (200 fixed-seed
samples of the kit's own mismatch at every corner, 1.5 V, both temperature
ends) measure the same figure directly, as the spread of the smaller lobe and
of each lobe alone. The write cell sigma rows take 200 samples at fs, 1.5 V,
both temperature ends, one row for each side, and read 9.36 for the worse side
(side 1, 125 C) against the study's 9.52 (clean-clone CI run of 7ef8b65).
Their values are in the README's results table.
