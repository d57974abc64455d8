# sram16x16

sram16x16 is a 256-bit single-port 6T SRAM macro (16 words of 16 bits) on SKY130, for a processor's register and scratch store. It runs from 1.5 to 1.95 V, from -40 to 125 C, at 50 MHz. Every leaf block is hand-written SPICE on the kit's 1.8 V devices (nfet_01v8 and pfet_01v8), the column and top level are regular netlists of them, and the whole macro is drawn in Magic: one column, the replica column and the row decoder, each simulated extracted in the macro benches (the column in all 16 places), and the whole macro assembled from them by abutment, with its GDS, LEF, SPICE and Verilog views. The macro reads in two modes, chosen by its self_timed pin: timed by each sense amplifier's own delay chain, or self-timed by a replica bitline. The macro's main figure is read static noise margin.

The bitcell comes from an iso-area sizing study that trades cell ratio against pull-up ratio and judges yield by cell sigma. The chosen cell has a 0.50 um pass gate, a 0.63 um pull-down and a 0.42 um pull-up (cell ratio 1.26, pull-up ratio 0.84). The study's footprint estimate was 3.17 um2 under dense rules, and the drawn cell, under ordinary logic rules, is 4.80 x 2.90 um (13.92 um2). Why these ratios suit this kit is in [doc/sizing_study.rst](doc/sizing_study.rst). Every other block is plain.

## Organisation

```
   a[3:0]  wl_en                     pch_b   we   sae  self_timed  din[15:0]
     |       |                         |     |     |       |          |
 +---v-------v---+  wl[15:0]   +-------v-----v-----v-------v----------v--+
 | rowdec        |------------>| column x16 (bit i of every word)        |
 |  predec x2    |             |  precharge  (pch_b)                     |
 |  wl_en NAND2  |             |  bitcell x16 on bl, blb                 |
 |  wldrv x16    |             |  wdrv       (we, din[i])                |
 +--+---------^--+             |  senseamp   (sae, delay chain, or       |
    | en_row  | close_b        |              sen_replica when self-timed)
 +--v---------+--+ sen_replica +-------------------+---------------------+
 | replica       |------------------------------->  v dout[i]
 |  wldrv copy, 6 replica cells and 10 dummies on rbl,
 |  detector, sen_replica driver, close_b NAND3
 +---------------+
```

There is no column multiplexer, so a wordline selects a whole word. The clock phases (pch_b, wl_en, we, sae) come from the user, and each is buffered inside the block that uses it. The cells and precharge devices run from vdd_array, the rest from vdd.

With self_timed low the macro is the specification's design: each sense amplifier fires its sense enable (sen) from sae through its own delay chain. With self_timed high a read is timed by the replica column. Its wordline driver, a copy of the decoder's, hangs on the decoder's en_row, so the replica wordline rises behind the same wl_en buffer as the read wordline. Six replica cells, each a bitcell with qb tied high, discharge the replica bitline (rbl) six times faster than a cell discharges a real bitline of the same load. Once rbl falls through the detector's trip point, sen_replica rises and drives the sense enable of all 16 sense amplifiers, and close_b falls and closes the wordlines through the NAND2 that is the first stage of the decoder's wl_en buffer. Writes are the same in both modes. self_timed may change only while the clock is low.

