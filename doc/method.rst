Method
======

zulu characterises each timing arc of a cell from a few ngspice runs. It fits a model of the output node to them, marks the part of the input transition and load plane (TR, Cl) where the model holds, checks it at points that neither the fit nor the region ever saw, and writes the Liberty from the model inside that region and from direct runs outside it. This page describes the method as built for the inverter sky130_fd_sc_hd__inv_2 and for the two-device nMOS stack of sky130_fd_sc_hd__nand2_1 and nand2_8. NOR2 by duality, the own solver and the other cells stand on ``signoff/pending``.

The method follows the reference *Thesis abstract: analytical timing models of the CMOS inverter and the 2-input NAND gate for ECSM characterisation* (abstract). Only the abstract is available, so its equations cannot be cited and the model below is built from its description.

Steps of a run
--------------

``zulu characterise`` runs these steps for one corner and the plain kit netlists, and writes every result under ``build/work/plain/CORNER/``.

.. list-table::
   :header-rows: 1

   * - Step
     - Reads
     - Writes
   * - header
     - the kit Liberty of the corner
     - thresholds, slew derate, units, operating conditions, voltage map, driver waveform, the cell's index values
   * - netlist
     - the kit SPICE netlist
     - merged devices, inputs, output, function, arcs with their stack position
   * - plan and simulate
     - ``decks/arc.sp``, ``decks/point.sp`` and, for a stack, ``decks/stack_charge.sp``
     - ``CELL/measurements/ARC.csv`` (fit and region runs), the stack node's capacitances
   * - fit and region
     - the fit and region runs
     - ``CELL/models/ARC.model``, ``CELL/regions/ARC.region``
   * - held-out
     - the region and seed 1
     - ``CELL/heldout/ARC.csv``, the verdict of each arc
   * - tables and liberty
     - models, regions, direct runs outside the regions, ``decks/pincap.sp``, the kit LEF
     - ``build/lib/plain/CORNER/zulu_CORNER.lib`` and its sample, ``misses.txt`` (and ``CELL/misses.txt``), ``report.txt``

An arc is named ``PIN-OUTPUT-EDGE`` by its output edge, for example ``A-Y-fall``.

Each step is a source file of its own in ``src/flow/`` (``plan.cpp``, ``fit.cpp``, ``region.cpp``, ``heldout.cpp``, ``tables.cpp``, ``liberty.cpp``), and ``characterise.cpp`` runs them in this order for each cell. The results are written into a staging folder and moved into place when the run has finished, so an interrupted or failed run leaves those of the last good run. A model or region file starts with the cell, arc, corner, variant, supply and output edge, and ends with the line ``end``. ``zulu query`` and the held-out bench refuse a file that names another cell, arc, corner, variant, supply or edge, that holds a number that does not parse completely, or that lacks its last line.

Measurements
------------

One ngspice process serves one batch, which holds every point of one cell and step for one worker, so that the device models are read once a batch. Each point sets its parameters with ``alterparam`` and ``reset`` and runs one transient with one thread. The input is the header's driver waveform, a straight ramp whose full swing lasts TR / (slew upper − slew lower) × slew derate, after a settling time of 100 ps.

