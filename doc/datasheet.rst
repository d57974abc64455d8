sram16x16 datasheet
===================

sram16x16 is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, on
SKY130 for a processor's register and scratch store. It does one read or one
write every clock cycle at 50 MHz, from 1.5 to 1.95 V and from -40 to 125 C.
The macro has no input register and no timing generator of its own: the SoC
derives the four phases (pch_b, wl_en, we and sae) from its clock. Every word is
one row, so there is no column multiplexer, and each of the 16 columns has its
own precharge, write driver and sense amplifier. The macro's main figure is read
static noise margin, and its bitcell comes from an iso-area sizing study that
judges yield by cell sigma.

A March C- self-test controller (rtl/mbist.sv) comes with the macro. It is
described at the end of this page.

Unless a figure names another run, it comes from the clean-clone CI run of
commit 6fcc460 on 2026-12-26 (``bash .ci/run``, which runs ``signoff run`` on
every configuration), and every value is in that run's
build/signoff/NAME/spec/values.csv. The curves were drawn by ``make
datasheet`` from the folders of that run. The Source column
says whether a figure comes from the schematic, from the drawn and extracted
column, replica column and decoder, or from the margin model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - Pin
     - Dir
     - Function
   * - a0 to a3
     - in
     - word address (a3 the most significant bit), stable from 5 ns before the rising edge until the falling edge
   * - din0 to din15
     - in
     - write data, with the same timing as the address
   * - dout0 to dout15
     - out
     - read data, valid at most 6 ns after the rising edge of a read and held
       until the next read's sense enable
   * - pch_b
     - in
     - precharge, active low, low during the clock-low half
   * - wl_en
     - in
     - wordline enable, high from 0.3 to 8.0 ns after the rising edge
   * - we
     - in
     - write enable, high from 0.3 to 8.5 ns on a write cycle, low on a read
   * - sae
     - in
     - sense enable, high from 0.3 to 10 ns on a read cycle, low on a write
   * - self_timed
     - in
     - read mode: low for the sense amplifiers' own delay chains, high for the
       replica column's sense enable; changes only while the clock is low
   * - vdd
     - supply
     - periphery supply, 1.5 to 1.95 V
   * - vdd_array
     - supply
     - cells and precharge devices, tied to vdd in use (apart only to measure
       the array's standby current)
   * - vss
     - supply
     - ground

Each dout was loaded in every run by a minimum inverter of kit devices and 5 fF
of wire, and every input was driven through 1 kOhm with 100 ps edges.

Timing
------

A cycle is 20 ns. The clock is high for the access half and low for the
precharge half, and times are from the rising edge.

.. list-table::
   :header-rows: 1

   * - Phase
     - Read cycle
     - Write cycle
   * - pch_b
     - high 0 to 10 ns, low (precharging) 10 to 20 ns
     - same
   * - wl_en
     - high 0.3 to 8.0 ns
     - same
   * - sae
     - high 0.3 to 10 ns
     - low
   * - we
     - low
     - high 0.3 to 8.5 ns
   * - a, din
     - change at 15 ns of the previous cycle, stable through the access half
     - same
   * - self_timed
     - changes only while the clock is low, stable through the access half
     - same

The macro reads in two modes. With self_timed low each sense amplifier
fires its internal sense enable from sae through its own delay chain. With
self_timed high a replica column times the read: its wordline rises behind the
decoder's own wl_en buffer, six replica cells pull the replica bitline down six
times faster than a cell pulls a real bitline, and once it falls through a
detector's trip point the replica raises sen_replica, which fires every sense
amplifier, and closes the wordlines through the first stage of the decoder's
wl_en buffer. Writes are the same in both modes. The first read after a change
of self_timed is valid. The pattern bench reads right after a change in both
directions, and read_access and power right after the change from the chain to
self-timed.

The decoder is static and gated by wl_en, so an address that changes during
precharge reaches no wordline. Address and data must not change while the
clock is high, because the macro has no input register. dout takes the read
word while the sense amplifier's internal enable is high, and it holds that
word through the following precharge and through write cycles.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply (vdd, vdd_array)
     - 1.5 to 1.95 V
   * - temperature
     - -40 to 125 C
   * - clock
     - 50 MHz, 50 % duty cycle
   * - process corners run
     - tt (1.8 V, 27 C), ss (1.5 V, -40 C), ff (1.95 V, 125 C), sf (1.5 V,
       125 C) and fs (1.5 V, -40 C), each with the other temperature end and
       supply where a row asks for them

In this kit sf has the strong NMOS and the weak PMOS, so read stability is
judged there, hot, and fs has the weak NMOS, so writes are judged there.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 18 14

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - read SNM, 1.5 V, both temperature ends
     - at least 120 mV
     - 227.0 mV
     - sf, 125 C
     - schematic cell
   * - write margin, 1.5 and 1.95 V, both ends
     - at least 250 mV
     - 393.7 mV
     - fs, 125 C, 1.5 V
     - schematic cell
   * - read cell sigma (smaller lobe), 200 mismatch samples, 1.5 V
     - at least 4.5
     - 9.78
     - sf, 125 C
     - schematic cell
   * - the same for each lobe alone (q0, q1)
     - at least 4.5
     - 7.31, 8.12
     - sf, 125 C
     - schematic cell
   * - write cell sigma, each side alone, 200 mismatch samples, fs, 1.5 V,
       both ends
     - at least 6
     - 9.36, 9.67
     - fs, 125 C
     - schematic cell
   * - sense amplifier offset sigma, 50 samples, both supplies and ends
     - at most 15 mV
     - 5.92 mV
     - fs, -40 C, 1.95 V
     - schematic sense amplifier
   * - read access, clock edge to dout, ss, 1.5 V, both ends
     - at most 6 ns
     - 5.05 ns
     - ss, -40 C
     - extracted column, replica and decoder
   * - the same, self-timed
     - at most 6 ns
     - 3.78 ns
     - ss, -40 C
     - extracted column, replica and decoder
   * - checkerboard and inverse at 50 MHz, bit errors, each mode
     - 0
     - 0
     - every corner
     - extracted column, replica and decoder
   * - power, reads and writes alternating, each word written over its
       inverse and then read back, address and data changing at 15 ns of the
       cycle before, tt, 1.8 V, 27 C
     - at most 0.3 mW
     - 0.293 mW
     - tt
     - extracted column, replica and decoder
   * - the same pattern, self-timed
     - at most 0.3 mW
     - 0.299 mW
     - tt
     - extracted column, replica and decoder
   * - array standby current, ff, 1.95 V, 125 C (stretch)
     - at most 5 uA
     - 4.17 uA
     - ff
     - extracted column, replica and decoder
   * - latch split at sense enable, last column, every corner, both ends
     - at least 100 mV
     - 543 mV
     - sf, -40 C
     - extracted column, replica and decoder
   * - the same, self-timed
     - at least 100 mV
     - 480 mV
     - sf, -40 C
     - extracted column, replica and decoder
   * - the same, self-timed, reading a cell 4.5 kit sigma weaker in read
       current
     - at least 100 mV
     - 459 mV
     - sf, -40 C
     - extracted column, replica and decoder
   * - replica wordline behind the read wordline, both at half swing
     - at least 0 ns
     - 0.135 ns
     - ff, 125 C
     - extracted column, replica and decoder
   * - sen behind sen_replica, both at half swing, self-timed
     - at most 0.35 ns
     - 0.277 ns
     - ss, -40 C
     - extracted column, replica and decoder
   * - local we at 90 % after the wordline at 10 %, writes in both modes
     - at least 0.08 ns
     - 0.118 ns
     - ss, 125 C
     - extracted column, replica and decoder
   * - whole drawn macro alone: two words written over their inverses and
       read in both modes at 50 MHz, bit errors
     - 0
     - 0
     - every corner at its own temperature
     - flat extraction of the whole macro
   * - decoder alone: wordlines wrong over all 16 addresses, wl_en high and
       low
     - 0
     - 0
     - every corner, both ends
     - extracted decoder, wordlines loaded by 16 extracted columns
   * - model read SNM against the transistors, 30 fresh samples, 1.2 to 1.95 V
     - at most 10 mV
     - 0.13 mV
     - ss, -40 C
     - model against schematic cell
   * - model write margin against the transistors, the same samples
     - at most 10 mV
     - 3.41 mV
     - ff, 125 C
     - model against schematic cell
   * - model's per-lobe read cell sigma, 1.5 V
     - at least 4.5
     - 7.88
     - sf, 125 C
     - model
   * - self-test bench and reset test
     - 0 failures
     - 0
     -
     - RTL
   * - the controller on the Verilog view in each mode: failures, and
       input changes counted in the clean runs
     - 0
     - 0 and 0
     -
     - RTL and Verilog view
   * - the same, input changes counted for the planted address change
     - at least 1
     - 2
     -
     - RTL and Verilog view
   * - self-test controller, setup and hold slack at 50 MHz, 5 % derate
     - at least 0 ns
     - 1.51 and 0.155 ns
     - slow and fast corners
     - routed controller

The macro benches run the drawn column, extracted with its wire capacitance,
in all 16 places, with the drawn replica column and the drawn decoder, also
extracted, under the top netlist. The whole drawn macro is judged on its own
flat extraction by macro_function: a write and read of two words over their
inverses in both modes at 50 MHz, at each corner's own temperature, with no
bit wrong. The decoder alone, extracted and loaded on every wordline by 16
extracted columns' load, raises each address's own wordline and no other
(decoder_function, every corner, both ends). The README lists every row with
its run.

Reads of a word other than the one just written change the address every
cycle, and with every bit turning they take the self-timed mode over 0.3 mW.
No bench of this project runs that pattern.

Bitcell
-------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Threshold sigma
   * - pass gate
     - 0.50/0.15
     - 44 mV
   * - pull-down
     - 0.63/0.15
     - 33 mV
   * - pull-up
     - 0.42/0.15
     - 23 mV

The cell ratio (W_PD/W_PG) is 1.26 and the pull-up ratio (W_PU/W_PG) is 0.84.
The drawn cell is 4.80 x 2.90 um (13.92 um2) under the kit's ordinary logic
rules.

These ratios come from the iso-area study in doc/sizing_study.rst, which
follows Section IV of "Performance and Area Scaling Benefits of FD-SOI
Technology for 6-T SRAM Cells at the 22-nm Node" (Shin et al., 2010). At a
fixed footprint the pass gate is widened, which lowers both ratios together,
and each point is judged by the smaller of its read and write cell sigmas.

The reasons are this kit's own:

- The kit's mismatch grows much faster than one over the square root of the
  area for small devices, and a 0.42 um pass gate has a threshold sigma of
  55 mV. Widening it to 0.50 um brings that to 44 mV. The cell ratio falls from
  1.50 to 1.26 and the nominal read SNM by 18 mV, but the read cell sigma holds
  at 7.9 in the study while the write cell sigma rises from 6.5 to 9.5.
- The kit's PMOS is weak, so a minimum-width pull-up (0.42 um, the kit's
  smallest) is easily overpowered in a write and needs no long channel. The
  same weakness makes sf, hot, the worst read corner.
