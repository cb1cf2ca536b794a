Method
======

KEPT characterises each cell from the kit's SPICE netlist (``libs.ref/sky130_fd_sc_hd/spice``) with the device models of ``libs.tech/combined/sky130.lib.spice``, which are the netlist and models that ``signoff`` simulates. The ngspice options, the supply connections and the ``.spiceinit`` lines were taken from the decks that ``signoff run`` leaves under ``build/signoff/kept_hd/models/``, so that both simulate the same circuit in the same way.

Cell deck
---------

``spice/cell_arc.sp.in`` places the cell with its supplies tied to the corner's rails (VPWR and VPB to vdd, VGND and VNB to 0) and drives every input pin from its own piecewise-linear source. A side input holds its level and the switching input ramps from one rail to the other. The output carries one capacitor. The ``.control`` block loads the models once and loops over the points with ``foreach``. Each pass sets the ramp and the input levels with ``alterparam``, applies them with ``reset``, sets the load with ``alter`` (after the reset, which would undo it), runs ``tran``, measures, and echoes one ``KEPT_POINT`` line.

The options are ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09``, and every run folder gets a ``.spiceinit`` with ``num_threads=1``, ``ng_nomodcheck``, ``norefvalue``, ``numdgt=10`` and ``ngbehavior=hsa``.

Input waveform
--------------

The input is a straight ramp, which is the waveform that ``signoff`` drives when the library names no driver waveform. A Liberty transition S is the time between the slew thresholds divided by ``slew_derate_from_library``, so the ramp's full swing lasts

   T = S x derate / (upper - lower)

with the thresholds of the input's own edge. With the kit's 20% and 80% and a derate of 1, a 100 ps transition is a 166.7 ps ramp. The ramp starts at 20 ps, after the circuit has rested at its DC operating point.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ngspice measure
     - Liberty value
   * - Delay
     - input crossing its delay threshold to the output crossing its own, both the first crossing after the ramp starts
     - as measured
   * - Transition
     - first crossing of the output's first slew threshold to the first crossing of its second (20% then 80% on a rising output, 80% then 20% on a falling one)
     - measured time divided by the derate
   * - Pin capacitance
     - ``integ`` of the input source's current from the ramp start to the end of the run
     - the absolute charge divided by vdd

The delay is counted from the start of the ramp and not from the input's own crossing. With a slow ramp into a small load the output of inv_1 crosses its 50% point before the input does, and the table keeps that negative delay (-62.9 ps at a 1.5 ns transition into 0.5 fF) as ngspice measured it. A measure that finds no crossing leaves its value empty, the point is recorded as failed with its key, and the cell is left out of the library.

Pin capacitance is measured per edge at a 50 ps transition into 0.5 fF, in every sensitising side state of the pin, and the largest charge is written. Because the charge is taken until the circuit settles, it is a difference of two steady states, so the rise and fall values come out equal by construction (inv_1: 2.0565 and 2.0562 fF), and the transition and load of the point hardly matter. ``signoff`` compares pin capacitance only within a factor of 1.35, so the measurement has a test of its own: the same deck on a 2 fF capacitor with an ideal inverting output must give 2 fF within 0.25%, a delay within 0.1 ps of zero, and an output transition equal to the input's within 0.2%, both for the kit's thresholds and for 10% and 90% with a derate of 0.5 (``Characterize.DeckMeasuresAKnownCapacitorAndAnIdealInverter``).

Sweeps
------

Each cell runs three sweeps, and then adds index values where the grid needs them.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Points
     - Gives
   * - load
     - each timing group and input edge at a 1.5 ns transition, 14 loads from 0.5 fF to 10 pF, geometric
     - the two loads around an output transition of 1.5 ns, and the window of every later point
   * - limit
     - six loads evenly across that interval
     - ``max_capacitance``
   * - grid
     - 8 transitions from 10 ps to 1.5 ns by 8 loads from 0.5 fF to ``max_capacitance``, both geometric, and the pin capacitance point
     - the tables
   * - centre-1 to centre-3, grid-2 and grid-3
     - the centre of every cell of each grid, and the points of the index values added
     - the index values between points (below)

``max_capacitance`` is the smallest load at which the slowest output transition over every timing group and edge reaches 1.5 ns, found by linear interpolation between the six loads of the limit sweep and rounded down to three significant figures. The grid's last corner point (1.5 ns into ``max_capacitance``) simulates that load a second time, in the grid sweep and apart from the limit sweep that found it, and the slowest transition there must lie between 98% and 100.1% of 1.5 ns, or the cell fails. Rounding down costs under 1% of the limit.

A run stops at the ramp's end plus twice the delay and transition that the load sweep gives at that load, plus 100 ps. The load sweep itself stops 2 ns plus 40 ns/pF after the ramp. The transient step is that window divided by the step count, so the step follows the point's own time scale.

Steps of a point
----------------

A slow input into a small load fills its window with the ramp, while the output edge is short or the delay lies near zero (nor2_2 A gives -3.14 ps at 1.5 ns into 0.5 fF, in a window of 2.9 ns). A two-thousandth of the window then moves such an entry by up to 1% when the steps are doubled. Every point of the grid and refinement stages is therefore run a second time when its own figures are short: the steps then span 64 times the smaller of the absolute delay and the output transition that the first run measured, but never less than a sixteenth of the window, so a point takes at most 32,000 steps. The second run's values are written. The rule is ``step_span`` in ``src/characterize/characterize.cpp``, with the test ``Characterize.StepSpanFollowsTheShorterFigure``, and its second runs are the stages that end in ``-fine``.

Index values between points
---------------------------

