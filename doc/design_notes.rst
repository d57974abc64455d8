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

Two write cells on one wordline
   The study's write deck and benches/write_margin.sp swept both written
   cells on one wordline source. Once one cell flipped, the next sweep point
   could carry the other over before its own trip point. At W_PG 0.50, fs,
   -40 C and 1.5 V with xpg1 one kit sigma weaker, side 1 read 387.6 mV, one
   step after side 2 flipped at 388.6 mV, where a cell of its own reads
   358.6 mV (``python3 -m sram.study``'s write deck before and after, on that
   one case). Nominal margins were right, because both cells flip at the same
   step, but the study's write cell sigmas read about 1.19 times high (11.31
   against 9.52 at the chosen point). Each side now has its own cell and
   wordline, each sweep moves one wordline while the other stays at 0 V, and
   both decks fail when a side does not flip. One cell swept twice would not
   do, because a .nodeset acts only at a sweep's first point, so the second
   side would start in the state it is meant to write.

Margins lost between the write sweeps
   The mended write_margin deck first computed each side's margin after its
   own sweep and compared them at the end. Every ``dc`` opens a new plot, so
   the first side's figure was gone, and ``let const.name`` does not create a
   vector in the const plot. The margins are now created in the const plot
   before the first sweep, and each sweep writes its figure there.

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

Offset bench left on the old ports
   The first whole run after the mode select was added (``make test`` of
   2026-12-26) gave no offset at all: every one of the 1000 sa_offset runs
   stopped on "too few parameters for subcircuit senseamp", because the bench
   still instantiated the sense amplifier with its old ports. The bench now
   ties sen_replica and self_timed low, so the latch fires from its own chain.
   The offset is the latch's, whichever mode fires sen.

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

Wordline closing late on the drawn decoder
   With the drawn decoder in the macro benches, the write's wordline fell to
   10 % after the write driver's local we fell to 90 %, by 0.023 ns at ss,
   1.5 V, -40 C and 0.030 ns at 125 C, against the 0.08 ns row that the
   schematic decoder had met with 0.130 ns (read_access at ss with
   ``--samples 0``, 2026-12-26). On the decoder alone (a copy of decoder_rw's
   ss, 125 C deck with the extracted column as load, measured from wl_en's
   fall to wl5 at 10 %), the time went from 558 to 709 ps: en_row carries
   24.4 fF of wire where the estimate was 6 fF, 3.3 fF of it coupled to the
   16 sel_b nodes that rise as it falls, and each sel_b carries 1.3 fF of
   wire. Devices added in parallel in that copy gave 38 ps for 1.0 um more on
   en_row's NMOS, 47 ps for 0.9 um more on the NAND2's wl_en PMOS, and
   together with the NAND3's wl_en PMOS at 0.84 and the driver's NMOS at 1.56
   um, 155 ps (554 ps). Those sizes are now in cells/rowdec.spice,
   cells/wldrv.spice and both layouts; the buffer row grew by 1.12 um inside
   the decoder's bottom region, and the driver kept its 2.90 um row once its
   fingers were 0.78 rather than 0.80 um (met1.2 against the vdd rail). The
   wordline now closes 0.118 ns ahead at ss, 125 C and at least 0.145 ns
   elsewhere, and it rises about 60 ps later, so the chain's read access at
   ss, -40 C is 5.05 ns and the self-timed one 3.78 ns (read_access at every
   corner with ``--samples 0``, 2026-12-26). The replica's driver is the same
   cell, so the replica wordline still trails the read wordline (0.135 ns at
   ff, 125 C).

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