- The devices are 1.8 V ones run from 1.5 V up, so the threshold is a large
  share of the supply and a cell ratio of 1.26 still leaves 227 mV of read SNM
  at the worst corner. The cell ratio near 2 of the FD-SOI study's cells is not
  needed.
- The smallest footprint whose best point reaches 6 sigma on both margins was
  taken. Wider pull-downs buy read cell sigma 11.9 for 11 % more area and 18
  for 34 % more, which are the iso-yield steps of the study.

.. image:: datasheet_butterfly.png
   :alt: read butterfly of the cell at sf, 125 C, 1.5 V with the largest square in each lobe

The butterfly above is the read_snm bench's own run at the worst read corner
(sf, 125 C, 1.5 V). Both lobes are 227.0 mV, because the schematic cell is
symmetric.

Margins against supply
----------------------

The margin model (sram/model.py, run by sram/model_bench.py) fits a
second-order response surface over the six devices' threshold deviations to
each read lobe and to the write trip point of each side, as in Chapter 5 of
"Performance of SRAM with Nanoscale Transistors" (C.-S. Lu, 2006). Each
surface has 28 coefficients and is fitted by least squares to a central
composite design of 45 points (the half fraction of the six-factor cube at
one sigma, twelve axial points at 2.38 sigma, and the centre). A deviation is
added to the kit's own threshold shift of each device, in units of that
device's kit sigma. The bench fits at each corner's temperature and at 1.95,
1.8, 1.5 and 1.2 V, then at lower supplies in 0.1 V steps until the cell
sigma has fallen below 4.5 in both forms, with read surfaces only there.