Liberty interpolates between index points bilinearly, and the tables must hold the bound of 5% or 2 ps, whichever is larger, between their points as well as on them. Each grid (a timing group's input edge, whose delay and transition tables share their index values) is checked at the centre of every cell. A centre is simulated and compared with the mean of the cell's four corners, which is what bilinear interpolation gives there, for the delay and for the transition. A centre that misses by more than half the bound in either figure splits its cell in both axes: the centre's transition and load become index values of that grid, the centre is kept as a grid point, and the rest of the new row and column are simulated. The new cells are checked in the next round. A grid is split at most twice, so the centres are checked in three rounds.

After the last round every cell of a grid has had its centre checked against its own corners. An edge whose worst centre still misses the whole bound is judged to miss: its timing group is left out of the library and out of the counts, ``kept characterize`` prints it with its error, and it must stand on ``signoff/pending`` as ``kept:arc:CELL/ARC/EDGE``. ``--pending signoff/pending`` fails the command on a miss that is not listed and on a listed edge that passes. The rule is ``refine`` in ``src/characterize/refine.cpp``, with the ``Refine`` tests (a centre exactly at half the bound stays, just past it splits, the whole bound is judged on the last round, and the worst cell and figure are taken in either order).

The entry behind this rule was inv_1 cell_fall at 975.3 ps into 2.418 fF, in the last transition interval and between the loads 1.12 and 2.51 fF, where the delay bends and changes sign. The step-5 library gave 38.26 ps by interpolation against 41.06 ps simulated (-6.8%, -2.8 ps). ``BetweenPoints.Inv1SlowInputIntoASmallLoad`` runs ``tests/cases/spice/inv_1_slow_input.sp``, a deck of the test's own (gear at ``reltol=1e-4`` with a 0.05 ps step), at that point, and holds the committed library's bilinear ``cell_fall`` and ``fall_transition`` to the deck within 5% or 2 ps. On the refined library it gives 40.86 ps against 41.06 ps and 123.36 ps against 123.48 ps. The same test fails on the step-5 library.

.. list-table::
   :header-rows: 1

   * - Cell
     - Centres
     - Transitions added
     - Loads added
     - Grid points added
     - Worst centre, share of the bound
   * - inv_1
     - 506
     - 10
     - 15
     - 229
     - 0.42
   * - nor2_2
     - 770
     - 15
     - 21
     - 323
     - 0.47
   * - a22o_1
     - 1,820
     - 12
     - 34
     - 368
     - 0.48
   * - mux2_4
     - 784
     - 5
     - 9
     - 112
     - 0.46
   * - clkbuf_4
     - 168
     - 2
     - 3
     - 40
     - 0.43
   * - buf_8
     - 210
     - 3
     - 5
     - 64
     - 0.46

A probe drew 316 points off the index values of the refined library with a fixed seed (``random.Random(15)``, six on each edge of every group and 40 more at inputs over 300 ps into loads under 5 fF) and simulated each on the characteriser's deck with 8,000 steps. None missed 5% or 2 ps. The worst delay was 0.43 of its bound (a22o_1 B2 rise in ``!A1&!A2&B1``, 119.6 ps between points against 122.3 ps at 583 ps into 0.63 fF), and the library's delay lay below ngspice at 94% of the points, by 1.3 ps on average, because the delay surfaces are concave between points. The probe ran apart from CI, its script is not part of the project, and it is a score and not a gate.

The counts are from ``make characterize JOBS=7`` on the working tree that became commit 2299775; the splits do not depend on ``-j``. Every edge meets the bound after refinement, and the worst centre of every edge lies within half of it, so the checks of the third round called for no further split. The splits gather where the delay is small against the 2 ps floor: inv_1's falling edge grew from 8 by 8 to 15 by 18 points, nor2_2 B's to 15 by 18, and a22o_1 and mux2_4 kept their falling grids and added one transition and up to three loads to most rising ones.

One timing group is written for each sensitising side state of an arc, with ``when`` and ``sdf_cond``, and its sense is the sense in that state. A side state is an assignment of the other inputs, and it sensitises the arc when the output, by the kit's Verilog function, takes different values with the input low and high. The ``when`` string names every other input of the cell, in port order, and ``sdf_cond`` is the same text, which is also how the kit's own specify blocks write their conditions.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Groups
     - States
   * - inv_1
     - Y = !A
     - 1
     - none
   * - nor2_2
     - Y = !(A | B)
     - 2
     - A when ``!B``, B when ``!A``
   * - a22o_1
     - X = (A1 & A2) | (B1 & B2)
     - 12
     - three for each input, the other pair not both high (A1: ``A2&!B1&!B2``, ``A2&!B1&B2``, ``A2&B1&!B2``)
   * - mux2_4
     - X = S ? A1 : A0
     - 6
     - A0 when ``!A1&!S`` and ``A1&!S``, A1 when ``!A0&S`` and ``A0&S``, S when ``!A0&A1`` and ``A0&!A1``
   * - clkbuf_4
     - X = A
     - 1
     - none
   * - buf_8
     - X = A
     - 1
     - none

S to X of mux2_4 is non-unate over the cell, but each of its states is unate: with A0 = 0 and A1 = 1 the output follows S (``positive_unate``), and with A0 = 1 and A1 = 0 it opposes it (``negative_unate``). Each of the two groups holds both output edges with the sense of its state, so both senses are present in each state. The side states of a22o_1 A1 and of mux2_4 S, with their ``when`` strings, are checked against a list written in the tests (``KitSensitize.A22oA1`` and ``KitSensitize.Mux2Select``).

The states differ by more than any bound. ``SideStates.A22oA1FallingMatchesADeckOfItsOwn`` runs ``tests/cases/spice/a22o_1_side_states.sp``, a deck written for the test alone, with two a22o_1 instances on one falling A1 ramp, one with B1 = 1 and B2 = 0 and one with B1 = B2 = 0. It uses trapezoidal integration at ``reltol=1e-4`` with a 0.2 ps step cap, and it converts the transition to a ramp with its own arithmetic (20% to 80% is 0.6 of the swing). At the grid point of 85.6 ps into 12.6 fF (the fourth transition and the fifth load), the committed library's two ``when`` groups must each give their own state's delay within 1%, and the two states must differ by more than 5%. In the unit-test run of the library built for step 5, the deck gave 209.86 ps with B1 = 1 and 179.14 ps with B1 = 0, and the groups ``A2&B1&!B2`` and ``A2&!B1&!B2`` hold 209.86 ps and 179.14 ps.

Convergence
-----------

Doubling the step count must move every table entry by less than 0.2%. ``make convergence`` characterises again with twice the steps into ``build/convergence``, on the index values of the library just built (``--grids-from``, which adds none), and compares the two libraries with ``kept compare --bound 0.2``. Doubling ``--steps`` also halves the span of every second run. These runs set the count of 2,000 steps a point and the second runs of the steps rule.

.. list-table::
   :header-rows: 1

   * - Steps against doubled
     - Largest delay change
     - Largest transition change
     - Result
   * - 1,000 against 2,000
     - 0.059% (inv_1 cell_fall, 1.5 ns into 2.5 fF)
     - 0.220% (inv_1 fall_transition, 10 ps into 0.5 fF, a 4.5 ps entry)
     - fails
   * - 2,000 against 4,000
     - 0.185% (inv_1 cell_fall, a -4.2 ps entry at 733 ps into 0.5 fF)
     - 0.068% (buf_8 fall_transition, 175 ps into 0.5 fF)
     - passes
   * - 2,000 against 4,000, six cells
     - 1.017% (nor2_2 A ``!B`` cell_fall, a -3.14 ps entry at 1.5 ns into 0.5 fF)
     - 0.227% (mux2_4 S ``A0&!A1`` rise_transition, 1.5 ns into 1.1 fF)
     - fails on 4 of 5,888 entries
   * - 2,000 against 4,000, refined grids with second runs
     - 2.01% (nor2_2 B ``!A`` cell_fall, a 0.101 ps entry at 733 ps into 0.81 fF)
     - 0.092% (a22o_1 A1 ``A2&!B1&!B2`` rise_transition, a 26.5 ps entry)
     - fails on 3 of 8,540 entries

The first two rows cover the 512 entries of inv_1 and buf_8 at tt_025C_1v80. The second row is ``make convergence`` at commit ce7b42c, and the first is ``kept characterize --steps 1000`` and ``--steps 2000`` run with the same characteriser. The 2,000-step run costs about as much as the 1,000-step one, because the step is bounded by ngspice's own error control more often than by the cap. The largest change at 2,000 steps sits on an entry near zero, where 0.185% is 0.008 ps.

The third row is ``make convergence JOBS=6`` on the step-5 characteriser with all six cells. Four entries move by more than 0.2%, all at the slowest input transition (1.5 ns) into the two smallest loads: nor2_2 A cell_fall at 0.5 and 1.1 fF (1.017% and 0.393%, both 0.032 ps) and mux2_4 S rise_transition in state ``A0&!A1`` at the same two loads (0.217% and 0.227%, 0.043 and 0.051 ps). There the step is a two-thousandth of a window that the 2.5 ns ramp fills, while the output edge lasts 20 ps.

The fourth row is ``make convergence JOBS=7`` with the steps rule and the refined grids, on the working tree that became commit 2299775. The mux2_4 transitions now move by under 0.1%. Three delays of nor2_2, each within 3.2 ps of zero where the output crosses 50% together with the input, still move by more than 0.2%: B ``!A`` at 733 ps into 0.81 fF (0.101 ps, 2.0%, 0.002 ps) and A ``!B`` at 1.5 ns into 0.5 and 0.81 fF (-3.108 and 2.637 ps, 0.43% and 0.41%, 0.013 and 0.011 ps). A sweep of the step at the 0.5 fF point shows that these moves are ngspice's own tolerance. At ``reltol=1e-3`` the entry gives -3.106, -3.107, -3.108, -3.121 and -3.128 ps at steps of 0.4, 0.2, 0.1, 0.05 and 0.025 ps, and at ``reltol=1e-4`` it scatters between -3.124 and -3.134 ps over the same steps. The three entries stand on ``signoff/pending`` (``kept:characterize:convergence``) with their measured changes.

Runner
------

A sweep is cut into shards by count alone, so that the shards, and with them the cache keys, do not depend on ``-j``. A cell's sweep is cut into shards of about 200 points, because each shard loads the sky130 models once, which takes about 5 s here. Each shard is one ngspice process with ``set num_threads=1`` in its own folder under ``build/runs/``, and no more than ``-j`` processes run at once across all cells. A shard's result is cached in ``build/cache/`` under a SHA-1 of the deck text, the ngspice version line, the ``.spiceinit`` text, and the path, size and modification time of every file that the deck includes, followed through ``.include`` and ``.lib`` lines. The run folder's path is never in the deck. Only a shard that ran to its end with every point measured is cached, through a temporary file and a rename, and the sweep's result table in ``build/results/`` is written the same way.

Cost of characterisation
------------------------

The sweeps of the six cells take 3,910 points: 23 timing groups of 170 points each (28 in the load sweep, 12 in the limit sweep, 128 in the grid and 2 pin capacitance points). a22o_1 alone has 12 groups and 2,040 points. The index values between points add 4,258 centres and 1,136 grid points, and 771 points are run a second time with a finer step, so the six cells take 10,075 points in all. The architecture's budget of about 3,000 points and 4 minutes on 2 cores is therefore exceeded in both count and time, and the points stay as they are.

.. list-table::
   :header-rows: 1

   * - Part
     - Points
     - ngspice time on 2 workers
   * - load, limit and grid sweeps
     - 3,910
     - 508 s
   * - centres and added grid points
     - 5,394
     - 546 s
   * - second runs with a finer step
     - 771
     - 173 s
   * - all
     - 10,075
     - 1,227 s in 666 s of wall time

This table is ``taskset -c 0,1 kept characterize -j 2`` with an empty cache on the working tree that became commit 2299775, and it wrote the same library as the run with 7 workers. a22o_1 sets the wall time: its last refinement stages run after the other cells have finished. In the clean-clone CI run of commit 1f7b702 on 2 cores the same points took 1,529 s of ngspice in 810 s.

The measured runs below are ``kept characterize -j 2`` under ``taskset -c 0,1`` with an empty cache, on the step-5 characteriser, before the index values between points were added. They set the shard size.

.. list-table::
   :header-rows: 1

   * - Shard size
     - Shards
     - ngspice time
     - Wall time on 2 workers
   * - 100 points
     - 41
     - 901 s
     - 452 s
   * - 400 points
     - 20
     - 730 s
     - 463 s
   * - 200 points
     - 26
     - 831 s
     - 439 s

Each shard loads the models once (about 5 s), so the larger shards save about 170 s of ngspice time, but with 400 points the mux2_4 grid became a single shard of 201 s that ran last on one worker. The characteriser uses shards of 200 points, which keep both the loading cost and the last shard small. Their row is the characterisation stage of the clean-clone CI run of commit cc37d4b on 2 cores. The same shards took 767 s of ngspice in a ``-j 6`` run. The points cost 0.05 s (inv_1) to 0.25 s (mux2_4) each after the model load, so the six cells need about 7 minutes on 2 cores.

Line coefficients
-----------------

A uniform line of total resistance R, inductance L and capacitance C is driven through the source impedance Z_S = R_S + sL_S into the load Z_T = 1/(sC_T). Its ABCD matrix gives the transfer function

.. code-block:: text

   H(s) = 1 / [ (1 + Z_S/Z_T) cosh(θh) + (Z_S/Z_0 + Z_0/Z_T) sinh(θh) ]

   θh = sqrt((R + sL) sC),   Z_0 = sqrt((R + sL) / (sC))

``tools/derive_line_coefficients.py`` expands cosh and sinh as series in sympy and collects the denominator up to s^2. Because sinh(θh)/Z_0 = sC sinh(θh)/θh and Z_0 sinh(θh) = (R + sL) sinh(θh)/θh, only even powers of θh remain once the terms are multiplied out, so the result is a polynomial in s with no square roots. The script stops with an error unless the constant term is 1 and b1 and b2 equal the forms in the table below. It then writes them to ``src/moments/line_coefficients.inc``. With ``--check`` it compares the committed file with a fresh derivation, which ``make test`` and the unit test ``MomentsGenerated.IncludeFileMatchesItsGenerator`` both do.

The moments follow from the series H(s) = 1 - b1 s + (b1^2 - b2) s^2 - ..., so M1 = b1 (the Elmore delay) and M2 = b1^2 - b2. For the Figure 1 line of section 1 of the document (400 um, R_S = 10 ohm, C_T = 2 pF), b1 is 168 ps, and the Elmore 90% delay 2.3 b1 is 386 ps, as printed there.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Derived by KEPT
     - Equation (4) as the scan reads
   * - b1
     - R_S C + R_S C_T + RC/2 + RC_T
     - R_S C + R_I C_T + RC/2 + RC_T
   * - b2
     - R_S R C^2/6 + R_S R C C_T/2 + (RC)^2/24 + R^2 C C_T/6 + L_S C + L_S C_T + LC/2 + LC_T
     - the same eight terms with the same coefficients
   * - M2
     - b1^2 - b2
     - b2 - b1^2

The equation is that of "An Analytical Delay Model for RLC Interconnects" (Kahng and Muddu), section 3, equation (4). The scan differs from the derivation in two places.

The scan's b1 contains R_I C_T, and the document defines no R_I. The derivation gives R_S C_T, the charge of the load through the source resistance. The document's own Elmore form in equation (3), 2.3 (R_S (C + C_T) + RC_T) + 1.15 RC, contains the same term. KEPT uses R_S C_T.

The scan prints the moment relation as "M_2 = b_2 , b_1^2", where the comma stands for a minus sign, as it does throughout the scan. Read that way it says M2 = b2 - b1^2, which cannot hold. Section 3 states the pole condition as 4 M2 - 3 M1^2 = b1^2 - 4 b2, and only M2 = b1^2 - b2 satisfies it:

.. code-block:: text

   4 M2 - 3 M1^2 = 4 (b1^2 - b2) - 3 b1^2 = b1^2 - 4 b2

The scan's order would give 4 b2 - 7 b1^2 instead. The same page prints the pole condition b1^2 - 4 b2 as "b 2 , 4b 1 2", so the swapped order most likely comes from the way the scan places superscripts. Every term of the scan's b2 agrees with the derivation, with the fractions 1/6, 1/2, 1/24, 1/6 and 1/2 that the scan splits across lines. The test ``MomentsLine.GeneratedCoefficientsMatchEquation4`` compares the generated b1 and b2 with the corrected equation (4) at three points whose six values all differ, to 1e-12 relative.

Pole classes and delay
----------------------

The class follows zeta = b1 / (2 sqrt(b2)): real above 1 + 1e-3, complex below 1 - 1e-3, and double in between. The exact two-pole delay solves the response of 1 / (1 + b1 s + b2 s^2) to a step or a ramp in closed form on the class's branch and finds the first crossing of each level: it brackets the crossing in a stretch where the response only rises, then solves in that bracket with Boost.Math's TOMS 748 to 1e-13 relative. The step response of real and double poles only rises, and so does its average over a ramp, so the search doubles its span past the ramp's end, from b1, until the level is reached. A ringing step response rises until its first peak at pi / beta, which lies above 1. Under a ramp it rises as long as the ramp does, because its slope is then the step response, which is never negative. After the ramp its slope is a damped sinusoid, so the response rises and falls between zeros half a period apart, and the first stretch that ends at or above the level holds the crossing. An underdamped response that overshoots and comes back through the level is never timed at its later crossing. ``PolesExact.CrossingMatchesAFineWalk`` holds the search to a walk in steps of a 512th of the shortest of b1, the ringing period and the ramp, bisected in the first step that reaches the level, on 546 crossings (zeta 0.05 to 100, a step and ramps up to 30 b1, levels 10% to 99%). They agree within 4.3e-14, and the bound is 1e-9. The double class uses the double pole at -2/b1. Across the class boundaries the exact delay moves by at most 0.13% between neighbouring points, and between zeta 0.95 and 1.05 in steps of 1e-3 by at most 0.17% (``PolesExact`` tests, step and ramps of 1, 3 and 10 b1, 50% and 90%). A lumped series RLC in ngspice that realises the same two-pole function agrees with the solver to 1.2e-6 at zeta 0.1 with a step and at zeta 0.3 with a ramp of 3 b1.

The document's closed forms are printed for comparison only. Its K_r = 2.36 and K_c = 1.66 hold for a step at 90%, and for any other level KEPT gives no value rather than guess one. K_d solves K = ln((1 + K) / (1 - v)), which gives 3.8897 at 90% (so 1.945 b1, printed as 1.95 b1 in the document) and 1.678 at 50%. Elmore is ln(1 / (1 - v)) b1, and Sakurai's form is the document's 90% one, 1.02 RC + 2.3 (R_S (C + C_T) + R C_T).

Paper cases
-----------

``kept paper`` runs the document's line cases as the document gives them: an ideal step of 1e-4 b1 through R_S and L_S into the line, loaded by C_T, timed from the input's 50% point to the far end's first 90% crossing. The cases are read from ``tests/fixtures/paper_tables.csv``, which ``tools/read_paper_tables.py`` writes from the copied text of the document. The script reads Figure 1 from its caption and section 1, and Tables 1 and 2 row by row, and it stops on a row that it cannot read. Table 2 row 8 has lost its model error percentage in the scan, and the fixture notes say so. The double-pole case (``tests/cases/paper/double_pole.csv``) is the Table 2 line with L_S = 24.6 pH and C_T = 0.176 pF, and KEPT solves R_S = 30.211 ohm so that b1^2 = 4 b2.

The reference deck ``spice/ideal_ladder.sp.in`` cuts the line into pi segments, whose b1 is exact. ``spice/ideal_ltra.sp.in`` runs the same case on ngspice's LTRA model as a second reference. Every value reaches ngspice as text with ngspice's own scale suffix (``0.246p``, ``0.176f``) and per-um values times a length in um, so a unit mistake in KEPT cannot cancel itself. A ladder run stops at four times the Elmore 90% delay, which depends on b1 alone. An LTRA run stops at 1.5 times the exact two-pole t90, because LTRA keeps its own step near the line's flight time, and each LTRA case runs in a shard of its own.

Doubling the segment count or the step count must move every measured crossing (20%, 50%, 80% and 90%) of every case by less than 0.2%. These runs set 200 segments and 4,000 steps a run.

.. list-table::
   :header-rows: 1

   * - Ladder against doubled
     - Largest change of any crossing
     - Largest change at 90%
   * - 100 against 200 segments, 4,000 steps
     - 0.16% (Table 2 row 2, 20%)
     - 0.027%
   * - 200 against 400 segments, 4,000 steps
     - 0.069% (Table 2 row 3, 20%)
     - 0.011%
   * - 2,000 against 4,000 steps, 200 segments
     - 0.25% (Table 1 row 1, 20%)
     - 0.082%
   * - 4,000 against 8,000 steps, 200 segments
     - 0.10% (Table 1 row 3, 20%)
     - 0.019%

The runs were ``kept paper --no-ltra --segments N --steps M`` at commit b9c515b. The ladder and LTRA agree within 0.3% on every case, and the ladder lies within 2.6% of the document's SPICE value on every row but two: Figure 1 with inductance (the document's 288 ps against 358.7 ps, although with the printed L = 0.123 pH/um the inductance changes b2 by about 6% and the delay by under 1%) and Table 2 row 18 (2.19 ps against 2.33 ps).

