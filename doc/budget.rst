Run budget
==========

CI must end within 60 minutes on a machine with 2 cores, and today's content should take at most 25 of them, so that the parts still to come fit. The budget is counted in ngspice runs and Levenberg-Marquardt steps, and each part that adds to CI gives its minutes here, measured with CI pinned to two cores (``taskset -c 0,1``). ``make`` prints each step's wall time (``make: characterise took … s``), and the fit log gives each arc's seconds and steps (``fit time:``), so every CI log carries the figures below.

CI characterises the five default cells (inv_2, nand2_1, nand2_8, nor2_4 and a21oi_2). No smaller set keeps every stage kind, the fixed ramp-end case of nand2_8 and the arcs that the faults name on nand2_1, so CI runs no sample and ``make characterise`` builds the same library outside CI.

Stages of CI
------------

The figures come from ``.ci/run`` on a clean clone of commit 51859a0 with an empty ``HOME``, pinned with ``taskset -c 0,1`` while nothing else ran on the machine. The packages were already installed, so the setup took no time, and the ccache folder started empty.

.. list-table::
   :header-rows: 1

   * - Stage
     - Counted
     - 2-core time
   * - setup and lock copies
     - packages already installed
     - 2 s
   * - build (``make build``)
     - every source, ccache empty
     - 236 s
   * - unit tests (``make unit``)
     - 258 GoogleTest cases (one skipped as a listed miss), ngspice in the stack node and SPICE cases
     - 202 s
   * - ``make characterise``
     - 1,826 ngspice runs and 24 fits (below)
     - 831 s
   * - flow checks (``tests/flow/run.sh`` and ``tests/flow/cases.sh``)
     - 36 runs of the ramp-end line, 12 held-out runs, a refit of nand2_1 and of inv_2
     - 83 s
   * - ``signoff run signoff/plain.toml``
     - lock, rebuilt, liberty, reference, arcs, logic, spec (five held-out benches) and three faults built through ccache, run two at a time
     - 271 s
   * - whole of CI
     -
     - 1,625 s (27.1 minutes)

The same run at commit 56ec548, while other builds and ngspice runs shared the machine, took 1,760 s. At commit ab5cb00, before the stack node runs shared the worker pool and while the committed Liberty sample was still the one of the old grids, it took 1,727 s and its signoff failed on that sample alone.

The own solver
--------------

The own solver (``doc/solver.rst``) adds its sources to the build, its unit tests, and three signoff benches (``solver_inv_2``, ``solver_nand2_1`` and ``solver_nor2_4``) that sweep the device tables of signoff's header once and run 110 points through the solver and through ngspice. ``.ci/run`` on a clean clone of commit 0c27831 with an empty ``HOME``, pinned with ``taskset -c 0,1`` while other builds and ngspice runs used the machine's other cores, passed in 1,588 s (26.5 minutes).

.. list-table::
   :header-rows: 1

   * - Stage
     - 2-core time at commit 0c27831
     - At commit 51859a0
   * - build, ccache empty
     - 287 s
     - 236 s
   * - unit tests, 335 cases with the solver's (three skipped as listed misses)
     - 249 s
     - 202 s
   * - ``make characterise``
     - 642 s
     - 831 s
   * - flow checks
     - 76 s
     - 83 s
   * - ``signoff run signoff/plain.toml``
     - 332 s, with spec 227 s and faults 103 s
     - 271 s
   * - whole of CI
     - 1,588 s
     - 1,625 s

The solver adds about 51 s to the build and 47 s to the unit tests. The first of the device table tests sweeps the tables into a folder that the later test processes share (about 35 s of a core), and the ramps and operating points against ngspice load the models once each. The three solver benches took 52 s (with the table sweep), 59 s and 55 s, and signoff runs them two benches at a time beside the held-out benches, so they add about 83 s to the spec check. The characterisation did not change, so its 189 s less is the spread between the two runs on the shared machine, and the two whole runs are not a measure of the solver's minutes.

The continuous models
---------------------

The decks load only the files of the corner's section under ``continuous/`` (``doc/method.rst``, Measurements). ``.ci/run`` on a clean clone of commit 2babcd4 with an empty ``HOME``, pinned with ``taskset -c 0,1`` while other builds and ngspice runs used four of the machine's other cores, passed in 1,332 s (22.2 minutes), with ``SIGNOFF OPEN`` on the two cells that stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2-core time at commit 2babcd4
     - At commit 0c27831
   * - setup and lock copies, packages already installed
     - 2 s
     - 2 s
   * - build, ccache empty
     - 313 s
     - 287 s
   * - unit tests, 354 cases (three skipped as listed misses)
     - 77 s
     - 249 s
   * - ``make characterise``, 1,783 runs of the method and 24 stack node sessions
     - 517 s
     - 642 s
   * - flow checks
     - 58 s
     - 76 s
   * - ``signoff run signoff/plain.toml``
     - 365 s, with spec 254 s and faults 109 s
     - 332 s, with spec 227 s and faults 103 s
   * - whole of CI
     - 1,332 s
     - 1,588 s