From the surfaces the model gives read SNM (the smaller lobe at zero
deviation), write margin (VDD minus the trip point, worse side) and cell sigma
in two forms. The per-lobe form is the closed-form mean over standard
deviation of each lobe's quadratic under Gaussian deviations, the smaller of
the two lobes, and it is what sets yield. The smaller-lobe form is mean over
sigma of the smaller of the two lobes, from 200,000 fixed-seed samples of the
surfaces, as the locked cell sigma row takes it. Vmin is the supply at which
cell sigma falls to 4.5, interpolated between fitted supplies.

.. image:: datasheet_margins.png
   :alt: model read SNM and read cell sigma against supply at each corner

.. list-table:: Model figures at each corner's temperature
   :header-rows: 1

   * - Corner
     - Read SNM, 1.5 V (mV)
     - Cell sigma, 1.5 V, each lobe / smaller lobe
     - Write margin, 1.5 V (mV)
     - Write cell sigma, 1.5 V
     - Vmin, each lobe / smaller lobe (V)
     - Model error, 1.2 to 1.95 V, read / write (mV)
   * - tt, 27 C
     - 311.2
     - 10.73 / 13.96
     - 523.3
     - 13.13
     - 0.373 / 0.353
     - 0.09 / 2.42
   * - ss, -40 C
     - 326.4
     - 11.67 / 15.08
     - 499.2
     - 12.46
     - 0.543 / 0.531
     - 0.13 / 2.91
   * - ff, 125 C
     - 268.6
     - 9.16 / 11.90
     - 545.6
     - 13.45
     - 0.459 / 0.440
     - 0.06 / 3.41
   * - sf, 125 C
     - 227.0
     - 7.88 / 9.98
     - 651.5
     - 16.23
     - 0.663 / 0.571
     - 0.12 / 2.41
   * - fs, -40 C
     - 379.9
     - 13.19 / 17.31
     - 397.2
     - 9.98
     - 0.526 / 0.512
     - 0.05 / 2.07

