==========================
Brenk design review record
==========================

1. Design
=========

Brenk generates asynchronous cells for IHP SG13G2. Each cell is drawn in
Magic from a transistor recipe and a stick, its CDL is written from the
recipe, its LEF from the layout, and its Liberty and Verilog from tables
that the characteriser measures on the extracted netlist. ``signoff`` runs
the kit's DRC, LVS and extraction on every cell, simulates its function and
tables, and routes the micropipeline block that uses it.

The plan of this design and the code built from it were read against the
project requirements several times. Every case found is kept here under its
id, with the failing case, the fix, the test or run that covers it and a
status. The plan was changed for every finding except R4, which did not
hold, and no requirement was relaxed to close a finding. The sets of cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Ids
     - Source
   * - R1 to R12
     - A review of the plan from three sides: faults in ordinary operation,
       behaviour at limits, errors and mode changes, and the CI time budget.
   * - S1 to S4
     - A second reading of the plan. Nothing was simulated for them, so the
       delays quoted there are estimates.
   * - F1 to F5
     - A review of the family files, the build folders and the test budget.
   * - P1 to P8
     - Use of the built code as a new user would, with a clean clone timed
       on 2 cores.
   * - B1 to B6
     - Building the static cells.
   * - M1 to M5
     - Building the mutex.
   * - H1 to H5
     - A review of the plan of the latch controller and the block's merge
       through the mutex.
   * - U1 to U7
     - Use of the built code at commit 80b897e as a new user would, with a
       clean clone timed on 2 cores.

An entry that is open names the row of the sign-off pending list that holds
it, and the entry and the row change together when the covering test lands.

2. Status
=========

Each entry carries one of the statuses below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - covered
     - The named test or ``signoff`` check exists and passes.
   * - open
     - The part or its test is not built yet. The entry names the pending row
       that holds it.
   * - rejected
     - The finding did not hold. The entry names the replay that showed it.

Today brk_c2_x1 (the DPL C-element), brk_c2a_x1 and brk_c2r_x1 (the static
C-elements) and brk_mutex2_x1 are built, together with the generator's
refusals, four planted faults, the glitch, hold, reset-current and mutex benches,
their delay, slew and constraint tables at both corners, and the
micropipeline block, placed and routed with every built cell. The other
cells and the remaining faults and benches are open.

3. Findings
===========

