Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and
each case below was worked through by hand or by a short run before any design
work. A second reading of the plan added cases 12 and 13. The table keeps what
each case showed, what was done about it, and the test or run that covers it now.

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
     - tests/test_deviation.py (at ss, both device types); the model's own
       check of its zero-deviation figure comes with the model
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
     - not built yet: the rule stands in the self-test's open item in
       signoff/pending and comes with the controller and its bench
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