The model error is the largest difference between the model's read SNM and the
transistors' on 30 fixed-seed deviation samples that the fit never used, at
each of the four supplies from 1.2 to 1.95 V. The write error is the same for
the write margin: each sample's wordline is swept in the write circuit the fit
uses, one circuit a side, and each side is held to its own surface
(wm_error_mv, at most 10 mV by the model_write_error row). At the supplies below 1.2 V it is
reported apart, and it is largest at ss, -40 C (7.2 mV, near 0.5 V, where the
devices are deep in subthreshold). The model's zero-deviation read SNM at 1.5 V
is within 0.001 mV of the read_snm deck at every corner, which the bench runs
itself, so the deviation step keeps each corner's own threshold shift.

Read Vmin by cell sigma lies between 0.35 and 0.66 V at every corner, far
below the 1.5 V floor of the operating range. The write margin falls faster:
at fs, -40 C and 1.2 V it is 211 mV with a write cell sigma of 5.39, so writes
set the lower supply limit of this cell well before reads do.

The model's cell sigma at 1.5 V sits close to the 200-sample rows at the same
corner and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, each lobe
     - Samples, q0 / q1
     - Model, smaller lobe
     - Samples, smaller lobe
   * - ss, -40 C
     - 11.67
     - 10.83 / 12.02
     - 15.08
     - 14.91
   * - ff, 125 C
     - 9.16
     - 8.52 / 9.35
     - 11.90
     - 11.74
   * - sf, 125 C
     - 7.88
     - 7.31 / 8.12
     - 9.98
     - 9.78
   * - fs, -40 C
     - 13.19
     - 12.25 / 13.45
     - 17.31
     - 17.11

