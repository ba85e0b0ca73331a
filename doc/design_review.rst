Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below is a failing case that was shown, the fix that the plan and the code now carry, and the test or run that covers it. A finding whose part is not built yet names the part that will bring its test, and that part stands on ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - The stop time was taken from TCP(0.1), the first crossing of a rising edge. inv_2 rising at TR 10 ps and Cl 331 fF crosses 90 % at 2.79 ns and settles at 4.46 ns, so the run ended early and every heavy-load rising point failed.
     - high
     - The stop time is the end of the ramp plus twice an upper estimate of the last crossing and of two 20 % to 80 % slews, from an RC estimate of the pulling path. A run whose output is not within 1 % of its final rail at the stop time is repeated with the time doubled, at most three times.
     - ``Spice.HeavyLoadCornerSettlesOnBothEdges`` (inv_2, TR 2.5 ps, Cl 331 fF, both edges, settled on the first attempt), ``Spice.Nand2HeavyLoadCornerSettlesOnBothEdges`` (nand2_1, both pins and edges at TR 2.5 ps and the kit's greatest load, with the stack node probed) and ``Spice.MissingAndUnsettledValuesFail``.
   * - 2
     - Upper and lower devices were read from drain and source order, which the kit writes both ways (nand2_1 ``X3 a_113_47# A Y``, nand2_8 A fingers four each way). nand2_1's two cases would have been swapped in the clean product.
     - high
     - Diffusions are an unordered pair, parallel fingers are merged, and the stack order comes from walking the conducting path from the output to the rail.
     - ``tests/netlist_test.cpp`` and ``tests/arcs_test.cpp`` on the exact kit lines of all six cells, including a copy of nand2_1 with every drain and source swapped. Extracted kit lines come with the extracted variant (``zulu:part:extracted_fixtures``).
   * - 3
     - Fit points sat on the domain's edges and region points were offset from them, so the region could never reach the edges (lowest TR 18.7 ps), while inv_2 driving inv_2 gives 15 ps slews.
     - high
     - Region points lie on the edges (fractions 0, 1/3, 2/3, 1), fit points inside (1/6, 1/2, 5/6), and the TR domain starts at 2.5 ps. Stages outside the region are to be integrated by the own solver and named in the path report.
     - ``Region.ValidCornerCellReachesTheDomainCorner`` and ``PointSets.FitPointsInsideRegionPointsOnTheEdges``. The path run comes with the small netlist (``zulu:part:paths_netlist``).
   * - 4
     - Refining the Liberty grid until interpolation was within 1 % of the bound needed about ten times finer spacing and about 880 direct runs per edge-arc.
     - high
     - Interpolation may use 0.2 of the bound, which the region's 0.8 cell limit leaves free. Each axis is refined on its own by inserting the geometric mid-point of an interval where linear interpolation of delay or slew misses by more than that share.
     - The characterisation report gives the table size and its model and direct entries per edge-arc. The hand count of the savings report comes with the recomputed claims (``zulu:report:reference_claims``).
   * - 5
     - Held-out points were drawn inside a region that the model under test had set, so dropping CX or swapping the cases shrank the region instead of failing, and coverage was not gated.
     - high
     - Coverage is a figure of every arc and edge, held to at least 0.5 by a ``[[spec]]`` row. The CX and case-swap fault builds rerun the fit step alone (``zulu refit``), so the clean region stays and the patched model is judged at its held-out points.
     - ``[[spec]]`` rows ``*_coverage`` in ``signoff/plain.toml``, ``Region.CoverageJustUnderHalf``, and the ``[[fault]]`` entries ``drop_cx`` and ``swap_stack_cases``.
   * - 6
     - The CI budget left out model loads and used 0.2 s a run, and counted no benches, fault rebuilds or signoff runs.
     - medium
     - Runs are batched per cell and worker so that a model load (about 8 s) serves many points, and each point costs about 0.15 s after it. ``.ci/run`` prints the time of each stage.
     - The stage times in the CI log.
   * - 7
     - ss and ff corners in the main configurations would have failed four cells at every landing, because signoff judges every cell at every corner.
     - medium
     - The main configuration holds tt alone. The sample cells at the further corners will take ``signoff/corners.toml``.
     - ``signoff run signoff/plain.toml`` in CI. The corners stand on the list (``zulu:corner:*``).
   * - 8
     - Junction charge scaled from unit sweeps came out 20 % high or 27 % low, because ``permod = 1`` counts only the perimeter beyond the gate edge.
     - medium
     - ngspice showed that BSIM4's reported ``qd`` and ``qs`` hold the intrinsic charge alone, so the tables integrate the overlap and junction charges from the reported capacitances. Three sweeps would fold the gate-edge term into the area term and scale it by AD, which is wrong in forward bias, so four probe geometries are swept and a diffusion gets nf x (bare + edge) + AD x area + (PD - W x nf) x sidewall, exact where PD is at least W x nf; a smaller PD is refused. The composed junctions were checked against ngspice ramps at three geometries (an nfet drain of 0.27 um² and 2.1 um, and the nfet and pfet of an extracted inverter), where the charge each terminal takes over the ramp was within 0.0045 % of ngspice's.
     - ``DeviceTableRamps.TerminalCurrentsMatchTableCurrentPlusChargeRate`` (ramps 7 to 9) and ``DeviceTableCharges``, and the figures in ``doc/solver.rst``.
   * - 9
     - The held-out check ran only after the Liberty was written, so a failing arc could not be left out, and a bench without ``.temp`` runs at 27 C.
     - medium
     - The held-out step runs inside ``zulu characterise`` before the Liberty is written, and an arc that misses is left out and written to the misses file. The bench includes ``SIGNOFF_HEADER`` and sets ``.temp`` from ``SIGNOFF_TEMP``.
     - ``Characterise.MissedArcLeftOutOfTheLiberty`` and the bench log, which prints the temperature of the runs.

Cases of the second review
--------------------------

These cases were found by reading the plan. They are entered here as they bear on the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 10
     - A fault build that refits after dropping CX or swapping the cases lets K, VT and the per-threshold correction absorb the change, so the held-out ratio can stay under 1 and the fault is missed.
     - high
     - The fault builds rerun the fit step alone (``zulu refit``) on the clean fit runs, as the issue that planted them asks, and the clean region and held-out points stay. The refit did not absorb either change on the arc that each fault names: dropping CX moved nand2_1 B-Y-rise to a held-out worst ratio of 1.943, and swapping the cases moved nand2_1 B-Y-fall to 3.039, with a measured case difference of 11.3 bounds there (``scripts/stack_table.sh`` on the build of commit 00729f6, which has 150 fit steps a start; with 60 steps the two figures were 1.873 and 1.234). Other arcs did absorb them (nand2_1 A-Y-fall stayed at 0.44 with CX dropped and at 0.63 with the cases swapped), so each fault names its arc from measurement. With the lone channel term and the held coupling of commit 4ef290e the two named arcs gave 1.186 and 2.337, and nand2_1 A-Y-rise now absorbs both faults (0.434 and 0.385). ``doc/stack_cases.rst`` gives every NAND arc from the build of that commit.
     - The ``[[fault]]`` entries ``drop_cx`` and ``swap_stack_cases`` in ``signoff/plain.toml``, run by ``signoff run`` in CI, and ``doc/stack_cases.rst``.
   * - 11
     - The SDF delays are compared with nothing. A writer that swaps rise and fall or writes a wrong timescale still reads without a warning in OpenSTA.
     - high
     - After ``read_sdf``, the annotated rise and fall delays of one cell arc and one net will be compared with independently known unequal values.
     - Not built yet. The rule stands in the row ``zulu:format:sdf``.
   * - 12
     - Slew was not a judged figure. Two TCPs each inside the region's limit can give a slew 12 % off, and interpolation adds up to 0.2 of the bound again.
     - high
     - Slew is judged like a TCP in the fit residual, the region's cell rule and the held-out check. The held-out check also holds delay and slew to 0.8 of the bound, so that a Liberty entry plus interpolation stays within the bound.
     - ``Characterise.SlewJudgedInTheRegion`` and the held-out bench figures.

Review of the changed design
----------------------------

The method as built for single-device stages (``doc/method.rst``) differs from the plan in four ways: the node equation is integrated with a fixed step count instead of solved per phase, each figure carries a correction in ln TR and ln Cl, delay and slew are held to 0.8 of the bound at held-out points, and the Liberty grid is refined on the model outside the region too. One reviewer who saw only the specification, the plan and the method worked inv_2 at tt through it with about 250 ngspice runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 13
     - The grid was refined one axis at a time on the grid lines. Bilinear error at a cell's centre is about the sum of the two axis errors, so both axes could pass at 0.2 while the centre reached 0.4. For the rising slew in the kit cell TR 53.1 ps to 122.5 ps and Cl 4.36 fF to 12.87 fF, the axis ratios were up to 0.48 and the centre ratio 0.89.
     - medium
     - The centre of every cell is checked as well, and a miss there splits both intervals. An arc whose grid still misses 0.2 when the limit of 8 rounds or 40 points stops refinement is left out and listed.
     - ``Characterise.GridRefinedAtTheCellCentre`` (a surface flat on every grid line), ``Characterise.GridStopsAtItsLimitWithTheMissNamed``, and the interpolation figure of each table in the characterisation report.
   * - 14
     - The quoted kit median of 4.2 % cannot hold at the kit's own points, where direct ngspice gives 7.9 % for inv_2. signoff forms it over this library's own grid entries, so it depends on refinement and is no margin for the extracted variant.
     - low
     - The method states how the figure is formed, and the kit-point figure of 7.9 % stands beside it. No margin is claimed from it. With the grid refined at cell centres the same check gave 5.5 %, which shows how the figure moves with the grid.
     - ``doc/method.rst``, Results.
   * - 15
     - The four edge points were drawn in cells that touch the region's boundary. On a 3 × 3 grid every valid cell but a fully surrounded centre touches it, so they were four more uniform points, and the edge at TR = 178 ps was checked at its corners only, where the falling delay at 0.5 fF turns from 17 ps towards −34 ps.
     - low
     - Edge points are drawn along a boundary side, at most 0.05 of the log range inside it.
     - ``Heldout.EdgePointsLieInTheBandInsideTheBoundary``.
   * - 16
     - An overshoot under 1 mV counts as none. At TR = 1.5 ns the rising output's excursion is 1.063 mV at 0.5 fF and 0.845 mV at 331 fF, so the figure switches on and off at the cutoff, and a point where only the model shows one was not judged.
     - low
     - A point where only one of ngspice and the model shows an overshoot fails, in the region's cell rule and at held-out points alike.
     - ``Characterise.SlewJudgedInTheRegion`` (both mismatches give an infinite ratio).

Cases found by running the project as a new user
------------------------------------------------

These cases were seen on a clean clone of main with an empty HOME, by interrupting runs, running two at once, and giving bad input. None of them touched the method, but each could lose the last good results or answer a query wrongly with exit status 0.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 17
     - Ctrl-C during ``zulu characterise`` was ignored while ngspice ran (``std::system`` blocks SIGINT), the killed decks became failed measurements, and the run then wrote a Liberty of 0 cells over the good one and exited 0.
     - high
     - ngspice is started in a process group of its own and SIGINT or SIGTERM kills every running deck. No killed run is recorded. Every result is written into a staging folder and moved into place only when the run has finished, and a stopped run exits 130.
     - ``Pool.StopAfterFirstJobStartsNoOther``, ``Pool.StopWhileRunningKillsAndReapsTheChild``, ``tests/flow/cases.sh`` (SIGINT after the first batch leaves every result file unchanged)
   * - 18
     - Two runs on one build folder shared their worker folders and deck names, gave a false "input never crossed its threshold", and left a Liberty of 0 cells.
     - high
     - ``zulu characterise`` holds ``BUILD/zulu.lock`` alone with ``flock`` and a second run is refused. Held-out benches share the lock and each runs in a folder of its own.
     - ``Lock.*``, ``tests/flow/cases.sh`` (second run refused, the first stopped by SIGTERM with 130)
   * - 19
     - A run in which every arc missed exited 0 and replaced the library with one of 0 cells, and ``zulu query`` then answered an arc that the run had listed as a miss.
     - high
     - A run that characterises no cell exits 2 and replaces nothing. Each cell folder holds the misses of its run, and a query of a missed arc is refused with the reason.
     - ``tests/flow/cases.sh`` (a run of buf_2, whose arcs are all unmodelled, and a planted miss of inv_2 A-Y-rise)
   * - 20
     - With ngspice off PATH every deck exited 127, the measurements were overwritten with failed rows, and the run failed only at the pin capacitance, without naming ngspice.
     - medium
     - ``ngspice -v`` is run before any deck, and a deck that cannot start stops the run with one line that names ngspice.
     - ``Pool.MissingNgspiceIsOneClearError``, ``tests/flow/cases.sh``
   * - 21
     - A read-only build folder ended in "terminate called recursively" (exit 134), the held-out bench in an uncaught ``filesystem_error``, and a read-only library folder was found only after 42 s of runs.
     - medium
     - Every output folder is written to once (a probe file) before the first run, and no exception can leave a worker thread.
     - ``Files.CheckWritableFailsOnReadOnlyFolderForUnprivilegedUser``, ``Pool.UnwritableRunFolderIsAnError``, ``tests/flow/cases.sh`` (run as uid 65534, because root ignores mode bits)
   * - 22
     - A model file cut by two bytes was read, and a query printed an overshoot of 0.589 s. Files with another supply, edge or cell were accepted.
     - high
     - Files are written through a temporary and a rename. Model and region files carry cell, arc, corner, variant, supply and output edge, which must match the query, end with the line ``end``, and every number must parse whole.
     - ``Files.WriteCutShortKeepsOldFile``, ``tests/flow/cases.sh`` (a cut model and region file, and five changed fields)
   * - 23
     - ``--cell sky130_fd_sc_hs__inv_2`` and ``--cell inv_2`` were answered from the hd models, and ``--arc ../inv_2/A-Y-rise`` was read as a path.
     - medium
     - Cells must be full names of the library, and arcs hold only letters, digits, ``_`` and ``-``. An unknown cell, arc or corner is answered with the list of what was characterised.
     - ``Options.*``, ``tests/flow/cases.sh``
   * - 24
     - ``--jobs 0`` and ``--jobs -1`` ran with one worker a core, and a cell named twice was characterised twice.
     - low
     - ``--jobs`` must be at least 1, and a cell named twice is run once.
     - ``Options.JobsBelowOneRefused``, ``Options.CellNamedTwiceKeptOnce``, ``tests/flow/cases.sh``
   * - 25
     - A transition of ``-5p``, ``0``, ``nan`` or ``inf``, or a load of ``-10f`` or ``0``, failed with "the region has no valid cell".
     - low
     - Transition and load must be finite and greater than zero, and the message names the value.
     - ``Options.BadTransitionsRefused``, ``Options.Loads``, ``tests/flow/cases.sh``

Review of the stack stage
-------------------------

The stack stage of nand2_1 and nand2_8 (``doc/method.rst``) changes the plan in these ways: two node charges integrated by TR-BDF2 with time steps that grow after the ramp, one device law for both series devices, the stack stage on the rise arcs too, five fit starts, and faults judged after a refit. One reviewer who saw only the specification, the plan and a description of the change worked nand2_1 and nand2_8 at tt through it with ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 26
     - nand2_1 needed 884 direct grid runs for its 4 edge-arcs, 221 each against the plan's 30, because refined grids hold several hundred points an arc and a ninth to a half of them lie outside the region. At that rate both variants of all six cells with the sample corners need about 190 CPU minutes, about 105 minutes on 2 cores.
     - high
     - CI characterises a fixed sample of cells (inv_2, nand2_1 and nand2_8 at tt, plain netlists), which the specification allows. A cell joins that sample only with its run count measured against the 60 minutes. The direct runs outside the region are the largest item of the budget, and the rebuilt budget stands on ``signoff/pending`` as ``zulu:part:run_budget``.
     - The CI log on 2 cores with the time of each stage (``.ci/run`` of commit 34a67ca pinned to 2 cores took 867 s in all, 514 s of it in ``make test`` and 353 s in ``signoff run``), and the run counts of each cell in ``report.txt``.
   * - 27
     - The change's description said the TR = 1.5 ns column lay outside every region, while nand2_1 A-Y-rise had a coverage of 0.889, which needs part of that column.
     - medium
     - The description was wrong and the region right. nand2_1 A-Y-rise's region reaches TR = 1.5 ns for loads up to 24 fF, and a region includes its boundary. No change to the design.
     - ``Region.EdgeIncludedAndOnePercentPastRefused`` and the region file of nand2_1 A-Y-rise.
   * - 28
     - CX and CXg started from the junction and overlap capacitances of the operating point, which leave out the channel charge at X. On nand2_1 X held 1.17 fC between 1.41 V and 0 V with both gates high, against 0.66 fC from those sums, and the switching gate coupled 0.46 fF to 0.58 fF into X mid-edge against 0.16 fF of overlap. With these starts nand2_8 A-Y-fall reached a coverage of only 0.333.
     - medium
     - CX and CXg start from 10 mV charge steps at X at the arc's start and end states and of the switching gate at the middle state (``decks/stack_charge.sp``). nand2_1 A-Y-fall now starts from 1.14 fF in all and 0.37 fF of coupling, and every NAND arc passes. X has no coupling term to Y, so CX and CM take it up in the fit.
     - ``StackNode.Nand2ChargeFiguresWithinBounds``, ``StackNode.Nand2_8ChargeIsEightFold``, ``StackNode.ChargeAgreesWithAcAtTheStepMiddle``, and the listed miss ``zulu:test:stack_node_end_state_ac``.
   * - 29
     - The fault trials were judged against a clean model that differed from the built one (held-out worst ratio 0.74 against 0.42 on nand2_1 A-Y-fall), so part of a fault's failure could come from the refit instead of the fault.
     - medium
     - Measurement files and the fit starts in the model file keep every bit, so an unpatched refit repeats the fit of ``zulu characterise`` coefficient for coefficient. Both faults were measured against the build that CI makes.
     - ``Measurements.EveryBitReadBack`` and the flow case that refits nand2_1 without a patch and compares every coefficient.
   * - 30
     - The case difference compared two models, not two measurements, and evaluated the other arc's model outside its region.
     - low
     - The bench also runs the other-case arc at the arc's own held-out points and prints the measured difference next to the models' one. The swap fault names an arc where both exceed 1 (nand2_1 B-Y-fall, 11.3 measured and 11.2 by the models).
     - ``Characterise.MeasuredCaseDifferenceGreatestInBothOrders``, ``Characterise.MeasuredCaseDifferenceRefusesMissingRuns`` and the bench log of ``heldout_nand2_1``.
   * - 31
     - The plan says that a planted model fault is judged with the clean coefficients and never refitted, while the fault builds refit.
     - low
     - The faults refit, as the issue that planted them asks, and row 10 gives the measured outcome. The plan is shared text and is not changed here.
     - This table.


Findings of the NOR2 and a21oi_2 review
---------------------------------------

The change that brought nor2_4 and a21oi_2 was reviewed by one reviewer who saw only the specification, the plan, the earlier findings and a description of the change. The change reflects the stack stage onto pMOS stacks, lumps the two parallel nMOS stacks of a21oi_2 into one with the sum of both stack nodes, writes each side state of B1 with ``when`` and ``sdf_cond`` and adds a default group from the slowest state, measures the overshoot return from the edge's start, takes a model overshoot under 1 mV as none, and lets the stack fit run 150 steps a start. The reviewer's ngspice runs are at tt, 25 C, with the kit's ramp and an ideal capacitor load.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 32
     - At TR = 1.5 ns the output of nor2_4 B-Y-rise peaks 1.064, 1.064, 1.060 and 0.984 mV below VGND at the four region loads, and a21oi_2 B1-Y-rise 1.06 to 0.92 mV in every side state, against the 1 mV floor of an overshoot. A 6 % error in the model's peak flips whether an overshoot exists at three of the four points, and a 0.2 mV error in the output moves the return crossing by 12 ps against a bound of 9.9 ps. inv_2 A-Y-rise peaks 1.06 to 0.90 mV there too.
     - high
     - No change to the floor. A wider floor (the review proposed 5 mV) would stop judging overshoot times that ngspice measures, which eases the specification's bound. The model and the runs now use one floor, where before the model counted an overshoot of any size. The top TR row of such arcs costs region cells, which the coverage of each arc shows, and an arc under 0.5 is left out and listed with its figures.
     - ``Overshoot.ModelFloorMatchesTheRuns`` (peaks of 1.06 mV and 0.98 mV on either side, in both orders) and the coverage of every arc in ``report.txt`` and on ``signoff/pending``.
   * - 33
     - The plan's 30 direct runs an edge-arc outside the region cannot hold once an arc loses one region cell (about 49 entries of a 21 by 21 grid). Four rise arcs losing their top row would need about 470 runs more a variant.
     - medium
     - Already open as ``zulu:part:run_budget``, whose row now gives the run counts of all five cells. CI keeps a sample of cells whose 2-core time is measured.
     - The run counts per cell in ``report.txt`` and the stage times of the 2-core CI log.
   * - 34
     - The fit's time is in no budget line, and 150 steps on each of five starts can reach 750 Levenberg-Marquardt steps an edge-arc.
     - medium
     - The step cap stays a count. Each arc's fit time is printed in the run's log (``fit time:``), so the budget is measured on every landing.
     - The ``fit time:`` lines of the CI log.

Findings of the review of the stage choice
------------------------------------------

A later part of the same change fitted a lone device's arc with both the stack stage of the opposing network and the inverter stage, and kept the one whose region held more. It was reviewed by one reviewer who saw only the specification, the plan, the earlier findings and descriptions of both changes. The reviewer's runs are ngspice runs of a21oi_2 at tt and 25 C and one OpenSTA 3.1.0 run of a written test Liberty. The stage choice was taken out again after the ``make characterise`` run of the change. The inverter fits of nor2_4 B-Y-fall and of a21oi_2 B1-Y-fall in the states 00 and 01 gave a capacitance that is not positive, so the read-back check dropped them, and the choice lifted only a21oi_2 B1-Y-fall in state 10, from a coverage of 0 to 0.111. The findings that concern the choice alone (a tie of region areas that rounding decides, a refit that cannot change the choice, a choice that can flip between commits, the cost of the second fit) left with it, and the one that stands is below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 35
     - With only the state (A1, A2) = 00 of B1 passing, a21oi_2 would be written with one B1 group whose ``when`` is ``!A1&!A2``. In state 10 the fall slew is 11.62 ps against 7.67 ps in state 00 at TR 2.5 ps and Cl 0.5 fF (2.0 bounds), and 65.98 ps against 42.99 ps at TR 177.8 ps (7.0 bounds). OpenSTA timed B1 with the state-00 values when no case was set, and found no path from B1 under the case A1 = 1, A2 = 0.
     - high
     - A pin with several side states is written only when every state passes on both edges. Otherwise none of its groups is written, and each missing state and the pin are listed.
     - ``SideStates.MissingEdgeLeavesThePinOut`` (either state missing, and a state with no passed arc).

Findings of the second review and of the fresh look at the NAND2 stack cases
----------------------------------------------------------------------------

After the first library landed, the changed parts of the plan were reviewed by one reviewer who saw only the specification, the plan and the first round, and who worked by reading and counting. Rows 36 to 40 are its findings 10 to 14. A fresh look at the NAND2 stack cases, with two further held-out seeds, 120 random points a cell in an ngspice deck of its own and signoff's arcs check, found the faults of rows 41 and 42.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 36
     - Region cells were to be judged at their centres, which are the fit points, so the nand2_8 A-Y-fall miss (1.37 at TR 43.5 ps, Cl 0.82 fF, inside a cell that passed at all four corners) would still pass. The reviewer proposed quarter points.
     - high
     - Not built. The miss is a ridge of the model between TR 38 ps and 50 ps, where TCP 0.1 meets the ramp's end, with 0.36 and 0.11 at the quarter points on either side, so no point set narrower than the ridge finds it. The ridge is repaired in the model and its fit (row 41), and region cells are still judged at their corners.
     - The fixed line of 36 ngspice runs in ``tests/cases/ramp_end/``, rerun by ``tests/flow/run.sh``, and the line through the ramp's end of every stack arc of nand2_1, nand2_8 and nor2_4 in ``doc/method.rst`` (``scripts/ramp_end_lines.sh``).
   * - 37
     - The budget's 12 minutes of characterisation held only because half of the edge-arcs miss and a missing arc runs no grid. With all 36 edge-arcs passing at about 270 runs each, tt plain alone takes about 34 minutes on 2 cores and the whole of CI about 79.
     - high
     - The budget is counted in runs, at most 150 a passing edge-arc, with an interpolation share per grid cell by the source of its entries. The shares are built (commit e862c53) and cut the grid runs of nand2_1 from 738 to 277 and of nand2_8 from 1,111 to 433, but both A-Y-fall arcs still take more than 150 runs, so the budget stays open as ``zulu:part:run_budget`` with the run counts of the last run.
     - The 2-core CI run of commit 51859a0, with the minutes of each stage and the runs of each passing edge-arc in ``doc/budget.rst``.
   * - 38
     - Fault builds that copy the clean CMake tree compile the unpatched sources or refuse to configure, because CMake names the source folder by absolute path.
     - high
     - Each fault configures a fresh folder, ``build-fault``, inside signoff's copy of the project and never copies a configured tree. Every compile goes through ccache, and the fault folder sits at the depth of ``build`` so that the cache serves every file the patch leaves alone (2 misses of 38 compiles for drop_cx). No base directory above both trees serves, because signoff copies the project under ``/var/tmp`` and only ``/`` lies above both. With ``/`` as base directory ccache also rewrites the system headers' paths, which then differ with the trees' depths, and a compile of ``src/model/levenberg.cpp`` in both trees gave no hit. Each tree's own root is its base directory instead, which gave a hit.
     - The three ``[[fault]]`` entries of ``signoff/plain.toml``, each failing on its named item.
   * - 39
     - The opposing-stack form that the lone-device arcs take is what nor2_4's falls already used (coverage 0.333), the misses of nor2_4 follow its pMOS case-1 stack in both roles, and the stage had no place for inner nodes that hang on Y through devices that are on, as in a21oi_2 B1 in state 10 (residual 0.783) and every data arc of mux2i_1.
     - high
     - Not built yet. Complex gates take a stack in both networks and hanging nodes given to the stage with their capacitances. The arcs that miss stand on ``signoff/pending`` with their figures, and their cells are left out of the Liberty.
     - The held-out and coverage rows of a21oi_2 and nor2_4 that pass, and their pending rows.
   * - 40
     - With a cell left out whole, a five-cell path through it fails the report_dcalc and whole-path gates, which may not stand as pending. The reviewer proposed writing the cell without the missed group and marking it ``dont_use``.
     - medium
     - Not taken. A cell present without an arc is timed by OpenSTA as if that input had no path, which is silent, while a missing cell is reported. The paths are to be built from cells in the written Liberty, and a cell that is not there is named on the pending list.
     - The path netlist test, which comes with the paths (``zulu:part:paths_netlist``).
   * - 41
     - nand2_8 A-Y-fall at TR 43.53 ps and Cl 0.8247 fF, inside its region, gave TCP 0.1 at 34.353 ps against 31.614 ps in ngspice (ratio 1.37). Along Cl 0.5 fF the model's TCP 0.1 rose until TR 42 ps and fell for 10 ps, while ngspice bent smoothly once. The fit had held CO at its floor and moved CX and CXg to 3.7 and 4.6 times their ngspice charge values, so a coupling current that stops at the ramp's end carried part of Y's charge.
     - high
     - The stage carries the drain share of the lone device's channel charge in Y, and CXg is held at its ngspice charge value with a weight of 10. The line's worst ratio fell from 1.57 to 0.558. The change cost nor2_4 A both edges, which now miss their coverage and stand on the pending list.
     - ``tests/flow/run.sh`` (the fixed line with ``tests/flow/ramp_end.sh``), ``StackStage.ConstantCurrentEdgesByHand`` (the channel charge against a hand calculation), and the ramp-end lines of every stack arc in ``doc/method.rst``.
   * - 42
     - nor2_4 stood in the written Liberty with pin B and no timing group related to B. OpenSTA then timed a path through B as no path at all, Yosys still mapped NOR logic onto the cell, and signoff only noted the missing arcs.
     - high
     - A cell is written only when every arc, pin and side state passed. Otherwise it is left out whole, and ``misses.txt`` names it as ``plain:liberty:CELL/CORNER/present`` with the arcs that missed. The ``[[spec]]`` rows of its passing arcs stay, because the benches still judge their models.
     - ``Characterise.CellThatLosesAnArcIsLeftOutWhole`` (one missed edge on either pin, pins in both orders, and a cell whose arcs all pass) and the nor2_4 and a21oi_2 rows of ``signoff/pending``.

Findings of the review of the lone channel term
-----------------------------------------------

The repair of row 41 was reviewed by one reviewer who saw only the specification, the plan, the earlier findings and a description of the change. The reviewer refitted copies of the build of commit 4ef290e with two variant builds (the channel term held at its floor, and CXg held with the old weight of 0.1), ran lines through the ramp's end at loads from 0.5 fF to 30 fF and a 10 × 10 grid on nine stack arcs of nand2_1, nand2_8 and nor2_4 (worst ratio 0.657 over 660 points inside the regions, no turn found), and compared each fitted Cch with the swing of the lone device's drain charge qd in ngspice DC sweeps of one finger. a21oi_2 and mux2i_1 had no runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 43
     - The fitted Cch does not behave as the channel charge it stands for. On nor2_4 A-Y-fall, where the lone nMOS turns on in saturation, Cch Vov came to 4.91 fC against a qd swing of 0.78 fC in ngspice and more than the gate charge swing of the four A fingers (3.02 fC), and the overshoot time then missed at TR 21 ps and 178 ps (0.55 to 1.37, against 0.07 to 0.27 before the change), so the arc's coverage fell from 0.667 to 0.111 and nor2_4 lost its A pin. Cch and CM trade against each other in the fits (CM at its floor on nand2_8 A-Y-fall, Cch at its floor on nand2_8 B-Y-fall and nor2_4 A-Y-rise).
     - high
     - No fix yet. A bound on Cch from the lone device's drain charge swing in ngspice, checked when the model is read back, is the reviewer's proposal and is not built. nor2_4 A-Y-fall and A-Y-rise stand on ``signoff/pending`` with their coverage, and the cell stays out of the Liberty.
     - The nor2_4 rows of ``signoff/pending``, which CI prints.
   * - 44
     - The CXg hold and the channel term each move other arcs. With CXg held and no Cch, nand2_8 B-Y-rise fell to a coverage of 0.333 (ratios 0.90 to 0.97 at TR 2.5 ps) and nor2_4 A-Y-rise rose to 0.667, while with both it is 0.667 and 0.222.
     - medium
     - No fix. The coverages of every stack arc with each part alone are not tabled, and the change was judged on the region points and a 4 × 4 probe grid of every stack arc of nand2_1, nand2_8 and nor2_4 in an offline harness. The coverage and held-out ratio of every arc are in ``report.txt`` and ``doc/method.rst``.
     - The coverage and held-out rows of every arc in ``report.txt`` and ``signoff/plain.toml``.
   * - 45
     - The drop_cx fault is now caught by a smaller margin. Its named arc, nand2_1 B-Y-rise, gave 1.186 under signoff with the change, against 1.943 before it. With loose CXg the figure was 2.311.
     - low
     - Recorded. The fault still fails its named item, and ``doc/stack_cases.rst`` was written again from the build of this change.
     - The ``drop_cx`` ``[[fault]]`` entry and ``doc/stack_cases.rst``.
   * - 46
     - The whole-cell rule saw only the planned arcs. The two-stage S arcs of mux2i_1 are never planned, so a mux2i_1 whose planned arcs all passed would have been written with a negative-unate S group and no arc for the positive-unate state, and a cell with no modelled arc reached no presence row at all.
     - medium
     - The rule now takes every arc of the netlist by name and lists one that was not modelled as such, and it runs for a cell with no modelled arc too.
     - ``Characterise.CellThatLosesAnArcIsLeftOutWhole`` (a netlist arc that was not modelled, and a cell with no modelled arc).
   * - 47
     - The fixed ramp-end case passed when no point of its line lay inside the region. A refit that lost only the line's region cell would have kept a coverage of 0.889 and passed with nothing checked.
     - low
     - A line with no point inside the region counts as a miss, which fails unless it is listed.
     - ``tests/flow/ramp_end_test.sh`` (``none_inside.out`` fails unlisted and passes listed).

Findings of the review of the run budget work
---------------------------------------------

The stack fit's sensitivities, start screen and early end, the interpolation share by the source of a grid cell's entries, the fault builds through ccache and the choice between the five cells and a sample in CI were reviewed by one reviewer who saw only the specification, the plan and a description of the change. The reviewer ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 48
     - Interpolation between direct entries may use most of the bound, while the grid is still refined on the model's curvature outside the region, where the model can miss by far (nor2_4 B-Y-rise has an empty region, so every entry is direct). The refinement and the table check judge the delay and the slew, and the ECSM entries at the other thresholds are not judged between grid points.
     - high
     - Partly fixed. A direct cell may use 0.8 and a mixed cell 0.3, so 0.2 is held back for the stand-in in both. Refinement judges the delay, the slew and every TCP of the ECSM set, and ``zulu heldout --table`` measures all of them against ngspice at the centre of every cell. Over the 14 written tables of commit 6a419c5 no point reached the bound, and the stand-in differed by more than 0.2 on nor2_4 A-Y-rise alone (up to 0.320, with the table at most 0.158 off there). The check is a measurement and not a gate, and it covers cell centres only.
     - ``Tables.CellSharesJustInsideAndPast``, ``Tables.IntervalSharesJustInsideAndPast``, ``Tables.EveryFigureOfAnEntryIsJudged``, the fixed centres of ``tests/cases/table_centres/`` in ``tests/flow/run.sh`` and the table in *Curvature of direct entries* of ``doc/method.rst``.
   * - 49
     - The screen or the new Jacobian can end in another minimum with the same coverage but a worse held-out ratio, and a near tie between the second and third start of the screen can fall either way on another machine.
     - high
     - Checked on both figures. ``zulu characterise --jobs 4`` of the five cells on the code of commit 0dd4e09 gave every arc the coverage of commit 03e6f44, and held-out worst ratios within 0.005 of it (nand2_8 A-Y-fall 0.486 to 0.488, a21oi_2 B1-Y-fall-A10-A21 0.662 to 0.657). No margin rule carries a third start. A tie between starts already decided the fit before the screen, so the screen adds one more place where a tie decides.
     - The coverage and held-out rows of every arc in ``report.txt`` and ``signoff/plain.toml``.
   * - 50
     - The parts of CI other than characterisation come to about 34 minutes on 2 cores in the plan's table, so 25 minutes for the whole of CI cannot hold with every part the specification asks for. The fit speed reached was also given above the issue's figures.
     - high
     - The 2-core figures of the run of commit 51859a0 are in ``doc/budget.rst``: 27.1 minutes in all, of which 13.9 for the characterisation. ``zulu:part:run_budget`` stays on ``signoff/pending`` with them while CI takes more than 25 minutes or an edge-arc more than 150 runs. A later Newton change brought the fits of the 22 stack arcs to a median of 4.6 s and a slowest of 8.4 s on one core in the offline harness, and to 5.9 s and 10.5 s in that CI run, with two fits on the two cores.
     - ``doc/budget.rst`` and the ``fit time:`` lines of the CI log.
   * - 51
     - The gradient test covered the 50 % crossing at one point, so a wrong derivative of another crossing, of the overshoot time, of a crossing after the ramp or of the pMOS frame would pass. A capacitance at its floor gets a zero derivative and cannot leave it.
     - medium
     - Test widened. The floor was flat to the finite differences as well, so no fit loses a way out that it had. a21oi_2's two stack nodes enter the model as one summed node, so the 2 x 2 matrix holds there. A stage with hanging nodes (row 39) is not built.
     - ``StackModelGradient.EveryCrossingInsideAndAfterTheRamp``: every crossing and the overshoot time, both cases, both frames, at TR 1.5 ns and 2 fF and at TR 3 ps and 50 fF.
   * - 52
     - The faults' named arcs were chosen under the old fit, and a patched refit now takes another path, so a fault could stop failing on its arc.
     - medium
     - Both patches were rewritten for the templated node equations and apply to the sensitivity path as well. They are judged again by every ``signoff run``.
     - The ``drop_cx`` and ``swap_stack_cases`` ``[[fault]]`` entries.
   * - 53
     - The five default cells hold no two-stage arc and no arc with hanging nodes, and a sample smaller than the five cells would drop either a fixed case (the ramp-end line of nand2_8), the faults' arcs (nand2_1) or the only pMOS stack of both cases and the only side states (a21oi_2 and nor2_4).
     - medium
     - CI keeps the five cells, because no one of them can leave without a stage kind, a fixed case or a fault's arc. ``make library`` is not built, since no cell lies outside CI yet.
     - ``README.md`` and ``doc/budget.rst``.
   * - 54
     - A fault build that fails for another reason (no ccache, a cache folder that cannot be written) must not count as a caught fault.
     - medium
     - CMake stops when ccache is missing, and each fault names the item that must fail, which signoff judges. A failed build fails no named item.
     - The configure step in ``CMakeLists.txt`` and the ``fails`` and ``says`` of each ``[[fault]]``.
   * - 55
     - An early end of the run could keep a crossing that the edge later passes again, and a bump window ending at the ramp's end would under-report a stack node that peaks after it.
     - low
     - No change needed. A TCP is the first crossing of its level in the model as in the decks' measurement, before and after the change, and the bump is taken by the whole run, which goes on past the ramp until every crossing and the overshoot return are found.
     - ``StackModelGradient.EveryParameterAgainstCentralDifferences`` (the gradient run gives the plain run's crossings exactly) and the bump rows of ``report.txt``.

Findings of the review of the own solver
----------------------------------------

The own solver (``doc/solver.rst``) changes the plan in these ways: device tables 0.8 V past the rails instead of 0.6 V, the junctions composed from four probe geometries instead of three, overlap and junction charges integrated from the capacitances that BSIM4 reports, the step limited to TR / 50 over the input ramp only, and a check whose gated ratio covers the TCPs, slews and overshoot times while the stack node's bump is compared apart. One reviewer who saw only the specification, the plan and a description of the change worked it by reading and counting, and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 56
     - A Newton iterate or a predicted point that strays past a device table stops the whole run, though the solution lies inside, as inv_2 A-Y-fall's output peaks at 2.513 V with the table ending at 2.6 V and Newton moving a node by up to 0.5 V an update. The margin rests on one tt observation.
     - high
     - An element asked outside its range throws ``ElementRange``. The engine halves a Newton trial that meets one and fails a solve whose start lies outside, so the step is halved, and only a solution past the table ends a run, with the device and its voltages in the message. The margin at ss and ff is judged when those corners are characterised (``zulu:corner:ss_100C_1v60``, ``zulu:corner:ff_n40C_1v95``).
     - ``OperatingPoint.IterateOutsideAnElementIsHalvedBack`` and ``Transient.IterateOutsideAnElementIsHalvedBack``, which fail when the range error ends the solve.
   * - 57
     - The truncation error control may be inert on small nodes, so that only the step limits set the step, and the probe of stop / 1000 to stop / 100 cannot tell.
     - high
     - chgtol is a floor of 1e-20 C, not SPICE's 1e-14 C, so the control acts on femtofarad nodes. A run of the check with the limits relaxed tenfold (TR / 5 over the ramp, stop / 20 after it, a build of commit 30691ef changed for the run) took 41 to 67 steps a point and missed on 17 of the 20 arc and load figures, worst 35.0 on nand2_1 A-Y-rise's overshoot return at TR 1.5 ns. Every one of the 38 points over 1 missed on its overshoot return time, which falls inside the ramp, between samples a fifth of the ramp apart, where the waveform is read linearly as in ngspice's ``meas``. The step limits therefore carry the time resolution of the crossings, as the maximum step of the arc decks does in ngspice, and they stay. The tolerance's scale is the largest node voltage of the run, not each node's own, which stands as a weakness of the bump, whose low peaks get about 1.8 mV a step.
     - The check's rows in ``signoff/plain.toml`` at the limits as built, and the relaxed run above.
   * - 58
     - The check did not say that a failed solver or ngspice run, a run that has not settled, or a figure on one side only fails the arc, so a worst ratio over the figures that were measured could pass.
     - medium
     - A point where either run fails, where the output or far end has not settled, or where a crossing is missing on one side is printed as failed with its reason, the arc's figure for that load kind is not printed, so its ``[[spec]]`` row fails as a missing figure, and the bench exits with status 1. An overshoot on one side alone is an infinite ratio.
     - ``SolverCompare.OvershootOnOneSideFails`` and ``SolverCompare.GarbledFiguresFail``, the ``Waveform`` tests of missing crossings and unsettled runs, ``SolverStage.UnsettledOutputFails``. No test runs ``zulu solve --check`` with a failing point.
   * - 59
     - The 1 mV floor of an overshoot lies within both engines' error, so on nor2_4 B-Y-rise at slow TR an overshoot could exist in one run and not in the other and fail a point that should pass.
     - medium
     - No change. The floor is the project's rule for runs and models alike, and at the 110 points of the check at tt the two engines agreed on every overshoot's existence. A line across the TR where ngspice's peak crosses 1 mV was not run.
     - The check's rows under signoff.
   * - 60
     - The junction composition was read against BSIM4's source: a PD that is not given is computed from the geometry, a PD given as 0 has no sidewall, a PD below W x nf is clamped, and a device with no area and no perimeter has no junction current. Refusing a PD below W x nf rejects extracted devices, and the check at two extracted geometries was dropped.
     - medium
     - The kit's device subcircuits pass ``ad = pd = 0``, so the plain netlists' devices have them given, and ngspice showed the sidewall of -W dropped in reverse bias and subtracted in forward bias, with a fixed saturation current of 1e-14 A. The tables follow what ngspice does, and the bare fingers' ramps match its terminal currents. The composed charge was checked at three geometries, an nfet drain of 0.27 um² and 2.1 um and the nfet and pfet of an extracted inverter. A PD below W x nf stays refused until the extracted variant brings such devices (``zulu:part:extracted``). Every (model, W, L) gets a table of its own, swept when a cell first needs it.
     - ``DeviceTableRamps.TerminalCurrentsMatchTableCurrentPlusChargeRate`` (ramps 7 to 9) and ``DeviceTableCharges.BareFingerLosesItsSidewallInForwardBias``.
   * - 61
     - The check covers single stages on a capacitor or a pi, so the sparse LU, RC trees, chains of stages, hanging nodes and nand2_8's merged fingers stay unchecked against ngspice.
     - medium
     - The check's list is that of issue 9. RC tree loads were added to the stage with their tests. The sparse LU is tested against the dense one on a 40-section ladder. Chains of stages and hanging nodes come with the multistage and complex-gate work (``zulu:part:multistage``), and a net from the paths with the delay calculator (``zulu:part:paths_report_dcalc``).
     - ``Transient.LadderDenseAndSparseAgree`` and the RC tree tests of ``tests/solver_stage_test.cpp``.
   * - 62
     - A bench that waits on the table lock might not look for the table again and rebuild it. The table key leaves out the ngspice version, and the widened grid's sweep time was not measured again.
     - low
     - The lock is taken before any table is read, so a bench that waited reads the tables that the first one wrote. The sweep of both kinds took 35.5 s on one core at 0.8 V (``zulu solve --benchmark``). The ngspice version is not in the key, which stands as a weakness: an ngspice upgrade keeps old tables until the models, the deck, the temperature, VDD, the step or the margin change.
     - ``doc/budget.rst`` and the CI log, where one sweep session runs for the three solver benches.
   * - 63
     - The 300-point comparison is not the interpolation test the project asks for, the last interval uses one-sided slopes, and errors taken against the scale hide relative error in subthreshold, which sets a case-2 stack node's start.
     - low
     - The tricubic interpolation has its own tests on a table whose corners all differ, off the grid in every axis and in the first and last interval, against a hand calculation, and the junction and overlap curves have theirs. The relative error in subthreshold was not measured, and the stack node's level before the edge is not compared between the two engines.
     - ``tests/tricubic_test.cpp`` and the curve test of ``tests/device_table_test.cpp``.

Findings of the review of the continuous models and stage charges
------------------------------------------------------------------

The change that makes the decks read the corner's continuous models alone and holds every stage charge and device law to ngspice was reviewed by one reviewer who saw only the specification, the plan and the earlier rounds. The reviewer ran short ngspice decks of one thread at tt and 25 C. The model subset held at ss and ff, because no parameter of a left-out file is defined again in a kept one and a missing parameter stops ngspice. The review's findings 15 to 19 concern the stage charges and device laws and are taken up with them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 64
     - A cell whose netlist names a device that only the legacy discrete files define would lose its model once the decks leave those files out.
     - medium
     - The run fails with ngspice's own message and the cell's name, and no figure is written. No cell of sky130_fd_sc_hd instantiates a device of those files. The benches under ``signoff`` keep the whole section through ``$SIGNOFF_HEADER``.
     - ``CornerModels.UndefinedDeviceFailsTheRun``, ``CornerModels.ChosenFilesAgreeWithTheWholeSection`` and ``Reference.UnknownCellFailsTheRun``.
   * - 65 (review finding 15)
     - A charge step at Y or at the input also charged the inner nodes that reach Y through devices that are on, so the measured CO and CM depended on the window (nand2_1 B-Y-fall CM 0.45 fF free over 14 ps, 1.30 fF free over 40 ps, 0.32 fF held).
     - high
     - Every inner net of the cell is held at its level in a free copy of the cell in the same state while Y or the pin is stepped. The step gives CM 0.3194 fF on nand2_1 B-Y-fall.
     - ``StageCharge.DoubledWindowKeepsCapacitances`` (at most 0.21 % on nand2_1 B-Y-fall and a21oi_2 B1-Y-rise in state 10) and ``StageCharge.OutputCapAgreesWithAc``.
   * - 66 (review finding 16)
     - With X free in the step at Y, part of X's capacitance lands in CO, and a held CO could supply the load that the drop_cx fault removes, so the fault could pass.
     - medium
     - X is held in the step (row 65). With CO, CM and CX held (commit f3db9b0), every NAND arc was refitted with each fault patch (``scripts/stack_table.sh``). CX dropped moved nand2_1 B-Y-rise to a held-out worst ratio of 1.31 (1.186 before the hold), so drop_cx keeps that arc, and the swapped cases moved nand2_1 B-Y-fall to 2.416, so swap_stack_cases keeps its arc too. With Cch also held where the lone device turns on (commit efccc65) the two figures are 1.184 and 2.416, and ``tests/faults/drop_cx.patch`` was written again on the stage that carries a hanging node.
     - The drop_cx and swap_stack_cases ``[[fault]]`` entries and ``doc/stack_cases.rst``.
   * - 67 (review finding 17)
     - A device law from an alpha-power fit at one Vds records its fitting window, not the device.
     - high
     - Each law is the stage's own law fitted to the channel current over Vgs and Vds from 0 to VDD in log current. It still misses ngspice by 6 % to 8 % in saturation and 12 % to 13 % in subthreshold, because its turn from exponential to power law is sharper than BSIM4's, so the laws are measured and written but not held.
     - ``DeviceLawKit.*`` against ngspice operating points at a saturation, a linear and a subthreshold point for nfet_01v8 and pfet_01v8_hvt, four of them listed misses on ``signoff/pending``.
   * - 68 (review finding 18)
     - Cch depends on where Y sits when the lone device turns off (0.62 fC at the rail and 0.32 fC halfway for a 1 µm pfet_01v8_hvt), so one held value is off at one end of the TR axis.
     - medium
     - Both values are measured, from BSIM4's drain charge, which holds no overlap charge, so the figures 0.62 fC and 0.32 fC are the channel share alone (0.76 fC and 0.46 fC with the overlap). A Cch bounded between them gave nor2_4 A-Y-fall and A-Y-rise coverages of 0.667 and 0.556 but cost other arcs. Where the lone device turns on the two values agree to about 0.5 %, and Cch is held there towards their mean with a weight of 0.25 (commit efccc65), which brought nor2_4 A-Y-fall to a coverage of 0.778 in refits and lost no arc. Where it turns off Cch stays free (``zulu:part:stage_holds``).
     - ``StageCharge.ChannelChargeAgreesWithHand`` at both levels of Y, and the trials in ``doc/method.rst`` (Measured stage figures).
   * - 69 (review finding 19)
     - a21oi_2 B1-Y-rise pulls up through 4 µm in state 00 and 2 µm in states 01 and 10, so a law per device kind and size is a factor of 2 off in drive in some state.
     - medium
     - Every role of every arc and side state takes its conducting fingers, and its law is its kind's law with the gain times their count.
     - ``ConductingFingers.AndOrInvertMatchesKitLines``, ``ConductingFingers.NorMatchesKitLines`` and ``ConductingFingers.AndOrInvertPullUpFollowsSideState``.