CI over its CPU budget
   With both modes on every macro bench the pattern bench holds 96 cycles
   instead of 64, and with the replica and the mode select a cycle costs about
   a fifth more. A whole run of the tree (``make test``, 2026-12-26) spent
   7,085 CPU s on the five pattern runs at the 100 ps step limit, and a whole
   CI run would have come to about 230 CPU minutes, past the 220 that CI's
   120 minutes allow on two cores. A 150 ps or 200 ps limit moved the latch
   split of read_access by 2.8 % and 2.9 % (schematic column, tt, 1.5 V,
   -40 C), so the 100 ps limit stays on the benches whose figures are times
   and splits. The pattern bench's figures are counts of dout levels sampled
   9.5 and 19.9 ns into each read, and at a 300 ps limit every one of them
   at all five corners equals the 100 ps run's, with every sampled dout equal
   at tt and dout crossings moved by up to 4.5 %. The pattern bench now runs
   at 300 ps, its five runs cost 5,120 CPU s, and the CI run of 9cbeccc took
   198 CPU minutes.

The whole macro at the edge of the CPU budget
   The CI run of 6fcc460, the first with the whole macro's configuration and
   the drawn decoder in every macro bench, took 217 CPU minutes, 3 under the
   budget and within the spread between two runs of the same benches (184
   and 201 before it). The pattern bench was run at a 1 ns step limit at all
   five corners (``signoff sim signoff/sram16x16.toml pattern --samples 0``
   on a copy of that tree, 2026-12-26) and compared by a script with that CI
   run's 300 ps runs: every figure and all 2,048 sampled douts of each corner
   are equal to the printed precision, and a run took 851 to 892 s against
   957 to 1,016 s. The pattern bench now runs at 1 ns, and in the CI run of
   6f6625f its runs took 941 to 973 s beside the other benches, with every
   value of the four configurations equal, and the whole run 213 CPU
   minutes. On the first 250 ns
   of the tt deck, run by hand three at a time, 300 ps took 298 CPU s, 1 ns
   259 and 3 ns 285, and a reltol of 2e-3 or a trtol of 10 at 300 ps saved
   nothing (273 and 276 against 276).

Write cell sigma over the CPU budget
   The two write cell sigma rows add 400 write_margin runs at fs. With a
   1 mV sweep from 0 V to VDD + 0.6 V on each side, 412 runs cost 444 CPU s
   (``signoff sim signoff/sram16x16.toml write_margin --corner fs``, 6 jobs).
   Each side is now found by a 10 mV sweep and timed by a 1 mV sweep
   from 20 mV below its last held point, on the same grid, and the deck fails
   if the fine flip leaves the coarse step. The same 412 runs then cost 196
   CPU s, and all 808 side margins and the 20 nominal write margins equal the
   full sweep's. The offset bench's bisection now starts from +-32 mV (more
   than five offset sigmas) with ten halvings instead of +-128 mV with twelve.
   It ends on the same 62.5 uV grid, and all 1000 sample offsets equal the old
   bench's, for 1,807 CPU s instead of 2,093 (``signoff sim
   signoff/sram16x16.toml sa_offset`` on the old and the new deck side by
   side, 4 jobs each). A 40 ps step limit in the offset bench would have cut
   another quarter, but it moved the worst offset sigma from 5.917 to
   5.842 mV (1.3 %), so the 20 ps limit stays. Four
   other savings were measured on read_access at tt, 1.5 V, -40 C, with the
   extracted column and replica, by running ngspice with one thread on the
   deck of a ``signoff sim`` run and on edited copies of it, and dropped. Saving only the probed nodes, without the 544 storage nodes, left
   the run at 125.1 CPU s against 123.4 s. Lumping every coupling capacitor
   of the extraction to ground saved nothing (63.1 against 62.8 CPU s for
   60 ns). Starting the transient with ``uic`` saved 14 s of the 22 s
   operating point but moved we_margin_ns by 0.52 % and split_mv by 0.22 %.
   Source stepping (``gminsteps=0``) and Newton before gmin stepping made the
   operating point slower (71 and 56 CPU s to 0.5 ns, against 29 s).

Layout
------