| Block | File | Contents |
|---|---|---|
| bitcell | cells/bitcell.spice | 6T cell, q and qb brought out as ports for the benches |
| precharge | cells/precharge.spice | pch_b buffer, two precharge PMOS and an equaliser on vdd_array |
| wdrv | cells/wdrv.spice | we buffer, din inverter, NMOS pull-down stacks |
| senseamp | cells/senseamp.spice | PMOS isolation, latch with NMOS tail, sae-to-sen delay chain held idle in self-timed mode, sen taken from the chain or from sen_replica, sen-gated NAND output latch, dout driver |
| predec, wldrv | cells/predec.spice, cells/wldrv.spice | 2-to-4 predecoder, NAND3 and wordline driver |
| rowdec | cells/rowdec.spice | level above the predecoders and drivers, with the wl_en buffer whose first stage is a NAND2 of wl_en and close_b, and en_row brought out |
| replica | cells/replica.spice | replica wordline driver and its load, 6 replica cells and 10 dummy cells on rbl with a real column's precharge, write driver and sense amplifier (all idle), the detector, the sen_replica driver and the close_b NAND3 |
| column, sram16x16 | cells/column.spice, cells/sram16x16.spice | levels above, typed out by sram/netlists.py (`python3 -m sram.netlists --out cells`); the sign-off holds them equal to a fresh type-out |
| column layout | layout/column.tcl, with layout/bitcell.tcl, precharge.tcl, wdrv.tcl, senseamp.tcl and lib.tcl | Magic Tcl that draws the column from the kit's device generators (`make layout`, GDS in build/gds) |
| replica layout | layout/replica.tcl, with layout/replica_logic.tcl and wldrv.tcl | the replica column, drawn in the same manner from the column's blocks and its own logic block, with the wordline driver at the bitcell's row pitch |
| decoder layout | layout/rowdec.tcl | the predecoders and the wl_en buffer under the array, and 16 wordline drivers stacked at the row pitch |
| macro layout | layout/sram16x16.tcl | the replica column, the decoder and the 16 columns placed by abutment, the pin strip, the supply pins and the LEF |
| Verilog view | views/sram16x16.sv | the macro's pins with the datasheet's read timing and a count of input changes that the macro does not allow |
| margin model | sram/model.py, sram/model_bench.py | response surfaces of both read lobes and both write trip points over the six threshold deviations, fitted at each corner and checked on the transistors (the model bench) |
| self-test | rtl/mbist.sv, with tb/ and flow/mbist/ | March C- controller, its behavioural array and benches (Icarus), and its run through the stock OpenROAD flow on sky130hd |

## Timing

A cycle is 20 ns, with the clock high for the access half. Times are from the rising clock edge.

| Phase | Read cycle | Write cycle |
|---|---|---|
| pch_b | high 0 to 10 ns, low (precharging) 10 to 20 ns | same |
| wl_en | high 0.3 to 8.0 ns | same |
| sae | high 0.3 to 10 ns | low |
| we | low | high 0.3 to 8.5 ns |
| a, din | stable from 15 ns of the previous cycle through the access half | same |
| self_timed | changes only while the clock is low, and holds through the access half | same |

The decoder is static and gated by wl_en, and the macro has no input register. Address and data must not change while the clock is high. dout takes the read word while sen is high and holds it through the next precharge and through write cycles.

## Layout

One column is drawn by layout/column.tcl in Magic from the kit's device generators, one block a file, under ordinary logic rules. It is 4.80 um wide, the pitch of the bitcell, and every block fills that width, so that 16 columns can be placed side by side with every other one mirrored. From the bottom it holds the sense amplifier, the write driver, the precharge and 16 bitcells, every odd row upside down so that neighbouring rows share their rails.

| Block | Size (um) | Area (um2) |
|---|---|---|
| bitcell | 4.80 x 2.90 | 13.92 |
| precharge | 4.80 x 4.36 | 20.93 |
| write driver | 4.80 x 4.30 | 20.64 |
| sense amplifier | 4.80 x 25.85 | 124.08 |
| column | 4.80 x 80.91 | 388.37 |
| replica column | 4.80 x 111.16 | 533.57 |
| replica logic block | 4.80 x 30.15 | 144.72 |
| wordline driver | 4.70 x 2.90 | 13.63 |

The sense amplifier's delay chain sits below its latch, with the mode select beside it: the self_timed inverter, the chain's first stage as a NAND2 of sae and self_timed_b, the NAND2 that gates sen_replica with self_timed, and the sen driver as a NAND2 of the chain and that gate. sen_replica and self_timed cross the column on metal3 beside sae.

The replica column is drawn by layout/replica.tcl in the same manner, 4.80 um wide, from the column's own blocks. From the bottom it holds a logic block (the wordline driver of layout/wldrv.tcl, the close_b NAND3, the sen_replica NAND2 and driver, the three PMOS gate loads on rwl and the detector), the precharge, 16 bitcells (rows 0 to 5 the replica cells with qb tied to vdd_array, rows 6 to 15 the dummies with their wordline at vss and q tied to vdd_array), and the write driver and sense amplifier copies upside down at the far end. The copies sit there because their tied-off sae, sen_replica, self_timed and we inputs would short the real phase lines at the column's heights. The logic block carries the phase lines (pch_b, sae, sen_replica, self_timed) and the supply lines on metal3 at the column's heights. rwl, rbl, rblb, fired and the sense amplifier copy's hold and holdb are labelled on metal in its top cell. The wordline driver is drawn at the bitcell's 2.90 um row pitch, so that the decoder can stack sixteen of them.