The decks load the device models from the process corner's section of the kit's ``libs.tech/combined/sky130.lib.spice`` (``tt``, ``ss`` or ``ff``, the first part of the corner's name). They keep the section's ``.param`` lines and the files that it includes from ``continuous/``: the FET, resistor and capacitor parameters of the corner, the global models and the FET, BJT, diode, resistor and capacitor models. The section's other files (``corners/`` and ``rescap/``) hold the legacy discrete devices, the RF FETs, vpp capacitors, SONOS and SRAM cells, which no cell of the library instantiates. Reading them took most of each session. One inv_2 deck (a 50 ps ramp into 1 fF, one thread, a transient to 400 ps, ngspice-45) ran three times each way at commit c82d1c7, in 11.2 s to 11.5 s with the whole section and in 0.51 s to 0.56 s with its ``continuous/`` files, and the 10 % and 50 % delays agreed to all seven printed digits. ``CornerModels.ChosenFilesAgreeWithTheWholeSection`` runs one point of inv_2 A-Y-fall and of nand2_1 B-Y-fall both ways, and every TCP, the slew and the overshoot time agree to 1e-6 of their value. A corner whose section is missing, or names a file that cannot be read, fails with the corner's name. A netlist that names a device these files do not define fails its run with ngspice's message and the cell's name, and no figure is written. The benches under ``signoff`` still load the whole section through ``$SIGNOFF_HEADER``, so every held-out and solver figure there is a comparison with the kit's full models.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - TCP(v)
     - time at which the output crosses v × VDD on its edge, from the input crossing its threshold, for v from 0.1 to 0.9 in steps of 0.1 and every threshold of the header
   * - delay
     - TCP at the header's output threshold
   * - slew
     - TCP(upper) − TCP(lower) of the header's slew thresholds, made positive for either edge and divided by the slew derate
   * - overshoot time
     - time at which the output, pushed past its start rail by the Miller coupling, crosses that rail again, searched from the start of the edge. An excursion under 1 mV counts as none, in the runs and in the models alike
   * - overshoot peak
     - largest excursion past the start rail, reported and not gated
   * - pin capacitance
     - charge into the input over one swing divided by VDD, at the middle index transition and the least index load

A run fails, with its reason and no value, when a crossing is missing, when the output or an inner node is still moving before the edge (levels at 50 ps and 100 ps differ by more than 1 % of VDD), or when the output is not within 1 % of its final rail at the stop time. The stop time is the end of the ramp plus 2 × (2.3 + 2 × 1.4) RC + 20 ps, where R is a per-micrometre estimate of the pulling path and C the load plus about 1 fF/µm of the cell's device width. A run that has not settled is repeated with the tail doubled, at most three times.

Inverter stage model
--------------------

The output node obeys

   (Cl + CO + CM) dV/dt = CM dVin/dt − Ipull(Vin, V) + Ioppose(VDD − Vin, VDD − V)

where CM is the Miller capacitance from input to output, which gives the overshoot, CO the cell's own output capacitance, Ipull the device that switches on and Ioppose the device that switches off (its short-circuit current while the input crosses its range, and its reverse conduction during the overshoot). A rising output is the same equation with every voltage mirrored about VDD / 2.

Both devices follow the alpha-power law I = K Vov^α (1 + λ Vds) in saturation, with VDSAT = Kv Vov^(α/2) and the usual parabolic linear region below it. The overdrive Vov is a softplus of Vgs − VT + η Vds with width S, so that the current falls off smoothly below threshold and the threshold drops with drain voltage. Each edge has its own K, VT, α, Kv, λ, S and η for both devices, and CO and CM.

The node equation has no closed form while the ramp, the saturated pull current and the Miller current overlap, so it is integrated: 200 fixed TR-BDF2 steps across the ramp, with crossings found by cubic Hermite interpolation, and after the ramp a fixed Gauss-Legendre quadrature of C / I over the output voltage. The physical form alone left fit residuals near 1 and misses of up to 11 times the bound on a dense grid, so each TCP and the overshoot time also carry a correction a + b ln(TR / 1 ps) + c ln(Cl / 1 fF). The corrections are fitted on the same points and written with the other coefficients.

The fit is Levenberg-Marquardt on Eigen, at most 60 steps, minimising the signed error ratios of every TCP, the slew and the overshoot time at the 9 fit points. It starts from device parameters estimated at the middle fit point (drive current from its slew) and from the slew against load of the fastest points (own capacitance), and holds the shape parameters loosely near that start, because 9 points cannot fix them alone. The corrections are solved by linear least squares at each step.

Stack stage model
-----------------

A NAND2 arc has two nMOS devices in series between Y and VGND, with the stack node X between them. The netlist step finds which device the pin drives by walking the path from Y to the rail. In nand2_1 and nand2_8, A drives the device next to Y (upper, case 1) and B the device next to VGND (lower, case 2). The fall arcs are pulled down through the stack. The rise arcs are pulled up by the pMOS of the pin, with the other pMOS off, while the stack opposes them through the device that turns off. Both edges use the same stage with two node charges:

   d/dt [(Cl + CO) Y + CM (Y − Vin) + Cch Vov,p(VDD − Vin)] = Ip(VDD − Vin, VDD − Y) − Iupper

   d/dt [CX X + CXg (X − Vin)] = Iupper − Ilower − gmin X

The gate of the switching device follows the input and the other gate sits at VDD. Cch Vov,p is the share of the pMOS channel charge that Y holds, with Vov,p the pMOS overdrive of the alpha-power law below. It leaves through Y as the input turns the pMOS off, and it stops once the pMOS is off, before the ramp ends. Both series devices share one alpha-power law, because they are of the same kind and size in both cells. The upper device sees the body effect of its source, the lower of X and Y, as a rise of its threshold by γ (√(0.8 V + Vsb) − √0.8 V). Ip is the pMOS of the pin with its own law. gmin (1 pS) keeps X defined when both series devices are off.

Before the edge, Y sits at its rail and X where the upper and lower currents balance. In case 1 before a fall that is the rail, and in case 2 it is about VDD less a threshold (1.41 V in nand2_1 at tt in ngspice). Case 2 must discharge CX through the lower device before Y moves, and case 1 shares the charge of Y with X as the upper device turns on, which shows as a bump on X. The report gives the bump that ngspice measured over each arc's runs.

CX and CXg start from the cell's devices as ngspice sees them (``decks/stack_charge.sp``, one ngspice run a node). With every gate at its level, Y held at its rail and X held at its operating point, X is stepped by 10 mV at the arc's start state and at its end state, and the charge it takes, less the conducting current, gives its capacitance at each. The mean of the two is X's whole capacitance, and a 10 mV step of the switching gate at the middle state (gate and Y at VDD / 2) gives the coupling CXg. CX starts at the whole capacitance less CXg. These figures hold the channel charge of both devices, which the junction and overlap capacitances of the operating point leave out. The operating point's sums, which the model file keeps as a comment, came to 0.63 fF on nand2_1 A-Y-fall against 1.14 fF by charge, and with the sums as starts nand2_8 A-Y-fall reached a coverage of only 0.333 in the ``make characterise`` run of commit eb79689. In ``StackNode.ChargeAgreesWithAcAtTheStepMiddle`` an AC run with X 5 mV above its end-state level gave 1.303 fF against 1.307 fF from the step. The fit may move CX, held loosely towards its start, while CXg is held a hundred times more tightly (see *Ramp's end* below). Both starts are written to the model file as ``stack_cap_netlist`` and ``stack_coupling_netlist`` with the fitted values as coefficients.

A cell can hold two stacks in parallel. The pull-down of a21oi_2 has X10 over X0 with the node a_114_47# and X11 over X9 with a_285_47#, and A1 or A2 switches both stacks at once. The netlist step then lists the inner node of every parallel path once, sorted by name, and each node is measured as above. The figures of all nodes are added, so CX and CXg describe the parallel stacks as one. A stack is refused when its nodes' free levels at the start or end state spread over more than 5 mV, half the charge step, because the sum would then mix capacitances taken at different biases. On a21oi_2 A1-Y-fall the two nodes together gave 2.277 fF and 0.734 fF of coupling, twice the figures of a_114_47# alone to nine digits (``StackNode.A21oi2TwoNodesSumTwiceOne``). The pull-ups of a21oi_2 and nor2_4 have a single node (a_27_297#) that every parallel path shares. Every node is probed in the arc runs, and the bump of a run is the largest over its nodes.

The charges are integrated with TR-BDF2: 200 equal steps across the ramp, then steps that grow by 3 % each until every threshold and the overshoot return are crossed, at most 2,000. Each step solves both nodes by Newton, with every update limited to 0.1 VDD and halved while it does not lower the residual. An update below 1e-7 VDD ends the solve, and a step that does not converge in 100 iterations fails the point. The time steps depend on the ramp alone, so the crossings move smoothly with every parameter. A fit and a prediction end the run once every crossing and the overshoot return are found, even inside the ramp. Only the stack node's bump, which the report compares with ngspice, needs the whole ramp.

The fit is the inverter's, with 20 physical parameters and the same corrections. Shape parameters and γ are held towards their start with a weight of 0.1 instead of 0.5, because the stack's arcs reached their light loads only so. CO and CM start from their ngspice charge values (see *Measured stage figures* below) and are held towards them with a weight of 0.25, as CX is, and CXg is held with a weight of 10. A CM that measured zero (the A2 arcs of a21oi_2, whose pin gates no finger at Y) starts at the floor and is not held. Where the lone device turns on, Cch starts from the mean of its two ngspice values and is held towards it with the same weight of 0.25. Where it turns off, Cch starts at a tenth of the self-capacitance estimate and is not held. The fit runs from five starts of γ and of the series drive, at most 150 steps each, and keeps the one with the least sum of squared ratios at the fit points, because the stack's fits end in different minima from different starts. The arcs of a cell are fitted on parallel threads, and the log gives each arc's fit time, its Levenberg-Marquardt steps and how many of its starts ended within 1 % of the kept parameters in every figure (``fit time:``). In the ``make characterise`` runs of commits f3db9b0 and efccc65 that was one of five on every stack arc.

The Jacobian of the fit comes from sensitivities. Every parameter carries its derivative through the device laws, and after each Newton solve the gradient of both node voltages follows from the same 2 x 2 matrix that the solve ends on. A crossing's gradient comes from the cubic Hermite segment it lies on. ``StackModelGradient.EveryParameterAgainstCentralDifferences`` compares the 50 % crossing's derivative in each of the 20 parameters with a central difference, and all agree to within one unit of the fifth printed digit. ``StackModelGradient.EveryCrossingInsideAndAfterTheRamp`` does the same for every crossing and the overshoot time of both cases and both frames, at a ramp that the output finishes inside and one it finishes after. Each start first runs until a step gains less than 1e-4 of its cost. The two starts with the least sum of squared ratios then carry on, with the damping where they stopped, until a step gains less than 1e-6, so a carried start ends where it would have ended without the screen. The other three keep their screened parameters and can still win. An offline harness outside the repository refitted the 22 stack arcs of the five default cells from the saved fit runs of the build of commit 03e6f44. The cost after each step of each start showed that the start kept by the unscreened fit was among the two best of the screen on every arc, and the screened refit gave every arc the coverage of that build on its own region runs.

``scripts/fit_benchmark.sh BUILD CORE`` refits the four stack arcs of nand2_1 on one core from the saved fit runs of a build and prints each arc's seconds and steps.

The rise arcs take the stack stage rather than the inverter stage. Fitted as inverters, the nand2_1 rise arcs reached coverages of only 0.444 (A-Y-rise) and 0.222 (B-Y-rise), because in B-Y-rise X charges through the upper device as Y rises and adds to the load.

Ramp's end
----------

Every current that the input's slope drives stops when the ramp ends: the Miller current into Y, the coupling into X and the lone device's channel charge if that device is still on. A TCP that the edge crosses near that moment therefore bends in TR, in ngspice and in the model alike, and the bend is only as sharp as those currents are large.

On nand2_8 A-Y-fall the model of commit 3147793 turned back there. Along a line of 36 ngspice runs at Cl 0.5 fF and TR 30 ps to 65 ps, its TCP 0.1 rose to 33.82 ps at TR 42 ps and fell to 32.84 ps at TR 52 ps, while ngspice rose smoothly from 30.67 ps to 32.09 ps, a ratio of 1.57 at 42 ps inside the region. That fit held CO at its floor of 1e-21 F, CX at 22.9 fF and CXg at 13.4 fF, against 6.17 fF and 2.94 fF from ngspice charge. Its stack node rose 0.549 V at TR 2.5 ps and Cl 0.5 fF, where ngspice's rose 0.345 V (the bump of that region run), so the coupling current into X was several times that of the cell and stopped at once with the ramp. The fit had found two minima. An offline harness outside the repository refitted the arc from its saved fit runs and judged each start on the arc's region runs. Three of the five starts ended with CXg near 2.5 fF at a sum of squared ratios of 0.52 and a coverage of 0.333, and two with CXg 13.4 fF at 0.158 and 0.667, which the fit kept. Holding CX and CXg at their charge values removed the turn, but the refit then missed the overshoot time at TR 178 ps and Cl 0.5 fF (ratio 1.74) and its coverage fell to 0.333.

The inflated coupling stood in for charge that the stage did not carry. Before a fall the pMOS of the switching pin conducts with Y at its drain, and its channel charge leaves partly through Y as the input turns it off. That charge follows the input only while the pMOS is on. The stage now holds it as Cch Vov,p in Y's charge, and CXg is held at its ngspice charge value with a weight of 10. With both, the ``make characterise`` run described under Results fitted CX at 6.68 fF, CXg at 2.94 fF, CO at 5.68 fF and Cch at 7.44 fF per volt, with CM at its floor. Its stack node rose 0.347 V at TR 2.5 ps and Cl 0.5 fF. The same line of 36 runs, a fixed case in ``tests/cases/ramp_end/`` that the flow check reruns in ngspice, gave a worst ratio of 0.558 (TCP 0.1 at TR 36 ps), with every point inside the region, which now has a coverage of 0.556. The same Cch term serves every stack arc, whichever device turns on or off.

``scripts/ramp_end_lines.sh`` looks for the same turn on the other stack arcs. For each arc it takes the least load of the region's outline at which the model's last crossing (TCP 0.1 of a fall, TCP 0.9 of a rise) meets the ramp's end inside the region, and runs 36 points in ngspice from 0.83 to 1.8 times that TR. The table gives its run on the results of the ``make characterise`` run described under Results. No line reached 1.

.. list-table::
   :header-rows: 1

   * - Arc
     - Cl (fF)
     - TR where the last crossing meets the ramp's end (ps)
     - Points inside the region
     - Worst ratio
   * - nand2_1 A-Y-fall
     - 0.5
     - 45.3
     - 36
     - 0.361
   * - nand2_1 A-Y-rise
     - 0.5
     - 80.7
     - 36
     - 0.206
   * - nand2_1 B-Y-fall
     - 0.5
     - 51.2
     - 36
     - 0.485
   * - nand2_1 B-Y-rise
     - 0.5
     - 110
     - 29
     - 0.304
   * - nand2_8 A-Y-fall
     - 0.5
     - 33.9
     - 36
     - 0.557
   * - nand2_8 A-Y-rise
     - 0.5
     - 60.3
     - 36
     - 0.338
   * - nand2_8 B-Y-fall
     - 0.5
     - 42.2
     - 36
     - 0.429
   * - nand2_8 B-Y-rise
     - 0.5
     - 89.3
     - 36
     - 0.342
   * - nor2_4 B-Y-fall
     - 0.5
     - 21.8
     - 36
     - 0.377

On nor2_4 A-Y-fall, A-Y-rise and B-Y-rise the last crossing does not meet the ramp's end inside the region at any load of its outline, so no line was run. These three arcs miss their coverage and are left out.

Pull-up stacks
--------------

A pMOS stack uses the same stage with every voltage measured from VDD. The input, Y and X are taken as VDD − v, the thresholds move to (1 − v) × VDD, and the two series devices and the lone nMOS get alpha-power laws of their own in that frame, so the 19 parameters and their starts are those of the nMOS stack. In nor2_4, B drives the pMOS next to Y (case 1) and A the one next to VPWR (case 2), with the stack node a_27_297#. In a21oi_2, B1 drives the pMOS next to Y (case 1) over the A1 and A2 pairs, and A1 or A2 drives the lower device (case 2) of the output's rise, with B1 on above it. The stack's lower device takes one law whether one or both of the A1 and A2 pairs conduct below B1. ``Duality.ReflectedNandStackGivesTheMirroredEdge`` shows that a stage read as a pMOS stack gives the mirrored edge of the same stage read as an nMOS stack, and ``Duality.NorStackFitAgainstItsReflectionAndNgspice`` checks the fit of nor2_4 A-Y-rise in both readings against one ngspice run, where the unswapped frame and the other case miss by far.

The arcs of a lone device (the falls of nor2_4 and the B1 falls of a21oi_2) take the stack stage of the opposing network, as the NAND2 rise arcs do. The inverter stage was tried on them as well. Its fits of nor2_4 B-Y-fall and of a21oi_2 B1-Y-fall in the states 00 and 01 gave a capacitance that is not positive, and in state 10 it reached a coverage of 0.111 against 0 for the stack stage, so the stack stage stays for all of them.

In the A1 and A2 arcs of a21oi_2 both networks are series stacks, while the stage's opposing network is one device. The B1 arcs in the state (A1, A2) = (1, 0) also carry the two nMOS stack nodes on Y through A1, which charge only up to about 1.41 V. Both are left to the fitted parameters and corrections of each arc and state.

nor2_4 B drives the pMOS next to Y, and its rise missed mostly on the overshoot time, at excursions of 1 mV to 15 mV for TR of 178 ps and above, in the runs that the plan's section on complex gates reports. The free fit of commit bb5fe55 left CM of B-Y-rise at its floor of 1e-21 F and put the coupling into CO and Cch instead (2.72 fF and 2.80 fF/V), although a step of B at the middle state moves 2.56 fF of charge into Y. With CO, CM and CX held towards their charge values (commit f3db9b0) the fit kept a CM of 0.94 fF, the coverage of B-Y-rise rose from 0.333 to 0.667 at a held-out worst ratio of 0.406, and B-Y-fall kept its 0.667 at 0.524, so nor2_4 B passes on both edges. nor2_4 A-Y-fall, whose lone nMOS turns on, passed once its Cch was held too (commit efccc65). The netlist step also lists the inner nodes of both networks and the nodes that hang on Y through devices that are on (``tests/hanging_test.cpp``): both nMOS stack nodes of a21oi_2 in B1's state 10, and one node on every data arc of mux2i_1.

The stack stage carries the nodes that hang on Y as a third node H, whose figures are measured and never fitted. Its capacitance CH comes from the same charge steps as the stack node's (``decks/stack_charge.sp``), with the two nodes of a21oi_2 summed, and the switching gate must move no charge at H (at most 1e-18 F, the resolution of the printed charge). The joining fingers (X10 and X11, gated by A1) take their kind's law times their count, and conduct only while the lower of Y and H is below VDD less their threshold. H starts where the joint's current meets the leak of 1 pS that X also has. The model file gives ``hanging_cap_netlist``, ``hanging_gate_high_netlist`` and the joint's law (``joint_gain_netlist`` and the rest), all or none. With H, a21oi_2 B1 in state 10 reached coverages of 0.444 on both edges in a ``zulu characterise`` run of that cell on commit 68efe96 (0.222 and 0.111 without it), at held-out worst ratios of 0.700 (fall) and 0.424 (rise), so both still miss by one region cell. With Cch also held where the lone device turns on, the fall went back to 0.222 (held-out worst 0.708) and the rise kept 0.444 in the same run on commit 558cd17. A start of H at the free level that the charge run measures, in place of the balance with the leak, gave the fall 0.222 instead of 0.444 on the code of commit 68efe96 and was not kept. It was left in the code of commit efccc65 by mistake, and commit 558cd17 removed it, so the two state-10 rows of ``doc/stage_figures.rst`` come from that start, while every other arc is the same with either start. Every other arc of the cell gave the figures of the run without H. The off A2 fingers, which also pull on H, and the joint's body effect are not in the stage.

Measured stage figures
----------------------

Every arc's stage is also measured in ngspice before the fit, and the model file keeps each measured figure beside the fitted one with the suffix ``_netlist`` (``output_cap_netlist``, ``miller_cap_netlist``, ``channel_cap_netlist`` and ``channel_cap_mid_netlist`` for a stack, and one line per device figure, such as ``series_gain_netlist`` or ``pull_threshold_netlist``). A model file without one of them, with one that does not parse, or with a figure of the other stage kind is refused. The stack fit holds CO, CM and CX towards them. The device laws, Cch and the inverter's CO and CM stay free, for the reasons below.

The charges come from ``decks/stage_charge.sp``, one ngspice session an arc in the same pool as the stack node runs. Every inner net of the cell (every net that is not a port) is held by a source at its level in a free copy of the cell in the same state, as Y is held while X is stepped, because a free node charges through the devices that are on and lands in the result by an amount that depends on the window. CO is the charge of a 10 mV step of Y from its rail into the rails, less the conducting current, in the arc's start state and in its end state, and the file gives their mean. CM is the charge into Y over a 10 mV step of the pin at the middle state (pin and Y at VDD / 2). Both use the stack node's window with a time step of 0.1 ps. The lone device's channel share comes from a DC sweep of the pin from 0 to VDD in 50 mV steps, once with Y at its start rail and once with Y halfway. It is the change of BSIM4's drain charge ``qd`` of the lone fingers between on and off, which holds no overlap charge, divided by their overdrive ``vgsteff`` when on, in F per V as the stage's Cch. The two values differ where the lone device turns off (0.659 fF/V and 0.354 fF/V on nand2_1 B-Y-fall) and agree where it turns on.

Each device law is the stage's own law (softplus, DIBL, λ and VDSAT terms) fitted by Levenberg-Marquardt to the channel current of one finger of each kind over a grid of Vgs and Vds from 0 to VDD in 73 levels each, source and bulk at the rail, weighted in log current (``decks/device_law.sp``, one ngspice session a kind). The channel current is used rather than the drain terminal current, because ngspice's gmin of 1 pS across the drain junction sets a floor of about 0.9 pA at 0.9 V. A role's law is its kind's law with the gain times its conducting fingers in the arc's side state, so a21oi_2 B1-Y-rise pulls up through 4 µm below B1 in state 00 and 2 µm in states 01 and 10. A stack's pair takes one law at the geometric mean of its two places' gains, and where the lone network is itself a pair (a21oi_2 A1 and A2) the lone law is that of the place the pin gates. ``zulu laws`` prints the law of every role.

The tests compare the figures with second measurements: CO of inv_2 A-Y-fall at its start state with an AC run (2.4927 fF against 2.4936 fF), CM of nand2_1 B-Y-fall with ramps of B with Y and X held (0.3194 fF against 0.3197 fF), the channel charge with a hand calculation from the model card's oxide and the operating point's ``vgsteff`` at both Y levels, and a doubled window, which moved no capacitance by more than 0.21 %. The device laws meet ngspice's channel current within 2.5 % at a linear point, but miss by 6.1 % and 7.7 % at a saturation point and by 12.9 % and 12.3 % in subthreshold for nfet_01v8 and pfet_01v8_hvt, against 5 % and 10 %. Those four cases are listed misses on ``signoff/pending``. The law turns from exponential to power law more sharply than BSIM4, and the pfet's α ends at the stage's limit of 2.2.

The fit log and the kit tests also give the law's error in three regions of the sweep. They are split by Vgs against the turn-on voltage Von, the Vgs at which the current at Vds = VDD reaches 1e-3 of the full-drive current: weak below Von − 0.1 V, strong from Von + 0.2 V and moderate between. The kit tests at commit dbbf1f5 give these rms and worst values of ln(I_law / I):

.. list-table::
   :header-rows: 1

   * - Kind
     - Von
     - Weak
     - Moderate
     - Strong
     - Whole grid
   * - nfet_01v8, 0.65 µm
     - 0.581 V
     - 0.167 / 0.992
     - 0.162 / 0.825
     - 0.073 / 0.413
     - 0.123 / 0.992
   * - pfet_01v8_hvt, 1 µm
     - 0.663 V
     - 0.357 / 1.066
     - 0.439 / 1.192
     - 0.156 / 0.748
     - 0.291 / 1.192

Weights, a wider α limit and more starts were tried on the same two sweeps with a probe program built against commit bb5fe55. The setting was chosen on the sweep alone, before the check points were run, by the largest region rms over both kinds. That score leaves out the weak points below 0.1 V of Vds, where the law has no kT/q term, and a setting that left any figure at one of its limits was refused. Sixteen starts, tried with the uniform and the region weights at α limits from 2.2 to 5.0, ended at the same minimum as the four starts. Equal total weight for each region with α up to 4.0 scored best. It lowered the largest region rms of pfet_01v8_hvt from 0.44 to 0.27, with α at 3.43, but raised its strong-inversion rms from 0.156 to 0.268. At the check points it met nfet saturation (−4.5 %) and pfet subthreshold (−7.6 %), still missed nfet subthreshold (−12.3 %), and missed pfet saturation (−19.7 %) and pfet linear (+12.7 %). It was therefore not adopted, and the fit stays unweighted with α up to 2.2. A mobility term 1 / (1 + θ Vov) and a free exponent of VDSAT, added in the probe alone, left the largest region rms of pfet_01v8_hvt at 0.24 or more, so the form of the law rather than its weights sets these misses.

Holding the fit to these figures was tried on the five default cells with ``make characterise`` builds of branch ``stage-hold`` (commit deba9c2, whose switches chose what is held). Each hold pulls a figure towards its measured value on the fit's real line (the logarithm of a capacitance or of the current at full drive, the logistic of a shape figure), and Cch was bounded between its two measured values. Against the build without holds (16 of 24 edge-arcs passing, coverage summed over the arcs 12.44), every variant lost arcs on region coverage or in the fit:

.. list-table::
   :header-rows: 1

   * - Held towards the measured figures
     - Edge-arcs passing
     - Coverage summed over arcs whose fit ended
     - What broke
   * - laws, CO, CM and Cch, weights 1
     - 9
     - 8.89
     - inv_2 A-Y-rise region empty (fit residual 1.22), nand2_8 B-Y-rise region empty, a21oi_2 B1-Y-fall state 10 fit failed
   * - the same, weights 0.05
     - 11
     - 9.11
     - inv_2 A-Y-rise 0.111 and the rises of nand2_1 and nand2_8 at 0.111, nand2_8 B-Y-rise region empty, a21oi_2 B1-Y-fall state 10 fit failed
   * - CO, CM and Cch, weights 1, laws free as before
     - 8
     - 6.44
     - 10 stack fits found no start that could be evaluated at the fit points
   * - Cch alone, bounded
     - 15
     - 10.89
     - the fits of nand2_1 A-Y-rise, B-Y-rise and a21oi_2 B1-Y-fall state 10 found no start that could be evaluated at the fit points, nand2_8 A-Y-fall coverage 0.333, nor2_4 B-Y-rise region empty

Every variant that held Cch gave nor2_4 A-Y-fall and A-Y-rise coverages of 0.667 and 0.556, against 0.111 and 0.222 without holds. The stage as built folds into its figures what it does not carry: the series pair's two places as one law, the opposing pair of a21oi_2 as its gated place alone, the short-circuit current through a law fitted mostly below threshold, and the rise of the lone device's channel charge where it turns on (the NAND rises, whose Cch is fixed where its two values agree). The holds were then chosen on the region coverage of refits alone, without ngspice and without the held-out points. The fit step was rerun on the saved fit runs of the build of commit deba9c2 without holds, and each refit was judged on that build's region runs. Against the 12.44 of coverage summed over the 24 arcs:

.. list-table::
   :header-rows: 1

   * - Held towards the measured figures
     - Coverage summed
     - Arcs that lost coverage
   * - CO, CM and CX of the stack stage and of the inverter, weight 0.25
     - 13.56
     - inv_2 A-Y-rise 0.556 to 0.444
   * - CO, CM and CX of the stack stage, weights 0.25, 0.3 and 0.35
     - 13.67, 13.67 and 13.22
     - none at 0.25 and 0.3, nand2_8 A-Y-fall 0.556 to 0.333 at 0.35
   * - the same at 0.25, and Cch towards the mean of its two values at 0.1 or 0.25
     - 13.00 and 13.67
     - nand2_8 A-Y-fall 0.556 to 0.333
   * - the same at 0.25, and Cch at 0.25, 0.35 or 0.5 only where the lone device turns on (its two measured values within 5 %)
     - 14.11, 14.22 and 14.22
     - none, and nor2_4 A-Y-fall rose from 0.111 to 0.778
   * - the device laws at 0.1, capacitances and Cch free
     - 8.00
     - nine arcs, among them inv_2 A-Y-fall 0.667 to 0, and one fit that could not start

CO, CM and CX of the stack stage held with a weight of 0.25 were kept, the lower of the two weights that lost no arc (commit f3db9b0), and Cch is held with the same weight towards the mean of its two measured values where they agree within 5 %, that is where the lone device turns on (commit efccc65). Where it turns off the two values differ by about a factor of 2 and Cch stays free, because holding it there cost nand2_8 A-Y-fall its coverage. In the ``make characterise`` run of commit efccc65 every arc that passed at commit bb5fe55 still passed with at most one region cell less coverage (nand2_8 A-Y-rise 0.778 to 0.667 and nor2_4 B-Y-fall 0.667 to 0.556), the coverage summed over those arcs rose from 10.67 to 10.78, and nor2_4 A-Y-fall (0.778, held-out worst 0.295), A-Y-rise and B-Y-rise and a21oi_2 B1-Y-rise in state 01 passed as well, so nor2_4 is written to the Liberty whole. ``doc/stage_figures.rst`` gives every measured and fitted figure of that run beside the coverage and held-out worst of the run of commit bb5fe55. ``StackMinimum.StartsEitherSideEndAtTheKeptParameters`` refits nand2_8 B-Y-rise from starts on either side of its kept minimum, and the free laws end up far apart, so the stack fits still have more than one minimum. That case is a listed miss, and the other holds stay open on ``signoff/pending`` as ``zulu:part:stage_holds``.

Side states
-----------

B1 of a21oi_2 has three sensitising states of (A1, A2), 00, 01 and 10, and each is planned, fitted, judged and tabled as an arc of its own, named for example ``B1-Y-rise-A10-A21``. The Liberty gives each state's group ``when`` and ``sdf_cond``, and adds a default group from the slowest state of each edge, as the README describes. The groups of such a pin are written only when every state passed on both edges. A pin written with some of its states would be timed by STA with the others' delays, or not at all under case analysis.

``zulu refit`` reruns the fit step alone on the last good results, from the saved fit runs and the capacitances recorded in each model file, and replaces the model files only. The two planted stack faults use it, so that their models are judged at the held-out points of the clean region.

Point sets and the validity region
----------------------------------

The domain of an arc is a rectangle in log TR and log Cl. TR runs from 2.5 ps to the kit's largest index of the cell, and Cl over the kit's index.

.. list-table::
   :header-rows: 1

   * - Set
     - Size
     - Placement (fractions of each log range)
   * - fit
     - 9
     - 3 × 3 at 1/6, 1/2 and 5/6
   * - region
     - 16
     - 4 × 4 at 0, 1/3, 2/3 and 1
   * - held-out
     - 12
     - 8 uniform over the valid cells and 4 within 0.05 of the log range inside a side of the region's boundary, drawn from seed 1 and the region alone

The error ratio of a figure is ``|model − ngspice| / max(5 % of |ngspice|, 2 ps)``. A cell of the 3 × 3 grid between region points is valid when every TCP, the slew and the overshoot time have ratio at most 0.8 at all four of its corners. A point where only one of ngspice and the model shows an overshoot fails the cell, so that the figure cannot drop out where it switches on or off. The region is the union of valid cells, and its coverage is their share of the domain's log area. ``zulu query`` answers inside the region, boundary included, and exits with status 3 outside it, naming the nearest point of the region.

An arc passes when every held-out run succeeded, every figure at every held-out point has ratio at most 1, the delay and slew have ratio at most 0.8, and the coverage is at least 0.5. The tighter limit on delay and slew leaves 0.2 of the bound for interpolation between Liberty entries. An arc that misses is left out of the Liberty and written to ``misses.txt``, and CI fails unless every miss stands on ``signoff/pending``. ``zulu heldout --seed N`` draws another set, which is a score and gates nothing.

Liberty tables
--------------

Each arc's grid starts from the kit's index of the cell with 2.5 ps added below its first transition. A cell that is left out of the Liberty whole, because an arc of its netlist was not modelled or missed, runs no grid at all, since none of its tables would be written. Entries inside the region, boundary included, come from the model, and entries outside it from direct ngspice runs. The grid is refined until linear interpolation of every figure of the model's entries, that is the delay, the slew and the TCP at every threshold of the ECSM set, misses the model by at most a share of the bound at the geometric middle of every interval on the grid lines and at the centre of every cell. At slow inputs the early TCPs of an edge lie near zero, where the bound is the 2 ps floor, so they can need grid points that the delay and slew do not. The share depends on where the entries of that interval or cell come from.

.. list-table::
   :header-rows: 1

   * - Entries of the interval or cell
     - Share of the bound
   * - all from the model
     - 0.2
   * - some from the model and some from direct runs (mixed)
     - 0.3
   * - all from direct runs
     - 0.8

The region's cell limit and the held-out limit of delay and slew let a model entry miss ngspice by 0.8 of the bound, which leaves 0.2. A direct entry carries no error of its own, so interpolation between direct entries could use the whole bound, but refinement judges it on the model (see *Curvature of direct entries*), and 0.2 is held back for the model's curvature differing from ngspice's. In a mixed interval one end may be 0.8 off and the other exact. That error falls linearly along the interval, and a parabolic interpolation miss of m at the middle adds 4 m s (1 − s) at the fraction s, so the sum stays within the bound for m up to 0.52. Less the same 0.2 held back, that leaves 0.3.

An interval that misses is split at its geometric middle, and a cell centre that misses splits both of its intervals. A Liberty grid is one set of rows and columns, so a split inside the region also adds direct entries along the rest of its row or column. Refinement stops after 8 rounds or at 40 points on an axis, and an arc whose grid still misses then is left out and listed with the worst miss and share of each source. The transition groups carry an ``ecsm_waveform_set`` with the TCP thresholds as index and one row of TCPs per table entry, in row-major order.

A direct entry at exactly the point of one of the arc's own fit or region runs takes that run, because the grid run there would be the same deck. Only the region points at the domain's corners lie on the grid, so this saves at most four runs an arc. The region points at a third and two thirds of the load range agree with the kit's index only to its six digits (4.3595773 fF against 4.35958 fF on inv_2), so a grid entry there is a different deck and is run. A failed run is run again, and held-out runs are never taken, since nothing they give may reach a table. The report gives, for each table, how many of its direct entries are fit or region runs.

The report gives each arc's runs by set (fit, region, held-out and grid) and their total. The table below compares the runs of ``zulu characterise --cell CELL --jobs 2`` on 2 cores (``taskset -c 2,3``) with 0.2 for every interval and cell (commit 03e6f44) and with the shares above (commit e862c53). Every arc passed in both runs with the same fit, region and held-out figures, so each arc also took 9 fit, 16 region and 12 held-out runs. The interpolation columns give the worst miss against the model over every check at 0.2, and over the model, mixed and direct checks with the shares, as the reports give them.

.. list-table::
   :header-rows: 1

   * - Arc
     - Grid runs at 0.2
     - Grid runs with the shares
     - Runs in all with the shares
     - Interpolation at 0.2
     - Interpolation with the shares (model, mixed, direct)
   * - nand2_1 A-Y-fall
     - 228
     - 117
     - 154
     - 0.170
     - 0.170, 0.209, 0.320
   * - nand2_1 A-Y-rise
     - 77
     - 33
     - 70
     - 0.156
     - 0.156, 0.157, 0.469
   * - nand2_1 B-Y-fall
     - 253
     - 72
     - 109
     - 0.195
     - 0.181, 0.191, 0.625
   * - nand2_1 B-Y-rise
     - 180
     - 55
     - 92
     - 0.187
     - 0.174, 0.187, 0.557
   * - nand2_8 A-Y-fall
     - 436
     - 155
     - 192
     - 0.182
     - 0.182, 0.215, 0.447
   * - nand2_8 A-Y-rise
     - 143
     - 110
     - 147
     - 0.179
     - 0.179, 0.111, 0.248
   * - nand2_8 B-Y-fall
     - 312
     - 84
     - 121
     - 0.195
     - 0.193, 0.230, 0.732
   * - nand2_8 B-Y-rise
     - 220
     - 84
     - 121
     - 0.166
     - 0.176, 0.246, 0.300

At 0.2 the runs took 7 min 32 s for nand2_1, while a build at the lowest priority shared the cores, and 11 min 13 s for nand2_8. With the shares they took 5 min 37 s and 8 min 1 s.

Curvature of direct entries
---------------------------

The direct runs are made once the grid is fixed, so while the grid is refined the model stands in for the curvature of the direct entries too, outside the region, where it may miss ngspice by more than 0.8. ``zulu heldout --table`` measures the written tables between their entries (see the README). It runs ngspice at the centre, in log TR and log Cl, of every cell of an arc's tables, the point that refinement checks, and compares the bilinear interpolation of the delay, the slew and every TCP of the ECSM set there with the run, as STA interpolates a table. In a cell of direct entries the table's miss is the miss of ngspice's own curvature, and its difference from the model's interpolation miss at the same point is the error of the stand-in. In a model or mixed cell the model entries add their own error, which the region and the held-out check bound.

The table gives the figures of the 14 written tables of the build of commit 6a419c5 (``zulu characterise --jobs 8``, then ``zulu heldout --table --jobs 8`` on each arc, 4,623 ngspice runs, none failed). Each worst ratio is taken over every figure, and the ECSM column gives the worst TCP of the set with its threshold.

.. list-table::
   :header-rows: 1

   * - Arc
     - Cells (model, mixed, direct)
     - Worst ratio (model, mixed, direct cells)
     - Worst ECSM TCP
     - Largest stand-in difference, direct cells
   * - inv_2 A-Y-fall
     - 231, 21, 147
     - 0.568, 0.333, 0.472
     - 0.568 at 0.9
     - 0.049
   * - inv_2 A-Y-rise
     - 158, 23, 91
     - 0.472, 0.345, 0.292
     - 0.472 at 0.9
     - 0.038
   * - nand2_1 A-Y-fall
     - 319, 25, 140
     - 0.542, 0.276, 0.354
     - 0.354 at 0.9
     - 0.036
   * - nand2_1 A-Y-rise
     - 313, 14, 30
     - 0.617, 0.194, 0.174
     - 0.617 at 0.9
     - 0.013
   * - nand2_1 B-Y-fall
     - 112, 16, 96
     - 0.308, 0.344, 0.563
     - 0.563 at 0.7
     - 0.042
   * - nand2_1 B-Y-rise
     - 72, 12, 60
     - 0.347, 0.248, 0.252
     - 0.347 at 0.1
     - 0.032
   * - nand2_8 A-Y-fall
     - 220, 20, 140
     - 0.463, 0.231, 0.495
     - 0.495 at 0.9
     - 0.043
   * - nand2_8 A-Y-rise
     - 220, 20, 100
     - 0.447, 0.255, 0.353
     - 0.447 at 0.1
     - 0.036
   * - nand2_8 B-Y-fall
     - 128, 16, 112
     - 0.352, 0.239, 0.651
     - 0.651 at 0.9
     - 0.051
   * - nand2_8 B-Y-rise
     - 128, 16, 80
     - 0.354, 0.256, 0.346
     - 0.346 at 0.1
     - 0.041
   * - nor2_4 A-Y-fall
     - 507, 27, 168
     - 0.663, 0.241, 0.258
     - 0.663 at 0.9
     - 0.030
   * - nor2_4 A-Y-rise
     - 105, 15, 75
     - 0.489, 0.164, 0.230
     - 0.489 at 0.1
     - 0.320
   * - nor2_4 B-Y-fall
     - 184, 29, 167
     - 0.562, 0.254, 0.476
     - 0.562 at 0.9
     - 0.118
   * - nor2_4 B-Y-rise
     - 126, 36, 104
     - 0.720, 0.612, 0.223
     - 0.650 at 0.2
     - 0.029

No point reached the bound. The worst ratio was 0.720, the slew of nor2_4 B-Y-rise in a model cell, and the worst TCP of a direct cell was TCP(0.9) of nand2_8 B-Y-fall at 0.651 (TR 1,351 ps, Cl 194 fF). The stand-in differed by at most 0.118 in the direct cells of every table but nor2_4 A-Y-rise. There it differed by more than the 0.2 held back at 11 direct cells between TR 348 ps and 1,217 ps with loads under 15 fF, by up to 0.320, while the table missed ngspice by at most 0.158 at those cells. A probe build of commit 2a65747, which refined on the delay and slew alone, with nothing held back (1 for direct and 0.52 for mixed cells) made 260 grid runs on nand2_1 against 277, with a worst direct ratio of 0.695 and a largest stand-in difference of 0.058 over its 196 direct cells, so holding back 0.2 cost 17 runs on nand2_1 then. The check covers the cell centres alone, where refinement looks too, and no other point between the entries. ``tests/cases/table_centres/`` holds three centres of earlier grids at which TCP(0.9) missed the bound, and ``tests/flow/run.sh`` judges the tables there after every characterisation.

Results
-------

The inverter figures below were made by ``make characterise`` (``zulu characterise --jobs 8``, ngspice-45) on the code of commit 6a419c5, and by the bench of ``signoff run signoff/plain.toml``, which reran the same held-out points under signoff's header at 25 C and printed the same ratios. The fit, coverage and held-out figures are those of the run of commit 4ef290e. The interpolation column gives the worst miss of refinement against the model over the model, mixed and direct checks, each against its share. The coverage and held-out worst ratio of every arc with the held stage charges, from the run of commit f3db9b0, are in ``doc/stage_figures.rst``, and ``signoff/pending`` gives the arcs that still miss.

.. list-table::
   :header-rows: 1

   * - Arc
     - Fit residual
     - Coverage
     - Held-out worst ratio
     - Held-out delay and slew
     - Table entries (model, direct)
     - Interpolation (model, mixed, direct)
   * - inv_2 A-Y-fall
     - 0.281
     - 0.667
     - 0.589
     - 0.480
     - 20 × 22 (264, 176)
     - 0.184, 0.106, 0.448
   * - inv_2 A-Y-rise
     - 0.267
     - 0.556
     - 0.588
     - 0.502
     - 17 × 18 (186, 120)
     - 0.155, 0.271, 0.295

The run took 18 fit, 32 region, 24 held-out and 291 direct grid runs, 365 in all, against 746 for a direct run at every entry of the same tables. None failed. The cells that reach TR = 1.5 ns are outside both regions. There the falling output follows the DC transfer curve and its TCPs lie near zero, so the 2 ps floor asks for millivolt accuracy of the transfer curve, and the rising output's overshoot time is set by about 1 µA of pMOS current.

The stack arcs below come from ``make characterise`` (``zulu characterise --jobs 8``, ngspice-45) on the code of commit 4ef290e, which added the lone channel term and held CXg (see *Ramp's end*). Every NAND2 arc passed, so both cells stand in the Liberty with both pins and edges. The bump is the largest excursion of X during the edge that ngspice measured over the arc's 37 fit, region and held-out runs. It is reported and not gated.

.. list-table::
   :header-rows: 1

   * - Arc
     - Case
     - Fit residual
     - Coverage
     - Held-out worst ratio
     - CX start, fitted (fF)
     - Stack node bump (V)
   * - nand2_1 A-Y-fall
     - 1
     - 0.107
     - 0.778
     - 0.454
     - 0.772, 1.28
     - 0.021 to 0.343
   * - nand2_1 A-Y-rise
     - 1
     - 0.109
     - 0.889
     - 0.442
     - 0.772, 0.894
     - 0.001 to 0.267
   * - nand2_1 B-Y-fall
     - 2
     - 0.064
     - 0.667
     - 0.601
     - 0.567, 0.800
     - 1.41
   * - nand2_1 B-Y-rise
     - 2
     - 0.091
     - 0.667
     - 0.558
     - 0.567, 0.900
     - 1.10 to 1.23
   * - nand2_8 A-Y-fall
     - 1
     - 0.161
     - 0.556
     - 0.486
     - 6.17, 6.68
     - 0.018 to 0.345
   * - nand2_8 A-Y-rise
     - 1
     - 0.106
     - 0.778
     - 0.361
     - 6.17, 7.09
     - 0.001 to 0.296
   * - nand2_8 B-Y-fall
     - 2
     - 0.078
     - 0.667
     - 0.585
     - 4.53, 5.63
     - 1.41
   * - nand2_8 B-Y-rise
     - 2
     - 0.074
     - 0.667
     - 0.547
     - 4.53, 8.37
     - 1.10 to 1.22

In case 2 before a fall, X sits at 1.41 V and discharges fully, so its excursion is the whole 1.41 V. Each cell took 36 fit, 64 region and 48 held-out runs, none failed. ``doc/budget.rst`` gives the grid runs of today's build. Against the run of commit 00729f6, coverage rose on nand2_1 A-Y-fall (0.556 to 0.778) and fell on nand2_8 A-Y-fall (0.667 to 0.556) and A-Y-rise (0.889 to 0.778). ``doc/stack_cases.rst`` gives the held-out ratios of the models with CX dropped and with the cases swapped, from the build of this run.

The pull-up stacks and the side states come from the same run. Case and stack node are those of the stage that each arc uses, which for a lone device (nor2_4 falls, a21oi_2 B1 falls) is the opposing stack. An arc left out misses the coverage floor of 0.5, and its held-out ratio is taken inside its region. A cell is written only when every arc passed, so nor2_4 and a21oi_2 are both left out, and every arc and pin that missed stands on ``signoff/pending`` with these figures.

.. list-table::
   :header-rows: 1

   * - Arc
     - Case
     - Fit residual
     - Coverage
     - Held-out worst ratio
     - In the Liberty
   * - nor2_4 A-Y-fall
     - 2 (pMOS, opposing)
     - 0.154
     - 0.111
     - 0.885
     - no
   * - nor2_4 A-Y-rise
     - 2 (pMOS)
     - 0.121
     - 0.222
     - 0.625
     - no
   * - nor2_4 B-Y-fall
     - 1 (pMOS, opposing)
     - 0.262
     - 0.667
     - 0.680
     - no, the cell is left out
   * - nor2_4 B-Y-rise
     - 1 (pMOS)
     - 0.124
     - 0.333
     - 0.401
     - no
   * - a21oi_2 A1-Y-fall
     - 1 (nMOS, two nodes)
     - 0.495
     - 0.333
     - 0.700
     - no
   * - a21oi_2 A1-Y-rise
     - 2 (pMOS)
     - 0.090
     - 0.667
     - 0.487
     - no, the cell is left out
   * - a21oi_2 A2-Y-fall
     - 2 (nMOS, two nodes)
     - 0.223
     - 0.111
     - 0.719
     - no
   * - a21oi_2 A2-Y-rise
     - 2 (pMOS)
     - 0.048
     - 0.667
     - 0.391
     - no, the cell is left out
   * - a21oi_2 B1-Y-fall, (A1, A2) = 00
     - 1 (pMOS, opposing)
     - 0.203
     - 0.556
     - 0.457
     - no, the cell is left out
   * - a21oi_2 B1-Y-rise, 00
     - 1 (pMOS)
     - 0.117
     - 0.556
     - 0.212
     - no, the cell is left out
   * - a21oi_2 B1-Y-fall, 01
     - 1 (pMOS, opposing)
     - 0.214
     - 0.667
     - 0.662
     - no, the cell is left out
   * - a21oi_2 B1-Y-rise, 01
     - 1 (pMOS)
     - 0.127
     - 0.333
     - 0.394
     - no
   * - a21oi_2 B1-Y-fall, 10
     - 1 (pMOS, opposing)
     - 0.830
     - 0
     - none run
     - no
   * - a21oi_2 B1-Y-rise, 10
     - 1 (pMOS)
     - 0.302
     - 0.333
     - 0.317
     - no

nor2_4 took 36 fit, 64 region and 48 held-out runs, and a21oi_2 90 fit, 160 region and 108 held-out runs, none failed. An arc with an empty region has no held-out point. ``make characterise`` of the five cells took 26 min 6 s on 8 workers and 4,942 s of CPU, while other ngspice runs shared the cores, with stack fits of 38 s to 211 s an arc (``fit time:`` in the log).

Against the run of commit 00729f6 the lone channel term and the held coupling lifted a21oi_2 A1-Y-rise (0.222 to 0.667) and the B1 falls in the states 00 (0.333 to 0.556) and 01 (0.333 to 0.667), and nor2_4 B-Y-fall (0.333 to 0.667). They cost nor2_4 A-Y-fall (0.667 to 0.111) and A-Y-rise (0.556 to 0.222), whose region points miss at TR 21 ps and 178 ps (up to 1.11 and 0.91 on A-Y-rise at Cl 0.5 fF). The other misses share two causes. The overshoot time of the pMOS-stack rise arcs misses at TR = 178 ps and 1.5 ns, where the output dips about 1 mV to 15 mV below VGND and its return to the rail is set by a few microamperes of pMOS current. In the a21oi_2 A1 and A2 arcs both networks are stacks, and the stage's opposing network is one device, so the contention of a slow input is modelled by a single alpha-power law.

signoff's reference check passed with a median error of 12.7 % against the kit's tt tables in the ``signoff run`` on the build of commit 4ef290e, against 5.5 % over 2,340 values on the build of commit 00729f6. That median is formed over the entries of this library's own grids (9,558 delay and slew values of inv_2, nand2_1 and nand2_8 in signoff's reference file), so it moves with the cells written and with where refinement places points. nand2_8 now holds 3,928 of them, and its delays and slews are 15 % to 25 % faster than the kit's tables on both pins (medians of the signed error, falls about 24 %), while signoff's arcs check holds the same tables within the bound of its own ngspice runs of the plain netlist. The median over the 2,340 values of inv_2 alone is 5.5 %, as before. It is not a margin that the extracted variant can count on. The plan's direct ngspice run at the kit's own 49 points of inv_2 gave 7.9 %, with the rising delay and slew about 11 % away from the kit.
