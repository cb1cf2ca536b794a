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

Each cell runs three sweeps.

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

``max_capacitance`` is the smallest load at which the slowest output transition over every timing group and edge reaches 1.5 ns, found by linear interpolation between the six loads of the limit sweep and rounded down to three significant figures. The grid's last corner point (1.5 ns into ``max_capacitance``) simulates that load a second time, in the grid sweep and apart from the limit sweep that found it, and the slowest transition there must lie between 98% and 100.1% of 1.5 ns, or the cell fails. Rounding down costs under 1% of the limit.

A run stops at the ramp's end plus twice the delay and transition that the load sweep gives at that load, plus 100 ps. The load sweep itself stops 2 ns plus 40 ns/pF after the ramp. The transient step is that window divided by the step count, so the step follows the point's own time scale.

One timing group is written for each sensitising side state of an arc, with ``when`` and ``sdf_cond``, and its sense is the sense in that state. inv_1 and buf_8 have no side inputs, so each has a single group without a condition.

Convergence
-----------

Doubling the step count must move every table entry by less than 0.2%. ``make convergence`` characterises again with twice the steps into ``build/convergence`` and compares the two libraries with ``kept compare --bound 0.2``. These runs set the count of 2,000 steps a point.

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

Both comparisons cover the 512 entries of inv_1 and buf_8 at tt_025C_1v80. The second row is ``make convergence`` at commit ce7b42c, and the first is ``kept characterize --steps 1000`` and ``--steps 2000`` run with the same characteriser. The 2,000-step run costs about as much as the 1,000-step one, because the step is bounded by ngspice's own error control more often than by the cap. The largest change at 2,000 steps sits on an entry near zero, where 0.185% is 0.008 ps.

Runner
------

A sweep is cut into shards of at least 100 points by count alone, so that the shards, and with them the cache keys, do not depend on ``-j``. Each shard is one ngspice process with ``set num_threads=1`` in its own folder under ``build/runs/``, and no more than ``-j`` processes run at once across all cells. A shard's result is cached in ``build/cache/`` under a SHA-1 of the deck text, the ngspice version line, the ``.spiceinit`` text, and the path, size and modification time of every file that the deck includes, followed through ``.include`` and ``.lib`` lines. The run folder's path is never in the deck. Only a shard that ran to its end with every point measured is cached, through a temporary file and a rename, and the sweep's result table in ``build/results/`` is written the same way.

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

The class follows zeta = b1 / (2 sqrt(b2)): real above 1 + 1e-3, complex below 1 - 1e-3, and double in between. The exact two-pole delay solves the response of 1 / (1 + b1 s + b2 s^2) to a step or a ramp in closed form on the class's branch and finds the first crossing of each level: it steps forward by a sixty-fourth of the shorter of b1 and the ringing period until the response reaches the level, then solves in that bracket with Boost.Math's TOMS 748 to 1e-13 relative. An underdamped response that overshoots and comes back through the level is never timed at its later crossing. The double class uses the double pole at -2/b1. Across the class boundaries the exact delay moves by at most 0.13% between neighbouring points, and between zeta 0.95 and 1.05 in steps of 1e-3 by at most 0.17% (``PolesExact`` tests, step and ramps of 1, 3 and 10 b1, 50% and 90%). A lumped series RLC in ngspice that realises the same two-pole function agrees with the solver to 1.2e-6 at zeta 0.1 with a step and at zeta 0.3 with a ramp of 3 b1.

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

For each sink, the path from the source to the sink node is turned into a ladder. Every edge on the path is cut into n segments of the chosen model (pi by default, n = 2 by default to match the document's tree study). Each off-path subtree is replaced by its total capacitance, which is its edges' capacitance plus every sink load in it, placed at the node where it leaves the path. A sink load on a path node stays at its node, and the source R_S + sL_S is the first series element.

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

As a second computation, KEPT takes the same sink from the whole RLC network, every edge cut into n segments of the model and the off-path resistance and inductance kept. The unknowns are the node voltages and the current of every series element, the source branch included, and the network satisfies (G + sC) x = b. A branch with R = 0 and L = 0 acts as a zero-volt source, so G stays regular. Expanding the solution in s gives m_k = e^T (-G^-1 C)^k G^-1 b, where e selects the sink, and b1 = -m1 and b2 = m1^2 - m2, with m0 = 1 checked to 1e-9. G is factored once with Eigen's dense LU, so this computation is meant for small trees, and ``kept net`` runs it when the net has at most 2,000 segments.

Lumping an off-path subtree never changes b1, and it changes neither coefficient when the off-path edges have no resistance, because an off-path inductance first appears in the admittance at s^3. Otherwise b2 is overstated by the sum, over the branch nodes k, of the resistance from the source to k times the subtree's sum of R_e (C_e^down)^2. On a tree whose off-path edges have no resistance the two computations agree within 8e-14 (``TreeStateSpace`` tests). ``kept net`` prints, for every sink, the delay from the whole network's b1 and b2 beside KEPT's, and the difference is what lumping costs.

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

Planned rules
-------------

The second review of the plan (``doc/design_review.rst``, R1 to R5) changes the rules of steps that are not built yet. They are stated here so that those steps are built to them.

Delay tables (step 4)
   KEPT's model stays on b1 and b2. Its core is the exact two-pole response to the ramp, and small correction tables, one per pole class and per output (the delay at the library's delay threshold, the delay at 90% for the document's cases, and the transition between the slew thresholds), hold q = t / t_core - 1 over two axes: log zeta (0.008 to 1 below the double-pole band, 1 to 200 above it) and a slew axis on the class's own time scale, S / (S + 2 pi sqrt(b2)) below zeta = 1 and S / (S + b1) above. q is a smooth, bounded quantity, and it allows an output faster than its input.

   The model holds in a domain that the study and its review fixed from measurements: on an underdamped path the full ramp time T must be at least 30 flight times of the path (the sum of sqrt(L_e C_e) over its edges) and T / 2 at least 8 times 2 b2 / b1, so that the ringing has died out by the ramp's midpoint, and on an overdamped path inductance must hold no more than 5% of b2, or else S must be at least b1 and T at least 4 flight times. Inside the domain the exact two-pole core alone lies within 3.4%, 2.0% and 3.2% (overdamped delay, 90% delay, transition) and 3.9%, 0.0% and 0.1% (underdamped) of an exact ladder on the study's second set. Outside it KEPT still gives its figure and marks it as outside the domain, with the worst error measured on the sweep's out-of-domain samples printed beside it, and every paper case is judged whether inside or not.

   The sweep is a regular grid of samples, two to every node interval on each axis, each sample a circuit whose R, L, C, R_S, L_S and C_T are drawn on their own with a fixed seed and then scaled to the sample's zeta and slew, and redrawn, a bounded number of times, until it lies inside the domain. The training half is stratified: two of the four samples in every cell, on the diagonal that alternates from cell to cell. It is judged on the other half and on as many circuits again drawn without a grid, every delay by its plain relative error as the gate states. ``kept fit`` fails on a rank-deficient or badly conditioned matrix. Because the node values of q lie near zero, the refit in CI is compared with the committed tables in absolute terms, 0.001 in q being 0.1% of the core's figure.

Driver coupling (step 6)
   Effective capacitance with a pi-model load gives the cell delay, and the wire stage carries a driver resistance into its moments as R_S. Resistive nets are held to the normal net bound of 5% or 2 ps, and there is no resistive class with a bound of its own. Step 6 shows that the method meets that bound on the nets of case R2 before the net sample is frozen.