KEPT's model is the exact two-pole delay in this step. It is held to the ladder by 5% on overdamped and double-pole rows and 10% on underdamped rows, relative and with no picosecond floor, because the Table 2 delays are 1.2 to 9.5 ps. Eleven Table 2 rows, all with C_T = 0.0176 pF, miss by 10.8% to 13.9%. That is the truncation of the two-pole model on lines whose own inductance dominates b2, and each such row stands on ``signoff/pending`` by name with its measured error. ``kept paper`` fails when a miss is not listed or a listed row passes.

Trees
-----

For each sink, the path from the source to the sink node is turned into a ladder. Every edge on the path is cut into n segments of the chosen model (pi by default, n = 2 by default to match the document's tree study). Each off-path subtree is replaced by its total capacitance, which is its edges' capacitance plus every sink load in it, placed at the node where it leaves the path. A sink load on a path node stays at its node, and the source R_S + sL_S is the first series element. A subtree that leaves the path at the source node is lumped onto the source node, behind R_S + sL_S (``TreeLumping.SubtreeOnTheSourceNode`` holds b1 and b2 of a net with two edges at the source node to the ladder formulas written out in the test).

.. list-table:: Segment models for an edge of totals R, L and C
   :header-rows: 1

   * - Model
     - One of n pieces
   * - L
     - R/n + sL/n in series, then C/n at the far node
   * - T
     - R/2n + sL/2n, C/n at the middle, R/2n + sL/2n
   * - pi
     - C/2n, R/n + sL/n in series, C/2n

The ladder is numbered from the sink, as in Figure 6 of the document. Node 1 is the sink, the series element R_k + sL_k joins node k + 1 to node k, and C'_k is the total shunt capacitance at node k. Let D_j(s) = V_j / V_1 = 1 + b^j_1 s + b^j_2 s^2 + ... be the inverse transfer function from node j to the sink, with D_1 = 1. The current in element N charges every capacitance below it, so

.. code-block:: text

   D_{N+1} = D_N + (R_N + s L_N) s sum_{j=1..N} C'_j D_j

Equating the coefficients of s^k gives equation (9) of the document, b^{N+1}_k = R_N sum_j C'_j b^j_{k-1} + L_N sum_j C'_j b^j_{k-2} + b^N_k, with b^j_0 = 1, b^j_{-1} = 0 and b^1_k = 0 for k >= 1. Unrolled for k = 1 and 2 this is equation (10):

.. code-block:: text

   b1 = sum_i R_i sum_{j<=i} C'_j
   b2 = sum_i ( R_i sum_{j<=i} C'_j b^j_1 + L_i sum_{j<=i} C'_j )

So b1 is the sum over series elements of R times the capacitance downstream of it, and the resistive part of b2 is the same sum with every downstream capacitance C'_j weighted by b^j_1, the b1 from node j to the sink (not from the source to node j). KEPT evaluates this in one sweep from the sink to the source, in time linear in the number of pieces, with two running sums: the downstream capacitance S_0 and S_1 = sum of C'_j b^j_1. A shunt C' adds C' to S_0 and C' b_1 to S_1, using the b_1 reached so far. A series element R + sL adds R S_1 + L S_0 to b_2 and then R S_0 to b_1.

The scan of the document is damaged in section 4. The right-hand sides of equation (10) after the first equals sign are scrambled, the summation limits (j = 2 to N, l = j to N, i = 1 to j - 1, d = i to j - 1) are separated from their sums, and the expanded form of b1 is lost. The forms above are rebuilt from equation (9) and agree with every fragment that can be read. The sentence after equation (9) reads "between node k and node 1" where node N is meant.

A pi or T ladder gives the closed-form b1 of a line exactly, and its b2 error falls by 4 with each doubling of n (pi: 2.310e-4, 5.774e-5 and 1.444e-5 of b2 at n = 8, 16 and 32 on a line of R = 37 ohm, L = 0.45 nH, C = 0.3 pF, R_S = 12 ohm, L_S = 0.7 nH, C_T = 0.05 pF). An L ladder's b1 is off by RC/2n, so its error halves with each doubling (0.0598, 0.0299, 0.0150 of b1 on the same line). These are the ``TreeLadder`` tests.

Whole-network moments
---------------------

As a second computation, KEPT takes every sink from the whole RLC network, with every edge cut into n segments of the model exactly as on the main path and the off-path resistance and inductance kept. Each circuit node k holds its shunt capacitance C_k and is fed by one series element R_k + sL_k, the first of which is the source's R_S + sL_S. For a unit source the node voltages expand as V_k(s) = 1 + m1_k s + m2_k s^2 + ..., and the drop across the element into k is (R_k + sL_k) s times the sum of C_j V_j over the nodes j at and below k. Equating the powers of s gives

.. code-block:: text

   m1_k = m1_p - R_k D_k              D_k = sum of C_j over j at and below k
   m2_k = m2_p - R_k Q_k - L_k D_k    Q_k = sum of C_j m1_j over j at and below k

where p is the node that feeds k, and m1 = m2 = 0 at the ideal source. KEPT totals D from the leaves, takes m1 from the source, totals Q from the leaves and takes m2 from the source. These four walks give every node's b1 = -m1 and b2 = m1^2 - m2 in time linear in the segments, so ``kept net`` runs them on every net, whatever its size.

The tests hold the walk to a dense solve of the same circuit in ``tests/unit/dense_moments.cpp``. There the node voltages and the current of every series element satisfy (G + sC) x = b, a branch with R = 0 and L = 0 acts as a zero-volt source so that G stays regular, and m_k = e^T (-G^-1 C)^k G^-1 b, where e selects the node, with G factored once by Eigen's full-pivoting LU and m0 = 1 checked to 1e-9. The walk must agree with it within 1e-10 relative, for L, T and pi segments at 1, 2 and 5 an edge, on the Figure 5 tree, on ``tests/cases/nets/good/met3_near_sink.json`` and ``two_at_source.json``, on a tree with inductance in the source and in every edge, with sinks on inner nodes, and with every edge written from its far node towards the source. The largest difference is 6.9e-12, on the negative b2 of met3_near_sink. A net with no capacitance, a loop, a node that the source cannot reach and a bad value are refused by both with the same message (``TreeWholeNetwork`` tests).

Lumping an off-path subtree never changes b1, and it changes neither coefficient when the off-path edges have no resistance, because an off-path inductance first appears in the admittance at s^3. Otherwise b2 is overstated by the sum, over the branch nodes k, of the resistance from the source to k times the subtree's sum of R_e (C_e^down)^2. On a tree whose off-path edges have no resistance the two computations agree within 1e-15 (``TreeWholeNetwork`` tests). ``kept net`` prints, for every sink, the delay from the whole network's b1 and b2 beside KEPT's, and the difference is what lumping costs.

The whole network's b2 can be negative. A sink close to the source, behind a branch with a long sibling, has zeros in its transfer function, and m1^2 - m2 is then below zero. On the met3 tree of ``tests/cases/nets/good/met3_near_sink.json`` (R_S = 500 ohm, 400 um to n1, then 150 um to n2 with 25 fF and 800 um to n3 with 40 fF) the main path gives 6.46e-22 s^2 at n2 and the whole network -6.07e-22 s^2. The lumped main path always has a positive b2, so KEPT's own figures never depend on the whole-network computation. At such a sink ``kept net`` writes ``b2 <= 0`` in the whole-net column and ``none`` in the lumping column, and a note names the sink and its b2. The net still gets every row and the command exits 0. ``TreeWholeNetwork.NegativeB2AtASinkNearTheSource`` holds the whole-network b1 and b2 of a three-node RC tree to its Elmore delays T_k and second moments M_k = sum of R_shared C_j T_j, with b2 = T^2 - M negative at the near sink, and ``Program.NetGivesEverySinkWhenTheWholeNetworkB2IsNegative`` runs the met3 tree.

``kept net`` builds its whole table before it prints any of it, so a net that fails gives its error message and no part of a table.

Benchmark
---------

``kept bench`` times the figures that ``kept net`` gives every sink: the main path's b1 and b2, KEPT's delay and transition from the delay tables, and the whole network's b1, b2 and delay. It builds its nets in process and loads the kit's thresholds and the tables once. It reads no Liberty, because the loads are capacitors and KEPT reads the Liberty only for pin loads. The nets are met3 (0.1567 ohm/um, 0.246 pH/um and 0.215 fF/um) behind R_S = 100 ohm with a 100 ps ramp, and every sink is 10 fF:

* a line of 1,000 um
* a tree of 1,000 um from the source to a branch node, then 500 um and 700 um to its two sinks, with the trunk drawn as two edges of 500 um so that the four edges share each total evenly

Each net is timed at 8, 64, 512 and 4,096 segments in all, pi segments at the library's delay threshold, over a fixed count of runs (40,000, 20,000, 5,000 and 1,000). The bench prints the time per net and its ratio to the size before, so that growth linear in the segments shows as a ratio near 8 once the segments dominate. It then times each net at 60 segments against the goal of 7 us a net on one core, as a note. ``make test`` runs the bench in a stage of its own, which fails only when the bench cannot run.

.. list-table::
   :header-rows: 1

   * - Net
     - 8 segments
     - 64
     - 512
     - 4,096
   * - line
     - 4.59 us
     - 5.97 us (x1.30)
     - 16.6 us (x2.77)
     - 146 us (x8.80)
   * - tree, two sinks
     - 9.67 us
     - 10.8 us (x1.12)
     - 22.0 us (x2.03)
     - 161 us (x7.34)

These are ``taskset -c 7 kept bench`` at commit 4b69667 on one core of this machine, while other runs shared its other cores. At 60 segments the line takes 6.26 us a net and meets the goal of 7 us, and the tree takes 10.72 us and does not: about four crossing searches a sink, each near 0.9 us, take most of it. CI prints the same table in its ``bench`` stage, and in the clean-clone CI run of commit fcee23b the line took 7.63 us and the tree 15.08 us, so neither meets the goal reliably. The miss stands on ``signoff/pending`` as ``kept:bench:60-segments``.

With the dense solve, ``kept net --segments 400`` on the met3 tree above, with its trunk as one edge (1,200 segments), took 17.8 s and about 140 MB on one core at commit 821ad24 (``/usr/bin/time`` under ``taskset``). With the walk it takes under 0.01 s and prints the same figures. Every drawn net, probe net and test net at 2 and 8 segments an edge also prints the same figures as at 821ad24, apart from the sign of a lumping of 0.00% on a single line.

Figure 5 and Table 4
--------------------

The scan does not show the topology of Figure 5. ``tests/cases/figure5_tree.json`` states the reading used: its labels pair each edge Ik with node N(k+1), N2 branches to N3 and N6, N3 fans out to N4, N5 and N7, N6 to N8 and N9, and the five leaves are the sinks, each with the row's load. Five loads follow from Table 4 itself, because with 100 ohm and 2 pF its Elmore delay of 2361 ps is 2.3 times 100 ohm times about 10.3 pF. Edge lengths are those of Table 3. With this reading, the Elmore delay on the document's two-L path lies within 7.3% of the document's Elmore column (within 0.9% on rows 1, 4, 5 and 7), and the ladder lies within 12.6% of the document's SPICE column. Other readings were not searched further, because the Elmore column alone fits several of them about as well.

``spice/tree_ladder.sp.in`` cuts every edge into pi segments and ``spice/tree_ltra.sp.in`` makes every edge an LTRA line. Each row is timed from the input's 50% point to the first 90% crossing at N4. The ladder's window is four times the Elmore 90% delay of the whole network, so a fault in the main-path computation cannot move the reference. Doubling the segments or the steps must move every crossing of every row by less than 0.2%, and these runs set 50 pi segments an edge and 4,000 steps.

.. list-table::
   :header-rows: 1

   * - Tree ladder against doubled
     - Largest change of any crossing
     - Largest change at 90%
   * - 25 against 50 segments, 4,000 steps
     - 0.15% (row 1, 50%)
     - 0.035%
   * - 50 against 100 segments, 4,000 steps
     - 0.074% (row 1, 80%)
     - 0.025%
   * - 4,000 against 8,000 steps, 50 segments
     - 0.10% (row 1, 20%)
     - 0.037%

The runs were ``kept paper --no-ltra --tree-segments N --steps M`` at commit baeb8b6 with ngspice's default tolerances. At 200 segments an edge, row 5's 20% crossing moved by 0.40% from 100 segments, and it came back to within 0.1% of the 50-segment value with ``reltol=1e-4``, which also made that run four times slower. That is the simulator's tolerance on a circuit of 1,600 segments, not the ladder's convergence. The LTRA runs agree with the ladder within 0.1% on every row.

Delay tables
------------

KEPT's delay and transition of a path stay on its b1 and b2. The core is the exact two-pole response to the input ramp (Pole classes and delay), and a small table corrects it:

.. code-block:: text

   t = t_core (1 + q(log10 zeta, x)),   x = S / (S + T_n),   T_n = max(b1, 2 pi sqrt(b2))

S is the Liberty transition of the input and t_core the core's figure for the same output. There is one table for each output: the delay from the input's delay threshold to the output's, the delay to 90% (for the document's cases), and the transition between the slew thresholds divided by the derate. T_n follows the ringing period below zeta = pi and b1 above it, and it is continuous everywhere, so the slew axis needs no switch at zeta = 1. The axis closes at x = 1 with q = 0: a ramp much slower than the net is delayed by b1 and keeps its transition, for any linear net, and the core gives exactly that limit. q can be negative, so an output may be faster than its input.