bl and blb run on metal2 at fixed tracks through every block. Wordlines run on poly strapped with metal1, the phase lines and the periphery's supply lines on metal3 across the full width, and din comes up from the bottom edge on metal4. The supply lines of the blocks are joined by metal4 straps (vdd, vss) down the periphery and by a metal2 vss strap and a metal3 vdd_array strap down the array. Every port and every net that a bench probes or initialises (every q and qb, bl, blb, the write driver's we_gate, and the sense amplifier's sl, slb, sen, hold and holdb) is labelled on metal in the column's top cell, so the flat extraction keeps the schematic's names, with xsa/sl written xsa_sl.

The latch pairs of the sense amplifier (isolation, latch, restoring and detector devices) are mirrored about the column's centre line, both devices of a pair drawn in the same orientation, with equal wiring on sl and slb. Every pair has mirror-image neighbours on both sides, so no dummy devices were needed. The column_caps bench reads the extracted netlist: sl and slb carry 3.56 and 3.57 fF of wire (0.35 % apart) and the same junction area and perimeter, and bl and blb 12.35 and 12.37 fF (0.13 % apart), also with equal junctions. Six rows of signoff/column.toml hold each of these differences within 2 %.

The same bench measures the total load of each bitline and of one column's share of a wordline (wire, junctions and gates) by small-signal admittance at 100 MHz, in the read state with every cell holding 1 and din low. A bitline is 22 to 32 fF, against the 40 fF that the plan's energy and split budgets assumed, and a wordline takes 2.4 to 2.7 fF a column, so 38 to 43 fF across the 16 columns, against the plan's 40 fF. Extraction gives the same wire capacitance at every corner. The figures are from the column_caps runs of the CI run named under Results (build/signoff/column/spec/column_caps).

The row decoder (layout/rowdec.tcl) is 7.60 um wide and as tall as the column. Under the array it holds the wl_en buffer and the two predecoders, as gate rows that carry the column's metal3 phase and supply lines straight across. Above, a wordline driver stands on each bitcell row, upside down on every other row as the bitcells are, and its wordline meets column 0's at the array's edge. The eight predecoded lines and en_row run up on metal2 beside the drivers.

The whole macro (layout/sram16x16.tcl) is assembled by abutment from the GDS of the blocks: from the left the replica column, the decoder and the 16 columns, every odd column mirrored. The replica stands on the far side of the decoder, because the wordlines cannot cross its own rows at this pitch (doc/design_notes.rst). A 1.2 um strip under the replica and the decoder carries en_row and close_b between them and brings the address, wl_en, din and dout pins to the bottom edge. The phase pins are on the metal3 lines at the right edge, and the supply pins are every column's vdd and vss straps (metal4, bottom edge) and vdd_array strap (metal3, top edge). The macro is 89.20 x 112.36 um (10,023 um2, 39.2 um2 a bit). It passes DRC in the kit's KLayout deck and Magic's full rules, LVS against cells/sram16x16.spice and the LEF check in signoff/macro.toml.

| Block | Size (um) | Area (um2) |
|---|---|---|
| row decoder | 7.60 x 80.91 | 614.92 |
| whole macro | 89.20 x 112.36 | 10,023 |

`make layout-plot` renders the whole macro, the column, the replica column, the decoder and the bitcell to doc/layout_macro.png, doc/layout_column.png, doc/layout_replica.png, doc/layout_rowdec.png and doc/layout_bitcell.png with layout/plot.py.

## Results

The figures below are from the clean-clone CI run of commit 6fcc460 on 2026-12-26 (`bash .ci/run`, which runs `signoff run` on signoff/column.toml, signoff/macro.toml, signoff/replica.toml and signoff/sram16x16.toml), with the kit's models at each corner. A run writes its table to build/signoff/NAME/spec/table.md and every value to spec/values.csv beside it. The corners are tt (1.8 V, 27 C), ss (1.5 V, -40 C), ff (1.95 V, 125 C), sf (1.5 V, 125 C) and fs (1.5 V, -40 C), and rows that ask for them add the other temperature end and supply.