(The sampled rows run tt at -40 and 125 C only, where they give 10.41 / 11.54
and 9.30 / 10.22 per lobe, either side of the model's 10.73 at 27 C.) The model
gives the two lobes the same cell sigma, because the schematic cell is
symmetric and the design treats both sides alike. The samples split them by
about 10 % in the same direction at every corner, because the rows draw the
same 200 fixed seeds at every corner, and the standard error of a cell sigma
near 8 from 200 samples is about 5 %. The model lies between the two lobes at
every corner, 1 to 3 % above their mean. The smaller-lobe form agrees within
2 %.

Write cell sigma is judged at fs, 1.5 V, where the weak NMOS pass gate writes
against the strong PMOS pull-up. The study's linear estimate, the model and
the 200 transistor samples of each side agree within 5 %:

.. list-table::
   :header-rows: 1

   * - fs, 1.5 V
     - Study, one-sigma sensitivities
     - Model, worse side
     - Samples, side 1 / side 2
   * - -40 C
     - 9.99
     - 9.98
     - 9.85 / 10.19
   * - 125 C
     - 9.52
     - (not fitted)
     - 9.36 / 9.67

The study's figure at each temperature comes from the write logs of the
``make sizing-study`` run behind doc/sizing_study.rst, through the study's
own cell_sigma (its table keeps the worse of the two), and the samples from
the CI run of 7ef8b65. Each side of the sampled rows is its own cell with its
own draws, on its own wordline, and each row takes one side's spread, as the read rows take each
lobe. Taking the worse of the two sides in each sample would read 11.05 and
10.43 (a script over the same run's logs, not kept), about 1.1 times high,
because the minimum of two margins has a narrower spread than either.

What the model assumes:

- Mismatch is a threshold shift only, Gaussian and independent between
  devices, with the kit's own sigma for each device size. That is the kit's
  mismatch model (its oxide and mobility terms are off).
- The surfaces are quadratic in the deviations. The design spans 2.38 sigma
  on each axis, and the fit's largest residual on its own points is 1.1 mV.
  Cell sigma far in the tails rests on that quadratic.
- Each corner runs at its own temperature only. The sampled rows cover both
  ends at 1.5 V.
- The write surfaces are held to the transistors on fresh samples by the
  model_write_error row. The model's write cell sigma is printed with no row
  of its own, and the two write cell sigma rows at fs (above) hold the
  transistors' figure.

Read access
-----------

.. image:: datasheet_read_access.png
   :alt: clock, wordlines, replica wordline, bitlines, latch nodes, sen, sen_replica and dout of bit 15 during two reads in each mode at ss, -40 C

Two reads in each mode at ss, -40 C, 1.5 V, on the extracted column, replica
and decoder (the read_access bench of the same run). Word 5 holds 0x5555 and word
10 holds 0xAAAA, so dout15 turns both ways. In chain mode the bitline falls
fully before the sense amplifier fires, because the delay chain is long at
this corner, and dout is valid 5.05 ns after the rising edge at worst. In
self-timed mode sen follows sen_replica, the wordline closes soon after, and
dout is valid after 3.78 ns.

The table gives the read path of the last column (column 15) at every corner,
at the corner's own supply and both temperature ends, from the same run. Each
figure is the worse of the reads of words 5 and 10 in its mode, and the weak
cell is word 3's cell in column 15, 4.5 kit sigma weaker in read current (its
pass gate's threshold 4.32 sigma up and its pull-down's 1.25 sigma up), read
self-timed.

.. list-table:: Read path by corner, chain and self-timed
   :header-rows: 1

   * - Corner
     - Access, chain (ns)
     - Access, self-timed (ns)
     - Wordline to sen, chain (ns)
     - Wordline to sen, self-timed (ns)
     - Latch split, chain (mV)
     - Latch split, self-timed (mV)
     - Latch split, weak cell (mV)
     - sen to dout, chain (ns)
     - sen to dout, self-timed (ns)
   * - tt, 1.8 V, -40 C
     - 2.43
     - 2.06
     - 1.00
     - 0.63
     - 867
     - 742
     - 710
     - 0.58
     - 0.59
   * - tt, 1.8 V, 125 C
     - 2.50
     - 2.03
     - 1.16
     - 0.62
     - 1045
     - 841
     - 765
     - 0.50
     - 0.57
   * - ss, 1.5 V, -40 C
     - 5.05
     - 3.78
     - 2.40
     - 1.22
     - 567
     - 508
     - 473
     - 1.32
     - 1.25
   * - ss, 1.5 V, 125 C
     - 4.45
     - 3.27
     - 2.22
     - 1.06
     - 757
     - 673
     - 578
     - 1.09
     - 1.07
   * - ff, 1.95 V, -40 C
     - 1.79
     - 1.58
     - 0.70
     - 0.46
     - 1038
     - 884
     - 850
     - 0.38
     - 0.40
   * - ff, 1.95 V, 125 C
     - 1.88
     - 1.61
     - 0.84
     - 0.46
     - 1208
     - 925
     - 853
     - 0.32
     - 0.41
   * - sf, 1.5 V, -40 C
     - 4.88
     - 3.31
     - 2.52
     - 1.02
     - 543
     - 480
     - 459
     - 1.13
     - 1.08
   * - sf, 1.5 V, 125 C
     - 3.84
     - 2.68
     - 1.98
     - 0.84
     - 750
     - 648
     - 605
     - 0.82
     - 0.81
   * - fs, 1.5 V, -40 C
     - 3.89
     - 2.89
     - 1.86
     - 0.93
     - 677
     - 614
     - 529
     - 0.96
     - 0.91
   * - fs, 1.5 V, 125 C
     - 3.40
     - 2.70
     - 1.69
     - 0.89
     - 822
     - 713
     - 543
     - 0.68
     - 0.81

Access is from the clock's rising edge at half swing to the slowest dout at
half swing. The rows bound access at ss only (6 ns in each mode) and the latch
split at 100 mV everywhere. The self-timed mode saves 0.2 to 1.6 ns of access
but no energy, because the bitline has swung most of the way when sen fires.

Self-test
---------

rtl/mbist.sv runs March C- on the macro at the system clock. While busy is
high the SoC routes the controller's address, data and operation to the macro,
and the controller checks every word it reads.

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - macro clock, 50 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, sets every output to 0
   * - start
     - in
     - 1
     - starts a run when idle; ignored while busy and at the edge where done
       rises
   * - sram_a
     - out
     - 4
     - address to the macro
   * - sram_din
     - out
     - 16
     - write data to the macro
   * - sram_we
     - out
     - 1
     - operation of the next clock-high half (1 write, 0 read)
   * - sram_dout
     - in
     - 16
     - the macro's dout
   * - busy
     - out
     - 1
     - run in progress, the select of the SoC's multiplexer
   * - done
     - out
     - 1
     - run ended, held until the next start
   * - fail
     - out
     - 1
     - at least one read mismatched
   * - fail_addr
     - out
     - 4
     - address of the first failing read
   * - fail_bits
     - out
     - 16
     - bits of that read that differed from the expected word
   * - fail_element
     - out
     - 3
     - March element (1 to 6) of that read, 0 when none
   * - fail_background
     - out
     - 1
     - background of that read (0 solid, 1 checkerboard)

Every register is clocked on the falling edge. Each falling edge launches
sram_a, sram_din and sram_we for the following clock-high half, so they settle
during precharge and never change while a wordline is open. The falling edge
that ends a read's access half registers dout, 4 ns after the macro's 6 ns
access limit, and the word is compared during the next cycle.

.. list-table:: March C-, run once with each background
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - 1
     - up
     - w0
   * - 2
     - up
     - r0, w1
   * - 3
     - up
     - r1, w0
   * - 4
     - down
     - r0, w1
   * - 5
     - down
     - r1, w0
   * - 6
     - up
     - r0

The solid background writes 0 as 0x0000 and 1 as 0xFFFF. The checkerboard
writes 0 as 0x5555 at even addresses and 0xAAAA at odd ones, and 1 as the
inverse, so neighbouring cells in a row and in a column hold opposite data. A
run is 320 operations, one a cycle. busy is high for those 320 cycles from the
falling edge that takes start, and done rises one cycle after busy falls, 321
cycles (6.42 us) after start was taken. The first mismatch is latched and the
run goes on to the end. The run overwrites every word, and afterwards the macro
holds the checkerboard.

To use it, release rst_n, raise start for one cycle, route sram_a, sram_din
and sram_we to the macro while busy is high (sram_we chooses between the write
phases and the read phases), and wait for done. Then read fail and, where it is
set, the four fail fields.

The self-checking bench (tb/mbist_tb.sv) runs the controller against a
behavioural model of the macro's pins (tb/sram_array.sv), which counts any
change of a, din or we while the clock is high, or within 5 ns before the
rising edge, and drives dout unknown until 6 ns after the rising edge of a
read. It injects stuck-at 0 and 1, transition faults both ways, all four
idempotent coupling faults with the aggressor above and below the victim, and
two address-decoder faults, and checks the element and background that first
detect each one against the March C- prediction. A data retention fault
(bit 1 of word 15 loses a stored 1 after 800 ns) is seen only by the run's
last read, element 6 at address 15 in the checkerboard pass, and the bench
checks fail and its fields at the edge where done rises. A stuck-at cell on
each of the 16 bit lanes checks that the compare covers the whole word, and a
failing run followed by a second start with no reset between must end with
done and without fail. Every fault is detected in its predicted element and
the clean runs pass. The reset test (tb/mbist_reset_tb.sv) finds no unknown
output after reset, asserts reset 200 cycles into a run and checks every
output at 0 and the next run starting at element 1 and address 0, and gives
start pulses while busy that must not disturb the run, once in a clean run and
once after a fail has latched, where fail and its fields must hold to done.

A second bench (tb/mbist_view_tb.sv) drives the macro's Verilog view, which
has no test hooks, from the controller through a phase generator
(tb/phase_generator.sv) that makes pch_b, wl_en, sae and we from the clock and
sram_we with the times of the table above. It runs March C- once with the
delay chains and once self-timed, the mode changed while the clock is low, and
requires done without fail, no input change counted by the view and every
read's dout unknown until 6 ns and known after. One planted case changes
address bit 1 from 4 to 7 ns into a read's access half, which the view must
count. All three benches run in Icarus as the bist_sim bench, which prints
failures, unknown_outputs and control_failures for the first two, and
view_failures, view_input_violations and view_violations_detected for the
third (0, 0 and 2 in the run named at the top of this page).

Through the kit's stock OpenROAD flow on sky130hd (flow/mbist/, the bist_flow
bench), at 50 MHz with a 5 % derate, the controller has 1.51 ns of setup slack
at the slow corner (ss, -40 C, 1.44 V Liberty, the nearest below 1.5 V) and
0.155 ns of hold slack at the fast corner (ff, -40 C, 1.95 V), with no routing
or antenna violation. The die is 96 x 96 um (9,269 um2), with 456 cells
besides fill, 77 of them flip-flops. The flow took 85 s of wall time and 106
CPU s on 2 cores in the CI run of commit 0ec8328, and 105 s of wall time in
that of 7ef8b65.

