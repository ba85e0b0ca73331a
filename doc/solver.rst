Own solver
==========

The own solver integrates one cell stage, or an RC net, with modified nodal analysis. Devices enter it through the element interface of ``src/solver/element.h``, which gives the currents and charges at an element's terminals with their derivatives by the terminal voltages. The transient engine knows nothing of device tables, so you can drive it with any element that keeps its currents and charges summing to zero. A cell stage is built from the cell's transistor netlist as the netlist step reads it, with every MOSFET looked up in a table that ngspice sweeps once per corner, so the solver needs none of the TCP models.

Running the solver
------------------

``zulu solve`` runs one arc of one cell at one point and prints every TCP, the slew and the overshoot time at the output, as ``zulu query`` does, and for a stack arc the inner node's bump and its time:

.. code-block:: sh

   build/zulu solve --cell sky130_fd_sc_hd__nand2_1 --arc A-Y-fall --transition 30p --load 10f
   build/zulu solve --cell sky130_fd_sc_hd__nand2_1 --arc A-Y-fall --transition 30p --pi 5f,1000,10f

With ``--pi Cnear,R,Cfar`` the load is a pi model, and the TCPs and slew of the far end follow those of the output. The first run of a corner sweeps the device tables into ``build/device_tables`` (about 35 s on one core), and later runs read them back. The run ends with an error that names the limit when the solver reaches one of its count limits, and when the output has not settled after four stop times.

``zulu solve --check`` runs the fixed check below through the solver and through ngspice and prints a row for every point and the worst ratios of every arc and load kind. ``--spice-header``, ``--netlist`` and ``--temperature`` take the models, the netlist and the ``.temp`` of a signoff bench. ``zulu solve --benchmark`` times the solver against ngspice (see *Speed*).

Stages
------

A stage is the arc as the ngspice arc decks drive it (``src/solver/stage.cpp``): VPWR and the n-well at VDD, VGND and the p-well at node 0, the pin's piecewise linear ramp from 100 ps over TR times the header's ramp factor, the side inputs held at the levels of the arc's side state, the cell's merged devices with their junction geometry, and the load. The netlist's own capacitors and resistors are kept. The stop time is that of the decks, from the pulling path's RC estimate, and a run whose output or far end is not within 1 % of VDD of its final rail is repeated with the stop time doubled, at most three times.

The step is at most TR / 50 over the input ramp and stop / 200 elsewhere, and the truncation error control sets it below that. The first check runs held TR / 50 over the whole run, and a stage at TR 2.5 ps and the greatest load then reached the limit of 200,000 steps. The step after the ramp was chosen on a probe grid of the check's own kind, with the nine fit points of the TCP models (1/6, 1/2 and 5/6 of each log range) and one pi point at the centre, on every arc of inv_2, nand2_8 and nor2_4 (a build of the work after commit 8a28661 whose check list was changed for the probe). At stop / 1000, stop / 300 and stop / 100 the worst ratios were 0.352, 0.330 and 0.365, and the solver took 103,371, 35,414 and 17,557 steps over the 100 points. stop / 200 lies between. The limits carry the time resolution of the crossings, which are read linearly between time points as ngspice's ``meas`` reads them. With both relaxed tenfold (TR / 5 and stop / 20) the truncation error control alone left 41 to 67 points a run, and the overshoot return times inside the ramp missed by up to 35 times the bound (row 57 of ``doc/design_review.rst``).

RC tree loads
~~~~~~~~~~~~~

Besides a capacitor and a pi model, a stage can drive an RC tree (``RcTree`` in ``src/solver/stage.h``), which you pass to ``stage_circuit``, ``stage_settings`` and ``run_stage`` in place of a ``StageLoad``. Its resistors join named nodes into one tree whose root, ``root``, is placed on the cell's output pin. A capacitor joins two tree nodes, or a tree node and a rail (``0``, ``VGND`` or ``VPWR``). Each sink is a receiver pin on a tree node, and its pin capacitance goes to ground. ``run_stage`` records the sinks' waveforms in ``StageWaveforms::sinks`` in the tree's order, and a run is repeated until the output and every sink have settled. The stop time takes the sum of every capacitance of the tree as the load. A tree of one resistor whose far node is ``far`` builds exactly the circuit of the equal pi load.

The tree is checked before it is built, and each of these faults fails with an error that names the node or branch:

* a resistor that closes a loop, parallel resistors included
* a node with no resistive path to the root, or a resistor that reaches a rail
* a resistor that is not positive, or a capacitor or pin capacitance that is negative
* a capacitor between two rails, or a sink that is not on the tree or is listed twice
* a tree without capacitance, or a tree node that is already a node of the cell

Tree loads are not yet part of ``zulu solve`` or of the check against ngspice. The solver's tests drive a tree of two equal branches joined by a coupling capacitor with a 20 ps ramp, and its ends follow the ramp response of the single pole (R0 + R / 2) 2C within 0.016 mV, and a tree with couplings within it and to VPWR takes from its source the charge that its grounded and rail capacitors hold, within 1e-28 C (commit c7e0e26).

Check against ngspice
---------------------

``zulu solve --check`` runs each arc below at eight points with a capacitor load and three with a pi load of 1 kohm, and runs the same points in ngspice with the same netlist, drive and load (``src/spice/reference.cpp``, ``decks/solve_reference.sp``). ngspice writes its waveforms at its own time points with the step settings of the arc decks, and one routine (``measure_stage``) measures both runs the way the decks' measurements do. The capacitor points are the four corners of the arc's domain and its four quarter points (1/4 and 3/4 of each log range). The pi points are at (1/4, 3/4), (1/2, 1) and (3/4, 1/4), with the domain's load at that fraction split evenly over the near and the far end.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
   * - sky130_fd_sc_hd__inv_2
     - A-Y-fall, A-Y-rise
   * - sky130_fd_sc_hd__nand2_1
     - A-Y-fall, A-Y-rise, B-Y-fall, B-Y-rise (A is next to Y, B next to VGND)
   * - sky130_fd_sc_hd__nor2_4
     - A-Y-fall, A-Y-rise, B-Y-fall, B-Y-rise