The column is drawn by layout/column.tcl from the kit's device generators, one
block a file (see the README for the frame). These are the failures met while
drawing it, each found by the check named.

Implants too close to the neighbouring column
   The first sense amplifier passed Magic's rules but the kit's KLayout deck
   found n and p implant spacing errors against the mirrored neighbour, because
   diffusion ran up to 0.15 um from the side edges. Every diffusion and tap now
   keeps 0.315 um from a side edge, so that its implant keeps half the 0.38 um
   implant spacing.

Generator metal shorted sen to vss
   The ``fet`` helper left the generator's default metal1 strap over every
   contact, and in the sense amplifier's tail that strap touched a vss line and
   shorted sen to vss, which LVS reported. The blocks now ask for contacts on
   li only (viasrc, viadrn and viagate 0) and draw their own metal.

Supply rails joined only through the wells
   Each block brought vdd and vss on its own metal3 lines, and the bitcells
   their vss on metal1 and vdd_array on metal3, row pair by row pair. Nothing
   joined them in metal, and a source fed only through a well or the substrate
   counts as open. layout/column.tcl now draws a metal4 strap for each of vdd
   and vss down the periphery, a metal2 vss strap and a metal3 vdd_array strap
   down the array, each with a via at every line or rail of its net.

Extracted sense path slower than the schematic
   Not a failure of a row, but the largest change that extraction brought. The
   sense amplifier is 21.65 um tall inside the 4.80 um pitch, and sen carries
   6.5 fF of wire, chain2 2.5 fF and chain3 2.3 fF. On the block alone, sae to
   sen went from 1.85 to 3.26 ns at ss, -40 C. In the macro
   (``signoff sim signoff/sram16x16.toml read_access --corner ss --samples 0``,
   2026-12-25) read access at ss, -40 C went from 2.80 to 4.91 ns against the 6 ns row, and wordline to sen from
   1.15 to 2.61 ns, which only widens the latch split (565 mV). Power at tt
   (``signoff sim signoff/sram16x16.toml power --corner tt``) went from 0.248 to 0.278 mW against the
   0.3 mW row: vdd rose from 0.139 to 0.188 mW with the chain's wire, and
   vdd_array fell from 0.109 to 0.091 mW, because the drawn bitline is about
   25 fF rather than the 40 fF estimate.

Mode select in the sense amplifier
   Redrawing the sense amplifier with its mode select (layout/senseamp.tcl)
   met these, each found by Magic's full rules or by LVS. The stack row's poly
   end cap touched the foot row's gate-contact pad (poly.1a, and the stack
   gates shorted to the foot gates), because the rows were spaced by the
   diffusion-to-poly rule; the foot row went up by 0.23 um. About twenty li
   bridges stopped 0.02 um short of the generator's strip ends and left
   0.03 um slots (li.3); the bridges now end with the strips. A 0.26 um via1
   pad stood proud of a 0.23 um metal1 run (met1.2), and sen's via sat 0.09 um
   from chain3's (met1.2); the run was widened and sen taken from the other
   end of its drain. The xwd_we_gate probe pad in the column was first
   0.067 um2 (met1.6) and is now 0.29 x 0.40 um. The latch part was not
   touched, and the symmetry rows read as before (sl and slb 3.557 and
   3.569 fF of wire).

Wider replica pull-up on sen
   Widening xc4q to 2.0 um and the replica_b stack to 1.26 um (see
   Self-timed read) kept the block at 25.85 um. The generator puts the gate
   contacts of a multi-finger 0.15 um device on alternate ends, so the two
   1.0 um fingers of xc4q have bare gates joined by poly and a hand-drawn
   contact. The two 1.26 um devices did not fit one above the other in the
   stack and foot rows, about 0.8 um short, so they share one two-finger
   diffusion and xstn moved to the stack row. xc4q's fingers came within
   0.115 um of the chain's tap, which is left out under them, and a 0.04 um li
   notch (li.3) went when a replica_b jog started at its strip's edge. sen now
   carries 7.73 fF of wire against 7.64 fF before.