The unit tests lost most of their time, because each of their ngspice sessions had read the whole section before its first point. The characterisation lost less, because its batches already read the models once a worker and most of its time is now the runs themselves, at about 0.5 s of CPU a run (1,034 s of CPU for the 1,783 runs, 24 stack node sessions and 24 fits). The signoff benches still load the whole section through ``$SIGNOFF_HEADER``, so the spec check did not get faster. The build is now the second largest stage, because every run of CI starts with an empty ccache.

The measured stage
------------------

Each arc's stage charges take one ngspice session (``decks/stage_charge.sp``) in the pool of the stack node runs, and each cell sweeps its device kinds once (``decks/device_law.sp``, two sessions a cell today), so the characterisation adds 24 charge sessions and 10 sweep sessions. The 24 charge sessions took 27 s on two workers (43 s of CPU) in ``StageCharge.FiveCellTable``, and ``zulu laws`` swept and fitted both kinds in 1.9 s. ``.ci/run`` on a clean clone of commit bb5fe55 with an empty ``HOME``, pinned with ``taskset -c 0,1`` while other ngspice runs used four of the machine's other cores, passed in 1,247 s (20.8 minutes): build 295 s, unit tests 94 s (396 cases, eight skipped as listed misses), ``make characterise`` 494 s, flow checks 62 s and signoff 300 s (faults 92 s). The new runs add less than the spread between two runs of the same stage on the shared machine (517 s and 494 s for ``make characterise``), so their 2-core cost is given as the CPU time above, about half a minute.

nor2_4 in the Liberty
---------------------

With the stage charges held (``doc/method.rst``, Measured stage figures) every arc of nor2_4 passes, so the cell runs its grid and signoff's arcs and logic checks simulate it. ``.ci/run`` on a clean clone of commit 1009746 with an empty ``HOME``, pinned with ``taskset -c 0,1`` while builds and unit tests ran on the machine's other cores, passed in 1,462 s (24.4 minutes): build 381 s, unit tests 117 s, ``make characterise`` 580 s, flow checks 59 s and signoff 323 s (arcs 80 s, spec 232 s and faults 88 s, partly side by side). Against the run of commit 28f41f0 the characterisation took 86 s more, most of it nor2_4's 414 grid runs, and the arcs check 64 s more. The build and the unit tests took 123 s more without a change of that size in their content, which is the spread of the shared machine. Today's content is therefore 0.6 minutes inside its 25, and a21oi_2's grid, about 450 runs when it passes, will take it over unless the runs get cheaper.

ECSM thresholds in the refinement
---------------------------------

The grid is refined on every TCP of the ECSM set as well as the delay and slew (``doc/method.rst``, *Liberty tables*), so the four written cells run 1,843 grid runs instead of 1,272. ``.ci/run`` on clean clones of commit 126d61d, refined on the delay and slew alone, and of commit 6a419c5, each with an empty ``HOME`` and pinned with ``taskset -c 0,1`` while the machine's other cores ran short ngspice jobs or nothing, passed in 998 s and 1,040 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2-core time at commit 6a419c5
     - At commit 126d61d
   * - build, ccache empty
     - 275 s
     - 244 s
   * - unit tests (421 cases, eight skipped as listed misses)
     - 71 s
     - 74 s
   * - ``make characterise``
     - 423 s
     - 400 s
   * - flow checks, with the three table centres at commit 6a419c5
     - 39 s
     - 41 s
   * - ``signoff run signoff/plain.toml``
     - 231 s (arcs 65 s, spec 165 s and faults 65 s, partly side by side)
     - 238 s (arcs 16 s, spec 174 s and faults 62 s)
   * - whole of CI
     - 1,040 s (17.3 minutes)
     - 998 s (16.6 minutes)

The 571 grid runs added cost little, because they are short runs in batches whose models are already loaded. ``zulu characterise --cell sky130_fd_sc_hd__nor2_4 --jobs 2`` on two cores of their own took 92 s and 151 s of CPU with the binary of commit 126d61d (414 grid runs) and 109 s and 185 s with that of commit 6a419c5 (628 grid runs), about 0.16 s of CPU a run added. The build moved by more than the characterisation, with no change of its content that size, so the two whole runs differ by about the spread of one stage. Both runs are faster than the run of commit 1009746 (1,462 s), which shared the machine with builds and unit tests on its other cores.

Counts of the characterisation
------------------------------

The counts below are those of the CI run of commit 6a419c5, which ``make characterise`` with 8 workers gave alike.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fit, region and held-out runs
     - Grid runs
     - Stack node runs
   * - inv_2
     - 74
     - 291
     - 0
   * - nand2_1
     - 148
     - 400
     - 4
   * - nand2_8
     - 148
     - 524
     - 4
   * - nor2_4
     - 148
     - 628
     - 4
   * - a21oi_2
     - 358
     - 0 (left out of the Liberty whole)
     - 12

