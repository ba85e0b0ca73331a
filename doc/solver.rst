Own solver
==========

The own solver integrates one cell stage, or an RC net, with modified nodal analysis. Devices enter it through the element interface of ``src/solver/element.h``, which gives the currents and charges at an element's terminals with their derivatives by the terminal voltages. The transient engine knows nothing of device tables, so you can drive it with any element that keeps its currents and charges summing to zero.

Transient integration
---------------------

You build a ``Circuit`` (``src/solver/circuit.h``) from named nodes, with ``0`` as ground. It holds resistors, grounded or coupling capacitors, voltage sources that are constant or piecewise linear between two nodes, and elements with their node lists. A node is added by the first part that names it, and every part checks its values when it is added. The unknowns are the node voltages and one current for each voltage source, so that the current and charge a source delivers (for example into a cell's input) can be read. A source's current is the current it delivers into its plus node, the negative of SPICE's ``i(V)``.

``transient()`` (``src/solver/transient.h``) starts from the operating point at t = 0 and records every accepted time point, the voltages of the probed nodes, the currents and charges of the probed sources, and its counts. A circuit of up to 24 unknowns is solved by Eigen's dense LU and a larger one by its sparse LU, whose pattern is analysed once a run. A linear circuit keeps its factorisation while the step stays the same.

The operating point is solved with gmin (1 pS) from every node to ground, so a node reached only through capacitors starts at 0 V. Gmin is not applied in the transient. When Newton does not converge from 0 V, gmin steps down from 1e-2 S to its set value, and then the sources step up from zero. Each solve of a stepping starts from the last one that converged, and its stride shrinks after a failure and grows after a success.

Charges, not capacitances, are integrated. The charge of every node is summed from its capacitors and the terminal charges of its elements, and a trapezoidal step gives the node's charge current as 2 (q − q\ :sub:`prev`) / h − i\ :sub:`prev`. Charge is therefore conserved up to the Newton residual, and the charge of a source is its current integrated by the rule of each step, so it matches the node charges exactly.

Every corner of a source's waveform and the stop time are breakpoints. A step that reaches a breakpoint is set to end exactly on it, and a step that would leave less than a quarter of itself before one is halved. Each breakpoint, and t = 0, starts a segment with two backward Euler steps, which do not carry the previous charge current across the corner, so the trapezoidal steps that follow do not ring. The first step of a segment is a tenth of the last step, or of the gap to the next breakpoint when that is shorter. The step never exceeds the maximum step you give (the stage code ties it to TR / 50), or stop / 50 when you give none.

The local truncation error of each node's charge is estimated by divided differences over the points of the segment alone, because the charge derivatives jump at a breakpoint. It is h\ :sup:`3` q''' / 12 for a trapezoidal step and h\ :sup:`2` q'' / 2 for a backward Euler step. A step is accepted when every node's error is at most C (reltol V + vntol) + chgtol, where C is the node's capacitance and V the largest node voltage of the run so far. Nodes that voltage sources tie to ground are not judged, because their voltage is exact and their charge error goes into the source's current. The first step of a segment can only be judged once the second has been taken, so the second step judges both, and when the first fails the segment starts again with a shorter first step. After every judged step the next one is 0.9 (tolerance / error)\ :sup:`1/(order+1)` times the step, from 0.1 to 2 times, and a rejected step is retried at that size.

Each time point is solved by Newton from a linear extrapolation of the last two points. A solve has converged when its last update moved every node by at most reltol times its voltage plus vntol and every source current by at most reltol times the current plus abstol, and every node's residual current is at most reltol times the largest current into it plus abstol. At least one update is taken, so a linear circuit is solved exactly. An update that moves a node not held by a source by more than 0.5 V is scaled down to 0.5 V, and once the sources' rows are met, an update is halved while the node residual grows. When a solve fails, the step is halved and the point solved again.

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
