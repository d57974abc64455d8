# sram16x16

sram16x16 is a 256-bit single-port 6T SRAM macro (16 words of 16 bits) on SKY130, for a processor's register and scratch store. It runs from 1.5 to 1.95 V, from -40 to 125 C, at 50 MHz. Every leaf block is hand-written SPICE on the kit's 1.8 V devices (nfet_01v8 and pfet_01v8), the column and top level are regular netlists of them, and the macro's main figure is read static noise margin.

The bitcell comes from an iso-area sizing study that trades cell ratio against pull-up ratio and judges yield by cell sigma. The chosen cell has a 0.50 um pass gate, a 0.63 um pull-down and a 0.42 um pull-up (cell ratio 1.26, pull-up ratio 0.84, an estimated 3.17 um2). Why these ratios suit this kit is in [doc/sizing_study.rst](doc/sizing_study.rst). Every other block is plain.

## Organisation

```
   a[3:0]  wl_en                   pch_b   we   sae      din[15:0]
     |       |                       |     |     |          |
 +---v-------v---+                   |     |     |          |
 | rowdec        | wl[15:0]  +-------v-----v-----v----------v----+
 |  predec x2    |---------->| column x16 (bit i of every word)  |
 |  wldrv x16    |           |  precharge  (pch_b)               |
 +---------------+           |  bitcell x16 on bl, blb           |
                             |  wdrv       (we, din[i])          |
                             |  senseamp   (sae, delay chain)    |
                             +----------------+------------------+
                                              v dout[i]
```

There is no column multiplexer, so a wordline selects a whole word. The clock phases (pch_b, wl_en, we, sae) come from the user, and each is buffered inside the block that uses it. The cells and precharge devices run from vdd_array, the rest from vdd.

| Block | File | Contents |
|---|---|---|
| bitcell | cells/bitcell.spice | 6T cell, q and qb brought out as ports for the benches |
| precharge | cells/precharge.spice | pch_b buffer, two precharge PMOS and an equaliser on vdd_array |
| wdrv | cells/wdrv.spice | we buffer, din inverter, NMOS pull-down stacks |
| senseamp | cells/senseamp.spice | PMOS isolation, latch with NMOS tail, sae-to-sen delay chain, sen-gated NAND output latch, dout driver |
| predec, wldrv | cells/predec.spice, cells/wldrv.spice | 2-to-4 predecoder, NAND3 and wordline driver |
| rowdec, column, sram16x16 | cells/rowdec.spice, cells/column.spice, cells/sram16x16.spice | levels above, with estimated wire capacitance |

## Timing

A cycle is 20 ns, with the clock high for the access half. Times are from the rising clock edge.

| Phase | Read cycle | Write cycle |
|---|---|---|
| pch_b | high 0 to 10 ns, low (precharging) 10 to 20 ns | same |
| wl_en | high 0.3 to 8.0 ns | same |
| sae | high 0.3 to 10 ns | low |
| we | low | high 0.3 to 8.5 ns |
| a, din | stable from 15 ns of the previous cycle through the access half | same |

The decoder is static and gated by wl_en, and the macro has no input register. Address and data must not change while the clock is high. dout takes the read word while sen is high and holds it through the next precharge and through write cycles.

## Results

