Design review
=============

Cases 1 to 11 come from the review of the plan, each worked through by hand or
by a short run before any design work, and cases 12 and 13 from a second
reading of it. Cases 14 to 21 come from the review before the drawn column and
from the corner and layout step itself, and cases 22 to 24 from the same
review's reading of the margin model and the self-test. Cases 25 to 30 come
from the review before the self-timed read mode and the whole drawn macro, and
cases 31 and 32 from the reading of the last landing. Cases 33 to 37 come
from the review before the write study was mended and the sense amplifier held
off the bitlines in writes, and case 38 from three slips of the self-test
controller that passed both of its benches as they stood at the last landing
(each slip run as a patch against them). The table keeps what each case showed,
what was done about it, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sampled row with no corners runs at the typical corner only, so cell
       sigma and sense amplifier offset were never drawn where they are worst.
     - serious
     - cell_sigma, cell_sigma_stretch and sa_offset name all five corners, and
       sa_offset runs at both supplies and both temperature ends.
     - the rows themselves in every ``signoff run``; the corners are listed per
       row in build/signoff/sram16x16/spec/values.csv
   * - 2
     - This kit's sf has the strong NMOS and weak PMOS, the reverse of the
       first reading, so the write budget sat on the easy skew.
     - serious
     - Skews are named by device direction. Read stability is judged at sf
       and 125 C, writes at fs (both ends), and the split row runs everywhere.
     - the trip-point run of ``make sizing-study`` (doc/study/trip_points.csv:
       0.781 V at sf, 0.883 V at tt, 0.985 V at fs) and its corner scan
       (doc/study/corner_scan.csv)
   * - 3
     - A noiseless symmetric macro can start with cells and output latches at
       mid-rail, which reads as crowbar power and a dout that never switches.
     - serious
     - Every macro bench sets .ic on every q, qb, hold and holdb, starts with
       a precharge half cycle and writes what it reads first.
     - the midrail_* rows on every macro bench (read_access, pattern, power,
       standby)
   * - 4
     - A bare ``alter`` of delvto replaces the kit's corner shift, so a margin
       model would fall back to typical thresholds at every corner.
     - serious
     - Deviations are added to the kit's own delvto.
     - tests/test_deviation.py (at ss, both device types), and the
       model_check row: the model bench runs the read_snm deck itself at its
       corner and 1.5 V and its difference from the fit's zero-deviation read
       SNM is held within 1 mV at every corner
   * - 5
     - A design point far out at 1.2 V leaves one lobe, and an extractor that
       returns 0 or raises clips or stops the fit.
     - serious
     - The SNM extractor returns signed lobes, negative once a lobe is gone.
     - tests/test_snm.py (known rectangles, unequal lobes both ways, one stable
       state both ways, curves that never cross, garbled and missing files)
   * - 6
     - CI time was about twice the first estimate, dominated by 64-cycle
       macro runs and by faults aimed at them.
     - serious
     - Five pattern runs only, ``minutes`` set from the measured CPU per cycle,
       only compared nodes saved, every fault aimed at a short row.
     - the measured CPU table in the README's run time section and the CI
       wall time
   * - 7
     - The power budget left out the sense-enable chains, the isolated latch
       nodes and the output latches.
     - serious
     - The budget counts every load, and each delay chain switches at most
       20 fF.
     - the power row at typical, with vdd and vdd_array power printed apart
   * - 8
     - The latch nodes behind the isolation devices lag the bitlines, so a
       bitline split of 100 mV can leave 25 to 60 mV on the latch.
     - moderate
     - The split is measured on the latch nodes of the last column when sen
       reaches half swing.
     - the latch_split row on read_access, every corner and both ends
   * - 9
     - At ff, 1.95 V, 125 C a write pulls a latch node through the open
       isolation device near the output gate's threshold.
     - moderate
     - The output latch's set and reset are gated by sen.
     - the dout_hold_write row on the pattern bench
   * - 10
     - A pattern bench that reads q passes a sense amplifier with bl and blb
       swapped.
     - moderate
     - The pattern bench compares dout with the expected word.
     - pattern_typical and pattern_corners
   * - 11
     - With one supply pin the standby figure mixes about 850 periphery
       devices with the 1,536 array devices.
     - moderate
     - A vdd_array pin feeds the cells and precharge devices, and the standby
       bench reads it alone.
     - standby_stretch
   * - 12
     - A self-test that launches address, data and operation on the rising
       edge changes them while a wordline is open, since wl_en rises 0.3 ns
       after the edge and the macro has no input register. A write to word 3
       followed by one to word 4 can overwrite word 3.
     - serious
     - The controller must launch on the falling edge, and its behavioural
       array must flag any input change while the clock is high.
     - bist_sim: every register of rtl/mbist.sv is clocked on the falling
       edge, and the behavioural array (tb/sram_array.sv) counts every change
       of a, din or we while the clock is high, and within 5 ns before the
       rising edge, as a failure of bist_bench. bist_flow times the same
       window on the routed controller (output delays against both edges in
       flow/mbist/constraint.sdc).
   * - 13
     - The pattern bench compared dout only at 9.5 ns, before sense enable
       falls. A dout that flips when the isolation devices reconnect would
       pass every row and still give wrong data at the next clock edge.
     - moderate
     - dout is compared again at 19.9 ns of every read cycle, and a mismatch at
       either time counts as a bit error. The output latch's set and reset are
       driven from the falling latch node, so both are released before that
       node can rise.
     - pattern_typical and pattern_corners
   * - 14
     - The sense enable is timed by a long PMOS pull-up while the cell, the
       decoder and the bitline run on NMOS, so a crossing of process, supply
       and temperature that the sign-off corners do not pair could fire sen
       too early.
     - serious
     - Each block's shortest bench runs at the crossings that the ranges allow
       (ss at -40 C at both supplies, ff at 1.5 V and 125 C, fs and sf at
       1.95 V at both ends).
     - ``make crossings`` and its record, doc/crossings.rst
   * - 15
     - The cell_sigma rows take mean over sigma of the smaller lobe, whose
       spread is skewed, so they read 9.78 at sf, 125 C where each lobe alone
       gives 7.31 and 8.12.
     - moderate
     - Each lobe gets its own rows on the same samples, at least 4.5 and a
       stretch at 6.
     - cell_sigma_lobe_q0, cell_sigma_lobe_q1 and their stretch rows
   * - 16
     - Mismatch samples of the read path at ss, -40 C cannot fail, because
       the latch split there is the level that the PMOS isolation device
       passes. Timing sets the split at ff and fs, 1.95 V, -40 C.
     - moderate
     - Three fixed-seed samples of read_access at ff and fs, 1.95 V, -40 C.
     - latch_split_mismatch and read_access_mismatch
   * - 17
     - sen fires late on purpose, so a read swings a bitline fully and the
       read energy is that of a full swing. Its margin moves with the corner.
     - note
     - Wordline to sen, bitline split and latch split are recorded at every
       corner and both ends.
     - the read_access figures t_wl_sen_ns and bl_split_mv, tabled in
       doc/design_notes.rst (read path tracking) and doc/crossings.rst
   * - 18
     - A flat extraction names x1/n as x1_n, so .ic and save lines written
       for the schematic's names miss the latch nodes, which then start at
       mid-rail.
     - serious
     - The column labels every probed or initialised net on metal in its top
       cell, and the stimulus generator writes the extracted names.
     - the midrail_* rows on every macro bench, run on the extracted column
   * - 19
     - A column bench whose wordline comes from a source through 1 kOhm
       reaches half swing about 0.7 ns earlier at ss than the decoder's, so
       it would pass a sense enable that fires too early.
     - moderate
     - column_rw drives its wordlines through the schematic rowdec and loads
       each with fifteen more columns, taken in the same run from a
       reference column's own wordline capacitance.
     - column_function in signoff/column.toml
   * - 20
     - A symmetry check on wire capacitance alone misses a latch drain shared
       on one side only.
     - moderate
     - sl against slb and bl against blb are compared in wire capacitance and
       in device junction area and perimeter.
     - the six symmetry rows of signoff/column.toml (column_caps bench)
   * - 21
     - The column and top netlists were typed out by a loop that was not kept,
       so nothing held them to their source.
     - note
     - sram/netlists.py types them out, and the sign-off holds the committed
       pair equal to a fresh build.
     - the rebuilt check of signoff/sram16x16.toml
   * - 22
     - A pull-down typed at 0.42 um instead of 0.63 um is refitted by the
       model in the same run, so its agreement with the transistors stays
       under 10 mV. A check against a stored read SNM would crash the bench
       instead of failing a row, and at tt it cannot see a bare ``alter``.
     - serious
     - The model bench runs the read_snm deck itself, exits non-zero only
       when a simulation or a parse fails, and prints a bound where Vmin is
       not bracketed. The model's per-lobe cell sigma at 1.5 V is held at
       4.5 or more at sf, 125 C.
     - the model_lobe_sigma row and the planted fault pulldown_narrow
       (tests/faults/pulldown_narrow.patch), which brings that figure to 4.18
       (``signoff sim signoff/sram16x16.toml model --corner sf`` on a patched
       copy, model against the patched schematic cell)
   * - 23
     - With coupling faults injected only with a rising aggressor, elements 2
       and 4 of March C- catch them all, so a controller whose fifth element
       runs upward would pass.
     - serious
     - All four idempotent coupling faults are injected with the aggressor
       above and below the victim, and the bench checks the element and
       background that first detect each fault against the prediction in
       tb/mbist_tb.sv.
     - bist_bench, and the planted fault mbist_element5_upward, after which
       two coupling faults are first seen in the checkerboard pass
   * - 24
     - Supplies added below 1.2 V to bracket Vmin would put the model's
       worst agreement outside the specified range.
     - note
     - snm_error_mv covers the fitted supplies from 1.2 to 1.95 V, and the
       supplies below are reported apart as snm_error_below_range_mv.
     - the model_snm row (sram/model_bench.py)
   * - 25
     - Both modes on every macro bench, the weak cell and the new layouts
       brought CI to about 290 CPU minutes, past the 120 minutes that two cores
       allow.
     - serious
     - Both modes share each macro bench (a 96-cycle pattern, eight-cycle
       read_access with the weak cell as a further word, 18-cycle power), the
       read_access rows at ss are worded as the locked row so that their runs
       are shared, and the self-timed mismatch samples share the runs of the
       chain's.
     - the run-time table in the README, with the CPU minutes of every
       clean-clone CI run
   * - 26
     - A top netlist that leaves every column's self_timed low keeps the
       sense amplifiers on their chains. The replica still closes the
       wordline, so access, split, pattern and power all pass.
     - serious
     - The last column's sen must follow sen_replica within 0.35 ns at every
       corner and both ends, which the chain (0.75 ns or more after the
       wordline on the drawn column) cannot meet.
     - sense_enable_lag and sense_enable_lag_ss, and the planted fault
       self_timed_tied_low (tests/faults/self_timed_tied_low.patch, through
       sram/netlists.py and cells/sram16x16.spice), caught by the one-corner
       copy sense_enable_lag_fault at ss, 1.5 V, -40 C
   * - 27
     - A Verilog view of the macro in place of the self-test bench's
       behavioural array would drop its fault hooks.
     - serious
     - The self-test bench keeps its array and hooks, and a second bench
       drives the view.
     - bist_sim's two benches: tb/mbist_tb.sv keeps tb/sram_array.sv and its
       fault hooks, and tb/mbist_view_tb.sv drives views/sram16x16.sv through
       tb/phase_generator.sv and must see its planted address change counted
       (rows view_march, view_clean_inputs and view_address_change)
   * - 28
     - A replica wordline driver fed straight from wl_en skips the decoder's
       wl_en buffer and leads the real wordline by about 0.2 ns.
     - moderate
     - rowdec brings en_row out, the replica's wordline driver is a copy of
       the decoder's on en_row, and rwl carries PMOS gate loads sized for a
       full wordline.
     - replica_wordline_lag and replica_wordline_lag_ss on read_access, every
       corner and both ends
   * - 29
     - A wl_en gate ahead of rowdec adds a stage to every write's closing
       edge, with no row on the wordline's margin over the write driver's
       release.
     - moderate
     - The gate is the NAND2 that replaces rowdec's first wl_en inverter, and
       its wl_en pull-up and the second stage's NMOS were widened to win back
       the drains it adds.
     - write_close_margin and write_close_margin_ss (the local we at 90 % at
       least 0.08 ns after the wordline at 10 %, last column, writes in both
       modes). They run on read_access, which reaches both temperature ends,
       rather than on the pattern bench, which runs at each corner's own
       temperature only.
   * - 30
     - A 2.5 ns self-timed access at ss, -40 C leaves about 0.2 ns from
       wordline to sen, which is too little for a 4.5-sigma weak cell.
     - moderate
     - read_access prints sen to dout for both modes, and reads a weak cell
       (its six thresholds 4.5 kit sigma along the read current's gradient)
       as a further word.
     - t_sen_dout_ns and self_timed_sen_dout_ns (printed), and the rows
       self_timed_latch_split and weak_cell_latch_split with their ss copies
   * - 31
     - The self-test bench passed a controller that raises done together
       with busy's fall, one cycle before the last read's compare.
     - serious
     - A data retention fault that only the last read of element 6 in the
       checkerboard pass can see, and fail and its fields checked at the edge
       where done rises. The reset test adds a reset in a run, the run after
       it, and start pulses while busy.
     - bist_bench with the planted fault mbist_done_early
       (tests/faults/mbist_done_early.patch), and the bist_control row
   * - 32
     - The model's write surfaces were checked by no row, and the fixture that
       fits them held both write cells in one circuit, where one cell's flip
       could knock the other over.
     - moderate
     - One write circuit a side, and the write surfaces checked on the same
       30 fresh samples as the read surfaces at 1.2 to 1.95 V.
     - model_write_error (model.wm_error_mv at most 10 mV, every corner)
   * - 33
     - If the sen driver also took a write term, sen would rise in every
       write, resolve the latch with no bitline behind it and change about
       half of dout's bits.
     - serious
     - The isolation devices get a gate node of their own, and sen keeps the
       tail and the set and reset gates alone.
     - open: the sense amplifier is not yet held off the bitlines in writes
       (the sense amplifier step), and dout_hold_write holds dout in writes
       today
   * - 34
     - Isolation devices that reopen when we falls meet a written bitline
       still at 0 V until the precharge, so a latch node falls for about
       1.8 ns of every write.
     - serious
     - The isolation devices conduct only while precharging and in a read's
       access half before sen.
     - open: comes with the sense amplifier step
   * - 35
     - With the new gate node and its buffer, holding the isolation devices
       off brings power to about 0.238 mW (chain) and 0.242 mW (self-timed)
       at best, so a 0.24 mW row would fail in self-timed mode.
     - moderate
     - The project row is 0.25 mW in both modes, and 0.24 mW stays a printed
       goal.
     - open: comes with the sense amplifier step
   * - 36
     - One cell swept twice starts its second side in the first side's state
       (a .nodeset acts only at a sweep's first point), so it never flips.
       Two cells on one wordline let one cell's flip carry the other over,
       and a row on the worse of two sides reads high.
     - serious
     - benches/write_margin.sp and the study's write deck give each side its
       own cell and wordline, sweep one wordline at a time and fail on a
       missing flip. Each side has its own write cell sigma row.
     - write_margin, write_sigma_side1 and write_sigma_side2 (200 samples at
       fs, 1.5 V, both ends), tests/test_study.py, and the study rerun
       (doc/sizing_study.rst)
   * - 37
     - The write study's and the sense amplifier's steps add 8 to 16 CPU
       minutes to a CI run near the 220 that two cores allow, and the savings
       named before are spent.
     - moderate
     - Each step pays for itself before it lands, against a reference run
       within 0.5 % on every figure.
     - the run-time table in the README; for this step, the write bench's
       coarse and fine sweeps and the offset bench's narrower bracket, each
       giving every figure of a reference run exactly (doc/design_notes.rst)
   * - 38
     - Three slips of the self-test controller passed both benches: a compare
       that ignores bit 0, a fail kept when a new run starts, and a start
       pulse while busy that clears a fail already latched.
     - moderate
     - The bench puts a stuck-at cell on every bit lane and follows a failing
       run with a second start and no reset, which must end without fail.
       The reset test gives start pulses while busy after a fail has latched,
       and fail and its fields must hold.
     - bist_bench and bist_control, with the planted faults
       mbist_compare_skips_bit0, mbist_fail_kept_on_start and
       mbist_start_clears_fail (tests/faults/)
   * - 39
     - The power rows named no pattern. Reads of a word other than the one
       just written take self-timed power over 0.3 mW.
     - moderate
     - The documents name the bench's pattern and this case.
     - README and datasheet power rows