A stack node run holds the charge run and the operating point of one node in one ngspice session, about 13 s of which 7 s load the device models. The 22 stack fits took 2.7 s to 10.5 s (median 5.9 s) with two fits on the two cores, and the two inverter fits 0.5 s and 2.0 s, in the CI run of commit 51859a0. On one core with nothing else running, ``scripts/fit_benchmark.sh`` refitted nand2_1's four stack arcs in 2.8 s to 6.7 s, and the offline harness refitted all 22 stack arcs in a median of 4.6 s and at most 8.4 s (nor2_4 A-Y-rise).

A passing edge-arc may cost at most 150 runs. The report of the run gives each arc's runs (``runs ARC``), each with 9 fit, 16 region and 12 held-out runs:

.. list-table::
   :header-rows: 1

   * - Arc
     - Grid runs at commit 126d61d
     - Runs in all
     - Grid runs at commit 6a419c5
     - Runs in all
   * - inv_2 A-Y-fall
     - 124
     - 161
     - 174
     - 211
   * - inv_2 A-Y-rise
     - 87
     - 124
     - 117
     - 154
   * - nand2_1 A-Y-fall
     - 116
     - 153
     - 164
     - 201
   * - nand2_1 A-Y-rise
     - 32
     - 69
     - 43
     - 80
   * - nand2_1 B-Y-fall
     - 70
     - 107
     - 117
     - 154
   * - nand2_1 B-Y-rise
     - 53
     - 90
     - 76
     - 113
   * - nand2_8 A-Y-fall
     - 124
     - 161
     - 166
     - 203
   * - nand2_8 A-Y-rise
     - 94
     - 131
     - 124
     - 161
   * - nand2_8 B-Y-fall
     - 76
     - 113
     - 134
     - 171
   * - nand2_8 B-Y-rise
     - 82
     - 119
     - 100
     - 137
   * - nor2_4 A-Y-fall
     - 109
     - 146
     - 194
     - 231
   * - nor2_4 A-Y-rise
     - 63
     - 100
     - 94
     - 131
   * - nor2_4 B-Y-fall
     - 152
     - 189
     - 202
     - 239
   * - nor2_4 B-Y-rise
     - 90
     - 127
     - 138
     - 175

With the ECSM thresholds judged, ten of the 14 edge-arcs are over 150 (four before), and the 14 average 169 runs (128 before). a21oi_2 runs no grid while it is left out whole.

A grid entry at a fit or region point of its arc now takes that run (``doc/method.rst``, *Liberty tables*). ``zulu characterise --jobs 2`` of the three cells at commit b4b9609, pinned with ``taskset -c 4,5``, wrote Liberty tables and model, region and held-out files identical to those of commit 07aa637 run with the same options, with 19 grid runs fewer:

.. list-table::
   :header-rows: 1

   * - Arc
     - Grid runs at commit 07aa637
     - At commit b4b9609
     - Runs in all at commit b4b9609
   * - inv_2 A-Y-fall
     - 126
     - 124
     - 161
   * - inv_2 A-Y-rise
     - 90
     - 87
     - 124
   * - nand2_1 A-Y-fall
     - 117
     - 116
     - 153
   * - nand2_1 A-Y-rise
     - 33
     - 32
     - 69
   * - nand2_1 B-Y-fall
     - 72
     - 70
     - 107
   * - nand2_1 B-Y-rise
     - 55
     - 53
     - 90
   * - nand2_8 A-Y-fall
     - 155
     - 153
     - 190
   * - nand2_8 A-Y-rise
     - 110
     - 108
     - 145
   * - nand2_8 B-Y-fall
     - 84
     - 82
     - 119
   * - nand2_8 B-Y-rise
     - 84
     - 82
     - 119

The same three arcs stay over 150. With the stage charges held (commit f3db9b0) nand2_8 A-Y-fall's region grew from 0.556 to 0.667 of the domain, and in the CI build of commit f60d87e the three arcs took 161, 153 and 161 runs (124, 116 and 124 grid runs). ``.ci/run`` on two cores at commit 28f41f0, the first with the held charges, passed in 1,247 s, as at commit bb5fe55. No other grid entry lies on a fit or region point, and the region points at a third and two thirds of the load range agree with the kit's third and fifth loads only to the kit's six digits. A run measures one edge, because its deck ramps the input once from the DC operating point, so the two edges of a pin share no run.

Minutes left for the parts to come
----------------------------------

Of the 60 minutes, 42.7 remain after the run of commit 6a419c5. The plan's table gives 14 of them to the parts that are not built (paths 4, the extracted variant 5, the corner sample 4 and the playback bench 1), so today's content is 7.7 minutes inside its 25 in that run, against 0.6 minutes in the run of commit 1009746 on a shared machine. a21oi_2 runs no grid while it is left out whole. Once it passes it adds its grid runs, 446 for its five passing arcs in the run of commit 56ec548, which refined on the delay and slew alone, more now that the ECSM thresholds are judged, and more again for the arcs that still miss. mux2i_1, with 8 edge-arcs at up to 150 runs each, adds up to about 5 minutes. A part that adds more than planned makes the corner sample shrink first, as the plan says, unless the runs get cheaper.