The cell margins, cell sigma and sense amplifier offset are judged on the schematic bitcell and sense amplifier. The macro benches (read access, pattern, power, standby and their project rows) run with the drawn column, extracted with wire capacitance, in all 16 places, and the drawn replica column and decoder, also extracted, under the top netlist. Only the whole macro's own row (signoff/macro.toml) simulates the flat extraction of the whole drawn macro. The sign-off's table writes "met on the schematic" for the rows of sram16x16 whose runs hold schematic blocks; the Source column below says what each figure really comes from. read_access, pattern and power run both modes in one run and print each mode's figures apart, so a self-timed row and its chain row come from the same runs.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| read SNM, 1.5 V, both temperature ends | at least 120 mV | 227.0 mV | sf, 125 C | schematic cell | met |
| write margin, 1.5 and 1.95 V, both ends | at least 250 mV | 393.7 mV | fs, 125 C, 1.5 V | schematic cell | met |
| read-SNM cell sigma (smaller lobe), 200 samples, 1.5 V, every corner, both ends | at least 4.5 (stretch 6) | 9.78 | sf, 125 C | schematic cell | met |
| the same for lobe q0 alone | at least 4.5 (stretch 6) | 7.31 | sf, 125 C | schematic cell | met |
| the same for lobe q1 alone | at least 4.5 (stretch 6) | 8.12 | sf, 125 C | schematic cell | met |
| write cell sigma of side 1 (0 written into q), 200 samples, fs, 1.5 V, both ends | at least 6 | 9.36 | fs, 125 C | schematic cell | met |
| the same for side 2 (0 written into qb) | at least 6 | 9.67 | fs, 125 C | schematic cell | met |
| sense amplifier offset sigma, 50 samples, every corner, both supplies and ends | at most 15 mV | 5.92 mV | fs, -40 C, 1.95 V | schematic sense amplifier | met |
| read access, ss, 1.5 V, both ends, chain | at most 6 ns | 5.05 ns | ss, -40 C | extracted column, replica and decoder | met |
| the same, self-timed | at most 6 ns | 3.78 ns | ss, -40 C | extracted column, replica and decoder | met |
| checkerboard and inverse, bit errors, tt, each mode | 0 | 0 | tt | extracted column, replica and decoder | met |
| the same at every corner, each mode | 0 | 0 | all five | extracted column, replica and decoder | met |
| power, reads and writes alternating, each word written over its inverse and then read back, address and data changing at 15 ns of the cycle before, tt, 1.8 V, 27 C, chain | at most 0.3 mW | 0.293 mW | tt | extracted column, replica and decoder | met |
| the same pattern, self-timed | at most 0.3 mW | 0.299 mW | tt | extracted column, replica and decoder | met |
| stretch: array standby current, ff, 1.95 V, 125 C | at most 5 uA | 4.17 uA | ff | extracted column, replica and decoder | met |
| latch split at sen half swing, last column, every corner, both ends, chain | at least 100 mV | 543 mV | sf, -40 C | extracted column, replica and decoder | met |
| the same, self-timed | at least 100 mV | 480 mV | sf, -40 C | extracted column, replica and decoder | met |
| the same, self-timed, reading the weak cell (4.5 kit sigma weaker in read current) | at least 100 mV | 459 mV | sf, -40 C | extracted column, replica and decoder | met |
| replica wordline after the read wordline, both at half swing, every corner, both ends | at least 0 ns | 0.135 ns | ff, 125 C | extracted column, replica and decoder | met |
| the last column's sen after sen_replica, both at half swing, every corner, both ends | at most 0.35 ns | 0.277 ns | ss, -40 C | extracted column, replica and decoder | met |
| the same, ss, 1.5 V, -40 C only (the row the planted fault aims at) | at most 0.35 ns | 0.277 ns | ss, -40 C | extracted column, replica and decoder | met |
| local we at 90 % after the written wordline at 10 %, last column, writes in both modes | at least 0.08 ns | 0.118 ns | ss, 125 C | extracted column, replica and decoder | met |
| latch split, 3 mismatch samples, ff and fs, 1.95 V, -40 C, chain | at least 100 mV | 964 mV | fs, sample 2 | extracted column, replica and decoder | met |
| read access, the same samples, chain | at most 6 ns | 2.01 ns | fs, sample 1 | extracted column, replica and decoder | met |
| latch split, 3 mismatch samples, ff, 1.95 V, -40 C, self-timed | at least 100 mV | 847 mV | ff, sample 1 | extracted column, replica and decoder | met |
| the same, reading the weak cell | at least 100 mV | 838 mV | ff, sample 1 | extracted column, replica and decoder | met |
| read access, the same samples, self-timed | at most 6 ns | 1.60 ns | ff, sample 3 | extracted column, replica and decoder | met |
| dout changes during writes, both modes | 0 | 0 | every corner | extracted column, replica and decoder | met |
| storage nodes at mid-rail at each macro bench's window, and at the first self-timed cycle | 0 | 0 | every run | extracted column, replica and decoder | met |
| column alone: 0 and 1 written against the opposite data and read back, 50 MHz | 0 | 0 | every corner, both ends | extracted column | met |
| column alone: sl against slb, bl against blb, wire, junction area and perimeter | at most 2 % | 0.36 % (sl wire) | every corner | extracted column | met |
| replica alone: self-timed reads of a 0 and a 1 with writes between, through the schematic decoder beside one column | 0 errors | 0 | every corner, both ends | extracted replica and column | met |
| whole drawn macro alone: two words written over their inverses and read in both modes, 50 MHz, bit errors | 0 | 0 | every corner at its own temperature | flat extraction of the whole macro | met |
| decoder alone: wordlines that rise for the wrong address, fail to rise for their own, or rise with wl_en low, over all 16 addresses | 0 | 0 | every corner, both ends | extracted decoder, wordlines loaded by 16 extracted columns | met |
| model read SNM against the transistors, 30 fresh samples, 1.2 to 1.95 V, every corner | at most 10 mV | 0.13 mV | ss, -40 C | model against schematic cell | met |
| model write margin against the transistors, the same samples | at most 10 mV | 3.41 mV | ff, 125 C, 1.2 V | model against schematic cell | met |
| model's zero-deviation read SNM against the read_snm deck, 1.5 V, every corner | within 1 mV | 0.001 mV | every corner | model against schematic cell | met |
| model's per-lobe read cell sigma, 1.5 V, worst read corner | at least 4.5 | 7.88 | sf, 125 C | model | met |
| model's smaller-lobe read cell sigma, 1.5 V | (no row) | 9.98 | sf, 125 C | model | |
| model's read Vmin (per-lobe cell sigma falls to 4.5) | (no row) | 0.66 V | sf, 125 C | model | |
| self-test bench: mismatches, missed faults, faults first seen in the wrong element, a second start after a failing run | 0 | 0 | | RTL (Icarus) | met |
| self-test reset test: unknown outputs after reset | 0 | 0 | | RTL (Icarus) | met |
| self-test reset test: a reset in a run, the run after it, start pulses while busy, also after a fail has latched | 0 | 0 | | RTL (Icarus) | met |
| the controller on the Verilog view, March C- in each mode: failures, and input changes counted in the clean runs | 0 | 0 and 0 | | RTL and Verilog view (Icarus) | met |
| the same, input changes counted when an address bit changes during a read's access half | at least 1 | 2 | | RTL and Verilog view (Icarus) | met |
| self-test controller setup slack, 50 MHz, 5 % derate | at least 0 ns | 1.51 ns | slow (ss, -40 C, 1.44 V) | routed controller (OpenROAD, sky130hd) | met |
| self-test controller hold slack | at least 0 ns | 0.155 ns | fast (ff, -40 C, 1.95 V) | routed controller | met |
| self-test controller route and antenna violations | 0 | 0 | | routed controller | met |