The findings of the design review are listed below. Each row states the
failing case and the fix that the design now carries.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 24 20 16

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - R1
     - The first multiplexer passed a when a equals b and q was the inverse
       of x, so the cell computed the complement of Maj(a, b, q). With the
       BiNMOS follower on x the hold loop had an odd number of inversions and
       oscillated at a = 1, b = 0.
     - serious
     - The phase of every stage is stated. Node x is the complement of q, the
       BiNMOS base node is an inverter of x, and every loop has an even number
       of inversions.
     - ``signoff`` logic on brk_c2_x1 at both corners, whose vector walk
       includes the hold at a = 1, b = 0. The same check on brk_c2bn_x4.
     - covered for brk_c2_x1. Open for brk_c2bn_x4, row
       ``brenk:logic:brk_c2bn_x4/*``.
   * - R2
     - A select of a XOR b gives the form s'a + sq, which lacks the consensus
       term b q. With a 2.5 ns input ramp a falling a reaches x through its
       transmission gate before the select moves, and q glitches by half a
       swing.
     - serious
     - The multiplexer is the carry form cout = cin ? (a + b) : (a b) with
       cin = q. The select moves only after q, when both data terms already
       hold the new value.
     - Carry form built in brk_c2_x1. A bench from (1,1,1) and (0,0,0) with
       input ramps of 18.6 ps and 2507 ps, q within 10 % of its rail.
     - Carry form covered for brk_c2_x1 by ``signoff`` logic. The bench
       benches/glitch.sp walks brk_c2_x1, brk_c2a_x1 and brk_c2r_x1 through
       every held state and single input change at both ramps, as the spec
       row ``celem_glitch``.
   * - R3
     - Reset opened only the feedback path. With rn = 0 and a = b = 1 both
       the data gate and the reset device drive x, so q sits mid-rail or a DC
       path runs from pin a to VSS. Set fails the same way at a = b = 0,
       which is the first vector of ``signoff``.
     - serious
     - Reset and set act on the terms that drive x, so x has one driver in
       every state.
     - ``signoff`` logic and arcs on brk_c2r_x1 and brk_c2s_x1 at the slow
       corner. A supply-current row with the control held against the inputs.
     - brk_c2r_x1 built with rn in series with the pull-down and in
       parallel with the pull-up of x, and ``signoff`` logic passes on it at
       both corners. The supply current with rn low against a = b = 1 is
       the bench benches/reset_current.sp. ``signoff`` arcs passes on its
       tables at both corners, among them the recovery and removal of rn
       against a and b. brk_c2s_x1 is not built, rows
       ``brenk:lvs:brk_c2s_x1`` and the others of the cell.
   * - R4
     - The finding held that the study's vector pair moves q from input a
       only.
     - rejected
     - None. The replayed pairs (a b) are 11, 10, 00, 01, 11, 01, 00, 10, 11.
       Output q falls from a at step 3, rises from a at step 5, falls from b
       at step 7 and rises from b at step 9. The finding misread step 6.
     - A tcltest that replays the vectors and asserts all four edges, one
       pair from each input.
     - rejected. The replay tcltest is open, row ``own:study:vectors``.
   * - R5
     - Magic's npn generator writes GDS that the kit's deck refuses, and its B
       and C labels lie on the collector and base contacts. A wire to B then
       reaches the collector, so LVS fails on a clean cell and the base
       contact fault cannot be told apart.
     - serious
     - The npn13G2 comes from the kit's KLayout PCell or from sg13g2_pr.gds,
       read after ``gds readonly true``. The README states the exception.
     - ``signoff`` drc and lvs on brk_c2bn_x4.
     - open, brk_c2bn_x4 not built. Rows ``brenk:drc:brk_c2bn_x4`` and
       ``brenk:lvs:brk_c2bn_x4``.
   * - R6
     - A fault patch without a build of its own left the judged GDS
       unchanged, and a full rebuild sent the faulted cell into the
       characteriser, which fails, so ``signoff`` counted no catch. The NPN
       base contact sits in a read-only device cell that no patch reaches.
     - serious
     - A fault build regenerates only its cell's layout and CDL, the committed
       Liberty and Verilog are judged, and ``fails`` names that cell. A build
       step removes the base contact from the built GDS copy.
     - ``signoff`` faults, and a tcltest that a fault build never starts the
       characteriser.
     - ``make cell CELL=NAME`` rebuilds one cell's layout and CDL only, and
       tests/faults.test shows that it starts neither extraction nor the
       characteriser. The faults c2_feedback_cut (caught by lvs) and
       c2a_inputs_swapped (caught by logic) are planted, and so is
       mutex_filter_device (caught by logic). The base-contact fault is
       open, row ``own:fault:c2bn_base_contact``.
   * - R7
     - ``signoff`` changes one input at a time, so no check raises both mutex
       requests together. A Verilog model whose tie row holds both grants low
       deadlocks the block test.
     - serious
     - A bench sweeps the request skew from -20 ps to 20 ps, down to 1 ps, at
       both corners, with locked rows for overlap and resolution time. The
       model resolves a tie to r1 and the block test forces a tie.
     - Specification rows mutex_grant_overlap and mutex_resolve_time on the
       bench benches/mutex.sp, tests/verilog.test (verilog-7.1 to 7.5, ties
       from one and from two processes), and the block test.
     - covered. The block test tests/block.test raises both requests in one
       time step in every fifth round and 1 ps apart in either order, and
       checks at every change that g1 and g2 are never high together
       (block-1.1). A mutex model that holds a tie with both grants low
       hangs it (block-2.4).
   * - R8
     - The generator accepted -plus with every input, input names that differ
       only in case, a reset named like an input, -drive with -load and a zero
       load. A failed call left the half-drawn cell in Magic.
     - moderate
     - Each case is refused by name. On error the cell, its subcells and its
       recipe are deleted from Magic as well as from disk.
     - tests/celem.test, one case per refusal and a forced generator error
       followed by a retry under the same name.
     - covered
   * - R9
     - The channel between NMOS Activ (top at 1.33 um) and PMOS Activ (bottom
       at 2.06 um) holds one or two Metal1 tracks, and the DPL select pair
       needs three or four crossings. Closed wiring puts brk_c2_x1 near
       15 sites (ratio 0.83), and Metal2 without a budget blocks pin access.
     - serious
     - Metal2 is limited to vertical jumpers on the grid with one free track
       over each pin. Each release cell has a written stick, which names its
       chains and tracks, and the placer sets every coordinate from it. The
       least-area static style is the default.
     - ``signoff`` drc, lvs and lef on brk_c2_x1 and the area goal (below
       32.66 um2). tests/pinaccess.test runs OpenROAD's pin access on every
       release cell. ``signoff`` routed.
     - covered for brk_c2_x1, whose b pin needed Via1 pads before OpenROAD
       could reach it in every placement. ``signoff`` routed passes on the
       micropipeline block, which places every built row cell.
   * - R10
     - About 10,000 characterisation transients do not fit 15 minutes on
       2 cores, and the stage budgets added up to 58 of the 60 minutes.
     - serious
     - One arc is timed in the first issue. Constraint searches run in a
       seeded stage of their own, .ci/run prints stage times and the budgets
       keep 9 minutes of margin.
     - Stage times printed by .ci/run, and ``make char-bench``, which times
       the characterisation stage on 2 cores and projects it to the nine
       cells of the release.
     - covered
   * - R11
     - The ORFS platform lays Metal2 at 0.42 um, so a 0.48 um site meets a
       track at only one placement in seven and a pin track stated in the LEF
       is false at the others.
     - moderate
     - The block uses tracks at 0.48 um in x and 0.42 um in y, and every pin
       holds a Via1 on at least one track.
     - tests/lef.test on the via fit that the LEF property states.
       tests/pinaccess.test places every release cell in every phase against
       route/tracks.tcl and against the platform's file, and checks the
       stated tracks against OpenROAD's access points. ``signoff`` routed.
     - covered. The block's configuration replaces the platform's track file
       with route/tracks.tcl, and ``signoff`` routed passes on it.
   * - R12
     - The npn13G2 and its keep-out need about 7.32 um by 7.73 um, which is
       taller than two rows, and the NWell of neighbouring cells intrudes.
     - moderate
     - The block starts at three rows. Two rows with VSS on both edges are
       used only after a clean deck run with kit cells on all four sides.
     - ``signoff`` drc on brk_c2bn_x4, and a deck run of the block among kit
       cells.
     - open, brk_c2bn_x4 not built. Row ``brenk:drc:brk_c2bn_x4``.

4. Cases from a second review of the plan
=========================================

The cases of the second review are listed below. Each was accepted, and the plan
change given is the one the project builds to.

.. list-table::
   :header-rows: 1
   :widths: 5 32 29 14 20

   * - Id
     - Failing case
     - Plan change
     - Covered by
     - Status
   * - S1
     - The latch controller acknowledges before its latch has closed.
       With 0.3 pF on lt, lt would fall an estimated several
       hundred picoseconds after rout rises, and a four-phase sender may
       change its data once acknowledged, while the latch is still
       transparent.
     - Output rout is driven from lt through an inverter, so the acknowledge
       follows the latch enable. The datasheet states the hold time that the
       sender must meet.
     - ``signoff`` lvs and logic on brk_hsctl_x1, and the hold time in its
       datasheet.
     - open, not built. Row ``brenk:lvs:brk_hsctl_x1``.
   * - S2
     - The C-elements take their held state from the loaded output pin.
       The state then moves as slowly as a loaded q
       edge, and an input that reverses during that edge can pull the cell
       back and lose the event.
     - The state is fed back from a second, unloaded inverter on x (net qi),
       and the output inverter drives only the pin.
     - Built in brk_c2_x1, with a second inverter (net sn) for the select
       complement. The bench benches/reversal.sp pulls a low once a q edge
       with 0.3 pF passes 25 % of VDD, judged by the rows c2_reversal_low and
       c2_reversal_end.
     - covered for brk_c2_x1. The case held in part. An ngspice run of the
       extracted cell with its select gates moved from qi to q, at the
       typical corner, held q when a was pulled low at 40 % of VDD (lowest
       40.0 %, end 100 %), but lost the event at 25 % and at 10 % (q back to
       0 V). The cell as built holds at 25 % (lowest 25.0 %, end 100 %).
       tests/bench.test runs the bench on the schematic with the select
       taken from q (tests/cases/reversal_select_q.cdl), which must report
       q_low_pct below 15 at both corners (it reports under 0.001 %, q
       never recovers), and on the built schematic, which must meet both
       rows.
   * - S3
     - Requests can overtake data in the micropipeline. The plan
       has no matched delay, and the Icarus test puts no delay on the kit
       latches or the wires, so it cannot show the race.
     - Each stage has a matched delay in its request path, and the block test
       runs with annotated delays at both corners.
     - The block test with annotated delays.
     - open. Each request path of the block has an sg13g2_dlygate4sd3_1.
       The block test gives every cell one 10 ps unit of delay, which keeps
       the order of events but cannot show a request overtaking its data.
       Row ``own:block:matched_delay``.
   * - S4
     - A cell name that matches the user's own layout is accepted, and that
       layout can be lost.
     - The generator refuses a name that exists in Magic or on its search
       path unless Brenk made it, and a name of the kit's cells (sg13g2_) or
       of its device cells (sg13_). A device cell that a build makes does
       not exist when the name is checked, so a name that the drawing gives
       to another cell is refused after the drawing (U3). The generator
       draws under a temporary name and deletes only what the call made on
       error.
     - tests/celem.test (celem-6.6 to 6.17)
     - covered

5. Cell families, build folders and the test budget
===================================================

The findings of the third review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 24 18 15

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - F1
     - Pin access of brk_c2_x1 on the platform's tracks took 4 min 14 s on
       2 cores for 224 placements, so eight row cells would need about
       16 minutes against a test stage of 8 minutes, 6 of them for pin
       access.
     - serious
     - Placements may be merged only under a test that shows, for every
       cell, that they give the same access points. Pins are drawn no longer
       than their access points need.
     - The ``timing:`` line of tests/pinaccess.test in the test stage, and
       P1 and U4 below.
     - covered by U4. The plan's statement that every mirrored placement of
       brk_c2_x1 matches does not hold for its pin q.
   * - F2
     - A refusal of a build folder that holds a different recipe breaks
       every recipe fault, because ``signoff`` plants the fault in a copy of
       the project and its build, and the fault build is then refused.
     - serious
     - There is no such refusal. A new session builds over the folder in
       place and says that it replaced a different recipe.
     - tests/celem.test (celem-14.2 to 14.5, each in a second Magic
       process), and ``signoff`` faults on c2a_inputs_swapped and
       mutex_filter_device.
     - covered. ``signoff`` faults catch both.
   * - F3
     - A crash between the two renames of the write-then-rename step leaves
       only CELL.old, so a folder check that reads CELL alone would pass a
       different recipe.
     - moderate
     - Moot once F2 dropped the refusal. The old folder stays whole until the
       new one is complete.
     - tests/files.test, the cases of the folder swap.
     - covered
   * - F4
     - The family contract had no kind or outline. brk_c2bn_x4 is a block
       with an npn13G2 read from GDS, the LEF writer fails on a macro with no
       site, the pin-access test stops on any height but 3.78 um, and the
       CDL writer could not give the npn13G2 with Nx.
     - serious
     - A family states its kind (row or block), device parameters by kit
       device and, for a block, its own drawing procedure. Only row cells
       enter the pin-access test.
     - ``signoff`` lef, lvs and drc on brk_c2bn_x4, and the pin-access
       test's cell list.
     - open, brk_c2bn_x4 not built. Rows ``brenk:lef:brk_c2bn_x4``,
       ``brenk:lvs:brk_c2bn_x4`` and ``brenk:drc:brk_c2bn_x4``.
   * - F5
     - A family check written like the kit's device checks would clamp a bad
       value with a warning, so ``-drive 3`` would give a drive-1 cell named
       _x3 with no error.
     - moderate
     - A family check raises a ``brenk:`` error and never corrects a value.
       The defaults of -style and -out stay in the command layer.
     - tests/celem.test, the refusals of -drive (celem-5.11 to 5.16).
     - covered for the DPL family, open for the families not built yet.

6. Findings on the built code
=============================

The findings below were made on a clean clone at the state before this
record's P entries were mended. The times were taken with
``taskset -c 0,1 .ci/run`` and with route/pinaccess.tcl on 2 threads under
``taskset -c 0,1``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 29 18 16

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - OpenROAD pin access of brk_c2_x1 took about 263 s of the 278 s test
       stage, so eight row cells would take about 35 minutes. Most of it was
       spent on pin b, a whole track line (149 s of a 242 s run).
     - Each pin is one rectangle that holds a Via1 pad, written with Magic's
       ``lef write -pinonly``. The LEF keeps Metal1 obstruction as drawn only
       within 0.4 um of a pin or a cell side and writes the rest as a few
       rectangles, which left all 4,108 access points of brk_c2_x1
       unchanged. The run took 46.7 s on 2 cores, and 49.1 s and 52.7 s in
       the test stages of two clean clones' ``taskset -c 0,1 .ci/run``.
     - The ``timing:`` line of tests/pinaccess.test, and the times in the
       README's routing section.
     - covered by U4, which brought every row cell within its 45 s share.
   * - P2
     - The test stage printed nothing until it ended, for 7.5 minutes in one
       run.
     - tests/unit.sh prints each file's result and time as the file ends, and
       fails the stage on a file without its result line.
     - tests/unit.test
     - covered
   * - P3
     - OpenROAD read lef/brk_c2_x1.lef with the warning ODB-0220
       (LEFPARS-2008, NOWIREEXTENSIONATPIN is obsolete), which the kit's
       sg13g2_stdcell.lef does not give.
     - The LEF writer leaves the statement out.
     - tests/lefread.test, which fails on any warning or error that the
       kit's own LEF does not give, with a case LEF that keeps the
       statement.
     - covered
   * - P4
     - At the Magic prompt a different recipe was built over an old folder
       without a word, the command never said where it wrote, brenk::views
       left an empty lib folder for a cell never built and gave no command
       name, options not built yet were refused with internal recipe keys,
       and brenk::mutex was an invalid command name.
     - The command prints the folder it wrote and notes a replaced build of a
       different recipe. brenk::views checks every input before it makes a
       folder. Options and commands not built yet are refused in the words
       of the options.
     - tests/celem.test (celem-12, 13 and 14) and tests/views.test, each
       case comparing the file tree before and after.
     - covered
   * - P5
     - A Verilog header with its ports reordered was caught only by the
       comparison of committed and rebuilt views, so the same change in the
       Verilog writer would pass.
     - The port order of every committed Verilog model is compared with its
       CDL subcircuit.
     - tests/ports.test, with reordered, short and long case files.
     - covered
   * - P6
     - Geometry numbers were typed in several files (the Metal2 pitch, width
       and space in the placer and the LEF writer, the row height in the
       placer and the pin-access test, the drawing's own micron values, an
       unnamed 5 nm grid).
     - One rule table, tcl/brenk/rules.tcl, read by the placer, the drawing,
       the LEF writer and the pin-access test. The kit neighbours' widths in
       the pin-access test come from the kit's LEF.
     - The layout, CDL and LEF of brk_c2_x1 built from the table before the
       pin change were the same as before it (GDS compared by KLayout's
       layout diff). tests/place.test checks the plan against the rules.
     - covered
   * - P7
     - Two comments were false. One gave the widened via pad 0.235 um from
       the next node, where the plan gives 0.185 um. One named
       char/data/CELL.tcl for build/char/CELL.tcl.
     - Both comments mended.
     - Read, no test.
     - covered
   * - P8
     - This record pointed into a plan document that is not in the
       repository, and the README gave a pin-access time without the run that
       made it.
     - Each failing case is stated here in full, and every figure in the
       README and in doc/ names its run.
     - Read, no test.
     - covered

7. Findings while building the static cells
===========================================

The cases below came up while the static cells were drawn and signed off.
Each was found by a ``signoff`` run, by the pin-access test or by a search
over stick choices with the placer, run outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 32 29 18 16

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - B1
     - The output inverter of drive 1 (0.74 um and 1.12 um) covers the
       channel tracks C1 and C3 with its own diffusion, so a contact there
       fails Cnt.j and Gat.c and a line there touches its node metal. No
       net but x could pass the output stage.
     - The static cells split the output inverter into two fingers of half
       width either side of the output node (row style split), which keeps
       all three channel tracks clear.
     - ``signoff`` drc and abutment on brk_c2a_x1 and brk_c2r_x1, and
       place-5.7.
     - covered
   * - B2
     - An input pin that was one Via1 pad on one track gave OpenROAD one
       access point in some placements, against the two that
       tests/pinaccess.test asks.
     - Pins a and b stand above the P row on a gate with no VDD node beside
       it (pin kind ``above``), and every other input pin spans two tracks.
     - pinaccess-6.3 and 6.4, and place-5.9 and 5.11.
     - covered
   * - B3
     - The placer drew the track lines of two nets over one stretch of a
       track without a word, which shorts them. The layout search found such
       plans.
     - Every plan is checked for Metal1 of two nets inside the space, and
       refused.
     - place-5.8, and place-1.7 and 5.1 on the built plans.
     - covered
   * - B4
     - The node between two series devices has only its contact metal,
       0.068 um2 for a 0.40 um N device and 0.057 um2 for a 0.36 um P device,
       under the 0.09 um2 of M1.d.
     - Such a node metal is widened, then lengthened, to the area. The P
       devices of brk_c2r_x1 are 0.5 um wide in a raised row, where the node
       metal meets the area on its own.
     - place-5.2 and 5.3, and ``signoff`` drc.
     - covered
   * - B5
     - The first c2_feedback_cut patch left a bar contact that broke the
       Metal1 space. Once the placer refused such plans (B3), the fault's
       build failed, which ``signoff`` counts as no catch.
     - The patch now leaves out the Via1 between the select inverter's N
       node and the jumper of qi, which keeps every space and cuts the net.
     - ``signoff`` faults.
     - covered
   * - B6
     - The glitch bench counts any distance of q from its rail. On brk_c2r_x1
       an 18.6 ps step of b couples into q while it holds high, which takes
       part of the 10 % margin at the slow corner.
     - None in the limit. The figure is kept in the record of each run.
     - spec row ``celem_glitch``.
     - covered

8. Findings while building the mutex
====================================

The cases below came up while brk_mutex2_x1 was sized, drawn and signed
off. They were found by prototype ngspice runs of the schematic, by the
pin-access test and by searches over stick choices with the placer, run
outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 32 29 18 16

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - A grant taken straight from the four-transistor filter charges the
       bench's grant load through two PMOS in series, the filter's and the
       NAND gate's, which by hand (about 20 kOhm) takes several nanoseconds
       to 90 % of VDD. The kit's Liberty gives sg13g2_inv_1 a 1.32 ns delay
       and a 1.87 ns transition into that load at the slow corner, so an
       inverter of its widths would need nearly 3 ns. Schematic runs with
       two such fingers took 1.82 ns at 20 ps skew and 2.39 ns at the tie.
     - Each filter drives an inverter, which drives an output stage of
       four fingers of 1.22 um and 0.74 um in a wide row, the widest P
       device whose poly and implant keep the kit's spaces to the well tie.
     - spec row ``mutex_resolve_time``, and tests/bench.test (mutex-1.6 and
       mutex-1.7, a weak stage on either grant).
     - covered
   * - M2
     - When r1 falls while r2 waits, g1 falls and g2 rises through their
       loads at once, one NAND delay apart, and min(g1, g2) reaches about 38 % of
       VDD on the extracted cell (40 % on the schematic). The Seitz element
       orders its internal nodes, not its loaded outputs.
     - None in the cell. The bench prints the figure as ``handover_pct``,
       which no specification row bounds, and the block must not read
       both grants as one select during a handover.
     - benches/mutex.sp (handover_pct, printed in each run).
     - open, not bound by the specification. In the block, read from its
       netlist, the request merge and the acknowledges take a grant only
       with a signal that is low at a handover, and the data multiplexer's
       output is latched a matched delay after the new request. No analog
       run of the block shows it.
   * - M3
     - The extracted layout favours r2 by about 3.5 ps at the slow corner
       and 2.5 ps at the typical one, so the two 1 mV ties at zero skew are
       not the slowest runs. The slowest is the 1 ps step next to the
       balance point, and a skew closer to that point resolves later
       still, as in any arbiter.
     - None. The sweep follows the specification's 1 ps steps, and the
       report gives the skew of the slowest run.
     - benches/mutex.sp (slowest_skew_ps).
     - covered as specified
   * - M4
     - ngspice's ``reset`` clears a ``stop after`` point limit, so a deck
       that calls ``alterparam`` and ``reset`` in a loop runs every
       transient after the first without a limit.
     - The mutex decks set the limit again after each ``reset``.
     - tests/bench.test (mutex-1.9, a limit of 500 points fails).
     - covered
   * - M5
     - The input pins r1 and r2 lie between the lines of n1 and n2 on C1
       and C3, so a pad on C2 holds one Via1 height only, and OpenROAD found
       one access point for each in some placements.
     - A pin pad that cannot grow over another track spans two free
       columns, and the latch half that holds r1 is set apart by one column
       so that r1 finds two. The cell is 26 sites wide instead of 25.
     - tests/place.test (place-6.2, place-6.3) and tests/pinaccess.test.
     - covered

9. Cases of the latch controller and the block's merge
======================================================

The fourth review read the plan of the latch controller and the block, with
hand figures from the kit's Liberty and kit cells standing in for the
controller. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 29 18 16

   * - Id
     - Failing case
     - Fix in the plan
     - Covered by
     - Status
   * - H1
     - A rout taken from the lt pin through an inverter makes rin to rout
       depend on lt's load, which a table indexed by rout's own load cannot
       hold. At the slow corner with 10 fF on rout, rin to rout is 0.15 ns
       with 1 fF on lt and 0.43 ns with the block's 28.5 fF.
     - Each output of brk_hsctl_x1 has its own stage driven from internal
       nodes, the rout path one inverter longer than the lt path, and lt's
       max_capacitance is the largest load at which latch_hold passes.
     - ``signoff`` arcs of brk_hsctl_x1, and the latch_hold bench.
     - open, brk_hsctl_x1 not built. Rows ``brenk:arcs:brk_hsctl_x1/*`` and
       ``own:bench:latch_hold``.
   * - H2
     - The mutex hands over before stage 1 returns to zero. After client 1
       drops its request on its acknowledge, g1 falls and g2 rises while
       stage 1 still holds client 1's token, so client 2 is acknowledged
       too early and a token is lost.
     - Each mutex request is held by its client's acknowledge
       (r1 = req1 + ack1), stage 1's request is g1 req1 + g2 req2, and the
       acknowledge rises with the grant and stage 1 full.
     - tests/block.test: block-1.1 on the routed block, and block-2.2, in
       which requests not held by their acknowledges lose tokens.
     - covered. The acknowledge is a brk_c2a_x1 with stage 1's c as its
       main input and the grant as its plus input, which falls with stage 1
       alone.
   * - H3
     - The latch's hold time is a 4 by 4 table (-0.54 ns to +0.31 ns at the
       slow corner), so a single hold time per corner either fails a right
       cell or passes a wrong one.
     - latch_hold takes the hold time at lt's measured fall slew and a D
       slew of 0.0186 ns, and the margin must be no less than 0.
     - The latch_hold specification row.
     - open, row ``own:bench:latch_hold``.
   * - H4
     - The plan put rn in series with x's rising path and in parallel with
       its falling path, which sets q to 1 on reset.
     - A low rn cuts x's pull-down with a series NMOS and pulls x up with a
       parallel PMOS.
     - ``signoff`` logic of brk_c2r_x1 and brk_hsctl_x1.
     - covered for brk_c2r_x1, open for brk_hsctl_x1, row
       ``brenk:logic:brk_hsctl_x1/*``.
   * - H5
     - A buffer that repair or clock-tree steps insert on an lt net delays
       the GATE pins by 0.15 ns to 0.22 ns, more than the 0.07 ns to 0.12 ns
       by which rout lags lt.
     - The lt nets are kept as drawn with set_dont_touch in the block's flow
       configuration.
     - tests/block.test: block-1.3 finds no pin on lt1 to lt4 of the routed
       netlist but the enable inverter's output and the latches' GATE, and
       block-1.4 finds a buffer planted on lt3.
     - covered for the block of C-element stages, whose enables come from
       kit inverters.

10. Findings on the built code at 80b897e
=========================================

The cases below were found on a clean clone of commit 80b897e, used at the
Magic prompt as a new user would and timed with ``taskset -c 0,1 .ci/run``.
Each of U1 to U3 has tests that fail on that commit and pass now.

.. list-table::
   :header-rows: 1
   :widths: 5 32 29 18 16

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - U1
     - ``brenk::views brk_c2_x1 -corners {typ slow}`` at the prompt rewrote
       build/views/lib with one cell in place of the four that ``make
       views`` wrote and printed nothing, so ``make update`` would copy
       one-cell libraries into lib/. A relative -dir was read from Magic's
       current folder.
     - A library that exists in DIR keeps its other cells, and each cell
       named replaces its own group or is added at the end. A library that
       is not in the writer's layout or is of another corner is refused. The
       command prints every file it writes, a relative DIR is read from the
       repository root, and ``make views`` writes build/views afresh.
     - tests/views.test (views-3.1 to 3.7) and tests/liberty.test
       (liberty-8.1 to 8.15).
     - covered
   * - U2
     - After a release cell was rebuilt at the prompt with other options
       (brk_c2a_x1 with ``-reset rn``, a CDL of four ports), ``make -q
       views`` still reported the views up to date, and sign-off read the
       new layout against the old views.
     - The cell stamp depends on every recipe file in build/cells. A build
       of an unchanged recipe keeps the old file's time, so ``make cell``
       of a release cell leaves the stamps as they were.
     - tests/stamps.test (stamps-1.4 and 1.6 fail on 80b897e).
     - covered
   * - U3
     - ``-name sg13_lv_nmos_CCEV7R`` was reported as built while its .mag,
       LEF and GDS disagreed, because the drawing makes a device cell of
       that name. A 300-character name gave a raw Tcl error, and
       ``-corners {typ typ}`` was taken without a word.
     - Names beginning with sg13_ are refused, a name that the drawing
       gives to another cell is refused after the drawing, the rename is
       checked, and the LEF writer refuses a LEF of another macro. Names
       are at most 32 characters, the GDSII limit. A corner named twice is
       refused.
     - tests/celem.test (celem-6.9 to 6.17), tests/views.test (views-3.8
       to 3.12), tests/lef.test (lef-3.6 to 3.8) and tests/release.test
       (release-1.17).
     - covered
   * - U4
     - Pin access of the four row cells took 49.0 s, 38.7 s, 118.4 s and
       52.6 s in the test stage, against a 45 s share each, and the test
       stage printed nothing for about 4.5 minutes while it ran.
     - Each pin runs alone on the platform's tracks, because most of a
       whole run went to the access patterns between pins, which the test
       never judged. A pin leaves out its mirrored placements where a
       committed record, written by ``make pinaccess-mirror`` and stamped
       with a digest of every input, shows that they give the same access
       points as their partners. The test stage prints each ``timing:``
       line as it is printed.
     - tests/pinaccess.test (pinaccess-6.4, 6.6 to 6.10 and 7.1 to 7.32)
       and tests/unit.test (unit-2.7 and 2.8). The times are in the
       README's routing section.
     - covered. Three pins keep their mirrored placements, because their
       centres lie half-way between 5 nm grid steps and OpenROAD rounds
       the centre access point differently in the two frames.
   * - U5
     - The README named neither the tools and versions that the project
       needs nor the environment, and a machine set up for another kit gave
       PDK that kit's name.
     - The README lists the tools, versions and environment. The Makefile
       and .ci/run set PDK=ihp-sg13g2.
     - tests/readme.test (readme-6.1 to 6.6) checks that every tool that
       .ci/run requires has a row.
     - covered
   * - U6
     - Comments and this record said what the code does not do: the h1
       inverter's drain side in cells/mutex.tcl, the point count of the
       mutex bench, the contact of a lone gate in the placer, R9's cell
       placed by hand and S4's refusal of every name that exists in Magic.
       Figures such as the grant load, the placement count and the
       pin-access times stood in several places.
     - Each comment and entry mended, and each figure stated once.
     - Read, no test.
     - covered
   * - U7
     - The keeper MNq dropped from brk_c2a_x1's CDL passed every bench,
       because every step of them lasts a few nanoseconds and a floating
       state node holds its charge that long.
     - The hold bench holds every stored state of each built C-element for
       1 us with 100 nA drawn from the state node and 1 us with 100 nA
       driven into it, bounded by the row ``celem_hold``.
     - The fault c2a_keeper_dropped, caught by ``spec:celem_hold``, and
       tests/hold.test.
     - covered