Layout and views
----------------

The macro is 89.20 x 112.36 um with its origin at the lower left. From the
left it holds the replica column (4.80 um), the row decoder (7.60 um) and the
16 columns (4.80 um each, column i from x = 12.40 + 4.80 i, every odd column
mirrored). The blocks stand at y = 1.20 on a strip that carries en_row and
close_b between the decoder and the replica and brings every bottom pin to the
edge. The supplies run on metal3 lines straight across the whole width, joined
in every column by its metal4 vdd and vss straps and its metal3 vdd_array
strap, which are the supply pins. Nothing is drawn on metal5.

.. list-table:: Pin map (um, from the lower left)
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Place
   * - a0, a1, a2, a3
     - metal2
     - bottom
     - x 5.82, 6.50, 7.18, 7.86, 0.14 wide
   * - wl_en
     - metal2
     - bottom
     - x 9.28, 0.14 wide
   * - din0 to din15
     - metal4
     - bottom
     - x 14.80 + 4.80 i, 0.30 wide
   * - dout0 to dout15
     - metal2
     - bottom
     - x 12.86 + 4.80 i (even i) or 16.74 + 4.80 i (odd i), 0.28 wide
   * - sae
     - metal3
     - right
     - y 3.09 to 3.49
   * - self_timed
     - metal3
     - right
     - y 3.79 to 4.19
   * - we
     - metal3
     - right
     - y 28.14 to 28.47
   * - pch_b
     - metal3
     - right
     - y 33.07 to 33.40
   * - vdd
     - metal4
     - bottom
     - 16 straps 0.40 wide at x 16.40 + 9.60 k and 17.60 + 9.60 k (k = 0 to 7), up to y 32.76
   * - vss
     - metal4
     - bottom
     - 16 straps 0.40 wide at x 12.80 + 9.60 k and 21.20 + 9.60 k, up to y 34.03
   * - vdd_array
     - metal3
     - top
     - 16 straps 0.30 wide at x 14.70 + 9.60 k and 19.40 + 9.60 k, down to y 34.33

