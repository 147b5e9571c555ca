==========================
Brenk design review record
==========================

1. Design
=========

Brenk is built to one plan, the Brenk architecture. The design review of
that plan read it against the project requirements alone, from three sides:
faults in ordinary operation, behaviour at limits, errors and mode changes,
and the CI time budget. It gave twelve findings, R1 to R12.
The plan was changed for every finding except R4, which did not hold, and no
requirement was relaxed to close a finding.

A second review of the plan, again by reading it, found four more cases, S1 to
S4. Nothing was simulated for them, so the delays quoted there are estimates.
Each case was accepted and the plan was changed.

This record keeps both sets under their ids. Every entry gives the failing
case, the fix the plan took, the test or run that covers it and a status.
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

In the first issue only brk_c2_x1, the DPL C-element, is built, together with
the generator's refusals. Every other cell, the block, the faults and the
project benches are open.

3. Findings
===========

The findings of the design review are listed below with the section of the
Brenk architecture that now holds each fix.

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
       of inversions (sections 4.1, 4.8).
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
       hold the new value (section 4.1).
     - Carry form built in brk_c2_x1. A bench from (1,1,1) and (0,0,0) with
       input ramps of 18.6 ps and 2507 ps, q within 10 % of its rail.
     - open. The bench comes with the static cells, row
       ``own:bench:glitch``.
   * - R3
     - Reset opened only the feedback path. With rn = 0 and a = b = 1 both
       the data gate and the reset device drive x, so q sits mid-rail or a DC
       path runs from pin a to VSS. Set fails the same way at a = b = 0,
       which is the first vector of ``signoff``.
     - serious
     - Reset and set act on the terms that drive x, so x has one driver in
       every state (section 4.4).
     - ``signoff`` logic and arcs on brk_c2r_x1 and brk_c2s_x1 at the slow
       corner. A supply-current row with the control held against the inputs.
     - open, cells not built. Rows ``brenk:lvs:brk_c2r_x1``,
       ``brenk:lvs:brk_c2s_x1`` and the other rows of both cells.
   * - R4
     - The finding held that the study's vector pair moves q from input a
       only.
     - rejected
     - None. The replayed pairs (a b) are 11, 10, 00, 01, 11, 01, 00, 10, 11.
       Output q falls from a at step 3, rises from a at step 5, falls from b
       at step 7 and rises from b at step 9. The finding misread step 6.
     - A tcltest that replays the vectors and asserts all four edges, one
       pair from each input (section 10).
     - rejected. The replay tcltest is open, row ``own:study:vectors``.
   * - R5
     - Magic's npn generator writes GDS that the kit's deck refuses, and its B
       and C labels lie on the collector and base contacts. A wire to B then
       reaches the collector, so LVS fails on a clean cell and the base
       contact fault cannot be told apart.
     - serious
     - The npn13G2 comes from the kit's KLayout PCell or from sg13g2_pr.gds,
       read after ``gds readonly true``. The README states the exception
       (section 4.8).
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
       step removes the base contact from the built GDS copy (section 10).
     - ``signoff`` faults, and a tcltest that a fault build never starts the
       characteriser.
     - open, no fault planted yet. Rows ``own:fault:c2a_inputs_swapped`` to
       ``own:fault:mutex_filter_device``.
   * - R7
     - ``signoff`` changes one input at a time, so no check raises both mutex
       requests together. A Verilog model whose tie row holds both grants low
       deadlocks the block test.
     - serious
     - A bench sweeps the request skew from -20 ps to 20 ps, down to 1 ps, at
       both corners, with locked rows for overlap and resolution time. The
       model resolves a tie to r1 and the block test forces a tie
       (section 4.6).
     - Specification rows mutex_grant_overlap and mutex_resolve_time, and the
       block test.
     - open, mutex not built. Rows ``brenk:spec:mutex_grant_overlap``,
       ``brenk:spec:mutex_resolve_time`` and ``brenk:routed``.
   * - R8
     - The generator accepted -plus with every input, input names that differ
       only in case, a reset named like an input, -drive with -load and a zero
       load. A failed call left the half-drawn cell in Magic.
     - moderate
     - Each case is refused by name. On error the cell, its subcells and its
       recipe are deleted from Magic as well as from disk (section 5.1).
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
       over each pin. Release cells use explicit stick recipes, brk_c2_x1 is
       placed by hand first and the least-area static style is the default
       (sections 2, 3, 5.3).
     - ``signoff`` drc, lvs and lef on brk_c2_x1 and the area goal (below
       32.66 um2). tests/pinaccess.test runs OpenROAD's pin access on every
       release cell. ``signoff`` routed.
     - covered for brk_c2_x1, whose b pin needed Via1 pads before OpenROAD
       could reach it in every placement. Routed open, row ``brenk:routed``.
   * - R10
     - About 10,000 characterisation transients do not fit 15 minutes on
       2 cores, and the stage budgets added up to 58 of the 60 minutes.
     - serious
     - One arc is timed in the first issue. Constraint searches run in a
       seeded stage of their own, .ci/run prints stage times and the budgets
       keep 15 minutes of margin (sections 7, 11).
     - Stage times printed by .ci/run. The characteriser budget is set from
       the timing probe of one brk_c2_x1 arc.
     - covered
   * - R11
     - The ORFS platform lays Metal2 at 0.42 um, so a 0.48 um site meets a
       track at only one placement in seven and a pin track stated in the LEF
       is false at the others.
     - moderate
     - The block uses tracks at 0.48 um in x and 0.42 um in y, and every pin
       holds a Via1 on at least one track (section 2).
     - tests/lef.test on the via fit that the LEF property states.
       tests/pinaccess.test places every release cell in every phase against
       route/tracks.tcl and against the platform's file, and checks the
       stated tracks against OpenROAD's access points. ``signoff`` routed.
     - covered for the cells, open for the block, which is not routed. Row
       ``brenk:routed``.
   * - R12
     - The npn13G2 and its keep-out need about 7.32 um by 7.73 um, which is
       taller than two rows, and the NWell of neighbouring cells intrudes.
     - moderate
     - The block starts at three rows. Two rows with VSS on both edges are
       used only after a clean deck run with kit cells on all four sides
       (section 2).
     - ``signoff`` drc on brk_c2bn_x4, and a deck run of the block among kit
       cells.
     - open, brk_c2bn_x4 not built. Row ``brenk:drc:brk_c2bn_x4``.

4. Cases from a second review of the plan
=========================================

The cases of the second review are listed below, again with the sections
of the Brenk architecture they concern. Each was accepted, and the plan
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
     - The latch controller acknowledges before its latch has closed
       (section 4.7). With 0.3 pF on lt, lt would fall an estimated several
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
     - The C-elements take their held state from the loaded output pin
       (sections 4.1, 4.2). The state then moves as slowly as a loaded q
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
     - Requests can overtake data in the micropipeline (section 8). The plan
       has no matched delay, and the Icarus test puts no delay on the kit
       latches or the wires, so it cannot show the race.
     - Each stage has a matched delay in its request path, and the block test
       runs with annotated delays at both corners.
     - The block test with annotated delays.
     - open, not built. Row ``own:block:matched_delay``.
   * - S4
     - A cell name that matches the user's own layout is accepted, and that
       layout can be lost (section 5.1).
     - The generator refuses any name that exists in Magic or on its search
       path unless Brenk made it. It draws under a temporary name and deletes
       only that name on error.
     - tests/celem.test
     - covered