Replica column
   The replica column (layout/replica.tcl, layout/replica_logic.tcl and
   layout/wldrv.tcl) met these. In the wordline driver the PMOS generator's
   well reaches 0.31 um below its diffusion, which broke the N diffusion to
   well spacing (diff/tap.9) until the gap between the rows went from 0.60 to
   0.66 um, and the gate contacts then sat too close to the P diffusion
   (licon.9 with psdm.5a) until they moved 0.28 um above the NMOS. The
   sen_replica driver's NMOS gates floated in LVS, because their gate lines
   started at the top of the taller NAND devices beside them. The write driver
   copy placed straight on the array broke diff/tap.9 against the bitcell's
   well, so a 0.10 um gap with the bitlines bridged on metal2 separates them.
   The copies of the write driver and the sense amplifier sit at the far end
   of the array, upside down, because at the column's heights their tied-off
   sae, sen_replica, self_timed and we inputs would short the real phase
   lines on abutment. The logic block takes the periphery end and carries
   the phase and supply lines at the column's heights.

Row decoder and the whole macro
   The plan put the replica column between the decoder and column 0. That
   cannot be drawn at the 2.90 um row pitch: every wordline would have to
   cross the replica, whose own rows carry rwl and the dummies' vss on metal1
   across its whole width, whose metal2 to metal4 hold its bitlines, the
   vdd_array rails and the supply straps, and whose metal5 would need a 3.2 um
   pitch. layout/sram16x16.tcl therefore places the replica on the far side of
   the decoder, whose wordlines meet column 0's at the array's edge, and
   carries en_row and close_b between the two on a 1.2 um strip below them.
   The netlist is unchanged; only its comment moved. The spacer of about
   1.3 um that the first trial abutment asked for (replica beside a column's
   sense amplifier) was not needed either: beside the decoder, whose shapes
   keep 0.5 um from its left edge except the metal3 lines, the replica abuts
   with no error in Magic's rules or the kit's deck.

   The wordline driver of layout/wldrv.tcl was drawn for the replica's logic
   block, one row on its own. Stacked upside down on every other row, as the
   bitcells are, its NMOS poly ends came 0.14 um apart (poly.2, 0.21 um) and
   its rail contacts and their li 0.09 um apart (mcon.2 and li.3), 187 errors
   in Magic's full rules on the first decoder. The driver now keeps its NMOS
   poly 0.13 um and its rail contacts 0.095 um from the row edges, on 0.30 um
   rails. The replica's own driver changed with it, and
   ``signoff run signoff/replica.toml`` (2026-12-26) passed again. The gate
   rows of the predecoders, with 0.42 um devices, put their well tap only
   0.44 um above the substrate tap, so the implants came closer than 0.38 um
   (nsdm.2 and psdm.2 in the kit's deck); the decoder's script moves that
   tap up. The well of row 0's driver ends 1.277 um from the precharge well
   of column 0 across the seam, 0.007 um over the nwell.2a spacing.

   The LEF was first written by a second Magic run from the macro's GDS, and
   came out with no pin direction or use, because a GDS text carries neither.
   The top script now writes the LEF from its own database, where every pin
   has them. In Magic without a display, ``findlabel`` sets no box unless one
   exists, so the top script selects the cell first.

Margin model
------------

One circuit for both fixtures
   The first model deck held the read fixture and the two write cells in one
   circuit, so every read sweep also solved the write cells and every write
   sweep the read cell. A corner took 310 CPU s (sf, with supplies down to
   0.6 V). The write cells now sit in a second circuit that the same ngspice
   process loads with ``source`` after the read points, and the wordline sweep
   steps by 2 mV instead of 1 mV. A corner now takes 100 to 120 CPU s with
   supplies down to 0.3 V. The write margins moved by up to 1.2 mV with the
   coarser step, which the trip point's interpolation between steps explains.
   Both timings come from ``signoff sim signoff/sram16x16.toml model --corner
   sf`` before and after the change, and from the sign-off runs since.

Vmin not bracketed
   With supplies down to 0.6 V the smaller-lobe form of the cell sigma was
   still 4.73 at sf, 125 C, and at tt the lobe form stayed above 4.5 down to
   0.4 V, so the bench printed only bounds (``signoff sim
   signoff/sram16x16.toml model``, at sf and then at all five corners). The
   supplies now go down in 0.1 V steps to 0.3 V, stopping once both forms are
   below 4.5, and every corner is bracketed in the sign-off runs since.

Self-test controller
--------------------

Compare at the sampling edge missed setup
   The first controller compared dout with the expected word at the very
   falling edge that sampled it. dout may arrive 6 ns after the rising edge,
   so the XOR, the 16-input OR and the first-failure enable had 4 ns, and the
   routed block missed setup by 2.05 ns at the slow corner (ss, -40 C,
   1.44 V) in ``python3 -m sram.bist_flow``. dout is now registered at that
   edge and compared during the next cycle, and done rises one cycle after
   busy falls.

Port buffers were delay cells
   With the registered compare the worst path became the address output at
   +0.31 ns, 2.16 ns of it in the port buffer. The flow's buffer_ports had
   chosen clkdlybuf4s50_1 for every port. BUFFER_PORTS_ARGS now names buf_2,
   and setup slack rose to 1.43 ns in the next run of the same bench. The
   hold check on the outputs was also set to the falling edge itself, because
   the wordline closes at 8.0 ns and we at 8.5 ns, 1.5 ns or more before that
   edge.

Self-timed read
---------------

The replica column, the decoder's close_b NAND2 and the sense amplifier's mode
select were sized in exploration decks on the schematic: the replica_rw bench's
circuit (decoder, replica and one column) with a linear 43 fF wordline load
standing in for fifteen more columns, run with plain ngspice at the sign-off
corners. Those decks are not kept. The choices were then checked on the
macro with the drawn column and replica, extracted, in the runs named below.

Write's wordline close lost to the NAND2
   The NAND2 that replaced the first wl_en inverter puts a second PMOS drain
   and an NMOS stack on en_mid. In the exploration deck the local we at 90 %
   then trailed the wordline at 10 % by only 0.005 ns at ss, 1.5 V, -40 C and
   led it by 0.016 ns at ss, 125 C (the old decoder gave 0.022 and -0.004 ns
   in the same deck, whose linear load is heavier than the drawn wordline).
   The NAND2's wl_en pull-up went from 1.26 to 1.8 um and the second stage's
   NMOS from 1.5 to 2.0 um, which gave 0.058 and 0.032 ns there. On the macro
   the margin is now 0.13 ns or more at every corner (tracking run below).

NMOS gates as the replica wordline's load
   The first replica wordline load was four NMOS gates of 1.0/1.0 with source
   and drain at vss. rwl still led a 43 fF wordline by 0.18 ns at ss, -40 C,
   because an NMOS gate stays in depletion below its threshold, which is most
   of the way to half swing at ss, cold. PMOS gates with source, drain and well
   at vdd stay inverted over the first half of the swing: four of 1.0/1.0 left
   rwl 0.14 ns ahead, eight put it 0.016 ns behind, and three of 3.0/1.0
   (9 um2) were chosen for margin.

Six replica cells
   With four, six and eight replica cells the wordline to sen time at ss,
   -40 C came to 0.74, 0.70 and 0.69 ns, because rbl falls through the
   detector's trip point within a few tens of ps once rwl is up and the rest is
   logic. Six were kept, since more cells average the replica's own mismatch.
   A 1.68 um detector pull-up, which trips at about 60 % of VDD, fires 56 ps
   earlier than a 0.84 um one.

Weak cell that held a 1
   The first gradient deck of sram/weak_cell.py set its .nodeset on xcell.q,
   while the bitcell's q is a port joined to the top-level node q. The
   operating point found the cell holding 1, so the read current was 0.1 uA of
   leakage and the weak cell's current came out at 0.000 of the nominal. The
   nodeset is now on q and qb, the nominal read current is 78.9 uA at ss,
   1.5 V, -40 C, and the weak cell draws 0.639 of it (xpg1 +4.32 sigma, xpd1
   +1.25 sigma, the rest under 0.001 sigma).

One weak-cell direction for every corner
   The weak cell's deviations are taken along the read current's gradient at
   ss, 1.5 V, -40 C, where the read is slowest, and applied at every corner.
   The gradient's direction found the same way at the other nine corner and
   temperature points (sram/weak_cell.py's functions called from a script
   that is not kept) lies within 2.2 degrees of it, always xpg1 at 4.27 to
   4.34 sigma and xpd1 at 1.18 to 1.42 sigma, and the weak cell then draws
   0.62 (fs, -40 C) to 0.81 (ff, -40 C) of the nominal read current.

AC loads lost between analyses
   replica_rw first read the wordline load and the sen_replica load of its
   reference column in two ``ac`` runs and set both loads afterwards. The
   second analysis's plot hid the first one's vectors, so the wordline load
   was never set (wl_column_ff printed empty). Each load is now set right
   after its own analysis.

sen too far behind sen_replica
   With the drawn sense amplifier, sen reached half swing up to 0.47 ns after
   sen_replica (ss, 1.5 V, -40 C, ``signoff sim signoff/sram16x16.toml
   read_access --corner tt,ss,ff,sf,fs --samples 0``), while a column left on
   its chain trails sen_replica by only about 0.40 ns at ff, 1.95 V, -40 C, so
   no bound on that lag could tell the two apart. Widening the sense
   amplifier's replica pull-up on sen from 0.84 to 2.0 um and its replica_b
   stack from 0.84 to 1.26 um brought the lag to 0.34 ns, and doubling the
   replica's sen_replica driver to 6.0/3.0 um to 0.26 ns, each tried on the
   extracted netlist of that run with the widths edited. Drawn, the lag is
   0.28 ns at ss, 1.5 V, -40 C and at most 0.24 ns elsewhere (CI run of
   9cbeccc), and the sense_enable_lag rows hold it within 0.35 ns. A column
   left on its chain trails sen_replica by 0.41 ns at ff, 1.95 V, -40 C (the
   same edited netlist with every column's self_timed tied low) and by
   1.66 ns at ss, 1.5 V, -40 C, where the planted fault self_timed_tied_low is
   caught.

Self-timed reads still swing the bitline
   The self-timed sen comes 0.5 to 1.5 ns after the wordline, behind the
   replica wordline's lag, the detector and four gates, so the low bitline is
   still most of the way down when it fires and the wordline closes. The mode
   is about a nanosecond faster than the chain at ss, -40 C, but it spends
   about the same energy a read, so the plan's targets of a 2.5 ns access and
   0.22 mW were not reached, while the specification's 6 ns and 0.3 mW rows
   are met in both modes (see the README's results).

Read path tracking
------------------

A read raises wl_en and sae together, 0.3 ns after the clock edge, and the
decoder turns wl_en into the word's wordline. In chain mode each sense
amplifier makes its own sense enable (sen) from sae through its delay chain,
which is timed by PMOS pull-ups and does not follow the cell. So the time that
the cell has to split the bitlines before sen, and with it the split that the
latch sees, moves with the corner. In self-timed mode sen follows sen_replica,
which the replica column fires once its own bitline has fallen, so it follows
the cell's NMOS. We track both on the last column (column 15, farthest from the
decoder) with these figures of the read_access bench, each the worse of the
reads of word 5 and word 10 in its mode:

.. list-table::
   :header-rows: 1

   * - Figure
     - What it measures
   * - t_wl_sen_ns, self_timed_wl_sen_ns
     - read wordline (xmem.wl5, xmem.wl10) at half swing to sen at half swing
   * - wl_replica_ns
     - read wordline at half swing to sen_replica at half swing
   * - bl_split_mv, self_timed_bl_split_mv
     - bl minus blb at sen's half swing, positive for a right read
   * - split_mv, self_timed_split_mv
     - sl minus slb, the latch nodes behind the isolation devices, at the same time
   * - weak_split_mv
     - the same for the weak cell of word 3 (4.5 kit sigma weaker in read current)
   * - sense_lag_ns
     - sen_replica at half swing to the last column's sen at half swing

In chain mode the low bitline has fallen most of the way to ground by the time
sen fires, so a read swings a bitline fully, as a write does. In self-timed
mode sen comes 0.47 to 1.29 ns after the wordline, 0.95 to 1.69 ns earlier than
the chain's at the 1.5 V corners, but the bitline has still swung most of the way, so the
read energy is about that of a full swing in both modes. The latch splits are
the margins that the latch_split, self_timed_latch_split and
weak_cell_latch_split rows hold at every corner, and the Corner crossings
document records the chain's at supply and temperature crossings outside the
sign-off corners.

The figures below come from the macro with the drawn column and replica
column, extracted, the column in all 16 places, at each corner's own supply
(the read_access runs of the sign-off run named in the README, whose folders
are build/signoff/sram16x16/spec/read_access). sen_replica comes closest to the
wordline at ff, 1.95 V, -40 C (0.368 ns, against 0.371 ns at 125 C), so the
self-timed mismatch rows run there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Temperature (C)
     - t_wl_sen_ns
     - split_mv
     - self_timed_wl_sen_ns
     - wl_replica_ns
     - self_timed_bl_split_mv
     - self_timed_split_mv
     - weak_split_mv
     - sense_lag_ns
   * - tt
     - 1.8
     - -40
     - 1.14
     - 849
     - 0.64
     - 0.51
     - 1793
     - 751
     - 743
     - 0.14
   * - tt
     - 1.8
     - 125
     - 1.29
     - 1044
     - 0.64
     - 0.51
     - 1664
     - 862
     - 807
     - 0.14
   * - ss
     - 1.5
     - -40
     - 2.67
     - 573
     - 1.29
     - 1.02
     - 1504
     - 525
     - 497
     - 0.28
   * - ss
     - 1.5
     - 125
     - 2.43
     - 770
     - 1.10
     - 0.87
     - 1420
     - 686
     - 608
     - 0.23
   * - ff
     - 1.95
     - -40
     - 0.80
     - 1078
     - 0.47
     - 0.37
     - 1921
     - 879
     - 842
     - 0.10
   * - ff
     - 1.95
     - 125
     - 0.94
     - 1265
     - 0.47
     - 0.37
     - 1768
     - 951
     - 879
     - 0.10
   * - sf
     - 1.5
     - -40
     - 2.76
     - 527
     - 1.07
     - 0.83
     - 1505
     - 494
     - 473
     - 0.24
   * - sf
     - 1.5
     - 125
     - 2.17
     - 776
     - 0.88
     - 0.69
     - 1470
     - 669
     - 628
     - 0.19
   * - fs
     - 1.5
     - -40
     - 2.05
     - 679
     - 0.95
     - 0.74
     - 1472
     - 598
     - 530
     - 0.21
   * - fs
     - 1.5
     - 125
     - 1.87
     - 846
     - 0.92
     - 0.72
     - 1296
     - 732
     - 561
     - 0.20

The chain's figures moved little from the landing before the self-timed mode
(t_wl_sen_ns 2.61 to 2.67 ns and split_mv 565 to 573 mV at ss, -40 C), since
the chain is the same and only its first and last stages became NAND2 gates.