``make views`` builds these into build/views from the sources, with Magic for
the layout:

.. list-table::
   :header-rows: 1

   * - File
     - Use
   * - sram16x16.gds
     - the layout, to merge into the SoC's GDS
   * - sram16x16.lef
     - the abstract for placement and routing: size, every pin with its
       direction and use, and one obstruction a layer from li to metal4 over
       the rest, so that routes reach the pins from outside and may cross on
       metal5
   * - sram16x16.spice
     - every block's subcircuit with the top last, for the SoC's LVS and
       transistor simulation
   * - sram16x16.sv
     - a behavioural view with the same pins: dout is unknown from the point
       where wl_en and sae are both high with we low (0.3 ns into a read) until
       ACCESS_NS (6 ns) after pch_b rose, and then holds the word until the
       next read, and input_violations counts every address,
       data or self_timed change while pch_b is high, every such change within
       SETUP_NS (5 ns) before pch_b rises, every fall of we while wl_en is high
       and every rise of we while sae is high, each also printed. we itself
       rises and falls inside the access half by design, so only those two
       edges of it are counted. An access that such a change disturbs reads
       or writes an unknown word. Under SYNTHESIS the module is an empty
       black box with the pins.

The flat extraction of the whole macro with its wire capacitance, which the
macro's own row simulates, comes from ``signoff extract signoff/macro.toml
sram16x16`` (build/extracted/sram16x16.spice). There is no Liberty view: the
macro's four phases have no single clock to time against, so the timing table
above stands in.

