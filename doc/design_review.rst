.. ---------------------------------------------------------------------------
.. design_review.rst
.. Failing cases of the design review and their fixes
.. ---------------------------------------------------------------------------

Yoke Design Review
==================

1 Method
--------

The first plan was reviewed by reviewers who were given only the requirements and the plan, and who worked concrete cases through it with real loads and corners, reporting only faults that a case could show. The plan was then fixed, and a second review of the fixed plan found the cases C1 to C3 by reading alone, with nothing simulated. After the first cells were built, the changed parts of the plan were reviewed once more by a reviewer who had no part in them, which gave R14 to R18. The change of job control that followed (Sec. 3.8) was reviewed in the same way, which gave R19 to R22. The changes to the threshold model's crossings, time steps, refinement and playback (Sec. 3.2, 3.3, 3.6, 8.2 and 8.3) were reviewed in the same way, which gave R23 to R27. The threshold method, the wire solver and the wave check were reviewed in the same way once built, which gave R29 to R32, and R28 was found by the wave check's first run. R33 and R34 come from the study of the method's error (doc/wave_study.rst), and the changed method was reviewed in the same way, which gave R35 to R37. A probe of the threshold models against direct runs from DC gave R43, and the change to one transient per edge that answers it was reviewed in the same way, which gave R42. R38 to R41 come from the review of the cost changes (Sec. 3.3, 3.6, 5.2 and 9), and R44 and R45 record the cuts of the refinement that the measurements of those changes pointed to, each kept only because the playback check and the between-point rule held. The review of the nine datasheet corners in CI gave R46 to R50, of which R46 is answered so far only in the wave check's sessions. R51 to R53 were found while ``yoke sdf`` and the ring's SPEF were built (Sec. 6). R54 and R55 were found by the ring and paths checks at tt. R56 and R57 were found when the ring cells were signed off at the nine datasheet corners. Any later change to the architecture gets the same review.

2 Findings
----------

