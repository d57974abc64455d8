Design notes
============

Each failure met while building the macro, with its cause and the fix. The
newest are at the end of each section. Unless a note names a sign-off bench or
``make sizing-study``, its figures come from the exploration decks run on the
schematic while the block was designed, which are not kept in the project.

Bitcell and sizing study
------------------------

Deviation vectors lost between sweeps
   The first study deck saved the kit's delvto in a ``let`` vector, applied the
   deviation, ran a sweep and then restored from the vector. ngspice reported
   ``no such vector`` because each ``dc`` makes a new current plot, where the
   vector no longer exists. The deviation is now written as ``alter
   @m...[delvto] = @m...[delvto] + dv`` and undone the same way, which keeps
   the kit's own value without any vector.

Trip point printed twice
   The trip-point deck printed its figure with ``print`` after ``meas``, which
   had already printed it, and the study's reader refused two values. The
   ``print`` was dropped.

Folded curve not refused
   The SNM extractor sorted each curve by the turned axis before checking that
   it was single valued, so a curve that folded back passed. It now checks the
   order in which the sweep gave the points.

Write corner
   The plan judged writes at fs and -40 C only. The corner scan of the chosen
   cell put fs at 125 C 3 mV lower (393.7 mV against 396.6 mV), and for the
   minimum pass gate the write cell sigma at 125 C was the lower one (7.65
   against 8.29). The study now runs both fs ends and keeps the worse.

Sense amplifier
---------------

Current-starved chain gave no delay
   The first delay chain starved each stage through a 0.42/4 NMOS foot held on
   by vdd. The foot's channel capacitance took the output charge at once, so
   the chain barely delayed sen and the latch split at sen's half swing was
   only 13 to 15 mV. The delay now comes from a 0.42/1.5 PMOS pull-up charging
   long gates, which gives the most delay per femtofarad switched.

Latch too slow to resolve
   With a 1/0.3 PMOS pair and detectors with a 0.42/0.5 pull-up, both latch
   nodes sagged to about 0.8 V at ss, -40 C, and the detectors needed a node
   below about 0.1 V. A 1/0.15 pair and detectors of 0.42/0.15 pull-up against
   0.84 pull-down fixed both.

Chain over its charge budget
   The first cut drew 23.3 fF of supply charge a read, because the isolation
   devices and the tail were 2 um wide on sen. Both are now 1 um, which gives
   19.3 fF at tt, 1.8 V, within the 20 fF allowed.

Shorter chain lost the split
   A chain 0.2 ns shorter cut the split to 13 to 56 mV at ff, 1.95 V, -40 C,
   where sen comes only 0.28 ns after the wordline. The longer chain stays.

Offset bench decisions
   Deciding each bisection step from dout at a fixed time failed on one sample
   (tt, -40 C, 1.5 V), where the latch sat 2 to 3 ns near its metastable point
   and the output latch had started at mid-rail. The bench now decides from
   the latch nodes, checks dout only where the latch resolved, and sets .ic on
   hold and holdb before each step. In ngspice control lines a ``>`` is output
   redirection, so comparisons use ``gt``, and loop state lives in the const
   plot because vectors made after a ``tran`` vanish with its plot. ``meas``
   results go to /dev/null so that only offset_mv is printed as a figure. A
   step of 20 ps halved the run time against 10 ps, and the offsets agreed
   within one bisection step (0.06 mV) on 7 samples.

Row decoder and write driver
----------------------------

Wordline still open when the write driver let go
   In the first decoder the wordline fell to 10 % only after the write
   driver's local we had fallen to 90 %, late by 0.09 ns at ss, -40 C, 0.07 ns
   at fs, 125 C and 0.02 ns at sf, 125 C. The wl_en falling path (NAND3 wl_en
   pull-up 0.42, driver pull-down 0.84, wl_en buffer 0.42/0.84 then 1.0/2.0)
   used up the 0.5 ns between the wl_en and we edges. No bit was written wrong,
   because the released bitline already matched the cell, but the margin was
   gone. The NAND3's wl_en PMOS is now 0.64, the driver NMOS 1.26 and the
   wl_en buffer 0.64/1.26 then 1.5/2.5. The wordline now closes at least
   0.08 ns ahead at every corner, still rises in 0.72 ns at ss, and the change
   costs 26 fJ a cycle at tt. A long-channel pull-down in the we buffer, tried
   first, moved we by only 0.01 to 0.04 ns.

Macro benches
-------------

Slow operating point with .ic
   With 544 .ic nodes the operating point took 34 s, because ngspice clears
   each .ic row against all 14,234 equations in every iteration (a plain
   operating point without them takes 1.6 s). ``.options klu noopiter`` brings
   it to 16 s, and KLU also cuts the transient time by about a third.

Trapezoidal integration error
   At a 100 ps step limit the trapezoidal rule gave a latch split 10 % low
   against a 10 ps run. Gear integration at 100 ps agrees with the 10 ps
   trapezoidal run within 0.5 % on read access, split and power, at a fifth of
   its CPU time, so every macro bench uses ``method=gear`` with a 100 ps limit.

Second run for the snapshot
   The first decks took the storage snapshot in a separate run up to the
   window start, which cost a second operating point. The decks now save the
   storage nodes in the one run and read them at the window's clock edge,
   where the simulator always lands a time point.

No time point at the standby window
   An idle clock has no edges, so no time point fell at the start of the
   standby window. The clock source now has a point at each idle cycle's edge.

Early sense enable
   With the first sense amplifier, sen rose only about 0.5 ns after sae. In a
   column exploration deck a wordline arriving 0.5 ns after wl_en then read
   wrong both ways. The delay chain was lengthened (see the sense amplifier
   notes) and sen now fires about 1 ns after sae.