Area
----

.. list-table::
   :header-rows: 1

   * - Item
     - Size (um)
     - Area (um2)
     - Per bit (um2)
   * - bitcell, drawn under logic rules
     - 4.80 x 2.90
     - 13.92
     - 13.92
   * - column (16 cells, precharge, write driver, sense amplifier)
     - 4.80 x 80.91
     - 388.4
     - 24.3
   * - 16 columns side by side, decoder and replica not counted
     - 76.8 x 80.91
     - 6,214
     - 24.3
   * - replica column (self-timed read)
     - 4.80 x 111.16
     - 533.6
     - 2.1 (over 256 bits)
   * - row decoder (predecoders, wl_en buffer, 16 wordline drivers)
     - 7.60 x 80.91
     - 614.9
     - 2.4 (over 256 bits)
   * - whole macro, drawn (replica, decoder, 16 columns, pin strip)
     - 89.20 x 112.36
     - 10,023
     - 39.2
   * - kit's OpenRAM single-port cell (sky130_fd_bd_sram__openram_sp_cell)
     - 1.20 x 1.58
     - 1.90
     - 1.90
   * - kit's OpenRAM dual-port cell (sky130_fd_bd_sram__openram_dp_cell)
     - 3.12 x 1.975
     - 6.16
     - 6.16
   * - kit's macro sky130_sram_1kbyte_1rw1r_32x256_8 (8,192 bits)
     - 479.78 x 397.5
     - 190,713
     - 23.3
   * - kit's macro sky130_sram_2kbyte_1rw1r_32x512_8 (16,384 bits)
     - 683.1 x 416.54
     - 284,539
     - 17.4

The sizes of the kit's cells and macros are read from their LEF views in the
PDK. The kit's cells are drawn under the foundry's SRAM rules, with waivers
that logic rules do not allow, and its macros share their periphery among many
more bits. Our macro spends 39.2 um2 a bit, 1.7 times the 1 kbyte macro's
23.3, because a 16-word column carries a whole sense amplifier and write
driver, and the replica column stands 30.25 um above the columns, which
leaves 2,553 um2 beside it empty (the vdd_array straps cross it to the top
edge). The
specification sets no area limit.

.. image:: layout_macro.png
   :alt: the whole drawn macro

.. image:: layout_column.png
   :alt: the drawn column in Magic

.. image:: layout_replica.png
   :alt: the drawn replica column in Magic

What is not covered
-------------------

- The bitcell's margins, its cell sigma and the sense amplifier's offset are
  judged on the schematic, with estimated junctions.
- The extracted column, replica column and decoder carry wire capacitance but
  no wire resistance. The macro benches run them as extracted leaves under the
  top netlist, and only the macro's own row (macro_function) simulates the
  flat extraction of the whole drawn macro.
- The self-timed mode misses the plan's targets of 2.5 ns access, 1.0 ns from
  sen to dout and 0.22 mW at typical (3.78 ns, 1.25 ns and 0.299 mW), and a
  first read after power-up in self-timed mode is not simulated.
- The macro has no Liberty view. Its antenna and density checks were not run,
  and its supply straps were not checked for voltage drop or
  electromigration.
- The self-test controller was taken through the flow on its own, not placed
  beside the macro, and its outputs were timed against the macro's needs in
  constraints rather than against a macro view.
- The model's assumptions are listed above. The supplies below 1.2 V, where
  only the read surfaces are fitted, are checked by no row.
- Noise of the sense amplifier is not simulated (ngspice's devices are silent
  in transient), and its offset rows cover mismatch only.
- Every row of the specification is met, the power row on the power bench's
  pattern, in which each word is written over its inverse and then read back.
  In self-timed mode, reads of a word other than the one just written, with
  every bit turning, exceed 0.3 mW. signoff/pending lists the sense
  amplifier's isolation devices, which stay open in writes, and the first
  reads after power-up, which are not simulated.