Each failing case is listed below with its severity, the fix in the Yoke architecture (by section) and the test or run that covers it in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R0
     - Found in the prototype before the review. On nand3_1 into R=500, Cn=20f, Cf=480f, a step time taken as the difference of two table times at one Cd left no root for Cd in 0.5 to 500 fF at the 5% step, and a charge balance from the rail missed inv_8's near-end slew by 33%.
     - high
     - Each step's charge is taken from the driver's current over the step, with the current read from the slope of the table waveform (Sec. 5.3, and R33 for the form now used).
     - The wave check in CI, with the specification's case as a named case.
   * - R1
     - With the enable on nand3_1's A and both B and C tied high, nothing carried the tenth inverter's output back. All eleven nets stayed static with the enable high, and the ring, path and datasheet checks had no cycle to measure.
     - high
     - The tenth inverter drives A, the enable drives C and B is tied high, so the loop runs through arc A to Y (Sec. 6).
     - Not built yet; listed in signoff/pending.
   * - R2
     - Yosys could map none of the planned libraries. A one-cell library was refused with "only 1 cell classes", per-cell files read together with "The current library is not available", and the six specified cells in one file with "Could not match both phases of AIG node", while ABC's default flow crashed.
     - high
     - Fixed in this release. nand2_1 joins the library, one corner library holds every cell of its corner, and Yosys maps with ABC's classic mapper, ``abc -liberty FILE -script "+strash;dch;map"`` (Sec. 2.1, 4).
     - tests/test_readers.py and the readers step of .ci/run.
   * - R3
     - Characterisation alone needed 38.5 minutes on two cores against its 25, with 27 decks at three kit corners and 4 at eight ring corners, each running 113 or more transients and loading the models itself, before refinement, playback, rings, sign-off and faults were counted.
     - high
     - One deck and one live ngspice process per cell and corner, with arcs and side states selected by alter. CI builds tt for every cell and the nine datasheet corners for the ring cells, and the kit's ss and ff corners move to the release run (Sec. 2.3, 3.3, 9).
     - One live process per cell and corner is built. The budget benchmark is reported in the closing run, where build/tt_025C_1v80/report.md gives points, model loads and time. The ring corners are not built yet; listed in signoff/pending.
   * - R4
     - Refining to half the bound with a cap of 12 points per axis would have dropped inv_1. Its cell_fall on a seven by seven grid missed 5% at 9 of 36 midpoints (worst 7.6% at 1,075 ps and 2.5 fF), and an eleven by thirteen grid met 5% at all 120 midpoints but not 2.5%.
     - high
     - Ten base loads and a cap of 20 points per axis. An arc is left out only when it still misses the full bound of 5% or 2 ps (Sec. 3.1, 3.6).
     - tests/test_refine.py and the arcs items of ``signoff run signoff/yoke.toml`` in CI.
   * - R5
     - The prototype's threshold method missed inv_8's near-end delay by 2.6 ps (8.3%) and its near-end slew by 5.4%. The Cd that reproduces ngspice stays below 50 fF up to the 50% point, so a wider load axis cannot close the gap.
     - high
     - No fix in design, because the cause is not yet known. The step's charge, the ladder below 60% and the first step are open questions for measurement against ngspice, the bound stands, and a wider class bound needs a measured reason and is at most twice the specification's (Sec. 5.3).
     - Not built yet; listed in signoff/pending.
   * - R6
     - A ladder read in reverse keeps the 50% time and swaps the 20% and 80% times, because the ladder is symmetric about 50%. Delay and slew did not change, and a playback check gated on them alone passed the fault.
     - medium
     - Playback gates every ladder time, crossed in the edge's direction (Sec. 3.2, 8.2, 8.3).
     - Not built yet; listed in signoff/pending.
   * - R7
     - A 1.35 pF pi load on inv_8 at ff_n40C_1v95 needs Cd of about 5.5 pF at 99%, beyond the planned axis of four times the maximum load, and the Cf times 1000 fault puts 480 pF behind 500 ohm, which no Cd on the axis brackets. A bracketing solver would raise, and sign-off counts a crash as no catch.
     - medium
     - The threshold model's load axis is extended beyond the maximum load (see C3), and an unbracketed step is a reported failure that names the arc and step (Sec. 3.1, 5.3).
     - The extended axis is written by ``yoke char`` in this release. The unbracketed-step report is not built yet; listed in signoff/pending.
   * - R8
     - Nine ss Liberty files give default_max_transition of 1.5, 5 or 10 ns. Taking the first in sorted order (ss_100C_1v40) would have set a slew axis to 10 ns and a load axis 6.7 times larger.
     - medium
     - Each process reads one named header file, and only the thresholds, derate and units of the three must agree (Sec. 2.4).
     - tests/test_kit.py.
   * - R9
     - Decks pulled in the netlist by path, so swapping the pull-up from pfet_01v8_hvt to pfet_01v8 left the cache key unchanged and served 137 ps where 109 ps was right.
     - medium
     - Decks carry the netlist text, and the key adds the .spiceinit, ngspice version, kit stamp, ladder and a measurement version (Sec. 3.3, 3.8).
     - tests/test_cache.py.
   * - R10
     - The ring period was taken as twice the sum of stage delays. Each of the eleven inverting stages rises once and falls once in a period, so the period is the sum of rise and fall delays over the stages.
     - medium
     - The hand calculation sums rise and fall delays over the eleven stages (Sec. 8.4).
     - Not built yet; listed in signoff/pending.
   * - R11
     - Refining each side state on a grid of its own forced interpolated entries into the slowest-state table, adding up to 2.5% on top of the table's own 2.5%.
     - medium
     - The side states of an arc share one grid, and every state is simulated on each new row and column (Sec. 3.4, 3.6).
     - tests/test_refine.py.
   * - R12
     - A SPEF from OpenROAD holds no receiver pin capacitance, and an inverter stage came out about 29% fast without it. The flow's port buffers and resizing can also change net and instance names.
     - medium
     - ``yoke sdf`` adds each sink pin's Liberty capacitance, and the flow runs with buffering, resizing and tie cells turned off (Sec. 5.1, 6).
     - Not built yet; listed in signoff/pending.
   * - R13
     - The specification's wave case, nand3_1 into 500 fF, is about 3.4 times the kit's maximum load and so lay outside the unseen range.
     - medium
     - The unseen range reaches four times the maximum load, and the specification's case runs as a named, seen case (Sec. 8.2).
     - Not built yet; listed in signoff/pending.
   * - C1
     - The wave row of the own checks named no cells, arcs, edges or corners, and its one named case (nand3_1, 20 ps, R=500, Cn=20f, Cf=480f) already passed in the prototype. A bench drawing its 30 loads on nand3_1 would meet the row while inv_8's near-end delay miss (2.6 ps, 8.3%, or 2.4 ps, 7.8% with a finer ladder and axis) shipped.
     - high
     - When the wave check is built, unseen loads are drawn for every cell, arc and output edge at tt and for the ring cells at the other corners, and inv_8 into R=500, Cn=20f, Cf=480f is a named, gated case (Sec. 8.2).
     - Not built yet; listed in signoff/pending.
   * - C2
     - The ring period table had no defined source for its wires or corner. ``yoke sdf`` has no corner option and writes one SDF, and ``yoke sheet build/ --ro ro11.v`` gets no SPEF, so the nine periods could come from one SDF or from no wires, and the ngspice period beside them would not share their wires.
     - high
     - ``yoke sdf`` takes corner options with tt_025C_1v80 as default and records the SPEF in build/. ``yoke sheet`` makes one SDF per corner from it and refuses to run without it, and the ring check reads the sheet's CSV (Sec. 6, 7, 8.2).
     - Not built yet; listed in signoff/pending.
   * - C3
     - The threshold model's load axis ended at eight times the maximum load, while the wave check draws total C up to four times it. The 1.35 pF inv_8 case needed Cd of 4.1 times its load at 99%, so four times the maximum load with R up to 2000 ohm would need about 16 to 32 times, no Cd would bracket and every such point would be a miss.
     - medium
     - Fixed in part in this release. The threshold model's eight extra load columns reach 32 times the maximum load, a change from the eight times that Sec. 3.1 gives.
     - The 32-times axis is written by ``yoke char`` and has no test of its own. Confirming the largest Cd on inv_8 needs ``yoke wave``, which is not built yet; listed in signoff/pending.
   * - R14
     - The cache key named the deck and not the arc, so the four arc jobs of a22oi_1 would write one cache file at once. The last writer would win, and B2's crossings would be served as A1's on the next run.
     - high
     - One cache file per arc, and one for the maximum-load search, under a folder named by the deck's key (Sec. 3.8).
     - tests/test_cache.py (sections of one deck write their own files) and tests/test_jobs.py (two arc jobs of nand2_1 write and read back their own files).
   * - R15
     - Splitting every cell into arc jobs raised CI's model loads from 31 to 95, and 26,228 transients at 0.05 to 0.15 s each left no margin under 25 minutes on two cores.
     - medium
     - A cell is split into arc jobs only while workers outnumber jobs, largest cell first (Sec. 3.8). A measured run showed that this rule alone leaves mux2i_1 (202 s) as the wall time on eight cores after a22oi_1 is split, against a budget of 2 minutes, so a cell whose cost passes an even share of all the work is split too. On two cores no cell passes its share, so no model load is paid twice there.
     - tests/test_jobs.py (seven cells on two workers make seven whole jobs, a22oi_1 is split first on eight, a cell just over its share is split) and the characterisation benchmark in the closing note, bench/characterise.py on two and eight cores.
   * - R16
     - Leaving out a missed arc automatically let playback and wave pass under their planted faults. Under the reversed-ladder patch the named arc missed playback, was left out, and the check exited 0, and the Cf times 1000 and dropped-Cd faults were absorbed the same way.
     - high
     - Leaving out is a committed entry in signoff/left_out, changed only with its pending row, and the checks fail on any miss that the file does not list (Sec. 8.2).
     - Not built yet; listed in signoff/pending.
   * - R17
     - A method miss on one arc dropped a whole cell. A wave miss on nand3_1's arc C would remove the Liberty and Verilog that the ring needs through arc A, a miss on nand2_1 would leave a library that ABC cannot map, and inv_8's known near-end miss would remove tables that sign-off passes.
     - high
     - Only the arc, output edge and corner that missed is left out of what ``yoke wave`` and ``yoke sdf`` serve, and the Liberty stays written (Sec. 8.2).
     - Not built yet; listed in signoff/pending.
   * - R18
     - A hand calculation recomputed one kit histogram entry from the kit's table, which tests a check that sign-off makes.
     - medium
     - The histogram's own binning is tested on a small reference CSV and report.json in tests/cases/, and a report without its reference section fails (Sec. 8.4).
     - tests/test_sheet.py.
   * - R19
     - The change of Sec. 3.8 split any cell whose cost passed an even share of the work. On two workers the three ring cells cost 28 units, a share of 14, so nand3_1 (18) was split into three arc jobs: five model loads in place of three, and 92.8 s where whole cells took 82.6 s.
     - low
     - A cell is split on cost only when it passes its share by more than the model loads that its split adds, at 2 units a load (about 7 s against about 3.5 s a unit).
     - tests/test_jobs.py (the ring cells on two workers stay whole, and nand3_1 just past its share and loads is split).
   * - R20
     - The first arc of a split cell searched the maximum load. For a cell like a211oi_1, whose first arcs have one side state and later ones three, the cost order put two waiting arc jobs ahead of the searching one, and on two workers both workers blocked for ever.
     - medium
     - The costliest arc job of a split cell searches the maximum load, so it sorts ahead of every arc job that waits for it.
     - tests/test_jobs.py (the costliest arc searches even when it is not the first).
   * - R21
     - Under ``--keep-going`` a cell that the run refused kept its earlier .lib, .mvtm.json and Verilog, and the corner library was rebuilt with the stale cell in it.
     - low
     - A refused cell's earlier files are removed, and the corner library is removed where it is not rebuilt.
     - tests/test_failed_run.py (a refused cell keeps no earlier model, with and without ``--keep-going``).
   * - R22
     - The seven cells cannot meet 2 minutes on eight cores. The 16 jobs of a measured run add up to 1074 s, more than 8 times 120 s, and the cost of side states times transistors ranks inv_8 (16 units, 102 s) below arc jobs of 24 units (77 to 94 s).
     - medium
     - None in this change. The budget stays on signoff/pending with its measured figure until the time per transient falls.
     - bench/characterise.py, reported in the closing note.
   * - R23
     - Leaving out one output edge of a side state removed its table from the threshold model, and the playback check then failed on the state for good ("the model lacks the table of one input edge"), so a listed miss could never pass. The failure also skipped every later side state of the cell.
     - high
     - A listed side state and edge stays in the written model, marked ``left_out`` with its reason. The playback check plays it and reports it as listed, and the model's lookup for ``yoke wave`` and ``yoke sdf`` refuses it. A failure of one side state no longer stops the others.
     - tests/test_playback.py (a listed edge is marked and kept for playback, other corners and checks mark nothing) and tests/test_mvtm.py (a garbled reason is refused).
   * - R24
     - Judging every ladder time at half the bound (2.5% or 1 ps) took the seven cells from 8,989 to 25,803 transients and from 140 s to 557 s on eight cores, with 8 of 19 arcs at the 20 by 20 cap, which breaks the characterisation budgets of CI on two cores.
     - high
     - Ladder times are split at three quarters of the bound (3.75% or 1.5 ps), which the playback check holds at unseen points, and the Liberty tables keep 2.5% or 1 ps. The budgets stand on signoff/pending with the measured figures.
     - bench/characterise.py, reported in the closing note.
   * - R25
     - At slow slews the forced points began at the edge's start and were spaced by a tenth of the time to the 1% crossing, which is mostly the wait for the input to reach the threshold. At inv_1, 1.5 ns and 273.54 fF the spacing was 114 ps, and a run with a quarter of every step moved the 1% times by 1.11 and 1.10 ps, 1.73 and 1.10 times a quarter of the bound.
     - medium
     - The forced points cover the output's own slow start, from half the expected 1% time to twice the 1% to 5% time past it, a tenth of the 1% to 5% time apart.
     - tests/test_forced.py and tests/test_convergence.py, which adds the slowest slew at 1 and 1.54 times max_capacitance for every cell.
   * - R26
     - The extra loads of the threshold model were not refined. At inv_1, 1.49 ns and 227 fF, between the first two extra loads and a point that the draw may take, the 1% times missed by 1.15 and 1.20 of the bound.
     - medium
     - The refinement judges every ladder time over every load of the threshold model, with up to 16 loads above max_capacitance.
     - The playback check in CI, and tests/test_refine.py (loads above the limit have their own cap).
   * - R27
     - The second simulation of a crossing took the first crossing in the edge's direction, while the threshold model records the settled one. At xor2_1 A->X [B=0], 23.05 ps and 0.889 fF the falling output dips past 99% of the swing before its edge.
     - low
     - The second simulation measures the last crossing (``RISE=LAST``, ``FALL=LAST``).
     - tests/test_remeasure.py (the settled crossing after a dip agrees with .meas). The same case showed that the falling edge, which follows the rising one in a characterisation transient, starts from internal nodes that have not quite settled (64.1 ps against 65.1 ps from a steady state); this stands on signoff/pending.
   * - R28
     - Found by the wave check on its first run. nand3_1 A into R=1339, Cn=0.15 fF, Cf=1.46 fF at 11.7 ps had no root at the 2% step, because a small near-end capacitance behind a large resistance needs a Cd below the threshold model's least load of 0.5 fF.
     - medium
     - The threshold model carries two loads below the Liberty axis, 0.02 fF and 0.1 fF, refined with the ladder rule like the loads above max_capacitance. The cost is about 40% more transients (35,606 where 25,466 were), which stands on signoff/pending with the budgets.
     - The wave check in CI, where that load is drawn again and passes at 0.59 of the bound.
   * - R29
     - The threshold method found no root at the 98% or 99% step for light loads on nand3_1 A->Y, even into a lumped 1 fF at 242.35 ps, because the current carried over from the step before and a central-difference slope overstate the driver's charge about twice in the curved tail.
     - high
     - Fixed with R33. The step's current is read on the table's own segment between the two levels, at the step's start, middle and end. Taking both end currents at the trial Cd had still failed at 6 of 600 such points.
     - tests/study/root_scan.py, which found no root at some step for 432 of 2,400 light lumped loads on nand3_1 A with the former method and for none with the method of this release (doc/wave_study.rst).
   * - R30
     - The threshold method takes a median 120 ms of CPU per output edge on the seeded nand3_1 loads, against a budget of 50 ms a net, because the balance is evaluated at every load of the axis before Brent's method refines the root.
     - medium
     - The solver's step in the eigenbasis, every trial load of a step balanced in one call (R41), the driver's own capacitance kept per table and the scan read in plain floats brought bench/wave.py on inv_1 from 160 ms to 24.5 ms of CPU a net with every result unchanged. The budget of 20 ms is still missed and stands on signoff/pending.
     - bench/wave.py, reported in the closing note.
   * - R31
     - The line parser read 5e-1k as 500 ohm where ngspice, reading the same typed text, takes 0.5 ohm, so a method error would have been reported that was a parser difference.
     - low
     - A value with both an exponent and a scale factor is refused.
     - tests/test_line.py.
   * - R32
     - ``yoke wave`` refused both output edges of an arc when signoff/left_out listed one of them.
     - low
     - Only a listed edge is withheld, and an arc is refused only when both edges are listed.
     - tests/test_wave_check.py.
   * - R33
     - Carried from R5. inv_8 A into R=500, Cn=20f, Cf=480f at 20 ps missed the near-end delay by 8.44% (fall) and 5.99% (rise) against ngspice, and the method missed 8 and 7 of 13 loads of a sweep of R, Cn and Cf about that load. The pin current of the ngspice run exceeds Cd times the table's slope by up to 31% early in the transition, because the table's waveform at Cd also charges the driver's own output capacitance at the table's rate, while the actual rate is lower where Cd rises quickly.
     - high
     - The driver's own output capacitance is fitted from the threshold model (the intercept of dT/dV against the load once the input has settled, median over 5% to 50%), the transistors' current is (C + Cown) times the table's slope, and Cown times the step's voltage is subtracted. The current is read on the table's segment at the step's start, middle and end (Simpson's rule). A denser ladder below 60% and the placement of the first step were measured and are not the cause (Sec. 5.3).
     - The wave check in CI, where inv_8's case is a named, gated case; tests/test_driver.py (a resistive driver with 8 fF of its own against a second simulation, the fit of a known capacitance, and the step's charge on the table's own waveform); doc/wave_study.rst.
   * - R34
     - Found by the study once Cown was in the balance. Into nearly lumped loads the near-end delay came out early (mux2i_1 A1 into N=5, R=160.4, C=3.849f at 18.62 ps, -5.03% and 1.01 of the bound in the study's draws), because the first threshold took the near-end capacitance alone as Cd with the far nodes held at the rail, and the table's steep slope at that Cd carried into the next step.
     - medium
     - The first threshold balances the whole charge from the rail with the far nodes free to follow, so a load behind a small resistance is seen whole (Sec. 5.3).
     - The study's draws on all seven cells (doc/wave_study.rst, Sec. 3.5) and the wave check in CI.
   * - R35
     - inv_8's near end can stall just short of a threshold while the far end charges, and the figure read there then moves by tens of picoseconds for a few millivolts. Into R=2000, Cn=50f, Cf=950f at 10 ps the rising near end passes 75% at 126 ps and 80% at 276 ps, and the method's 80% time is 240 ps (near slew -14.43%, 2.89 of the bound; 4.07 and 4.18 of the bound with Cn of 10 and 100 fF). Into N=5, R=2000, C=3000f at 10 ps the falling near end stalls at 50% (near delay -34.89%, 4.85 of the bound). The study's sweep, which varies R, Cn and Cf one at a time, and the seeded draws did not meet these loads. Sub-steps within the ladder do not change the figure, and the former method missed both as well.
     - high
     - None found. The two loads are named cases of the wave check, and inv_8 A->Y at tt is left out of what yoke wave serves for both output edges, with its measured error in signoff/left_out and its rows on signoff/pending. The Liberty stays written.
     - The wave check in CI, which prints both misses as listed.
   * - R36
     - A near end without capacitance behind a large resistance was refused at the first threshold (inv_8 A fall at 10 ps into R=2000, Cn=0, Cf=1p, and inv_1 fall at 10 ps into R=2000), because the balanced first step needs a Cd below the axis's least load of 0.02 fF. The former method, which clipped, gave a result.
     - medium
     - Where the first step's balance is positive already at the least load, the least load is taken, whose table holds the cell's own output capacitance (Sec. 5.3). The same case now gives a near delay of 8.47 ps against ngspice's 8.17 ps.
     - tests/test_driver.py (a near end without capacitance behind 2 kohm starts at the least load, and behind 500 ohm agrees with a second simulation).
   * - R37
     - The light end of some tables is not monotone in the load: on a22oi_1 A1 [A2=1, B1=0, B2=0] and xor2_1 A [B=1] at 10 ps the lightest loads cross the first levels up to 0.3 ps later than heavier ones, so a lumped 0.1 or 0.2 fF finds no Cd at the 2% to 10% step and the method reports a failed result.
     - low
     - Fixed with R43. The light end fell with the load because the rising output carried the first edge's history. From DC the first levels rise with the load at both cells, and the method gives all four lumped loads (0.1 and 0.2 fF) within 0.11% of ngspice. ``Table.load_at`` still takes the first load that passes where the times fall with the load.
     - tests/test_driver.py (load_at with times that fall with the load), and ``yoke wave`` on the four lumped loads at 10 ps on the models of one transient per edge.
   * - R42
     - The reference of the wave check kept both edges in one transient and rested for a time taken from the method's own far-end estimate before the second edge. At a22oi_1 A1 [A2=1, B1=0, B2=0] into R=50, Cn=0.25f, Cf=0.75f at 200 ps the rising near-end slew was 66.10 ps after a 400 ps rest and 63.49 ps from DC, 0.82 of the bound apart, so the reference counted its own history as the method's error and moved with the method under test.
     - medium
     - Each output edge of the reference runs in a transient of its own from the DC operating point of its initial input vector, as in characterisation (Sec. 5.5).
     - tests/test_dc_start.py (the reference's rising near-end slew at that load, 63.50 ps, against a batch deck of the one edge with the load as SPICE elements, 63.50 ps, to 0.05 ps).
   * - R43
     - The threshold models carried the first input edge's history. A probe drew 464 unseen points at tt and ran each edge from DC in a testbench of its own. With both edges in one transient the models missed at 130 of 10,672 ladder times, all on rising outputs of a22oi_1, xor2_1 and mux2i_1: up to 7.5 times the bound at 1% (a22oi_1 A1 [A2=1, B1=0, B2=0] at 700.2 ps and 0.114 fF, model -24.33 ps against -9.30 ps) and 1.09 at 50% (xor2_1 B [A=1] at 62.7 ps and 0.234 fF). Halving every step moved none of these times by more than 0.001 ps. The playback check could not see it, because it played the model back after the same history.
     - high
     - Each output edge is simulated in a transient of its own from the DC operating point of its initial input vector, for the grid, the refinement, the maximum-load search, the pin capacitance and the playback check (Sec. 3.3). The two points are named cases of the playback check.
     - tests/test_dc_start.py (the floating pull-up midpoint of a22oi_1 starts at its operating point, the 1% time from DC against a deck of its own, a short rest moving it past the bound, and the named cases just inside and outside the bound), and the playback check in CI.
   * - R39
     - A monotone cubic of the ladder times themselves broke the ladder's order and its monotonicity in load. At inv_8 A fall, 17 ps and 0.02 to 0.06 fF, the cubic along slew put the 99% time 0.054 ps before the 98% time, so a playback waveform would hold times that run back. In 25 of 58 tables a time fell with the load between two slew rows that were each monotone (a22oi_1 B2 rise at 498.8 ps, 1.70 ps from 0.5 to 0.885 fF).
     - medium
     - The lookup interpolates the first ladder time and the positive increments between successive times, and sums them (Sec. 3.6). The method's root search takes the first sign change over the admissible loads and assumes no time monotone in the load. On inv_1 and nand3_1 the refinement with this lookup ran 5,844 transients where bilinear judgement ran 10,926, with playback holding at 0.38 and 0.60 of the bound.
     - tests/test_mvtm.py (inv_8's fall at 17 ps keeps its ladder in order on a cut of its table in tests/cases/), tests/test_table.py (the lookup against a table linear in each axis's coordinate and against scipy on unequal data), tests/test_driver.py (first sign change where the 50% time rises, falls and rises with the load).
   * - R40
     - The eigenbasis fails on a node without capacitance. ``--line R=500,Cn=20f,Cf=0``, or a SPEF pin node with a zero capacitor and no pin capacitance, makes the capacitance matrix singular, and the pencil's decomposition raises where the direct solver copes.
     - medium
     - Nodes without capacitance are condensed into the conductance matrix by a Schur complement before the decomposition (Sec. 5.2). The direct solve is kept as the tests' second source.
     - tests/test_rc.py (the eigenbasis step against the direct solve to 1e-9 of the swing on a ladder with unequal sections, a pi load with Cf=0 and a mixed net; a network without capacitance refused).
   * - R41
     - The eigenbasis alone cannot meet 20 ms a net, because about a third of the method's time goes to some 26 balance evaluations a step.
     - low
     - Every admissible trial load of a step is balanced in one vectorised call before Brent's method refines the root, with Brent's iterates those of scipy's brentq from the scan's end values (Sec. 5.2). On the wave check's loads of all seven cells the method's results moved by at most 1.1e-10 ps, and bench/wave.py on inv_1 went from 169.2 to 44.0 ms a net on a shared machine.
     - tests/test_driver.py (the whole axis in one call, Brent against brentq call for call, a Brent that does not settle returned as a failed result), and bench/wave.py in the closing note.
   * - R38
     - The CI budget leaned on copies of the cell in one transient, which share the finest step and the longest window: eight copies of inv_1 cost 297 ms against 374 ms for eight single runs at 0.02 to 0.1 fF, but 755 against 437 ms at 3.5 to 31 fF and 2,407 against 313 ms at 0.27 to 5.7 pF.
     - high
     - Copies are not used. The session's own cost was measured instead: a transient of inv_1 at 23 ps and 58 fF cost 44.3 ms of CPU in the session against 23.1 to 23.6 ms for tran in a bare batch deck. The alter itself costs nothing; readline in ngspice's pipe mode handles every typed character, and the forced points' alter of about 1,300 characters cost 7.7 ms, the shared readline history 1.3 ms and wrdata 3.3 ms. The forced points now go to ngspice as a binary vector (load and alter), the waveform comes back as a binary rawfile, and the session keeps no history, which brought the transient to 30.7 ms (nand3_1 from 73.1 to 57.4 ms) with the step and forced points unchanged. Given the same timing, no ladder time moved by more than 0.023 ps. The ring cells' ss and ff corners join CI only once the tt corner is near 1,500 CPU-seconds (Sec. 9).
     - tests/test_transient.py (a transient in the session against the same transient in a batch deck, to 0.01 ps), tests/test_ngspice.py (no history and nothing written to HOME, the rawfile reader refusing garbled files), bench/characterise.py in the closing note.
   * - R46
     - Nine corners built corner by corner would not fit CI on two cores. Today's CI, eight more corners, the wave checks with one session per cell and load shape (181 references of 321 ms a corner, and the model loads) and the ngspice rings came to about 68 minutes, before playback, sign-off, SDF, Icarus and OpenSTA.
     - high
     - One process pool over all corners for the characterisation and for each check, one ngspice session per cell and corner in the wave check, the tt corner brought to 1,500 CPU-seconds, and the two-core time measured (Sec. 9). Built so far: the wave check's reference holds a near capacitor and a ladder of 20 sections in one deck, so a pi load and ladders of 5, 10 and 20 sections share one session and one model load per cell. The pool over corners and the tt budget are open on signoff/pending (rows ring and budget:char-cpu).
     - tests/test_dc_start.py (a ladder of five sections in the general deck against a deck of its own five sections, 678.566 against 678.563 ps, and a pi load against its own deck, 63.502 against 63.495 ps), and the wave check in CI.
   * - R47
     - One wave miss at a large load would take a whole ring corner away. The draw's seed is the same at every corner, so 9 of nand3_1 A's 30 loads lie over 2 kohm at all nine corners, and the method already misses on mux2i_1 at 2,282 ohm. A row per arc, edge and corner would make ``yoke sdf`` refuse nand3_1 for the ring's short nets.
     - high
     - A wave row records its load and input slew, and leaves its arc, edge and corner out of what ``yoke wave`` and ``yoke sdf`` serve only for the load's resistance band (below 500 ohm, 500 to 2000 ohm, 2000 ohm and above, the largest resistance from the driver to a sink) and the bands above (Sec. 8.2). The ring nets as named wave cases wait for ``yoke sdf``.
     - tests/test_left_out_rows.py (a listed miss at 2.3 kohm leaves the same arc served into R=100 and refused into R=3000, the band edges just below and at 500 and 2000 ohm, a garbled row refused).
   * - R48
     - A left_out row on the arc that the wave faults use would absorb them. The three wave faults expect ``wave: sky130_fd_sc_hd__nand3_1 A->Y fall misses``, and a listed miss was printed as "misses, listed in left_out", which holds that text, so a patched run would still exit 0.
     - high
     - A row excuses only the load that it records, any other miss of its arc and edge fails the check, and an excused miss is printed as ``excused by signoff/left_out`` (Sec. 8.2). The wave faults run with a row on nand3_1 A->Y fall at their first drawn load (tests/cases/wave_row), and line_cf_1000 draws 8 loads, because its only other way to be caught, the draw's one other pi load among four, was the listed one.
     - tests/test_left_out_rows.py (a row on nand3_1 A->Y fall at one load, and a miss at another load still fails and prints the faults' text), and the three wave faults of sign-off in CI.
   * - R49
     - A Liberty arc left out of a ring cell crashes the Yosys mapping: ABC aborted (``sclLibUtil.c:979 Assertion 'Delay > 0' failed``) on the three-cell library with nand2_1's B to Y removed and with nand3_1's C to Y removed.
     - medium
     - A Liberty miss at a cap or a failed run leaves the whole cell out of its corner (its Liberty file, the corner library and the threshold model), and a Liberty miss exits with status 1 unless a liberty row of signoff/left_out lists it (Sec. 3.6, 3.7). A ring cell left out takes its corner out of ring.toml, which is not built yet.
     - tests/test_readers.py (a corner library without xor2_1 maps and links with Yosys, and nand2_1 without its B arc aborts ABC), tests/test_failed_run.py (a Liberty miss at a cap exits 1, and 0 when listed, with no file of the cell written).
   * - R50
     - The load axis does not reach inv_8's Cd at 5 kohm. Cd grows roughly as Cf (1 + R / Rdrv) late in the tail, and inv_8's Rdrv of about 381 ohm at tt takes it to about 36 times its maximum load against the axis's 32.
     - low
     - The axis stays at 32 times the maximum load, and a Cd beyond it is a failed result and a miss of the wave check, never a clamp (Sec. 3.1).
     - The wave check in CI, which counts a failed result as a miss. On the widened draw at tt no result failed; inv_8 A->Y fall missed at N=5, R=3321, C=2398f at 189.09 ps by its near slew (1.11 of the bound), which is listed.
   * - R51
     - Icarus applies SDF values in the time unit of the module that it annotates and ignores the SDF's TIMESCALE, and it takes the middle value of a triple, so a (v::v) delay is left unannotated without a message and a VOLTAGE written so gives "Chosen value not defined". Cell models in ns under an SDF in ps would have run the ring 1000 times too slow with no warning.
     - high
     - ``yoke sdf`` writes every value alone in its brackets, in ps, and writes the cell models that it uses beside the SDF with ``timescale 1ps/1fs`` and their specify delays in ps; the netlist is compiled after them (Sec. 6).
     - tests/test_sdf.py (Icarus runs ro11 on the written SDF at a period equal to the sum of its stages' rise and fall delays, wires included), and the readers check in CI, which fails on any SDF warning or error from Icarus.
   * - R52
     - OpenSTA counts 13 cell arcs and 13 net arcs on ro11: the nand3_1's arcs from B and C and the two wires from ``en`` as well as the loop. An SDF of the loop's eleven IOPATHs alone fails the readers check as not annotated. Written in full, the B and C arcs set the slew at u_inv1's A as the largest over the nand3_1's arcs (a rise of 38.46 ps against 28.03 ps from A), although B and C stay high while the ring runs.
     - medium
     - Every arc of every driver is written, and a net's slew is the largest over its driver's arcs, as a static timer takes it. The effect on the predicted period is for the ring check to measure.
     - The readers check in CI (13 IOPATH and 13 INTERCONNECT annotated on ro11); the ring check, which is not built yet (signoff/pending, check:ring).
   * - R53
     - The platform's power grid failed (PDN-0185) on a core smaller than about 28.8 um each way, so the ring's die is 45 by 45 um with a 35 by 35 um core, and the flow's placement repair cannot be turned off. The ring's wires, and so its parasitics, follow from these choices.
     - low
     - ring/flow/config.mk fixes the die and core, every signal net and then every cell is marked dont_touch after the supplies are connected, and the placement repair's log shows no cell resized or buffered. The SPEF is committed with its generator and is the same on every run.
     - tests/test_ring.py (every net and instance of the SPEF in ro11.v and the reverse, its units, and OpenSTA reading it with no warning); two runs of ring/make_spef.sh wrote the same file.
   * - R54
     - Rise and fall swapped in the SDF leave the ring's period unchanged, because every stage makes one rise and one fall in each cycle, so a period held to the sum of the SDF's stages cannot catch a swapped edge. Icarus ran a hand-written SDF and its swapped copy at 486.250 ps both, while u_nand's output stayed high for 251.25 and 235.0 ps.
     - medium
     - The ring check holds both the period and the time that u_nand's output stays high to their hand sums from the SDF (to 1 fs), and the period to the ngspice ring within 10% (Sec. 8.4).
     - tests/test_ring_check.py (the swapped SDF fails on the high time), and the ring check in CI.
   * - R55
     - At tt the SDF gives every falling inverter output of the ring 1.0 to 2.5 ps faster than the transistor-level ring (u_inv2 24.14 against 26.66 ps), and the settled falling slews at the inverter inputs are 12.8 to 16.8 ps where the ring shows 15.1 to 18.2 ps. OpenSTA's own delay calculation from Liberty and SPEF is fast on the same edges (u_inv2 by 2.64 ps). Icarus's period is 577.482 ps against ngspice's 592.681 ps (-2.56%), and the opened ring's path 294.668 and 282.721 ps from the SDF against 302.421 and 284.019 ps.
     - low
     - None yet. The period and the paths lie inside the 10% bound; the stage delays are printed beside ngspice's and are not gated. Each ring net with its settled slew is now a named case of the wave check at every ring corner, and there the method agrees with ngspice driven by the same straight ramp (worst 0.17 of the bound at tt_025C_1v80, 22 edges, in the CI run at 5239c5e), which points to describing each stage's input by a straight ramp of its 20 to 80% time rather than to the method; this was not measured apart.
     - The ring and paths checks in CI, which print every stage of the three sources side by side.
   * - R56
     - Sign-off fills {cell} but not {corner} in the [library] verilog path, so signoff/ring.toml cannot name each corner's Verilog models; with ``build/{corner}/verilog/{cell}.v`` its logic and liberty checks failed on every item ("there is no file build/{corner}/verilog/...").
     - medium
     - ring.toml names no Verilog, and ``python3 -m yoke.checks.specify`` holds every specify delay of every corner's models to the range of that corner's cell_rise and cell_fall tables, with every Liberty arc given a path. The gap stands on signoff/pending as a row whose reason starts with "tool:".
     - tests/test_specify.py (a delay just inside and just past each end of its table, a missing and an extra path, a garbled path, a model in another time unit), and the check in CI on all nine corners.
   * - R57
     - A pending row ring:CORNER for a left-out ring corner is read by sign-off as its own row of ring.toml, whose second field must name one of its checks, so ``signoff run signoff/ring.toml`` stopped with SIGNOFF ERROR on such a row.
     - medium
     - A left-out ring corner stands on the pending list as ring:liberty:CORNER/present, which is sign-off's own row for a corner whose libraries ring.toml drops, so the one row serves the ring and paths checks and sign-off (Sec. 8.2).
     - tests/test_corner_pool.py, tests/test_ring_check.py and tests/test_paths.py (a left-out corner without its row fails, with it passes, and a row for a corner that is checked is refused).
   * - R58
     - Run folders lacked the kit's ngbehavior=hsa, so pfet_01v8 took another bin at ff and the ring cells' ff rise tables ran up to 5% slow against direct runs.
     - high
     - Every .spiceinit carries the kit's start-up settings.
     - tests/test_startup.py
   * - R44
     - Every midpoint of every new cell was simulated, also in regions that had met the rule in round after round, and each slew split adds a row across the model's loads for every side state.
     - low
     - A midpoint is not simulated once the line of cells that a split made it from has met the rule in two generations along every axis that those splits moved (Sec. 3.6). Counting any two passes skipped midpoints that missed by nine times the split limit on a synthetic surface, because a load split says nothing new along the slew axis, so the count is kept per axis. On inv_1 and nand3_1 it saved 9.7% and 12.5% of the transients and changed no split: the final axes of every table are those of the run that simulated every midpoint, and that run found none over the split limit.
     - tests/test_refine.py (fewer midpoints with every split kept, a cell met only across the split axis still simulated, the streak just under and at the limit on each axis in both orders).
   * - R45
     - The threshold model's eight base loads above max_capacitance were more than the monotone cubic lookup needs, and each is simulated on every slew row for every side state.
     - low
     - Six base loads reach the same 32 times max_capacitance, and the refinement still adds loads above the Liberty axis where a ladder time misses (Sec. 3.1). On inv_1 and nand3_1 it saved 8.4% and 10.0% of the transients alone, and 16.7% and 20.7% with R44, with the worst Liberty and ladder shares unchanged and no playback miss.
     - tests/test_refine.py (six loads in even steps to 32 times the maximum, a knee above the base loads still split), and the playback and wave checks in CI.