All figures below are from one whole `signoff run signoff/sram16x16.toml` of this tree on 2026-12-25, on the schematic netlist (no block is drawn yet), with the kit's models at each corner. A run writes its table to build/signoff/sram16x16/spec/table.md and every value to spec/values.csv beside it. The corners are tt (1.8 V, 27 C), ss (1.5 V, -40 C), ff (1.95 V, 125 C), sf (1.5 V, 125 C) and fs (1.5 V, -40 C), and rows that ask for them add the other temperature end and supply.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| read SNM, 1.5 V, both temperature ends | at least 120 mV | 227.0 mV | sf, 125 C | met (schematic) |
| write margin, 1.5 and 1.95 V, both ends | at least 250 mV | 393.7 mV | fs, 125 C, 1.5 V | met (schematic) |
| read-SNM cell sigma, 200 samples, 1.5 V, every corner, both ends | at least 4.5 | 9.78 | sf, 125 C | met (schematic) |
| stretch: the same at least 6 | at least 6 | 9.78 | sf, 125 C | met (schematic) |
| sense amplifier offset sigma, 50 samples, every corner, both supplies and ends | at most 15 mV | 7.14 mV | ss, 125 C, 1.95 V | met (schematic) |
| read access, ss, 1.5 V, both ends | at most 6 ns | 2.80 ns | ss, -40 C | met (schematic) |
| checkerboard and inverse, bit errors, tt | 0 | 0 | tt | met (schematic) |
| the same at every corner | 0 | 0 | all five | met (schematic) |
| power, reads and writes alternating, tt | at most 0.3 mW | 0.248 mW | tt | met (schematic) |
| stretch: array standby current, ff, 1.95 V, 125 C | at most 5 uA | 3.91 uA | ff | met (schematic) |
| latch split at sen half swing, last column, every corner, both ends | at least 100 mV | 533 mV | ss, -40 C | met (schematic) |
| dout changes during writes | 0 | 0 | every corner | met (schematic) |
| storage nodes at mid-rail at each macro bench's window | 0 | 0 | every run | met (schematic) |
| model read SNM against the transistors | at most 10 mV | not built | | open |
| self-test bench, reset test, setup and hold slack, route | | not built | | open |

The power splits into 0.139 mW from vdd and 0.109 mW from vdd_array. The signoff verdict of that run is SIGNOFF OPEN: every row that is built is met, and every open item is listed in signoff/pending. The sizing study's own figures come from `make sizing-study` and are in doc/sizing_study.rst.

## Run time

CPU seconds of one run, measured on this machine with one ngspice thread a run. The macro costs about 8 CPU seconds a 20 ns cycle at tt, plus about 28 s to parse and find the operating point, and takes about 2.1 GB of memory.

| Bench | Runs in one signoff run | CPU s a run |
|---|---|---|
| read_snm (nominal and the 200 samples of both cell sigma rows) | 10 + 2,000 | about 0.7 |
| write_margin | 20 | about 0.7 |
| sa_offset (14 short transients in one run) | 1,000 | 1.2 to 1.3 |
| read_access (4 cycles) | 10 | 38 to 106 (ff, -40 C is the slowest) |
| pattern (64 cycles) | 5 | 542 to 564 |
| power (10 cycles) | 1 | 104 |
| standby (3 idle cycles) | 1 | 35 |

The whole run took 21 minutes of wall time with 5 cores given to it (97 CPU minutes), and the five pattern runs are the long pole. Each macro bench's `minutes` in signoff/sram16x16.toml is 2.7 to 5 times its slowest measured run.

## Using it

The project needs the `signoff` command installed on the machine (see `signoff help`), ngspice, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in requirements.txt.

```
make          # typical-corner margin and pattern benches, then their table
make test     # unit tests, then the whole signoff run on every configuration in signoff/
```

`make sizing-study` reruns the bitcell study (about 5 CPU minutes), and `make stimulus` types out the macro benches' stimulus from sram/stimulus.py. Only a run that ends with SIGNOFF PASS is signed off. Until the items in signoff/pending are closed, `signoff run` ends with SIGNOFF OPEN.

## Open items

The column is not drawn in Magic yet, so the macro benches run on the schematic column with estimated wire loads. The response-surface margin model and the March C- self-test controller are not written yet, and their rows stand open. Each open item, with its reason, is in signoff/pending, and CI prints that list.

## Documents

| File | What |
|---|---|
| doc/sizing_study.rst | the iso-area study, the chosen ratios and why |
| doc/design_review.rst | the plan's review cases and what covers each |
| doc/design_notes.rst | design failures met, with cause and fix |

The study follows Section IV of "Performance and Area Scaling Benefits of FD-SOI Technology for 6-T SRAM Cells at the 22-nm Node" (C. Shin et al., IEEE Transactions on Electron Devices, 2010).