Each point gives the error ratio of every TCP (0.1 to 0.9 of VDD and the header's thresholds), the slew and the overshoot time, and with a pi load of the far end's TCPs and slew, under the specification's bound of 5 % or 2 ps, whichever is larger. An overshoot that only one of the two runs has fails the point. The worst ratio of each arc and load kind is printed as ``ARC_c_worst_ratio`` or ``ARC_pi_worst_ratio``, and a point where either run fails leaves the figure out, so its ``[[spec]]`` row fails. signoff runs the check as the benches ``solver_inv_2``, ``solver_nand2_1`` and ``solver_nor2_4`` of ``signoff/plain.toml``, one a cell because its netlist holds one cell, under its own model header and ``.temp``, and its ``[[spec]]`` rows hold every worst ratio to at most 1.

For the stack arcs the inner node's bump is compared too: the largest excursion of a stack node outside the span of its start and end levels, and the time of its peak. The check prints the largest bump that ngspice gave, the largest difference of the two runs in volts and the worst ratio of the peak's time under the same bound (``ARC_c_bump_ngspice_v``, ``ARC_c_bump_error_v``, ``ARC_c_bump_time_ratio``). The bump's time is not judged with the crossings, as issue 9 judges the TCPs, slews and overshoot times. It was first taken into the worst ratio. The first run of the check then gave 6.5 on nand2_1 A-Y-fall at TR 1.5 ns and 0.5 fF, on a bump of 21 mV whose peaks agreed within 0.05 mV, and the probe grid above gave 2.6 on nand2_8 A-Y-fall at TR 516 ps and Cl 1.75 fF, where the bump is 34 mV high and the two peaks agree within 0.14 mV. It was taken out of the gate after the first of these, which ran at the check's own points. A low peak is flat over tens of picoseconds, so its time moves with any small change of the waveform.

.. list-table:: Worst ratios under signoff (``signoff run signoff/plain.toml --only spec``, commit ea65d28, tt_025C_1v80, signoff's header at 25 C)
   :header-rows: 1

   * - Cell
     - Arc
     - Capacitor
     - Pi
     - Bump in ngspice, largest
     - Bump difference, largest
     - Bump time ratio, worst
   * - inv_2
     - A-Y-fall
     - 0.335
     - 0.143
     -
     -
     -
   * - inv_2
     - A-Y-rise
     - 0.080
     - 0.071
     -
     -
     -
   * - nand2_1
     - A-Y-fall
     - 0.350
     - 0.149
     - 0.343 V
     - 0.1 mV
     - 0.86
   * - nand2_1
     - A-Y-rise
     - 0.227
     - 0.069
     - 0.267 V
     - 2.4 mV
     - 0.46
   * - nand2_1
     - B-Y-fall
     - 0.168
     - 0.112
     - 0.521 V
     - 11.5 mV
     - 0.87
   * - nand2_1
     - B-Y-rise
     - 0.249
     - 0.237
     - 0.352 V
     - 2.9 mV
     - 0.49
   * - nor2_4
     - A-Y-fall
     - 0.535
     - 0.537
     - 0.489 V
     - 8.9 mV
     - 1.11
   * - nor2_4
     - A-Y-rise
     - 0.433
     - 0.113
     - 0.760 V
     - 18.9 mV
     - 1.01
   * - nor2_4
     - B-Y-fall
     - 0.339
     - 0.105
     - 0.484 V
     - 8.7 mV
     - 1.18
   * - nor2_4
     - B-Y-rise
     - 0.101
     - 0.064
     - 0.337 V
     - 0.4 mV
     - 1.46

Every arc and load kind passes, with the worst at 0.537 (nor2_4 A-Y-fall with a pi load). The bump columns give the largest over both load kinds. The largest bump difference, 18.9 mV on a peak of 0.760 V, is nor2_4 A-Y-rise at TR 2.5 ps, with the least and the greatest load alike. Six points have a bump time ratio over 1. Four are on peaks of 24 mV to 188 mV, and two on nor2_4 B-Y-rise at TR 2.5 ps and 12 ps (ratios 1.46 and 1.13), whose peaks of 0.33 V and 0.32 V agree within 0.14 mV.

Speed
-----

``zulu solve --benchmark`` runs the check's eight capacitor points of inv_2's two arcs and nand2_1's four arcs (48 transients) through the solver and through ngspice, one ngspice deck an arc with its eight points, on one worker. It sweeps the device tables afresh into ``build/device_tables_benchmark`` and times that too, and it times the model load alone as the fastest of three ngspice runs that load the models and the cell and solve one operating point. ngspice's time without the model load takes that load off every deck.

.. list-table:: ``taskset -c 7 build/zulu solve --benchmark`` at commit ea65d28 with the model-load deck of the next commit, one core of the shared 8-core machine, ngspice-45
   :header-rows: 1

   * - Figure
     - Value
   * - table sweep of nfet and pfet_hvt
     - 35.5 s
   * - model load of one deck
     - 8.83 s
   * - ngspice, a transient with its deck's model load shared out
     - 1.569 s
   * - ngspice, a transient without the model load
     - 0.466 s
   * - solver, a transient
     - 0.0108 s
   * - solver, a transient with the table sweep shared out over the 48
     - 0.749 s
   * - ratio without the model load and the table sweep
     - 43.3
   * - ratio with both
     - 2.09

The tables are swept once a corner and kept, so the ratio with both counted grows with every transient run on them.

Device tables
-------------

The solver looks up every MOSFET in a table of one finger. ``load_device_tables`` takes the devices of the cells you solve, finds the kinds among them (model, finger width and length), and builds every table that is missing or stale in one ngspice session of the corner, with one thread. ``make_device`` then gives the solver element of a merged device, with the terminals drain (``diffusion_a``), gate, source (``diffusion_b``) and bulk. A device of nf fingers carries nf times the finger's currents and charges, and its ``ad``/``pd`` and ``as``/``ps`` add junction terms of their own. Currents and charges sum to zero over the four terminals, and the element is looked up by the voltages over its bulk, so it holds for a bulk off its rail too.

.. list-table::
   :header-rows: 1

   * - Part
     - Holds
     - From
   * - grid
     - drain, gate and source current, gate, drain and source charge, and the inner drain and source voltages over the bulk, at 69 x 69 x 69 points of source, gate and drain voltage from -0.8 V to VDD + 0.8 V, every 0.05 V
     - DC sweeps of the finger with no ``ad`` or ``pd``, the bulk at its rail (0 V for an nfet, VDD for a pfet)
   * - overlap
     - gate-drain and gate-source overlap charge by gate voltage over the inner diffusion, every 5 mV, added to the grid's charges
     - a sweep of the gate with drain and source at ground
   * - junction curves
     - for each diffusion, charge and current of the bare finger's junction and of its edge, area and sidewall terms, by inner diffusion voltage over the bulk, every 5 mV
     - sweeps of each diffusion at four probe geometries, with the channel held off

The grid's currents leave out the junctions, because a junction's forward current is exponential and its capacitance steps at zero bias (see below), both finer than the grid. The element adds the junctions from their curves at the inner voltage that the grid gives.

The grid reaches 0.8 V past each rail, where the plan had 0.6 V. In ngspice the output of inv_2 overshoots to 2.513 V at TR 2.5 ps and Cl 0.5 fF, the corner of its domain, and nand2_1's to 2.407 V, and the first check runs stopped there on a table that ended at 2.4 V. The junction sweeps reach a further 0.6 V beyond the grid, because the inner voltage trails the swept one by the drop of the forward current in the series resistance. Far in forward bias the nfet's inner source voltage turns back as the sweep goes on (it fell from -0.905 V to -0.930 V at the 59th sample of the sweep from -1.4 V), so the curves are taken from the one rising run of samples that covers the grid.

Table files
~~~~~~~~~~~

Tables are written into the folder you give, under ``build/``, as ``MODEL_wW_lL_tT_CHECKSUM.table``. The checksum covers the models text, every file that it reaches through ``.include`` and ``.lib`` (only the named section of a library), the sweep deck ``decks/device_sweep.sp``, the temperature, VDD, the step and the margin past the rails. A file holds a header with that key and a count of its values, the values, and a checksum of all that comes before. A table that is missing, truncated, garbled or built for another key is rebuilt, and when ngspice cannot rebuild it the load fails, so such a table is never used. A file is written through a temporary and a rename. A process holds an exclusive lock on the folder (``tables.lock``) while it reads or builds tables, so that the solver benches that signoff starts side by side sweep each table once. Tables are never committed. At 0.05 V and 0.6 V past the rails a table took 14.7 MB.

The session checks what ngspice did: that it ran at the corner's temperature, that every instance took the finger's width and length (the kit's ``.option scale=1.0u`` must be in the models), that every sweep point sits at its voltage, and that the four terminal currents of each point balance.

Queries
~~~~~~~

The grid is interpolated by tensor cubic Hermite polynomials whose node slopes are central differences (one-sided second-order differences at the ends), so values and first derivatives are continuous across every cell face and quadratics are exact. A query more than 1e-9 of a step outside the grid fails with an error that names the device and its voltages. It is not clamped, because past the sweep the table knows nothing of the channel or the junction's exponential current, and a clamped value would pass silently. The error is of the kind ``ElementRange``, which the transient engine takes as a failed trial (see *Transient integration*), so only a solution past the sweep stops a run.

A diffusion whose perimeter is below its gate width (``pd`` under W x nf) is refused, because there BSIM4's sidewall turns negative in forward bias, which the probes do not cover. A diffusion with neither area nor perimeter is the bare finger of the table.

What BSIM4 reports and what the tables add
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's ``qg``, ``qd``, ``qs`` and ``qb`` of a BSIM4 device hold the intrinsic charges alone. The gate overlap (``cgdo`` and ``cgso``, with the fringe, and ``cgbo``) and the junctions (``capbd``, ``capbs``) are reported as capacitances only. The junction charges are ngspice states that it does not expose, so the tables integrate both from their capacitances. Each junction charge is zero at zero bias, as BSIM4's is. BSIM4's overlap charge under ``capmod = 2`` has a constant at zero bias, which cancels in every current, and the table's is zero there.

.. list-table:: One finger with the gate off, the nfet drain at VDD and the pfet drain at ground (``DeviceTableCharges``, commit 683e962)
   :header-rows: 1

   * - Device
     - ``cdd`` (intrinsic)
     - ``cgdo``
     - ``capbd``
     - table's dQd/dVd
   * - nfet, W 0.65 um
     - -2.75e-5 fF
     - 0.160 fF
     - 0.0664 fF
     - 0.226 fF
   * - pfet_hvt, W 1 um
     - -2.24e-5 fF
     - 0.0734 fF
     - 0.138 fF
     - 0.212 fF

Note these further points of the reports:

- When the drain falls below the source, BSIM4 reports ``qd`` and ``qs`` of the diffusion that acts as drain, so the tables swap them back.
- A pfet's voltages and charges are reported negated, as BSIM4 computes them.
- The pfet_hvt's overlap capacitance varies with the gate-drain voltage (``capmod = 2`` with ``cgdl``), so the overlap is integrated over a gate sweep and not taken as a constant.
- The kit's devices have series resistances (``rsh`` x ``nrd`` with 0.14 / W squares) and a body network (``rbodymod = 1``). The tables hold the inner voltages at DC, so they lag ngspice when capacitive current flows through those resistances. This is the worst current error of the ramps below.

A netlist that gives no ``ad`` or ``pd`` gets ``ad = pd = 0`` from the kit's device subcircuit, and these count as given. With ``permod = 1``, BSIM4 takes the sidewall as PD - W x nf, which is then -W. It drops that sidewall in reverse bias and adds it, negative, in forward bias, while the gate-edge term stays in both. Such a finger's junction capacitance therefore steps at zero bias, and a junction with neither area nor sidewall falls back to a fixed saturation current of 1e-14 A.

.. list-table:: Drain junction terms, 0.3 V reverse and forward (``DeviceTableCharges``, commit 683e962)
   :header-rows: 1

   * - Device
     - bare finger
     - step at zero bias
     - edge term
     - area
     - sidewall
   * - nfet, W 0.65 um
     - 0.1245 / 0.1698 fF
     - 0.0213 fF
     - 0 / 0.0239 fF
     - 1.157 / 1.586 fF/um²
     - 0.0367 / 0.0368 fF/um
   * - pfet_hvt, W 1 um
     - 0.2161 / 0.1827 fF
     - 0.0906 fF
     - 0 / 0.1029 fF
     - 0.652 / 0.857 fF/um²
     - 0.0847 / 0.1029 fF/um

A diffusion of area A and perimeter P at least W x nf gets nf x (bare + edge) + A x area + (P - W x nf) x sidewall. The terms come from four probes of (A, P) beyond one finger width: (0, 0), (0, W + 1 um), (1 um², W + 1 um) and (1 um², W + 2 um). The sidewall is the difference of the last two, the area that of the middle two, and the edge term is the line through the second probe taken back to P = W, less the bare finger. The plan's three sweeps (A = P = 0, A = 1 um² with P = W, and P = W + 1 um) would fold the edge term into the area and scale it by A, which is wrong in forward bias. A probe at P = W with no area would rest its current on the fixed 1e-14 A, so every probe beyond the bare one has some sidewall.

Checks against ngspice
~~~~~~~~~~~~~~~~~~~~~~

``DeviceTableRamps`` drives single devices in ngspice with 100 ps drain or source ramps from -0.5 V to 2.3 V (or back) and 50 ps gate ramps over the rails, and compares each terminal's current with the table's current plus dQ/dt. Near the points where the ramped diffusion crosses the other diffusion or the bulk, BSIM4's capacitances step (the 40/60 charge partition swaps sides at zero drain voltage, and the bare finger's junction steps at zero bias), so there the charge that each terminal takes over the ramp is compared instead. This covers every terminal of the ramps with the gate off and the gate of the others, whose drain and source also carry the DC current. Ramps 7 to 9 check the composed junctions at three geometries: an nfet drain of 0.27 um² and 2.1 um, the extracted inverter's nfet (``ad`` 0.08775, ``pd`` 0.92, ``as`` 0.169, ``ps`` 1.82) with its source ramped, and its pfet (``ad`` 0.26, ``pd`` 2.52, ``as`` 0.135, ``ps`` 1.27).

.. list-table:: Ramps at a 0.05 V step, worst over the terminals, against the ramp's largest terminal current or charge (commit 683e962)
   :header-rows: 1

   * - Ramp
     - current, within 0.2 V of the rails
     - current, farther out
     - current, near a step
     - charge over the ramp
   * - 1 nfet x2, drain, gate off
     - 0.23%
     - 0.65%
     - 7.0%
     - 0.013%
   * - 2 nfet x2, gate
     - 0.26%
     -
     -
     - 0.0001% (gate)
   * - 3 nfet x2, drain past the source, gate on
     - 0.20%
     - 0.22%
     - 1.4%
     - 0.0001% (gate)
   * - 4 pfet x2, drain, gate off
     - 0.36%
     - 1.3%
     - 27.6%
     - 0.033%
   * - 5 pfet x2, gate
     - 0.86%
     -
     -
     - 0.0002% (gate)
   * - 6 pfet x2, drain past the source, gate on
     - 0.58%
     - 0.62%
     - 4.8%
     - 0.0003% (gate)
   * - 7 nfet, drain 0.27 um², 2.1 um
     - 0.38%
     - 0.78%
     - 0.72%
     - 0.0040%
   * - 8 nfet of the extracted inverter, source
     - 0.32%
     - 0.70%
     - 0.88%
     - 0.0045%
   * - 9 pfet of the extracted inverter, drain
     - 0.61%
     - 1.6%
     - 1.7%
     - 0.0009%

The test holds the current within 0.2 V of the rails to 1% and the charge to 0.1%, a fifth and a fiftieth of the solver's 5% bound on times. The 0.86% of ramp 5 is the lag in the series resistances, which no step removes.

``DeviceTablePoints`` compares the interpolated grid, with the bare junctions added, with ngspice operating points at 300 random points (seed 2024) over the whole table. Errors are taken against the largest value of each quantity on the grid points between the rails. Since the grid reaches 0.8 V past the rails, the points with a terminal more than 0.6 V past a rail are judged apart under the same bounds. Within 0.6 V of the rails every bound holds. In the band beyond, the source and bulk currents miss 0.1 % (nfet 0.154 % and 0.175 %, pfet_hvt 0.300 % and 0.300 %), because the junction current there is exponential in the inner voltage that the grid interpolates. That band stands on ``signoff/pending`` as ``zulu:test:device_table_forward_band``, and the test shows it as a skip.

Choosing the step
~~~~~~~~~~~~~~~~~

The step was chosen from the points and ramps at four steps, set by ``ZULU_TABLE_STEP`` in the test bench (commit 2a12560). The sweep times are those of the table session alone in ngspice-45, each run on a core of its own beside the two reference sessions.

.. list-table::
   :header-rows: 1

   * - Step
     - Grid
     - Sweep
     - Points, current
     - Points, charge
     - Ramps, current
     - Ramps, charge
   * - 0.15 V
     - 21³
     - 10.3 s
     - 0.44%
     - 0.85%
     - 1.9%
     - 0.36%
   * - 0.1 V
     - 31³
     - 12.4 s
     - 0.18%
     - 0.61%
     - 1.1%
     - 0.050%
   * - 0.075 V
     - 41³
     - 15.1 s
     - 0.069%
     - 0.42%
     - 0.86%
     - 0.072%
   * - 0.05 V
     - 61³
     - 23.4 s
     - 0.022%
     - 0.17%
     - 0.86%
     - 0.033%

The points test bounds current at 0.1% and charge at 0.5%. Steps of 0.15 V and 0.1 V fail both tests, and 0.075 V passes with its points' charge near the bound. The tables use 0.05 V. On one core (``taskset -c 0``) the session for the nfet and the pfet_hvt took 25.1 s, about 10 s of it loading the models (commit 2a12560).

.. list-table:: Points at 0.05 V, worst of 300 (commit 683e962)
   :header-rows: 1

   * - Quantity
     - nfet (296 uA, charges 1.76 / 0.671 / 0.671 / 0.974 fC)
     - pfet_hvt (134 uA, charges 2.25 / 0.761 / 0.761 / 1.69 fC)
   * - drain current
     - 0.022%
     - 0.0092%
   * - source current
     - 0.022%
     - 0.0091%
   * - bulk current
     - 0.0001%
     - 0.0004%
   * - gate charge
     - 0.023%
     - 0.014%
   * - drain charge
     - 0.15%
     - 0.063%
   * - source charge
     - 0.14%
     - 0.036%
   * - bulk charge
     - 0.17%
     - 0.026%
   * - inner drain voltage
     - 0.008 mV
     - 0.011 mV

The tests read the sky130 tables from one folder that every test process shares (``zulu_device_table_test_tables`` in the system's temporary folder), so only the first process sweeps them. The ramps and the operating points run only in the tests that need them. The device table tests took 35 s under ``ctest -j2`` on two cores with the tables in place, and 63 s when the first test swept them (commit ea65d28).

Transient integration
---------------------

You build a ``Circuit`` (``src/solver/circuit.h``) from named nodes, with ``0`` as ground. It holds resistors, grounded or coupling capacitors, voltage sources that are constant or piecewise linear between two nodes, and elements with their node lists. A node is added by the first part that names it, and every part checks its values when it is added. The unknowns are the node voltages and one current for each voltage source, so that the current and charge a source delivers (for example into a cell's input) can be read. A source's current is the current it delivers into its plus node, the negative of SPICE's ``i(V)``.

``transient()`` (``src/solver/transient.h``) starts from the operating point at t = 0 and records every accepted time point, the voltages of the probed nodes, the currents and charges of the probed sources, and its counts. A circuit of up to 24 unknowns is solved by Eigen's dense LU and a larger one by its sparse LU, whose pattern is analysed once a run. A linear circuit keeps its factorisation while the step stays the same.

The operating point is solved with gmin (1 pS) from every node to ground, so a node reached only through capacitors starts at 0 V. Gmin is not applied in the transient. When Newton does not converge from 0 V, gmin steps down from 1e-2 S to its set value, and then the sources step up from zero. Each solve of a stepping starts from the last one that converged, and its stride shrinks after a failure and grows after a success.

Charges, not capacitances, are integrated. The charge of every node is summed from its capacitors and the terminal charges of its elements, and a trapezoidal step gives the node's charge current as 2 (q − q\ :sub:`prev`) / h − i\ :sub:`prev`. Charge is therefore conserved up to the Newton residual, and the charge of a source is its current integrated by the rule of each step, so it matches the node charges exactly.

Every corner of a source's waveform and the stop time are breakpoints. A step that reaches a breakpoint is set to end exactly on it, and a step that would leave less than a quarter of itself before one is halved. Each breakpoint, and t = 0, starts a segment with two backward Euler steps, which do not carry the previous charge current across the corner, so the trapezoidal steps that follow do not ring. The first step of a segment is a tenth of the last step, or of the gap to the next breakpoint when that is shorter. The step never exceeds the maximum step you give, or stop / 50 when you give none. You can also give a window with a smaller maximum step of its own (``fine_from``, ``fine_until``, ``fine_step``), whose ends are breakpoints. A cell stage uses it for the input ramp.

The local truncation error of each node's charge is estimated by divided differences over the points of the segment alone, because the charge derivatives jump at a breakpoint. It is h\ :sup:`3` q''' / 12 for a trapezoidal step and h\ :sup:`2` q'' / 2 for a backward Euler step. A step is accepted when every node's error is at most C (reltol V + vntol) + chgtol, where C is the node's capacitance and V the largest node voltage of the run so far. Nodes that voltage sources tie to ground are not judged, because their voltage is exact and their charge error goes into the source's current. The first step of a segment can only be judged once the second has been taken, so the second step judges both, and when the first fails the segment starts again with a shorter first step. After every judged step the next one is 0.9 (tolerance / error)\ :sup:`1/(order+1)` times the step, from 0.1 to 2 times, and a rejected step is retried at that size.

Each time point is solved by Newton from a linear extrapolation of the last two points. A solve has converged when its last update moved every node by at most reltol times its voltage plus vntol and every source current by at most reltol times the current plus abstol, and every node's residual current is at most reltol times the largest current into it plus abstol. At least one update is taken, so a linear circuit is solved exactly. An update that moves a node not held by a source by more than 0.5 V is scaled down to 0.5 V. Once the sources' rows are met within reltol, the update of the free nodes is halved while their residual grows, and the nodes that sources hold keep their full update. A source's row is met within reltol before it is met exactly, and when the whole update was halved, the input's last move of 0.9 mV at the start of nand2_8 A-Y-rise's ramp (TR 516 ps) was halved away at every update and Newton never converged (``SolverStage.Nand8RampStartConverges``). An element that is asked outside its range throws ``ElementRange``, and a Newton trial that meets one is halved like one whose residual grows, and a solve whose start lies outside fails. A Newton iterate or a predicted point can stray past a device table while the solution stays inside it, as from 0 V the 0.5 V updates of ``OperatingPoint.IterateOutsideAnElementIsHalvedBack`` reach 1 V on the way to 0.658 V. When a solve fails, the step is halved and the point solved again, and the error that ends a run names the last element asked outside its range.

Every limit is a count. A run that reaches one throws ``zulu::Error`` with one line that names the limit and the time, for example ``transient: Newton did not converge in 8 iterations at t = 2.696e-11 s``.

.. list-table::
   :header-rows: 1

   * - Limit (setting)
     - Default
     - Counts
   * - ``newton_iterations``
     - 50
     - Newton updates of one solve in the transient
   * - ``dc_iterations``
     - 100
     - Newton updates of one operating point solve
   * - ``damping_halvings``
     - 8
     - halvings of one update while the residual grows, after which the update is taken
   * - ``step_halvings``
     - 10
     - halvings of the step at one time point after failed solves
   * - ``gmin_steps``
     - 50
     - solves of gmin stepping
   * - ``source_steps``
     - 50
     - solves of source stepping
   * - ``max_steps``
     - 200,000
     - accepted steps
   * - ``max_rejections``
     - 20,000
     - steps rejected on truncation error, a restarted segment included

The tolerances are reltol 1e-3, vntol 1 µV, abstol 1 pA and chgtol 1e-20 C.

Tests
~~~~~

``tests/transient_test.cpp`` builds its nonlinear elements in the test: a square-law MOSFET with linear gate, overlap and drain junction capacitances, an exponential diode with junction charge, and a cubic current with a negative slope. The figures below are from the run of commit 6be8e5b.

.. list-table::
   :header-rows: 1

   * - Test
     - Checks
     - Result
   * - ``RcRampAgainstHandCalculation``
     - 1 kΩ and 100 fF driven by a 100 ps ramp, every point against the exact ramp response, within 5 reltol
     - 1.44 mV at reltol 1e-3. At reltol 1e-5 it is 0.075 mV, over 0.05 mV, and stands on ``signoff/pending`` as ``zulu:test:transient_rc_tight_reltol``, because the truncation error is held per step and the error grows with one sign over the 31 steps of the ramp
   * - ``RcPiAgainstTwoPoleHandCalculation``
     - far end of an RC pi against its two-pole ramp response, within 5 reltol
     - 0.69 mV
   * - ``LadderDenseAndSparseAgree``
     - a 40-section RC ladder with a coupling capacitor, sparse and dense LU, and its settled charge
     - within 1 nV at every point
   * - ``ChargeOfACapacitorDivider``
     - a floating node between two capacitors divides the input exactly, and the charge drawn is the series capacitance times the swing
     - 2.16 fC, to 1e-12 of it
   * - ``ChargeAcrossACouplingCapacitor``
     - a floating node coupled to an RC node keeps its charge, and the charge drawn equals the charge added on the driven side
     - 4.3e-30 C of change
   * - ``ChargeOfANonlinearFloatingNode``
     - the same with a nonlinear junction charge on the floating node
     - 3.2e-25 C of change with 3 fC moved
   * - ``BreakpointsLandedAndStepLimitKept``
     - every corner of a waveform is a time point, exactly, and no step exceeds the maximum
     - passed
   * - ``NoRingingAfterABreakpoint``
     - a source driving a capacitor directly delivers C dV/dt plus the resistor's current at every point, to 1e-9 of it
     - passed
   * - ``JudgesTruncationErrorAtTheLimit``
     - ``judge_step`` on cubic and quadratic charges, at 1.001 and 0.999 of the tolerance, and the next step
     - rejected and accepted
   * - ``NewtonAtAndJustPastItsLimit`` (transient and operating point)
     - a 1 ps ramp into a resistor and diode, and the diode's operating point, at the largest count of updates the case needs and one less
     - 9 and 5 updates pass, 8 and 4 fail with their message
   * - ``StepHalvingsAtAndJustPastTheirLimit``
     - the diode ramp at 3 updates a solve, rescued by halved steps, at the most halvings it needs and one less
     - 2 pass, 1 fails
   * - ``StepAndRejectionLimits``
     - accepted and rejected steps of the diode ramp, at their counts and one less
     - 117 and 8 pass, 116 and 7 fail
   * - ``GminSteppingAtAndJustPastItsLimit``
     - −2 V through 1 kΩ into the cubic, where Newton from 0 V wanders about +0.8 V, against the root of x³ − 2x + 2
     - 13 gmin solves reach −1.76929 V, 12 fail
   * - ``SourceSteppingAtAndJustPastItsLimit``
     - the diode's operating point at 3 updates a solve
     - 33 source solves pass, 32 fail
   * - ``InverterStepAgainstHandDelay``
     - an inverter of two square-law devices, with no Miller charge or channel modulation, on a 1 fs input step, against the saturated and linear discharge of its output
     - 74.399 ps against 74.393 ps, within 0.2 ps
   * - ``InverterAgainstFineReference``
     - the inverter with Miller charge on a 100 ps ramp, at TR / 50, against the engine at reltol 1e-6 and 0.05 ps, at 10 %, 50 % and 90 % of VDD, its overshoot and the charge its input delivers
     - at most 0.027 ps apart
   * - ``InverterDenseAndSparseAgree``
     - the inverter with dense and sparse LU
     - within 1 nV

The inverter of ``InverterAgainstFineReference`` (5 unknowns) takes 209 steps, none rejected, and 374 Newton updates over 400 ps. Pinned to one core of the shared 8-core machine, it took 1.9 µs a step at best and 4.2 µs in the median of 15 runs of the test, each timing 20 runs of the stage. The table-driven devices will add their interpolation to every evaluation of the devices, one for each Newton update and one more for each solve.