Each table is fitted across both pole classes at once and written as two files split at zeta = 1, so the two classes share their nodes at their common edge. The double-pole band (zeta within 1e-3 of 1) reads both at zeta = 1 and takes the mean, which is the shared value. The nodes are placed on the table's own axes, apart from the grid:

.. list-table::
   :header-rows: 1

   * - Axis
     - Nodes
   * - log10 zeta
     - -1.05, -0.75, -0.5, -0.25, 0, 0.15, 0.3, 0.5, 0.75, 1, 1.5, 2
   * - x
     - 0, 0.03, 0.1, 0.25, 0.45, 0.6, 0.75, 0.9, 0.97, 1

``kept fit`` fits the free nodes by least squares (Eigen's SVD) to q = t_ngspice / t_core - 1 of the training figures inside the domain. The nodes at x = 1 are held at 0, and so is every node that no training figure reaches, because no data can fix it; ``reports/fit.md`` lists them. The fit fails when the free nodes are rank-deficient or the condition number exceeds 1e4. No regularisation is used. ``kept fit --write`` writes ``models/`` with a header that names the command and the commit, and ``kept check fit`` in CI fits again from the same references and fails when any node differs from the committed one by more than 0.001 in q, which is 0.1% of the core's figure.

Ramp inputs
   A ramp of Liberty transition S lasts T = S x derate / (upper - lower) from rail to rail, with the slew thresholds and ``slew_derate_from_library`` of the kit's header for the corner. Delays run from the input's delay threshold to the output's first crossing of its own, and transitions between the output's first crossings of the two slew thresholds, divided by the derate. At tt_025C_1v80 these are 50%, 20% and 80% with a derate of 1.

The grid
   One deck, ``spice/ideal_ladder.sp.in``, simulates every net of the grid: an ideal ramp behind R_S and L_S driving one line, cut into pi segments, into C_T. The deck's ``.control`` loop sets each point with ``alterparam`` and measures the first crossings of 20%, 50%, 80% and 90% from the input's 50% point. The grid is ``tests/cases/fit/grid.json``:

   .. list-table::
      :header-rows: 1

      * - Axis
        - Values
      * - Line
        - the document's line (0.015 ohm/um, 0.246 pH/um, 0.176 fF/um); met1 (0.8929 ohm/um, 0.1724 fF/um), met3 (0.1567 ohm/um, 0.2150 fF/um) and met5 (0.01781 ohm/um, 0.1541 fF/um), each at 0.246 pH/um
      * - Length
        - 50, 100, 200, 500, 1,000 and 2,000 um
      * - R_S
        - 10, 30, 100, 300, 1,000 and 3,000 ohm
      * - L_S
        - 0, and 24.6 pH on the document's line
      * - C_T
        - 2 fF and 50 fF
      * - Input
        - transitions of 10, 60, 300 and 1,500 ps; a step on the document's line at 50 to 200 um and R_S of 10 to 1,000 ohm

   The sky130 resistance and capacitance per um are those of ``set_layer_rc`` in the flow's sky130hd platform. The inductance per um is the document's own line value, 0.246 pH/um (section 3, Tables 1 and 2). With the document's 0.176 fF/um it gives a wave speed of c / 1.97, that of a line in silicon dioxide with a relative permittivity of 3.9, so it is the inductance of a line over a near return path. The grid holds 1,440 ramp nets and 60 step nets. The step appears in the 90% table only, because a step on a line with inductance has no converged transition (the front sharpens with every doubling of the segments).

   Each line is a ladder of 200 pi segments, each drawn tree 50 pi segments an edge, and every run stops at the ramp's end plus ten b1 and four ringing periods (2 pi sqrt(b2)). A ramp runs at 2,000 steps over that window and a step at 32,000, because the far end of a low-loss line behind a large R_S climbs in stairs of twice its flight time, and the first 90% crossing lands on one of them. The convergence runs below set these counts.

   The training half is a checkerboard on the grid's own indices: a net trains when the sum of its indices of length, R_S, C_T and input (the step being input 0) is even. Every judged net is then one step from a trained net in each of those axes, and the last value of each axis holds judged nets. The split gives 750 training nets and 750 judged ones.

The draw
   ``tools/draw_nets.py`` draws 200 nets with the fixed seed 20261219 and writes them as net files under ``tests/cases/fit/draw/``, which CI checks against a fresh draw. Every quantity is drawn on its own over the grid's range: R_S log-uniform from 10 ohm to 3 kohm, L_S uniform from 0 to 24.6 pH, each sink's C_T log-uniform from 2 to 50 fF, and the full ramp log-uniform from 16.7 ps to 2.5 ns (the grid's transitions at the kit's thresholds). A line takes its length (50 um to 2 mm), its total R (0.75 ohm to 1.79 kohm) and its total L (12.3 to 492 pH) each on its own, and a capacitance per um between met5's and met3's. A third of the nets (66) are trees with two to four sinks on their leaves, each edge 25 um to 1 mm with its own R and L. The draw holds 134 lines and 327 sinks in all. Drawn trees run on ``spice/tree_ladder.sp.in`` with 50 pi segments an edge, one sweep a tree, measured at every sink.

   KEPT's figure for a drawn net is that of ``kept net --segments 32``. The default of two pi segments an edge, taken from the document's tree study, misstates b2 of a line whose own RC dominates: on drawn net d112 (738.8 um at 1.508 ohm/um) two segments give b2 = 9.19e-22 s^2 against 1.189e-21 s^2 from the line's closed form, 23% low, and 32 segments give 1.189e-21 s^2. This was found on a drawn net, before the tables were fitted.

Domain
   The model holds inside a domain stated from physical quantities of the path: its flight time t_f (the sum of sqrt(L_e C_e) over the path's edges), the share of b2 that inductance brings, the share that lumping the off-path subtrees adds, and the ramp's full time T.

   .. list-table::
      :header-rows: 1

      * - Path
        - Inside the domain when
      * - any
        - 0.0892 <= zeta <= 100, the tables' zeta axis, and lumping adds at most 5% of b2
      * - underdamped, ramp
        - T / 2 >= 4 x 2 b2 / b1: the ringing has decayed through four time constants by the ramp's midpoint
      * - overdamped, ramp
        - inductance holds at most 5% of b2, or T >= 4 t_f
      * - step
        - the delay to 90% only, on an overdamped path with t_f <= 0.2 b1

   The lumping share is computed in one pass over the tree: the sum over the path's nodes k of the resistance from the source to k times, over every edge e of the subtrees that leave the path at k, R_e (C_d^2 + C_d C_e + C_e^2 / 3), with C_d the capacitance below e. It is what lumping adds to b2 of the distributed tree, and it tends to the main path's b2 less the whole network's as the segments are refined (``TreeLumping`` tests).

   The multiples were chosen on the training half alone. ``tools/scan_domain.py`` reads the samples that ``kept fit --dump`` writes, fits the tables to the training nets inside each candidate domain with the final nodes, and prints the training figures' worst error. Underdamped, four ringing time constants keep 132 of 174 training nets with a worst error of 1.4%, two keep 149 at 7.5%, and no bound keeps all 174 at 33%. A bound of 30 flight times on top leaves the worst error where it is. Overdamped, T >= 4 t_f (or at most 5% of b2 in inductance) keeps 518 of 546 at 1.4%, 2 t_f keeps 534 at 5.5%, and no bound 546 at 5.2%. The plan's multiples (30 flight times and 8 time constants underdamped) would have kept 115 underdamped training nets at the same error. For the step, the training nets with t_f up to 0.18 b1 lie within 2.5% of the core, and the next ones at 0.30 b1 and 0.35 b1 lie 2.1% and 11.4% off. The lumping limit of 5% follows the inductance limit. No training population of trees exists, and the drawn trees' core errors had been looked at when the main path's segments were set, so that limit does not rest on a held-out choice.

   Outside the domain KEPT gives the core's figure, marks it as outside with the reason, and prints beside it the worst core error measured outside the domain on the grid and the draw for that class and output (``models/outside.txt``). Every paper case is judged, inside the domain or not.

Gate
   ``kept check fit`` judges every figure inside the domain of the grid's judged half and of the whole draw, up to x = 0.999, by its plain relative error against ngspice: 5% on overdamped and double-pole paths and 10% on underdamped ones, with no picosecond floor. A delay or transition that misses fails CI. The delay to 90%, which the gate does not name, is held to the same bounds in the way the document's cases are: a miss must stand on ``signoff/pending`` as ``kept:fit:delay90:KEY`` with its error, and a listed figure that passes fails the command. ``reports/fit.md`` counts the figures inside and outside the domain for each line and for the draw, with the worst error outside, and gives the histograms per pole class. ``reports/truncation.md`` gives the bare core's error on the same populations and on the paper cases.

   The nets under ``tests/cases/fit/probe/`` are cases that a design review found, apart from the grid and the draw. ``kept check fit`` runs them with the rest and holds each figure inside the domain to the same bounds, and a miss must stand on the pending list as ``kept:probe:NAME-OUTPUT``.

Convergence of the grid
   Doubling the segments or the steps must move every judged figure by less than 0.2%. The runs below compare ``kept fit --dump`` at the chosen counts with one count doubled, over the whole grid and draw for the segments and the tree segments, and over a subset of the document's line (the grid's lengths of 50 to 500 um, R_S of 10 ohm to 1 kohm, 10 and 60 ps and the step column) for the steps.

   .. list-table::
      :header-rows: 1

      * - Run against the chosen counts
        - Largest change of a judged figure
        - Judged figures over 0.2%
      * - 400 segments a line, whole grid and draw, 2,000 steps a ramp
        - 0.038% (document/500um/10ohm/0pH/2fF/1500ps, delay)
        - none
      * - 400 segments a line, step column at 32,000 steps
        - 0.066% (document/100um/1000ohm/24.6pH/2fF/step, 90%)
        - none
      * - 100 segments an edge of a drawn tree
        - 0.0014% (d131/n5, transition)
        - none
      * - 4,000 steps a ramp, whole grid and draw
        - 0.29% (document/100um/10ohm/24.6pH/2fF/60ps, a delay of 0.21 ps)
        - 4 delays of 0.1 to 0.5 ps
      * - 64,000 steps a step, step column
        - 0.058% (document/100um/1000ohm/24.6pH/2fF/step, 90%)
        - none

   The step column needed the step count of its own. At 2,000 steps its 90% crossings moved by up to 4.3% from one doubling to the next, because the stairs of the far end's waveform are resolved differently at each count, and they settle only from 32,000 steps. The judged ramp delays of 0.1 to 0.5 ps do not settle at any count tried: from 8,000 to 16,000 steps they still move by up to 0.45%, which is about 1 fs on crossings near the middle of a ramp tens of picoseconds long, the resolution of ngspice at its default tolerances. Tighter tolerances (``reltol=1e-5``) cost about 35 times the time on the same subset. Those figures are underdamped and held to 10%, and none of them lies more than 1.3% from its reference, so their verdicts do not depend on that noise, but the 0.2% rule is not met on them and ``signoff/pending`` lists it (``kept:fit:convergence``).

   The step domain was first judged with 2,000-step references. With the converged ones, the judged step document/50um/300ohm/24.6pH/2fF/step misses its 90% bound by 5.17% (the core alone by 5.86%). Its neighbour on the grid at the same zeta and flight time, with 50 fF instead of 2 fF at the far end, lies within 0.05% of the core: the open far end reflects the wave, and the first 90% crossing lands on a stair that b1 and b2 cannot see. The miss stands on the pending list.

Budget
   The grid and the draw hold 1,830 samples: 1,440 ramps and 60 steps on the grid, 327 drawn sinks and three probe sinks. In the clean-clone CI run of commit 45c635c on 2 cores they took 308 s, inside the budget of about 8 minutes. The whole CI run took 549 s.

Driver stage
------------

A stage is a driver cell in one timing group, the transition at its input, and the load that its output pin sees. KEPT reduces the load to a pi (C1 at the pin, R into C2) and drives it with a current source that it builds from its own runs of the driver into lumped loads. The effective capacitance and the total capacitance are printed beside it as baselines and are never used in its place.

pi load
   ``src/stage/pi_load.cpp`` takes the driving-point admittance moments y1, y2 and y3 at the driver pin in one sweep from the leaves, over the same pi segments as the wire moments and from R and C only, because with inductance y3 turns negative on most met5 and short met3 nets. A shunt C adds C to y1, and a series R in front of a subtree with moments (a1, a2, a3) gives (a1, a2 - R a1^2, a3 - 2 R a1 a2 + R^2 a1^3). Then C2 = y2^2 / y3, R = -y3^2 / y2^3 and C1 = y1 - C2 (O'Brien and Savarino). A net without resistance (y2 = y3 = 0) is the lumped limit C1 = y1, R = 0, C2 = 0. With resistance present, y3 <= 0, y2 >= 0 or C2 > y1 is an error that names the stage. A uniform RC line converges to C1 = C/6, R = 12R/25 and C2 = 5C/6 as 1/n^2 in its segments (``PiLoadLine`` tests).

Driver current tables
   ``spice/cell_drive.sp.in`` places 22 instances of the driver on the same inputs, each with its own load capacitor: the 8 table loads of the first grid (0.5 fF to ``max_capacitance``) with every interval cut into three geometric parts. One transient covers all 22 loads, for every timing group, input edge and index transition of that group's grid (415 transients for the six cells). Each load's pin is timed at 0.2%, 0.5%, 1% and every 2% from 2% to 98% of its swing, at the last crossing of each level in the direction of the edge after the ramp starts, because the input couples a kick onto the pin at the start of the ramp (buf_8 rising reaches 0.5% within 1.4 ps of the ramp's start and falls back before the edge). Times are taken from the input's delay threshold. The deck measures only the input's crossing with ``meas``; after each transient one ``wrdata`` writes the time and the 23 pin voltages into the shard's run folder, and KEPT finds the 1,196 crossings in that file by the rule of ``meas ... when ... rise=last td=``, linear between time points, then deletes it (``read_drive_vectors``). A file that is missing, garbled or cut short, or a level that the pin never crosses, fails the point by name. The cache keeps the crossings. The transient is capped at 500 steps; ngspice's own error control places the steps on the fast edges of the light loads, and on a buf_8 run the crossings at 250 to 2,000 steps agree with a 50,000-step run within 0.2 ps up to 80% of the swing. ``make drive-convergence`` runs the drive transients again at 1,000 steps and compares each curve's delay, its transition between the slew thresholds and each fitted C_out with ``kept compare --drive``. The 0.2% rule is not met, so the step count stays at 500 and the miss stands on ``signoff/pending`` as ``kept:drive:convergence``:

   .. list-table::
      :header-rows: 1

      * - Steps against doubled
        - Delays over 0.2%
        - Transitions over 0.2%
        - Largest change
        - ngspice time
      * - 500 against 1,000
        - 38 of 9,130
        - 19 of 9,130
        - 0.07 ps on a -0.37 ps delay (nor2_2 A falling at 1.5 ns), 0.37 ps on a 112 ps transition (inv_1 falling at 1.31 ns into the second load)
        - 1,285 s and 1,465 s
      * - 1,000 against 2,000
        - 22 of 9,130
        - 15 of 9,130
        - 0.01 ps on a -0.30 ps delay, 0.18 ps on a 57 ps transition (inv_1 falling at 546 ps into 0.5 fF)
        - 2,534 s at 2,000
      * - 2,000 against 4,000
        - 7 of 9,130
        - 38 of 9,130
        - 0.04 ps on a -0.29 ps delay, 0.10 ps on a 33 ps transition (a22o_1 B2 rising at 358 ps)
        - 3,614 s at 4,000

   The delays that move lie within 3.6 ps of zero, and the transitions that move are those of light loads, by 0.37 ps at most. The fitted C_out moves by up to 3.0% between step counts, because the calibration load fixes it only loosely. The runs are ``make drive-convergence JOBS=6`` and ``kept characterize --drive-steps 2000`` and ``4000`` on the working tree of commit 80fda72, each with its own build folder.

   ``spice/cell_cout.sp.in`` holds the output at 25%, 50% and 75% of the supply in the settled input state of each edge, and the mean of the three imaginary admittances at 1 GHz is the small-signal C_out (buf_8: 5.86 fF rising, 11.05 fF falling).

   The small-signal value made the stage fast where a small C1 stands before a resistor (design review E2: mux2_4 A0 falling into 0.5 fF, 3 kohm and 50 fF came out 12.8% fast in transition). So each transient carries a 23rd instance of the driver on a calibration load, 0.5 fF at the pin and 2 kohm into the fifth table load, timed at the same levels, and C_out is fitted for each group and edge: 30 golden-section steps between 0 and twice the small-signal value minimise the squares of the stage's delay and transition errors on the calibration load, each over 5% or 2 ps, summed over the index transitions (``fit_output_capacitance`` in ``src/stage/calibrate.cpp``, with ``StageCalibration.FitRecoversTheOutputCapacitance``). The fitted value is 0.33 to 1.10 times the small-signal one, lowest on the falling edges of mux2_4 and buf_8, and ``kept characterize`` prints each ratio. This departs from the plan, which takes C_out from the ``.ac`` run alone; that run now bounds the fit. The tables are written to ``build/drive/kept_hd__CORNER.drive`` with the library and are not part of the Liberty. ``kept characterize`` prints the count of transients and their ngspice time for each cell.

Stage
   The current of curve j at level x is (C_j + C_out) dx/dt, from the curve's crossing times by a centred difference in -ln(1 - x), so that a pin that settles exponentially is followed exactly. At the pin's own level x and time t the current is interpolated between the two curves whose crossing times of x bracket t, linearly in time, and beyond the lightest or heaviest curve it is extrapolated from the two nearest curves and kept at 0 or more. Holding the end curve's value there let a pin that leads the lightest curve drift early (design review E1). This departs from the plan, which interpolates linearly in v between the curves' voltages at the same time. On buf_8 at 85.6 ps into 77 fF, between the curves of 59.6 and 86.1 fF, the transition came out 0.11% from ngspice with the interpolation in time and 1.33% with the interpolation in v. The pin carries C1 + C_out and drives R into C2. The pin starts at the first level at the time that the curves give for a lumped C1 (C1 + C2 without resistance), with the far node still at the rail, and the total charge is integrated with Heun's method while the difference between pin and far node is integrated in closed form over each step, so that a small R C2 stays stable. The step is a 10,000th of the swing that the whole load takes when lumped, because the far branch is exact over a step and a small C1 needs no finer one, so the step count sets how far the pin may run. ``kept stage`` allows 200,000 steps, 20 such swings. A pin that does not reach the last level within its steps is an error that names the stage. At a transition between index values every level's crossing is interpolated linearly between the two bracketing transitions, and a transition outside the index range is refused. The stage delay is the crossing of the output's delay threshold and the pin transition is the time between the slew thresholds over the derate.

Baselines
   The total-capacitance baseline looks the delay and transition tables up at y1. The effective capacitance starts at y1 and is iterated 30 times: the pin is taken as the table's ramp at the current value, the charge that the pi load has drawn when the ramp reaches the delay threshold, over the threshold's share of the swing, is the next value, and a last change above 1e-6 is an error.

The stage against transistor level
   ``StageSpice.Buf8LumpedLoadsAndThePiLoadOfCaseR2`` runs ``tests/cases/spice/buf_8_stage.sp`` (gear at ``reltol=1e-4``, a 0.1 ps step cap) with buf_8 A rising. At the index transition of 85.6 ps into the table load of 41.3 fF the stage gives 113.22 ps against 113.24 ps and a pin transition of 61.93 ps against 61.86 ps, and into 71.6 fF, between two drive loads, 141.91 ps against 141.88 ps and 101.55 ps against 101.43 ps, each within the test's 0.5%. At 86 ps into C1 = 30 fF, R = 447 ohm and C2 = 150 fF (1 mm of met1, case R2) it gives 193.33 ps against 195.31 ps (-1.01%) and 264.43 ps against 265.38 ps (-0.36%), where the total capacitance gives 242.48 ps (+24.2%) and the effective capacitance 181.46 ps (-7.1%) with a pin transition of 157.0 ps (-40.8%). ``StageSelf.EveryTableFollowsItsOwnCurves`` runs a lumped load at five drive loads of every table and transition (2,075 stages) and holds each to its own curve within 0.5% or 0.5 ps; the worst is 0.50 of that. ``StageProbe`` runs the 83 cases of ``tests/cases/stage/probe.csv`` at transistor level (the six drivers in eight groups at 52 and 410 ps into two pi loads, lumped and shielded loads, and the cases of the design review) and holds each to 5% or 2 ps. With the small-signal C_out seven missed, all with a small C1 before a resistor; with the fitted C_out one misses and stands on ``signoff/pending``: buf_8 rising at 85.6 ps into 1 fF, 1 kohm and 200 fF is 6.87 ps early (-7.2%). These figures are the unit-test runs on the tables that ``kept characterize`` wrote from the working tree that became commit a76ca4f.

Crossings from the written vectors
   The deck used to time the 52 levels of each of the 23 pins with a ``meas`` each, 1,196 statements a transient, and each of them scans the whole vector inside ngspice's control interpreter. One mux2_4 shard of nine transients, run alone on one core of this machine, took 116 s with those statements and 59 s with the pins written once and timed by KEPT, the model load of about 10 s included in both. ``DriveVectors.OneTransientOfInv1AndBuf8BothWays`` runs one transient of inv_1 and one of buf_8 both ways, the earlier deck kept as ``tests/cases/spice/cell_drive_meas.sp.in``, and holds all 2,392 crossings to ``meas`` within 1e-15 s; the largest difference is 5.0e-16 s, half the last of the 7 digits that ``meas`` keeps. ``DriveVectors.MissingGarbledOrUncrossedFilesFailThePoint`` fails a shard's points on a missing file, a garbled number, a file cut short and a level never crossed, and the ``Vectors`` tests hold the finder to ngspice's own rule on a kick, an exact level, a level past the last sample and a start time.

   ``kept compare --drive`` between the tables of the ``meas`` deck (``make run`` at commit be3538b) and those of the written vectors, on all six cells, finds the Liberty unchanged and 24 of 9,130 curve delays and 219 transitions that move by more than 0.01%, by at most 0.0055 ps and 0.0102 ps. That is the resolution of the earlier tables and not a change of the curves: the ``meas`` deck echoed each absolute crossing time with six digits, 0.01 ps at 1 to 10 ns, and the moved delays lie within 0.4 ps of zero or move by under 0.006 ps. The fitted C_out moves by up to 0.17%, because its fit follows the curves' noise. The 0.01% comparison cannot be met against those tables, and ``signoff/pending`` says so (``kept:drive:meas-comparison``).

   A shard holds 20 transients, so that each loads the models once for about 20 runs, and no shard can exceed the 998 values that ngspice's ``set`` takes in a list (a shard of 47 nor2_2 transients, 1,081 points, was refused by ngspice; the runner now refuses such a shard itself, ``SpiceShards.NgspiceSetTakesTheLongestList``).

Cost
   The 415 transients with their calibration instances took 1,285 s of ngspice in a ``kept characterize -j 6`` run, the output capacitance 19 s and the fits of C_out 32 s, against a plan of about 370 transients in 4 minutes on 2 cores. a22o_1 (204 transients, 548 s) and mux2_4 (101 transients, 455 s) take most of it. Each buf_8 transient costs about 1.5 s of simulation and up to 2 s of measures on top of the shard's model load. In the clean-clone CI run of commit fcee23b on 2 cores the drive runs with their calibration instances took 1,317 s of ngspice, and the whole characterisation stage took 1,392 s (2,726 s of ngspice), against 810 s without the drive runs at commit 1f7b702.

Driven nets
-----------

A driven net is a net file whose ``driver`` names a cell, its switching input, the timing group's ``when``, the input edge and the Liberty transition at the input. The net reader checks the driver against KEPT's Liberty and takes the output edge from the group's sense, so a pin sink gets the capacitance of the edge that reaches it. The driver's pin is the net's source, with R_S = 0 and L_S = 0, because the pin waveform already holds the driver's resistance (design review V3).

Stage and wire
   The net is reduced to its pi load over 32 pi segments an edge, and the driver's current source is integrated into it as in Driver stage. The stage's 52 level crossings make the pin waveform, begun at the rail along the line through its first two crossings. Past the last crossing (98%) the pin settles along the exponential of its last stretch, at the rate that stretch has in -ln(1 - x), through 40 points that each take the distance to the rail down by sqrt(2). Every sink's main path, taken with R_S = 0 and its off-path subtrees lumped, gives b1 and b2 over the same 32 segments an edge. The sink's waveform is the pin waveform through 1 / (1 + b1 s + b2 s^2), a sum of the exact ramp responses of its stretches (``src/stage/wire.cpp``). The wire delay is the sink's first crossing of the delay threshold less the pin's, the arrival is the stage delay plus the wire delay, and the sink transition is the time between the first crossings of the slew thresholds over the derate.

   The first crossing is found by stepping from the waveform's start by the distance to the level over a bound on the response's slope: the input's steepest stretch times the integral of the impulse response's magnitude, which is 1 for real and double poles and (1 + r) / (1 - r) for a ringing one, with r = exp(-alpha pi / beta) the ratio of its lobes. No step can pass over a crossing, so a ringing response is timed at its first crossing and never at a later one. Within a millionth of the swing the last step is bracketed and solved with TOMS 748. ``WireResponse`` tests hold the sum to the exact ramp response for one ramp, to a superposition of two ramp responses worked out in the test, and the first crossing of a response of zeta 0.1 to a walk in 1 fs steps.

   Each sink gets the delay tables' domain verdict with the pin transition as the ramp's. The two baselines are those of the stage (the driver's tables at the total capacitance y1 and at one effective capacitance), each followed by the wire with R_S = 0 driven by its own table transition as a ramp through KEPT's delay tables.

Reference deck
   ``spice/cell_net.sp.in`` places each net with the kit's netlist of its driver, its side inputs tied to the rails of the group's state, and a rail-to-rail ramp of the Liberty transition from 20 ps. Every edge is a ladder of 32 pi segments with R, L and C, written from the net file's own texts (``{0.8929*1000/32}``) so that ngspice multiplies them itself. A capacitance sink is a capacitor. A pin sink is the kit's netlist of the receiver, with its other inputs tied to the first side state that sensitises the pin, so that the receiver switches as it would on a path, and its output loaded by 2 fF. Up to 12 nets stand side by side in one circuit under one ``.lib`` and share one transient, because a second ``source`` in one process loads the models again (design review V5). The nets are taken in order of input transition and then of name, so the two transitions of case R2 make two shards.

   A shard's run lasts as long as its slowest net needs: the ramp, twice the driver's delay and transition from KEPT's Liberty at the net's total capacitance, three times the total line resistance into that capacitance, and 100 ps. These quantities are read from the texts that ngspice gets, the capacitance sinks included, so that a fault in the net reader's values cannot move the reference deck or its cache key. The step is the run over the step count. After the transient one ``wrdata`` writes the input, the pin and every sink of every net, and KEPT finds the crossings in that file, linear between time points as ``meas`` interpolates: the input's first crossing of its delay threshold after the ramp starts, and the first crossings of the output's delay and slew thresholds at the pin and at each sink. A net that does not cross a threshold within its run is failed by name. Each net's voltages are kept with the shard in the cache and copied to ``build/nets/FOLDER/NET.csv``.

   Two tests check the deck's figures against a second simulation. ``CellNetDeck.FaultNetAgainstADeckOfTheTestsOwn`` runs ``tests/cases/spice/buf_8_met3_net.sp``, the fault's net written by hand with ``meas`` at ``reltol=1e-4`` and a 0.1 ps step cap, and holds the stage delay, the pin transition, the sink's arrival and its transition to the check's within 0.5%; they agree within 0.001%. ``DrivenWire.NgspicePinWaveformGivesTheSinksOfTheSameRun`` drives KEPT's wire with the pin voltage of the transistor run of ``r2_buf_8_1000um_rise_85.6ps`` and holds both sinks to the same run within 1%: 88.26 ps against 88.33 ps in wire delay and 287.26 ps against 288.02 ps in transition at the near sink.

Convergence of the deck
   Doubling the segments or the steps must move every figure of case R2 (stage delay, pin transition, wire delay and sink transition) by less than 0.2%. ``make net-convergence`` runs case R2 with each count doubled into ``build/convergence`` and compares the ngspice figures with ``kept compare --nets``.

   .. list-table::
      :header-rows: 1

      * - Run against doubled
        - Largest change
        - ngspice time of the 24 nets
      * - 16 against 32 segments, 2,000 steps
        - 0.165% (r2_buf_8_2000um_fall_85.6ps, pin transition)
        - 100 s
      * - 32 against 64 segments, 2,000 steps
        - 0.042% (r2_buf_8_2000um_fall_85.6ps, pin transition)
        - 131 s at 64
      * - 1,000 against 2,000 steps, 32 segments
        - 0.056% (r2_inv_1_250um_fall_85.6ps, wire delay at the far sink)
        - 103 s at 1,000
      * - 2,000 against 4,000 steps, 32 segments
        - 0.065% (r2_buf_8_500um_fall_120ps, wire delay at the near sink)
        - 133 s at 4,000

   Every pair passes, so the deck takes 32 segments an edge and 2,000 steps, a step above the smallest counts that pass; the ngspice time hardly depends on either, because the model load and the edges' own error control dominate. The runs are ``kept check nets --reference-segments N --steps M -j 2`` on the working tree that became commit 74876f7, each with a build folder of its own, run side by side with other work on this machine.

Case R2
   ``tests/cases/nets/r2/`` holds the 24 stages of case R2, written by ``tools/r2_nets.py``: buf_8 into 0.5, 1 and 2 mm of met1 and inv_1 into 0.25, 0.5 and 0.75 mm (so that inv_1 stays below its ``max_capacitance`` of 141 fF, design review V4), each line ending in a 20 um branch so that two inv_1 sinks stand 20 um apart, both input edges, at 85.6 ps (an index transition of both cells) and 120 ps (between two). ``make run`` judges them with ``kept check nets --pending signoff/pending``, and a figure that misses must stand on the list as ``kept:net:NET/FIGURE[/SINK]`` while a listed figure that passes fails the command. Every one of the 120 judged figures meets 5% or 2 ps and every sink lies inside the domain and is overdamped. The largest errors against the bound are 0.80 in stage delay (buf_8 into 2 mm rising at 120 ps, -4.02%), 0.92 in wire delay (inv_1 into 0.75 mm falling, far sink, -2.36 ps on 51.06 ps) and 0.29 in sink transition. The total-capacitance baseline misses 14 stage delays (up to +80%), 20 wire delays and 24 sink transitions, and the effective capacitance misses 5, 20 and 32. KEPT's pin transition, which the bound does not hold, is 11.3% fast on buf_8 into 2 mm falling, where the pin sits behind a load that the line shields; the sinks of those nets are within 0.85%. ``reports/nets.md`` gives every figure and names its run.

   Every wire delay of inv_1 with a falling input, whose sinks rise, is 4.5% to 5.0% short, against +0.4% to +1.1% with a rising input. The receivers cause it, not the stage or the two-pole wire. The same two-pole response driven by the transistor run's own pin voltage, as ``DrivenWire`` drives it, is as short (-4.5% at 0.75 mm, a probe run apart from CI on the R2 waveforms), and a second probe (inv_1 into 750 um and 20 um of met1 at ``reltol=1e-4``, with the two receivers and then with capacitors of their Liberty value, 2.0565 fF) gives a wire delay of 50.96 ps with the receivers and 48.58 ps with the capacitors on the rising sink, and 48.45 ps and 48.63 ps on the falling one. KEPT takes the Liberty value, the charge over the whole swing, for both edges. A study apart from CI drove each of the twelve input pins of the six cells, two receivers a net with their outputs on 2 fF, through a resistor into 500 um and 20 um of met1, against capacitors of their Liberty value. With edges of about 160 ps at the receivers (1 kohm) the receivers move the far delay by -2.8% to +2.4%. With edges of about 1.4 ns (10 kohm) the rising delays grow by +0.9% (mux2_4 A0) to +17.1% (nor2_2 B), with +6.7% on inv_1 A, +8.7% on mux2_4 S and +10.6% on buf_8 A, while the falling ones stay within 1.1%. The charge that a pin draws before its delay threshold stays within 0.75 to 1.06 times the Liberty value at every ramp, but on a slow rising edge the pin's incremental capacitance at the threshold reaches 1.7 to 1.9 times it (inv_1 A and nor2_2 B), because the receiver switches there and its output couples back onto its input. A slow rising sink whose wire delay rests on its receivers therefore reads short, which the net sample's domain or a receiver model must answer (design review Q1 to Q6, ``kept:review:receivers``).

   The nets of case R2 took 53 s of ngspice in 29 s on 2 workers (``make nets JOBS=2`` on the working tree that became commit 74876f7), and KEPT's figures for all of them take under a second.

The fF fault
   ``tests/faults/femto_as_pico.patch`` makes the net reader take a sink's ``c_ff`` as picofarads. Its case is ``tests/cases/nets/fault/fault_buf_8_met3_300um.json``, buf_8 rising at 85.6 ps into 300 um of met3 with a 0.5 fF sink, which stays inside buf_8's tables when misread as 500 fF (design review W4). ``make fault-cases`` judges it with ``kept check nets`` against its cached run, because the deck and its window come from the net file's texts and do not change under the fault. On a clean copy its three figures pass; patched, the stage delay is 574.70 ps against 134.84 ps and the command prints ``fault_buf_8_met3_300um stage_delay outside tolerance``.

Designs and views
-----------------

``kept design`` reads a design file (README, Designs) and checks it against KEPT's Liberty before anything is timed. The nets are read through the net reader, so a tree gets the same checks as a net file, and the node that names the driver is the source. The instances are ordered by Kahn's algorithm from the inputs. An instance that is left over lies on or behind a loop, and the command walks back from it through inputs that are left over too until the walk meets itself, so the message names the instances of the loop alone (``tests/cases/designs/bad/loop.json`` gives "a combinational loop through u2, u3, u1").

Each edge of a net is timed on its own tree, whose pin sinks take the capacitance of that edge. An input port drives its net with its Liberty ramp, through every sink's two-pole response at R_S = 0. A cell output runs every timing group of its output pin's arcs, at the transition that reaches the group's related pin on the input edge that the group's sense gives, with ``stage::evaluate_net``, which is the code of a driven net in ``kept net``. The group of the largest pin transition (the first of equal ones) drives the wire, and its sink transitions are propagated. The SDF takes each group's own stage delay and the wire delays of that worst group.

The rules are checked while the transitions are propagated. A net's capacitance is checked on both edges before its stage runs, a sink pin's transition when its wire is done, and an input's transition against every pin that it drives. A break stops the stages behind the pin or net, so a design with a break prints every break that can be reached and no figure. The limits are compared with a relative allowance of 1e-12, which only absorbs the rounding of a total summed to meet a limit that the Liberty writes with three digits. ``DesignRules`` holds a capacitance of exactly 141 fF (inv_1's ``max_capacitance``) as kept and 141.0001 fF as refused, an input of 1,500 ps as kept and 1,500.001 ps as refused, and design review W3: inv_1 at 400 ps into 802 um of met1 and an inv_1 (about 140 fF) gives its receiver 1.4997 ns and passes, and into 803 um gives 1.5016 ns and is refused naming ``u2/A``.

The SDF is written in ps with three decimals, so a figure carries 1 fs of rounding. ``DesignViews.SdfPairsEqualTheStageRunAlone`` reads it back and holds the pair of inv_1 A and both states of mux2_4 S to ``stage::evaluate`` run alone on the same pi load and transition, with the edge mapping written out in the test (inv_1's rise from A falling; S when ``!A0&A1`` rising with S, when ``A0&!A1`` rising as S falls). ``DesignViews.DrivenNetFilesCarryTheSdfFigures`` runs the driven-net files of a design net through ``kept net``'s code and finds the SDF's figures again.

``sta/read_views.tcl`` calls ``report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_unannotated`` in OpenSTA 3.1.0 (whose option for the list is ``-report_unannotated``). OpenSTA counts one cell arc a timing group. An IOPATH without COND matches every group of its arc, so the check also requires as many IOPATHs as cell arcs and as many INTERCONNECTs as net arcs. Its tests (``ViewsRead``, on the hand-written ``tests/cases/views/chain``) run copies of the scripts on planted SDFs: with one IOPATH removed, OpenSTA lists ``u3/A1 -> u3/X A2&!B1&B2`` as not annotated; with a COND that is no group's ``sdf_cond``, it warns that the IOPATH is not found; an SDF cut in half gives a syntax error. Bus bits stand unescaped in the SDF (``a[0]``), because OpenSTA does not find ``a\[0\]``.

The committed design ``tests/cases/designs/adder_mux.json`` is the adder and multiplexer of ``make yosys`` mapped on the library that the working tree of commit f937556 built (63 cells: 1 a22o_1, 20 inv_1, 11 mux2_4 and 31 nor2_2; 27 inputs, 9 outputs, 90 nets). With seed 20261221, ``tools/design_from_yosys.py`` drew 13 of its nets again, 25 draws in 6 rounds, before every rule held (its run on the working tree that became commit 9bbb755). Its SDF holds 160 IOPATHs and 128 INTERCONNECTs, which OpenSTA reads with all 160 cell arcs and 128 net arcs annotated and no warning, and Yosys links its Verilog with 63 cells.

Net n51 (mux2_4 u57 into 1,154 um of met3 and u58 A0) is the cell-driven net of the largest wire capacitance, 248 fF, and was chosen by that rule before it was simulated. ``make design JOBS=2`` on the working tree that became commit 9bbb755 ran its two driven-net files on the ``cell_net`` deck of step 6b and ``kept check sdf`` held the SDF to them:

.. list-table::
   :header-rows: 1

   * - SDF entry
     - Edge
     - SDF
     - ngspice
     - Error
   * - u57 ``(!A0&A1)`` S to X
     - rise
     - 723.8 ps
     - 726.4 ps
     - -0.36%
   * - u57/X to u58/A0
     - rise
     - 22.91 ps
     - 22.93 ps
     - -0.07%
   * - u57 ``(!A1&!S)`` A0 to X
     - fall
     - 599.3 ps
     - 599.1 ps
     - +0.04%
   * - u57/X to u58/A0
     - fall
     - 22.82 ps
     - 22.78 ps
     - +0.20%

The groups named are those of the largest pin transition on each edge, so each row checks a different arc of the instance. ``DesignSdf.CheckHoldsTheSdfToTheTransistorRun`` makes the check fail on a stage delay half the simulated one, on swapped rise and fall values, on a missing SDF entry and on a garbled map.

The design stage of ``make test`` took 14 s with the two nets' ngspice run cached (``make design JOBS=2`` on the working tree that became commit 9bbb755), and the ngspice shard of the two nets took 14.7 s when it ran (``kept check nets`` on the same tree). Timing the design in process took 1.9 to 3.3 s over the runs of that day, for about 300 stage runs, and the redraw check runs ``kept design`` once, in about 4 s.

SPEF
----

``kept design`` writes each net as a ladder of 32 pi segments an edge, the segment count of the driven-net convergence run, with C/2n at each end of a segment and R/n between them. The SPEF holds the wire alone (``*DESIGN_FLOW "PIN_CAP NONE"``), because OpenSTA takes the pins' capacitance from the Liberty. Inductance is left out, because OpenSTA reads none from SPEF, but the header still carries ``*L_UNIT 1 HENRY``, without which OpenSTA's reader stops (design review W1). ``DesignSpef.TwoSegmentLaddersWithEveryValueAndTheNameMap`` holds the whole text of a two-net design at two segments to values worked out by hand.

The read check compares OpenSTA with ``NAME.wires.csv``. OpenSTA's ``find_elmore`` gives nothing until ``find_delays`` has run, and at a cell pin it includes that pin's Liberty capacitance for the edge: on ``tests/cases/designs/unit/small.json`` it gives 0.28423 ps and 0.28422 ps at u1/A for rise and fall, against KEPT's b1 of 0.28423 ps and 0.28422 ps with the loads and 0.19242 ps for the wire alone. At an output port it includes only a ``set_load``, which the check does not set, so ports are compared with the wire alone. On ``adder_mux`` the largest differences are 1.6e-5% in wire capacitance and 1.3e-5% in Elmore delay. ``ViewsSpef`` runs copies of the check on planted files: every resistance halved gives ten Elmore delays 50% short (for example 1.723 ps against 3.446 ps at u2/A0 of ``small``), a capacitance 1% of the net's total added at one node fails the 0.1% rule, and a header without ``*L_UNIT`` stops ``read_spef`` with a syntax error.

OpenSTA's calculators
---------------------

``kept check dcalc`` turns every driven net of a folder into a one-stage design (README, OpenSTA's calculators) and runs all of them in one ``sta`` process. The Verilog of each design is read again before it is linked, because OpenSTA's ``link_design`` consumes the modules read so far, and each link drops the previous design with its constraints and parasitics. The paths come from ``report_checks -unconstrained -format json``, whose times are in seconds with four significant digits whatever ``-digits`` says, so a wire delay of 80 ps taken as a difference of two arrivals near 300 ps carries up to 0.1 ps of rounding. ``prima`` gives exactly the figures of ``dmp_ceff_elmore``, because OpenSTA's prima simulates only cells with CCS ``output_current`` tables, and KEPT's Liberty has none. ``dmp_ceff_two_pole`` puts every sink on the driver pin's arrival and slew, so it gives no wire delay. ``DcalcStage.LumpedCapStageDelayIsTheLibertyTableAtTheTotalCapacitance`` holds OpenSTA's ``lumped_cap`` stage delay of inv_1 into 520 um of met1 and two inv_1 (93.76 fF, 120 ps rising) to KEPT's ``cell_fall`` interpolated by hand, 352.7 ps against 352.674 ps.

The net sample of step 6c is not drawn, so ``make test`` runs the comparison on the 24 nets of case R2 (buf_8 and inv_1 only). In ``make dcalc JOBS=2`` on the working tree that became commit 2b5390f, the stage took 6 s, and KEPT's errors were at or below the best calculator's on every row but two, both on the 12 inv_1 nets:

.. list-table::
   :header-rows: 1

   * - Figure on inv_1 nets
     - KEPT, median and worst
     - Best calculator, median and worst
   * - Wire delay
     - -2.09%, -4.97%
     - arnoldi -1.51%, -5.03%
   * - Sink transition
     - -0.38%, -0.69%
     - dmp_ceff_elmore -0.27%, -1.93%

The wire delay's loss has a measured cause. Every inv_1 net of case R2 with a falling input has rising sinks, and their wire delays are 4.5% to 5.0% short, because a slow rising receiver draws up to 1.9 times its Liberty capacitance by its threshold, while KEPT loads it with the Liberty value (design review, Receivers before step 6c, Q1). The calculators load the same Liberty value, and why arnoldi comes nearer on these nets was not studied. The fix is the receiver model that step 6c needs, and both rows stand on ``signoff/pending`` (``kept:dcalc:inv_1-wire-delay``, ``kept:dcalc:inv_1-transition``); the transition's 0.11-point loss in median has not been studied. Over all 24 nets KEPT's medians are -0.25% in stage delay, +0.47% in wire delay and -0.27% in sink transition, with worst errors of -4.02%, -4.97% and +1.45%, against +6.38%, -12.36% and +25.23% at worst for ``dmp_ceff_elmore``.

KEPT took 7.1 to 8.2 ms a net on average in four runs of that day, against 63 to 317 us for the calculators (``reports/dcalc.md`` gives one of them). Its time covers the stage, which runs the current source twice at a transition between index points, both baselines and every sink's wire; it was not broken down in this step.

Timed paths
-----------

The path sample (README, Timed paths) was written by ``tools/path_design.py`` and committed before it was first run. The script rotates the layers met1, met3 and met5 along each path so that every path crosses all three, and draws only the lengths from its seed. Five nets broke a design rule on the first draws and were drawn again once each.

``spice/path.sp.in`` holds the whole design, not only the cells of the paths, so every side load and every constant's wire is in the circuit as the design gives it. The rising and the falling starts are two decks that run side by side on two workers. In one circuit holding both copies the eight paths took 342 s of ngspice at 2,000 steps, because ngspice's step then follows the fastest net of either copy, and as two circuits they took 224.6 s. Each crossing is taken at the Liberty threshold in the direction in which the node moves over the run, and a node that does not switch fails the path by name. ``kept check paths`` gives the run a window of twice the longest path on KEPT's SDF, twice the slowest input ramp and 1 ns, so a path that KEPT times far too fast fails as a crossing missing from the run rather than as a short one.

At 8,000 steps (``kept check paths --steps 8000``) and at 2,000 steps, on the working tree that became commit b8b2702, every ngspice path delay agrees to the four digits of the report, so ``make test`` runs 2,000 steps (``PATH_STEPS``).

``make paths JOBS=2`` on the same tree gave these path delays, and ``reports/paths.md`` holds the arrivals at every pin:

.. list-table::
   :header-rows: 1

   * - Path
     - ngspice
     - OpenSTA on KEPT's SDF
     - dmp_ceff_elmore
   * - p1 rise
     - 1.789 ns
     - -2.32%
     - -1.65%
   * - p1 fall
     - 2.358 ns
     - -1.14%
     - -0.59%
   * - p2 rise
     - 2.206 ns
     - -1.95%
     - -1.63%
   * - p2 fall
     - 2.315 ns
     - -3.34%
     - -3.12%
   * - p3 rise
     - 1.858 ns
     - -0.70%
     - -1.08%
   * - p3 fall
     - 1.903 ns
     - -4.59%
     - -4.64%
   * - p4 rise
     - 3.223 ns
     - -2.69%
     - -2.60%
   * - p4 fall
     - 2.685 ns
     - -2.53%
     - -2.35%

Every path passes the gate, and every one is early. The largest single losses are two stages: the nor2_2 B stage of p3 fall, 54.8 ps from its input pin to p3_u2/Y, and the inv_1 stage of p2 fall, 45.5 ps from p2_u3/A to p2_u3/Y. Their cause was not studied in this step. The largest transition over all groups, which the SDF was computed with, makes the paths from 0.13 ps faster to 5.1 ps slower than KEPT's own timing with the groups that the constants select, under 0.3% of every path.

``PathGate.OpenStaPathIsTheSumOfItsSdfEntries`` times a hand-written chain of inv_1, nor2_2, mux2_4 and buf_8 (``tests/cases/paths/fixture/chain.json``) in OpenSTA on KEPT's SDF and holds it to the sum of its INTERCONNECT and IOPATH entries, each in the state of the constant and on the edge that leaves its cell: 1,088 ps against 1,087.64 ps rising and 996.6 ps against 996.606 ps falling, within the JSON's four digits. OpenSTA with the constant picks the COND entry of the state that it selects, and without case analysis it takes the larger of the two mux2_4 entries.

The path stage of ``make paths JOBS=2`` took 123 s, of which 118 s was the longer of the two ngspice runs, while a CI run used the same two cores. That misses the budget of one minute, and it stands on ``signoff/pending`` as ``kept:budget:paths``.

Budgets
-------

The specification gives the clean-clone CI run 60 minutes, and the plan holds the slowest such run on 2 cores under 45 so that a slower machine still ends within 60; the drive runs have a goal of 400 s of ngspice and the whole run a goal of 36 minutes there. The clean-clone CI run of commit 60ccdab on 2 cores of this machine (``taskset -c 0,1``, an empty HOME) ended with SIGNOFF PASS in 4,336 s and printed these stage times:

.. list-table::
   :header-rows: 1

   * - Stage
     - Time
     - Of which
   * - build
     - 353 s
     -
   * - characterisation
     - 2,024 s
     - 3,978 s of ngspice on 2 workers; the drive runs 1,141 s of ngspice, 932 s from the first drive sweep's start to the last one's end
   * - paper
     - 84 s
     -
   * - fit
     - 555 s
     -
   * - nets
     - 51 s
     - case R2 and the fault net
   * - unit tests
     - 308 s
     -
   * - benchmark, Yosys, pending list, fault cases, generated files
     - 13 s
     -
   * - signoff
     - 948 s
     - its faults check 936 s, of which its two clean copies of the tree 350 s and 455 s

Both goals are missed there and stand on ``signoff/pending`` (``kept:budget:drive``, ``kept:budget:ci``). The clean-clone CI run of commit 63157be, on the same terms, ended with SIGNOFF PASS in 4,735 s: characterisation 2,529 s (4,933 s of ngspice, the drive runs 1,636 s of it and 1,492 s from the first drive sweep's start to the last one's end), fit 543 s, unit tests 316 s and signoff 806 s, its faults check 794 s. The two clean copies of the faults check compile the whole tree (350 s and 455 s in the first run, 340 s and 342 s in the second); commit 63157be moved the compiler cache under HOME to share it with them, the copies did not reach it, and the cache is back in the tree's build folder (design review B2).

The machine ran slow those days. The characterisation runs other than the drive runs took 2,837 s of ngspice in the run of commit 60ccdab, 3,297 s in that of commit 63157be and 4,922 s in the clean-clone CI run of commit 9c17f81, against 1,409 s in the clean-clone CI run of commit fcee23b with the same points. ``kept bench`` gave 14.01 us for its line of 60 segments, against 7.63 us at commit fcee23b, and one ngspice that loads the sky130 models and quits took 35 s on 2026-12-20, against 5 to 10 s measured before. Scaled by 1,409 over 2,837, the drive runs would take about 570 s of ngspice, against 1,317 s at commit fcee23b with the ``meas`` deck and the goal of 400 s; that figure is an estimate from two runs, not a measurement.

Planned rules
-------------

The steps after 6b are built to these rules, from the second review and the fourth reading of the plan (``doc/design_review.rst``).

Driven nets (step 6c)
   The frozen sample is held to the bound of case R2, 5% or 2 ps (10% or 2 ps on underdamped paths), and there is no resistive class with a bound of its own. The sample keeps every net's total capacitance at or below its driver's ``max_capacitance``.
