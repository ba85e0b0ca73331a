Run budget
==========

CI must end within 60 minutes on a machine with 2 cores. Each part that adds to CI gives its time here, measured with the part pinned to two cores (``taskset -c 0,1``), and the run that measured it.

.. list-table::
   :header-rows: 1

   * - Part
     - Counted
     - 2-core time
     - Run
   * - ramp-end line of nand2_8 A-Y-fall in ``tests/flow/run.sh``
     - 36 ngspice runs in one batch a worker
     - 28 s
     - ``zulu heldout --points`` on the build of commit 4ef290e, with other runs sharing the machine

The whole of CI on 2 cores took 2,338 s (39 minutes) at commit b1d89e3. That figure predates the lone channel term, which made the stack fits slower and lets more arcs pass, so that more direct grid runs are made. A new 2-core figure for the whole of CI, with the minutes of each stage, comes with the run budget work (``zulu:part:run_budget`` on ``signoff/pending``).