The cell sigma figures are mean over standard deviation. The locked rows take the smaller of the two lobes of each sample, whose spread is skewed, and the per-lobe rows take each lobe alone, which is what sets the yield. The write rows take each side alone in the same way: each side is its own cell, with its own draws and its own wordline, swept while the other wordline stays at 0 V. The worse of the two sides would read 11.05 and 10.43 at -40 and 125 C, about 1.1 times high (from the same 400 runs, by a script over their logs, not kept). The sizing study's linear estimate for the chosen cell is 9.99 at -40 C and 9.52 at 125 C, and the model's 9.98 at -40 C. signoff/column.toml and signoff/replica.toml end SIGNOFF PASS (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and their rows; the column's layout fault is caught). signoff/macro.toml ends SIGNOFF PASS: DRC, LVS and extraction of the whole macro and of the decoder, the LEF check of the whole macro, macro_function and decoder_function, and the decoder's layout fault rowdec_row6_pb_open (row 6's pb input left unconnected) caught by LVS. signoff/sram16x16.toml ends SIGNOFF PASS with its planted faults caught: pullup_oversized by write_margin, pulldown_narrow by model_lobe_sigma, mbist_element5_upward, mbist_done_early, mbist_compare_skips_bit0 and mbist_fail_kept_on_start by bist_bench, mbist_start_clears_fail by bist_control, and self_timed_tied_low by sense_enable_lag_fault.

The self-timed mode reads 1.27 ns faster than the chain at ss, 1.5 V, -40 C (3.78 against 5.05 ns), but it does not save power. Its sen comes 0.46 to 1.22 ns after the wordline, and by then the low bitline has swung most of the way down, so the self-timed read spends about what a chain read does, and the replica's own bitline swings fully on top. The plan's targets for the self-timed mode (2.5 ns, 0.22 mW and 1.0 ns from sen to dout at ss, -40 C) were not reached: the figures are 3.78 ns, 0.299 mW and 1.25 ns, each within the specification's limit where it has one. The drawn decoder added 0.002 mW in chain mode and 0.004 mW self-timed (0.291 and 0.295 mW with the schematic decoder in the run of 7ef8b65): en_row carries 24 fF of wire, switched twice a cycle, and the decoder's closing path grew to meet the write-close row (doc/design_notes.rst). The self-timed figure is 0.27 % under the 0.3 mW limit on the power bench's pattern. Reads of a word other than the one just written change the address every cycle, and with every bit turning they take the self-timed mode over 0.3 mW. No bench of this project runs that pattern. The sense amplifier step in signoff/pending takes the written latch node's waste out. Power in chain mode rose from 0.278 mW in the landing before the replica to 0.291 mW, all of it on vdd (0.188 to 0.200 mW) while vdd_array stayed at 0.091 mW; the rise was not split further by block. The chain's read access at ss, -40 C rose from 4.91 to 5.03 ns, and t_wl_sen_ns there from 2.61 to 2.67 ns, once the sense amplifier's sen driver became a NAND2 with a 2.0 um second pull-up. doc/design_notes.rst has the replica's choices and the tracking of both modes by corner. The model's figures at every corner and its comparison with the 200-sample rows are in doc/datasheet.rst, and the sizing study's own figures in doc/sizing_study.rst.

## Run time

Seconds a run in that CI run, from each run's files, with eight runs on the eight cores at once and one ngspice thread a run.

| Bench | Runs in one signoff run | Seconds a run |
|---|---|---|
| read_snm (nominal and the 200 samples shared by the six cell sigma rows) | 10 + 2,000 | 0.36 to 0.78 |
| write_margin (nominal, and 200 samples at fs shared by both write cell sigma rows; a 10 mV and a 1 mV sweep a side) | 20 + 400 | 0.30 to 0.69 |
| sa_offset (12 short transients in one run) | 1,000 | 1.5 to 3.0 |
| read_access (8 cycles, both modes and the weak cell; nominal and the 6 mismatch samples) | 10 + 6 | 127 to 228 |
| pattern (96 cycles, both modes, 300 ps step limit in that run, now 1 ns) | 5 | 957 to 1,016 |
| power (18 cycles, both modes) | 1 | 280 |
| standby (3 idle cycles) | 1 | 55 |
| model (fit, 30 check samples of read and write, and the read_snm deck, supplies down to 0.3 to 0.5 V) | 5 | 155 to 181 |
| bist_sim (the three Icarus benches) | 1 | under 1 |
| bist_flow (stock OpenROAD flow, 2 cores) | 1 | 101 |
| column_rw and column_caps (signoff/column.toml) | 10 + 5 | under 18 |
| replica_rw (signoff/replica.toml) | 10 | under 24 |
| macro_rw (signoff/macro.toml: 6 cycles on the flat extraction of the whole macro, 300 ps step limit) | 5 | 111 to 122 |
| decoder_rw (signoff/macro.toml: 16 addresses, 320 ns, extracted decoder and one extracted column for the load) | 10 | 12 to 19 |

The whole of each clean-clone CI run (`bash .ci/run` with the apt and pip set-up and the unit tests), on 8 cores:

| Commit | Wall time | CPU minutes | What it added |
|---|---|---|---|
| 3848bfb | 18 min 40 s | 128 | the drawn column |
| 9623fa0 | 20 min 20 s | 134 | |
| 081db20 | 20 min 04 s | 139 | the margin model, the self-test and its flow |
| 0ec8328 | 20 min 33 s | 141 | |
| a5a2495 | 20 min 41 s | 142 | |
| 948d8cc | 19 min 09 s | 133 | |
| 9cbeccc | 29 min 21 s | 198 | the self-timed mode: both modes on every macro bench, the replica column and its configuration, two more faults |
| 8f8caef | 28 min 19 s | 195 | shared layout procs and helpers (geometry and figures unchanged), crossings and docs; every value in its values.csv equal to the run of 9cbeccc |
| 7ef8b65 | 29 min 33 s | 201 | the write deck with one cell a side, 400 write runs for the two write cell sigma rows, three more self-test faults, and a narrower bracket for the offset bench; every other figure of the results table as in the run of 9cbeccc |
| 88d6153 | 27 min 17 s | 184 | docs only; every value in its three values.csv files equal to the run of 7ef8b65 |
| 6fcc460 | 32 min 33 s | 217 | the drawn decoder in every macro bench, the whole macro's configuration (DRC, LVS, extraction and LEF of the macro and the decoder, macro_function, decoder_function and a layout fault), the Verilog view's bench |
| 6f6625f | 32 min 28 s | 213 | shared layout procs (geometry unchanged), docs, crossings, and the pattern bench at a 1 ns step limit; every value in its four values.csv files equal to the run of 6fcc460 |
| 5282831 | 32 min 01 s | 210 | the top layout script's labels mirrored in one place (geometry and LEF unchanged) and docs; every value in its four values.csv files equal to the run of 6fcc460 |
| fbad7dd | 32 min 13 s | 212 | macro_rw's cycle list taken from read_access's (generated files unchanged); every value in its four values.csv files equal to the run of 6fcc460 |
| 5c162b4 | 30 min 05 s | 197 | docs only (the power rows' pattern); its read SNM, offset, read access and power figures equal to the results table's |

The five pattern runs are the long pole. With both modes they hold 96 cycles instead of 64, and the replica and the mode select make a cycle about a fifth dearer, so at the 100 ps step limit of the other macro benches the five runs cost 7,085 CPU s in a whole run of the same tree (`make test`, 2026-12-26) and a whole CI run would have come to about 230 CPU minutes, past the 220 that a two-core machine allows within CI's 120 minutes. The pattern bench's figures are counts of dout levels sampled 9.5 and 19.9 ns into each read, so it runs at a 300 ps step limit: in the CI run of 9cbeccc every pattern figure at all five corners equals the 100 ps run's, and at tt every sampled dout equals it too, while dout crossings moved by up to 4.5 % (a 100 ps and a 300 ps run of the tt deck compared by a script, not kept). The five runs then cost 5,120 CPU s. Since the whole macro's step it runs at a 1 ns step limit, where every figure and every sampled dout at all five corners equal the 300 ps runs' and a run costs about a tenth less (doc/design_notes.rst). The other macro benches keep the 100 ps limit, because at 150 ps the latch split already moved by 2.8 % (read_access on the schematic column at tt, 1.5 V, -40 C, compared by the same kind of script). Each macro bench's `minutes` in signoff/sram16x16.toml is 2.2 to 4.5 times its slowest run in the CI run.

The write cell sigma rows add 400 write_margin runs at fs. Each side is found by a 10 mV sweep and timed by a 1 mV sweep on the same grid, which brings 412 runs from 444 to 196 CPU s with every side margin equal to the full 1 mV sweep's, and the offset bench's bisection now starts from +-32 mV with ten halvings, which ends on the same 62.5 uV grid with every one of its 1,000 offsets equal and saves 286 of 2,093 CPU s (`signoff sim` of each bench, old and new decks side by side; doc/design_notes.rst has the runs). The step therefore adds no CPU by these measurements. The whole CI run of 7ef8b65 still took 6 CPU minutes more than that of 8f8caef, and we did not find where. By their files the pattern runs were faster than in the earlier table (946 to 1,006 s against 984 to 1,074 s) and the unchanged model runs slower (144 to 165 s of wall time a run, where the earlier table gave about 110 to 130 CPU s), so the spread between two runs of the same benches is of that order. The run of 88d6153, with the same benches and every value equal, took 184 CPU minutes.

The whole macro's configuration costs about 12 CPU minutes: `signoff run signoff/macro.toml -j 8` took 141 s of wall time and 694 CPU s on its own (2026-12-26), of which the five macro_rw runs are 111 to 122 s each and the ten decoder_rw runs 12 to 19 s each in the CI run of 6fcc460. The macro benches did not get dearer with the extracted decoder in place of the schematic one (pattern 957 to 1,016 s a run against 946 to 1,006 s, read_access 127 to 228 s against 133 to 233 s). The CI run of 6fcc460 took 217 CPU minutes, 3 under the budget, which is within the spread seen between two runs of the same benches. The pattern bench then moved to a 1 ns step limit (doc/design_notes.rst), and the CI run of 6f6625f took 213 CPU minutes with every value equal, its pattern runs 941 to 973 s. The next step must pay for all that it adds before it lands.

## Using it

The project needs the `signoff` command installed on the machine (see `signoff help`), ngspice, Magic, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with venv. `make` puts the pinned packages of requirements.txt into a virtual environment under build/venv the first time it needs them.

```
make          # typical-corner margin and pattern benches, then their table
make test     # unit tests, then the whole signoff run on every configuration in signoff/
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the column and its blocks, the replica column with its wordline driver, the decoder and the whole macro with its LEF into build/gds (Magic, a few seconds, logs in build/gds/magic.log, replica.log, rowdec.log and sram16x16.log) |
| `make views` | the whole macro's views for an SoC into build/views: sram16x16.gds and sram16x16.lef from the drawn macro, sram16x16.spice (every block's subcircuit) and sram16x16.sv (the Verilog view); the datasheet's section on layout and views says how to use them |
| `make weak-cell` | extracts the column (`signoff extract`) and writes build/generated/weak_cell.spice, the alter lines that make word 3's cell in the last column the weak read cell, with the device names of that extraction (sram/weak_cell.py) |
| `make layout-plot` | small PNG views of the whole macro, the column, the replica column, the decoder and the bitcell in doc/, with the Python that has the klayout module (`$PYTHON_EXE`) |
| `make datasheet` | the datasheet's curves in doc/ (sram/datasheet.py), from the folders of the last `make signoff` in build/signoff/sram16x16 |
| `make stimulus` | types out the macro benches' stimulus, initial images and node names into benches/generated from sram/stimulus.py |
| `make netlists` | types out the column and top netlists into build/netlists for the sign-off's rebuilt check |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI, written to doc/crossings.rst (about 10 CPU minutes) |
| `make sizing-study` | reruns the bitcell study (about 13 CPU minutes) |

The macro benches probe and initialise the extracted column's net names (xsa_sl, xsa_hold). To run them on the schematic column with `signoff sim ... --schematic`, type out the schematic names first with `python3 -m sram.stimulus --netlist schematic` and `python3 -m sram.weak_cell` (the weak cell's schematic device names), and run `make stimulus weak-cell` afterwards.

Only a run that ends with SIGNOFF PASS is signed off. Until the items in signoff/pending are closed, `signoff run signoff/sram16x16.toml` ends with SIGNOFF OPEN.

## Open items

Every row and part of the specification is built and met, and so is every row of the self-timed mode, of the write cell sigma and of the whole drawn macro. The power row is met on the power bench's pattern, in which each word is written over its inverse and then read back. In self-timed mode, reads of a word other than the one just written, with every bit turning, exceed 0.3 mW. signoff/pending lists what is still open: the sense amplifier held off the bitlines in writes, and the first reads after power-up, which are not built yet. What the datasheet does not cover is listed in its last section. CI prints signoff/pending at its start and end.

## Documents

| File | What |
|---|---|
| doc/datasheet.rst | what an SoC team reads first: pins, timing, conditions, results by corner with their source, the margin model's curves, the self-test and the area |
| doc/sizing_study.rst | the iso-area study, the chosen ratios and why |
| doc/design_review.rst | the plan's review cases and what covers each |
| doc/design_notes.rst | design failures met, with cause and fix, and the read path's tracking by corner |
| doc/crossings.rst | each block's shortest bench at the supply and temperature crossings (generated by `make crossings`) |
| doc/layout_macro.png, doc/layout_column.png, doc/layout_replica.png, doc/layout_rowdec.png, doc/layout_bitcell.png | the whole drawn macro, the column, the replica column, the decoder and the bitcell (generated by `make layout-plot`) |
| doc/datasheet_*.png | the datasheet's curves (generated by `make datasheet`) |

The study follows Section IV of "Performance and Area Scaling Benefits of FD-SOI Technology for 6-T SRAM Cells at the 22-nm Node" (C. Shin et al., IEEE Transactions on Electron Devices, 2010). The margin model's central composite design and second-order response surfaces follow Chapter 5 of "Performance of SRAM with Nanoscale Transistors" (C.-S. Lu, master's thesis, National Chiao Tung University, 2006).
