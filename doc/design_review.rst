Design review
=============

The plan was reviewed before any design work, and reviewed again by reading the plan against the specification. This table holds every finding with its state. A finding is closed only by the test or run named in its row. Where that test belongs to a later build step, the row says so and the step stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Table 2 row R_S = 20 ohm, L_S = 0.0246 pH, C_T = 0.176 pF has zeta = 0.967. K interpolated at 60 geometric zeta nodes is 13% off at 50% there, and 257% off at zeta = 0.998, because K_c falls to zero like sqrt(1 - zeta^2).
     - high
     - Tabulate delay / b1, which is smooth through zeta = 1, and derive K only for printing.
     - Built. The tables hold q on the exact two-pole core, and ``ModelContinuity.NoJumpAcrossTheDoublePoleBand`` walks zeta from 0.95 to 1.05 in steps of 1e-3 at S/b1 = 0, 1, 3 and 10: the delay moves by at most 1% between neighbours. The transition at S/b1 = 1 jumps 3.4% at zeta = 1, a listed miss (finding T2).
   * - O2
     - The paper cases run at 90% with a step, but only 50%, 20% and 80% tables were planned. Six Table 2 rows lie below zeta 0.3 and the scan has 22 rows, not 15. Rows with L_S = 0.0246 pH hardly move when L_S is dropped.
     - high
     - A 90% delay table, a zeta axis from 0.1 to 200, all 22 rows, and the L_S fault on a 24.6 pH row.
     - The paper-case gate over all 22 Table 2 rows (``kept paper``, ``reports/paper_cases.md``) and the L_S fault on Table 2 row 19 (R_S = 10 ohm, L_S = 24.6 pH, C_T = 0.176 pF), which moves its delay by -18.4%. Built.
   * - O3
     - buf_8 into 500 um of met1 (446.5 ohm, 86 fF) and two inv_1, 100 ps input: the stage delay by total capacitance is 6.4% slow, the sink slew 6.9% fast.
     - high
     - A resistive class fixed by the ratio of line to driver resistance. The second review (case R2 below) overturns its 10% bound.
     - The net gate on the frozen sample. Step 6, not built yet.
   * - O4
     - a22o_1 A1 falling is 175.1 ps with B1 = B2 = 0 and 205.1 ps with B1 = 1, B2 = 0. mux2_4 S to X spreads 28% between its states.
     - high
     - One timing group per side state with ``when`` and ``sdf_cond``, COND IOPATH in SDF, ``set_case_analysis`` in the path Tcl.
     - Built for the cells. Every group of the six cells is judged by ``signoff run`` (its ``arcs`` check, on and between grid points), ``KitSensitize.A22oA1`` and ``KitSensitize.Mux2Select`` hold the states and ``when`` strings to a list written in the test, and ``SideStates.A22oA1FallingMatchesADeckOfItsOwn`` holds the two a22o_1 A1 groups to a deck of the test's own within 1% (209.9 ps and 179.1 ps). The net of a22o_1 in each state comes with step 6 and SDF COND with step 7 (``kept:step:driver-coupling``, ``kept:step:views``).
   * - O5
     - Table 1 row 9 under LTRA with ``tran 1p 20n`` had not finished after 60 s, because LTRA steps at the line's flight time.
     - medium
     - Stop each LTRA run at 1.5 times the exact two-pole t90, in shards of their own.
     - Each LTRA run stops at 1.5 times the exact two-pole t90 in a shard of its own, and the CI log shows each shard's time. Built.
   * - L1
     - At zeta = 1 and 50%, the step form gives 0.839 b1 but a ramp with S/b1 = 1.2 gives 0.939 b1. The slew is 21% to 89% short for S/b1 from 1 to 10.
     - high
     - One table over zeta covers the double pole at every slew. The step equation stays only for the step column and the baseline.
     - Built. The ramp's core covers the double pole at every slew, and the table reads both classes at zeta = 1, where they share their nodes (continuity test of O1).
   * - L2
     - Interpolating K between zeta = 0.87 and 0.999 gives -48% at 0.99, and still -12.5% at 0.995 with nodes at 0.99 and 0.999.
     - high
     - As O1.
     - As O1.
   * - L3
     - signoff runs each fault's command in a clean copy without its ``build``. A command that needs ``build/fault/kept`` can never run there.
     - high
     - One shared command, ``make fault-cases``, that configures, builds through ccache and runs the fault cases, and no ``build`` key.
     - signoff's faults check in CI, with ``make fault-cases`` as the command of every fault and no ``build`` key. Built.
   * - L4
     - Seven paper rows lie outside zeta 0.3 to 20. A 50 um met1 edge into 2 fF has b1 = 0.28 ps, so S/b1 reaches 5,300 and a clamp gives a slew near 10 b1.
     - medium
     - Axes log zeta 0.1 to 200 and S / (S + b1) from 0 to 0.99, and a lookup outside is an error. The second review (R3) shows the ranges still fall short.
     - Built, with the axes that R3 asked for: log10 zeta from -1.05 to 2 and a slew axis closed at 1. A path beyond the zeta axis lies outside the domain and gets the core, and a table lookup past an axis fails (``ModelCorrection.PastTheZetaAxisFailsAtTheTable``).
   * - L5
     - On a 60 by 50 grid split by parity, every judged point has one odd index and so lies on a grid line, and the points at i = 59 are extrapolated.
     - medium
     - Table nodes midway between samples at twice their spacing. The second review (R5) shows the checkerboard half then leaves the fit singular.
     - Built as R5 and F4 ask: the checkerboard is taken on the grid's own indices, and the table nodes are placed apart from the grid. ``GridSplit.EveryJudgedNetHasTrainedNeighbours`` and the ``ModelCorrection`` interpolation tests cover it.
   * - B1
     - A 200-segment L ladder at 20,000 steps took 3.4 to 3.9 s a point. An a22o_1 point took 1.54 s at 20,000 steps and 0.07 s at 1,000 with the same delay within 0.01%.
     - high
     - Step and segment counts from a recorded convergence run, pi segments, budgets from measured costs.
     - The convergence run of the cell deck in ``doc/method.rst`` (built). CI's time on 2 cores, printed per stage.
   * - B2
     - Each fault rebuilt the C++ from scratch, about 3 to 5 core-minutes a build.
     - high
     - ccache with ``CCACHE_BASEDIR`` at the copy's root, so that only the patched file recompiles.
     - ``make fault-cases`` builds in ``build/fault`` through ccache with ``CCACHE_BASEDIR`` at the tree's root and ``CCACHE_NOHASHDIR`` set, so that a copy of the tree hits the entries of the main build. The faults check's time shows in the CI log. Built. The clean copies do not hit the main build's entries: in the clean-clone CI runs of commits 60ccdab and 63157be the faults check took 936 s and 794 s, of which its two clean copies of the tree took 350 s and 455 s, then 340 s and 342 s, each compiling the whole tree; only the patched copies after them recompile little. Commit 63157be moved the cache from the tree's build folder to ``$HOME/.cache/kept/ccache``, and the copies did not reach it either (it counted only the main tree's 969 compiles), so the cache is back in the tree's build folder. The clean copies' time stands in ``kept:budget:ci``.
   * - B3
     - With exact wire figures, buf_8 at 0.5, 1 and 2 mm of met1 is 6.4%, 14.3% and 23.0% slow in stage delay, and inv_1 at 1 mm 7.2%.
     - high
     - As O3, with the sample frozen and every net kept.
     - As O3.
   * - B4
     - Table 2 delays are 1.22 to 9.47 ps, so "10% or 2 ps" is 2 ps on every row and Elmore passes 21 of 22. Dropping L_S moves no row by more than 1.13 ps.
     - high
     - Relative bounds with no floor for the ideal-source cases and the underdamped class. At least half of the net sample with wire delay of 40 ps or more.
     - The paper-case gate, relative with no floor, and the L_S fault (built). The net sample's make-up comes with step 6.
   * - B5
     - At zeta 0.52 to 0.53 the exact two-pole delay is 2% above the document's SPICE value on the 0.176 pF rows and 16% above at R_S = 25 ohm, L_S = 2.46 pH, C_T = 0.0176 pF.
     - high
     - A third table axis, rho, and the truncation report. The second review (R1) shows rho does not carry the difference.
     - rho was dropped (R1, S4). The domain keeps the transmission-line cases out, the Table 2 rows with C_T = 0.0176 pF stay listed misses, and ``reports/truncation.md`` gives the core's error by class on the grid, the draw and the paper cases.

Second review
-------------

The five cases below were filed from a reading of the plan. Each was then run as the shortest simulation or computation that shows it, in ngspice 45 and numpy on this machine, and each held. Step 4 built the rules of R1 and R3 to R5, whose states below name what covers them. R2 concerns step 6, which is not built yet, so it stands on ``signoff/pending`` under ``kept:review`` and its rule is written into the method (``doc/method.rst``, Planned rules).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - What the run showed
     - Severity
     - Rule for the build step
     - State
   * - R1
     - Two circuits with zeta = 0.70711 and rho = 0.99957 on the Table 2 line: a matched line (R = 0.0318 ohm, R_S = 37.376 ohm, no L_S or C_T) gives t90/b1 = 1.008 on a 1,000-segment ladder and 0.9999 with LTRA, and a lumped two-pole circuit (R = 1.5 ohm, L_S = 246 pH, C_T = 1.76 pF, R_S = 15.96 ohm) gives 1.875. No single table value is nearer than 30.4% to both. At 50% the same pair differs by 0.7% only. On Table 2, rho is 0.986 on the 16% row and 0.994 to 0.997 on the 2% rows.
     - high
     - The 90% table needs an axis that separates distributed from lumped inductance (the share of L_S and C_T in b2), and the judged half must draw R_S, L_S and C_T independently.
     - fixed: the tables are fitted and judged on the project's grid, with a draw that varies R, L, R_S, L_S and C_T on their own, and both of the case's circuits (steps on underdamped paths) lie outside the domain, where KEPT gives the core marked as outside
   * - R2
     - buf_8 into met1 (0.893 ohm/um, 0.172 fF/um) with two inv_1, 100 ps input: total-capacitance coupling is 6.3% and 6.5% slow at 0.5 mm, 14.1% and 15.1% at 1 mm, 22.7% and 19.1% at 2 mm. The cell part alone is 7.7% to 77% slow and the wire part partly cancels it. Under the plan these nets become pending rows that can never clear, so the first release could never be cut, and the 10% class bound is a widened tolerance.
     - high
     - Effective capacitance with a pi-model load moves into step 6, and resistive nets are held to the normal 5% or 2 ps.
     - built in step 6b with the current-source stage of V2 in place of the effective capacitance, which stays a baseline: all 24 stages of case R2 meet 5% or 2 ps in stage delay, wire delay and sink transition (``reports/nets.md``), where the total capacitance misses 14 stage delays by up to 80%; there is no resistive class
   * - R3
     - A wire stage with R_S = 0: 50 um of met1 into 2 fF has b1 = 0.281 ps, so a 50 ps transition gives S/(S + b1) = 0.9944. 50 um of met5 has zeta = 0.0082 with 0.246 pH/um. Over 50 um to 2 mm, 10 ps to 1.5 ns and one to four sinks, 24% to 28% of met1 stages, 52% of met3 and 86% of met5 lie outside the planned axes.
     - high
     - The slew axis closes at 1 with the slow-ramp limit (delay b1, transition S), and the zeta axis reaches the lowest zeta of the net sample before the fit.
     - fixed: the slew axis closes at 1 with q = 0, and the zeta axis starts at 0.0892, below the grid's lowest zeta of 0.096; a path beyond it lies outside the domain and gets the core, never an error
   * - R4
     - For a two-pole circuit driven by a ramp of 2 pi / wn (S = 3.77 / wn at 20% and 80%), the true output transition is 2.4286 / wn at zeta = 0.1 and 3.0529 / wn at 0.3 (ngspice RLC: 2.428555 and 3.052926). A table of sqrt(max(0, S_out^2 - S^2)) / b1 can give nothing below S, so it is 55.2% and 23.5% long there, 10.1% at 0.5.
     - high
     - Tabulate a quantity that allows sharpening, such as S_out / (S + b1).
     - fixed: the tables hold q = t / t_core - 1, which allows an output faster than its input
   * - R5
     - Nodes at twice the sample spacing with samples at 1/4 and 3/4 of each interval: on 6 by 5 by 4 intervals (210 nodes, 480 samples a half) each checkerboard half has rank 206. The deficiency is 4 at every grid size tried (2^3 to 10 by 8 by 6 intervals). With flat data a minimum-norm solve puts nodes between 0.703 and 1.099 while the worst judged sample is only 8.8% off. Random halves with fixed seeds have full rank.
     - high
     - Split the samples by a fixed-seed random draw that gives the fit full rank, and make ``kept fit`` fail on a rank-deficient matrix.
     - fixed: the checkerboard is on the grid's own indices, with nodes placed apart from the grid; ``kept fit`` has rank 87 of 87 and a condition of 693 (``reports/fit.md``) and fails on a rank-deficient matrix (``FitLeastSquares`` tests)

Review of the amended plan
--------------------------

The rules that the second review added for steps 4 and 6 (``doc/method.rst``, Planned rules) and the departures of the first build step were reviewed once more, by a reviewer who had no part in them and got only the requirements and the plan. Each fault below was shown with a probe on this machine. Step 4 built F1, F2, F4 and F5. F3 concerns step 6 and stands on ``signoff/pending`` under ``kept:review``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - What the probe showed
     - Severity
     - Rule for the build step
     - State
   * - F1
     - At low zeta the ramp response's structure falls into S/(S + b1) above 0.9, because the ringing period scales with sqrt(b2) and not b1. The exact two-pole t50/b1 at zeta 0.1 is 0.98, -2.05, 2.72 and -0.56 at S/(S + b1) = 0.95, 0.97, 0.98 and 0.985. A least-squares fit along that axis alone is 680% off at zeta 0.1 and 21% at 0.3 with six intervals. A delay that passes through zero has no bounded relative error.
     - high
     - Below zeta = 1, scale the slew axis by sqrt(b2) (for example S / (S + 2 pi sqrt(b2))), tabulate the crossing time from the start of the ramp, which is always positive, and derive the delay from it.
     - fixed: the slew axis uses T_n = max(b1, 2 pi sqrt(b2)), which follows the ringing period below zeta = pi, and q is taken on the core's own figure
   * - F2
     - Two ladders with zeta 0.707, rho 0.986 and the same line share of b2 (0.49), differing only in how L_S and C_T split, give t90/b1 of 2.240 (R_S = 47.5 ohm, L_S = 8.95 pH, C_T = 1.76 fF) and 1.386 (R_S = 40 ohm, L_S = 3.78 pH, C_T = 5.28 fF) in ngspice. One added axis on the 90% table leaves 23% between them, and the 50% and slew tables had no added axis at all.
     - high
     - Every table gets two added axes, the share of C_T and the share of L_S, or each source type gets tables of its own. For a tree path the shares are taken at the sink, with off-path loads counted into C_T.
     - fixed in the frame of R1: the grid and the stated domain stand in for the added axes; the review of step 4 found nets inside the domain where that is not enough (T1)
   * - F3
     - buf_8 into 0.5, 1 and 2 mm of met1 with two inv_1: a pi-model effective capacitance followed by the ramp-driven wire stage with R_S = 0 gives stage delays 1.2% to 20.2% short and sink transitions 19% to 43% short. A driver with resistance carried into the wire gets stage delays within 0.9% to 10.5% and transitions within 4.6% to 33%.
     - high
     - The cell-driven stage carries a driver resistance into the wire moments as R_S, with effective capacitance for the cell delay, and step 6 shows that it meets 5% or 2 ps on the nets of case R2 before the net sample is frozen.
     - built in step 6b with another fix (V2, V3): the pin waveform of the current-source stage holds the driver's resistance, and the wire takes b1 and b2 at R_S = 0; case R2 meets 5% or 2 ps on every figure (worst 0.92 of the bound, on inv_1 into 0.75 mm falling)
   * - F4
     - On 6 by 6 by 5 node intervals (1,440 samples), 12 of 200 random halves are rank-deficient, and of the full-rank ones 39 give a worst judged error above 5% and 8 above 10% on a function that the full sample fits to 0.48%. The verdict would depend on the seed.
     - medium
     - The training half is stratified (four of the eight samples in every cell, by a fixed rule), and ``kept fit`` fails on a rank-deficient or badly conditioned matrix, with the condition bound stated in the method.
     - fixed: the split is the fixed checkerboard and the condition bound is 1e4 (``FitLeastSquares.WeaklyHeldNodeExceedsTheConditionBound``)
   * - F5
     - Along zeta alone, six intervals over 0.0082 to 200 fit t50 to 16% and the slew to 14%, and twelve intervals to 1% and 3%. With four axes, about 1,500 samples leave three intervals an axis. A grid of 24 by 12 by 6 by 6 samples takes about 35 minutes on 2 cores. The lowest zeta of the net sample is only known once step 6 freezes it.
     - high
     - The zeta floor is set from physical bounds of the layers and lengths before the fit, and the sweep is budgeted again from measured costs, with per-class tables where that cuts the axes.
     - fixed: the zeta axis is set from the grid's range, and the grid and draw took 308 s on 2 cores in CI (``doc/method.rst``, Budget)

The reviewer worked the step-one departures (shards cut by count, negative delays kept, ``max_capacitance`` rounded down, pin capacitance at steady state, the step count from the convergence run) through concrete cases and found them sound. Two low findings were taken up: the method now says that the grid's corner point is the second simulation of ``max_capacitance``, and that pin capacitance taken to steady state gives equal rise and fall values by construction.

Delay-table study
-----------------

Before step 4 was built, the table axes were studied on random line circuits, with R, L, R_S, L_S and C_T each drawn on its own (log-uniform over six decades, some exactly zero) and zeta from 0.008 to 200, against an exact pi-ladder solver that agrees with ngspice 45 to 8e-5 on six circuits. Two sets of 6,000 circuits at eight input slews each were drawn with different seeds, and the errors below are those of the second set on circuits not used for training, inside the domain where the full ramp lasts at least 4 flight times on overdamped and 30 on underdamped circuits.

.. list-table::
   :header-rows: 1

   * - Model
     - Overdamped worst error (delay 50%, delay 90%, transition)
     - Underdamped worst error
   * - Planned axes (log zeta, S / (S + b1), rho)
     - 12.3%, 3.8%, 11.2%
     - 68%, 73%, 95%
   * - Exact two-pole solution alone
     - 9.0%, 2.0%, 11.7%
     - 8.6%, 18.7%, 45.8%
   * - Per-class tables with a third-coefficient axis on the two-pole core
     - 5.0%, 1.5%, 3.6%
     - 8.8%, 13.8%, 11.6%
   * - Shares of C_T and L_S as added axes
     - 8.0%, 1.6%, 7.6%
     - 41%, 15%, 19%
   * - Exact four-pole truncation alone
     - 3.2%, 4.6%, 4.2%
     - 3.4%, 3.3%, 4.0%

No model on b1 and b2 alone met the underdamped bound of 10% in that domain, so the rule for step 4 was first changed to a four-pole core with small per-class correction tables. The review below overturned that change. The study also found the limits of that core. Outside the domain, underdamped 90% delays reach 30.7% between 10 and 30 flight times, and overdamped errors 9.4% between 2 and 4. On 1,000 random tree paths the quartic was unstable on 17, exactly where b4 / b2^2 exceeds lambda3 (1 - lambda3), and overdamped paths reached 9.5% on the 90% delay. The overdamped 90% delay of lines has 0.4% of margin.

Review of the step-4 design
---------------------------

The four-pole rule was reviewed by a reviewer who had no part in it, with the requirements, the plan and the study's data. Each fault was shown with a probe.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - What the probe showed
     - Severity
     - Change to the rule
     - State
   * - S1
     - The study judged the underdamped 50% delay by the crossing time from the ramp's start, not by the delay's own relative error as the gate states. Judged as the gate states, the four-pole core is more than 10% off on 464 of 8,936 underdamped samples inside its domain, and a met5 line of 100 um into 2 fF with a 20 ps transition is 31% off in ngspice.
     - high
     - Every delay is judged by its plain relative error. An underdamped path is in the domain only when half the ramp time is at least 8 times 2 b2 / b1, so that its ringing has died out by the ramp's midpoint.
     - built: ``kept check fit`` judges every delay by its plain relative error; the ringing rule is 4 decay times, chosen on the training half (``doc/method.rst``, Domain; ``ModelDomain.EachLimitSplitsInsideFromOutside``)
   * - S2
     - Lumping off-path subtrees corrupts b3 and b4, which the study's lumped tree reference could not see. On Table 4 at N4 the four-pole core is 24.0%, 9.0%, 10.3% and 31.2% off on rows 1 to 4, where the two-pole core is 11.2%, 4.2%, 3.7% and 5.0% off.
     - high
     - The model stays on b1 and b2, which lumping leaves exact for b1 and close for b2.
     - built: KEPT stays on b1 and b2; lumping's share of b2 bounds the domain at 5% (``TreeLumping.TwoBranchesAgainstHandAndWholeNetwork``)
   * - S3
     - A step has no ramp time, so every paper case with inductance lies outside a domain in flight times, and excluding them would leave the paper-case gate with one member.
     - high
     - Every paper case is judged, inside the domain or not, and a miss is listed by name. Outside the domain KEPT prints its figure with the worst error measured there.
     - built: ``kept paper`` judges every case inside the domain or not, and prints the worst outside error beside a case outside it (``reports/paper_cases.md``)
   * - S4
     - The specification gives delay and slew from the first two moments with the two-pole model, and the four-pole core departs from it. A design on b1 and b2 alone does the job inside a narrower domain (inductance at most 5% of b2, or S at least b1 and T at least 4 flight times, on overdamped paths): per-class tables give 1.4%, 1.5% and 1.5% overdamped and 3.8%, 0.0% and 0.2% underdamped on the study's second set, and the core alone 3.4%, 2.0%, 3.2% and 3.9%, 0.0%, 0.1%.
     - high
     - KEPT's model is the exact two-pole core with per-class tables over log zeta and the slew axis, in that domain. A third axis gave no gain there, and dropping it leaves no infeasible corner of the grid.
     - built: the core with per-class tables over log zeta and the slew axis; ``kept check fit`` and ``reports/fit.md``
   * - S5
     - The domain's multiples were chosen on the same set that was then quoted as held out, overdamped margins were thin, one of three small training draws failed, and 1,500 samples at 4,000 steps take about 6 minutes on 2 cores. Node values of q near zero make a 0.1% relative refit comparison fail on rounding.
     - medium
     - The gate judges only samples of the project's own sweep, drawn after the domain was fixed. The sweep is budgeted from measured costs, and the refit is compared in absolute terms.
     - built: the gate judges only the grid's judged half and the draw, and CI compares the refit in absolute q within 0.001 (``kept check fit``)

The domain rule still leaves 34% of met5 stages with a driver resistance outside, against 0.5% on met1 and 14% on met3, so KEPT's figures there carry the out-of-domain error beside them. Step 4 built these rules with the domain that its own scan chose (``doc/method.rst``, Domain).

A first build of the sweep to these rules found three more limits, each measured on the sweep's own circuits with ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 6 50 8 36

   * - Finding
     - What the run showed
     - Severity
     - What step 4 must do
   * - S6
     - At its default tolerances ngspice cannot resolve a delay of b1 read off two crossings of a ramp that is many thousands of b1 long, which the underdamped domain demands at low zeta: a sample with b1 = 10 ps and a 27 us ramp gave 15.28 ps, and 10.00 ps with ``reltol=1e-6``. The exact two-pole solver also gave up on that ramp.
     - high
     - Bound the domain by the slowest ramp that the reference resolves (400 b1 was tried) and run the sweep at tight tolerances, with their convergence recorded.
   * - S7
     - With ``reltol=1e-6`` the sweep of 672 samples took 830 core-seconds, against a budget of 600, and one sample of a nearly lossless line had not finished after seven minutes.
     - high
     - Budget the sweep again at the tight tolerances and keep nearly lossless lines out of it, or bound each run by a step count.
   * - S8
     - On a two-axis grid, training on two of the four samples of every cell, on diagonals that alternate from cell to cell, left every node determined but gave a condition estimate of 4.4e11.
     - medium
     - Bound the conditioning, for example with a weak ridge toward q = 0 after the rank check, and show the split's rank and condition in ``reports/fit.md``.

Step 4 met them in this way. S6: the grid's inputs are Liberty transitions of 10 ps to 1.5 ns and nets above 0.999 on the slew axis are not judged, so ngspice runs at its default tolerances; the convergence run shows where that still falls short (C1 below). S7: the grid and the draw took 308 s on 2 cores in the clean-clone CI run of commit 45c635c (``doc/method.rst``, Budget). S8: no ridge is needed; with nodes held where no training figure reaches, the fit's condition is 693 and ``reports/fit.md`` shows it.

Third reading: the grid change
------------------------------

One reviewer read the move to the project's grid against the requirements, built the grid in numpy against 60-segment ladders and checked key cases in ngspice 45. Each finding changed the plan before step 4 was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Case
     - Severity
     - Fix
     - State
   * - G1
     - met1 at 500 um (R_S 10 ohm, C_T 50 fF, 10 ps) and met5 at 2 mm (R_S 100 ohm, C_T 50 fF, 10 ps) sit at one table point (zeta 1.39 and 1.35) and need corrections of -1.8% and -18.5%. The best single value is 9.3% off on both.
     - high
     - A domain stated from physical quantities before the judged half is looked at.
     - built: the met5 net lies outside the domain (its ramp is shorter than four flight times and inductance holds 52% of b2), and the met1 net inside; ``kept check fit`` judges every figure inside
   * - G2
     - A step on the document's line at 2 mm behind 10 ohm gives a transition of 0.45, 0.30 and 0.22 ps at 100, 200 and 400 segments, against a core of 10.9 ps.
     - high
     - The step only in the 90% table, on the span of the document's cases.
     - built: the step column is in the 90% table only, at 50 to 200 um; it holds C_T = 2 fF, below the document's 17.6 fF, and one of those nets is a listed miss (D1)
   * - G3
     - With regions taken out after judging, the gate could pass on anything.
     - high
     - The domain is fixed before judging, and every judged net inside it is held to its bound.
     - built, with the departures that ``doc/method.rst`` names: the lumping limit and the 32 main-path segments were set after drawn nets had been looked at, and the step count of the step column was raised after the gate had first run (C1, D1)
   * - G4
     - No grid net falls within 1e-3 of zeta = 1, so a table of the double-pole band could not be fitted, and the two slew axes differed by pi there.
     - medium
     - The band reads both classes' tables at their common edge, and one slew scale serves both classes.
     - built: one table an output is fitted across both classes and split at zeta = 1, so the band reads one shared value (``ModelCorrection.DoublePoleBandAveragesBothTables``)
   * - G5
     - A step column over the whole grid needed 800 segments and 8,000 steps at 7.7 s a point.
     - medium
     - No step column outside the paper span; counts from the deck's own convergence run.
     - built: 60 step nets at 200 segments and 32,000 steps; the counts come from the runs in ``doc/method.rst``

Review of step 4 as built
-------------------------

A reviewer with no part in the build got the requirements and the method's sections on the delay tables, worked concrete cases through them with ``kept line``, ``kept net`` and decks of its own in ngspice 45 (each reference checked by doubling its segments and steps), and reported the faults below. The convergence run of the grid and a unit test added C1 and the continuity case of T2.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Case
     - Severity
     - Fix
     - State
   * - T1
     - Near zeta = 1 the table corrects nets whose core is already exact. 300 um of the document's line into 3 pF behind 5.5 ohm with a 10 ps input (zeta 1.0117) gives a delay 5.17% short where the core is 0.22% long; a lumped 20 ohm, 100 pH and 1 pF (zeta 1.00005) is 5.61% short; 50 um of the document's line into 2 pF behind 8 ohm and 24.6 pH is 5.33% short. The nearest training nets at small slew lie at zeta 1.135 and above, all distributed lines.
     - high
     - A t_f / b1 or lumped-share axis, nodes held where the data is thin, or a domain that stays inside the data.
     - still open: the three nets are probe cases under ``tests/cases/fit/probe/``, and their four misses stand on ``signoff/pending`` as ``kept:probe`` rows. An extra node at zeta 1.12 was tried: fitted on the training half, it left weakly held nodes at q of +22% and -36%.
   * - T2
     - KEPT's figures jump where a path crosses a domain limit: at R_S 7.8 and 8 ohm the case above moves from 14.62 to 14.02 ps while ngspice moves from 14.62 to 14.81 ps; a tree whose lumping share goes from 4.6% to 5.2% moves from 94.56 to 98.26 ps; the transition at S = b1 jumps 3.4% across zeta = 1 (``ModelContinuity``).
     - medium
     - Taper the correction to 0 toward every limit, and make the two ramp rules agree at zeta = 1.
     - still open: ``kept:review:domain-edges`` and ``kept:test:continuity:transition-1`` on ``signoff/pending``
   * - T3
     - The method set the lumping limit and the draw's 32 main-path segments after drawn nets had been seen, gave no cost for the grid, and stated no counts for the grid's deck.
     - low
     - Say so, measure the cost, state the counts.
     - fixed in ``doc/method.rst`` (The grid, Domain, Convergence of the grid, Budget)
   * - C1
     - At 2,000 steps the step column's 90% crossings moved by up to 4.3% from one doubling to the next, and ramp delays of 0.1 to 0.5 ps by up to 0.29%.
     - high
     - 32,000 steps for a step, from its own convergence run; tighter tolerances for the small delays cost about 35 times the time.
     - the step column is fixed; the small delays still move by up to 0.45% at 16,000 steps and stand on the pending list as ``kept:fit:convergence``
   * - D1
     - With converged references the judged step document/50um/300ohm/24.6pH/2fF/step is 5.17% long at 90% (the core 5.86%). Its neighbour with 50 fF at the far end is within 0.05% of the core: the open end reflects the wave and the far end climbs in stairs of twice the flight time.
     - high
     - A step domain that keeps the far end loaded, or a model that sees the reflection.
     - still open: the 90% delay is held like the document's cases, and the miss stands on the pending list as ``kept:fit:delay90`` with its error

Fourth reading: driver coupling and the views
---------------------------------------------

One reviewer read the plan's driver coupling, net sample, views, timed paths and playback against the requirements and worked sky130 nets through them in ngspice 45 and OpenSTA 3.1.0. A second run tried stronger driver models on the nets of case R2. Each finding changed the plan. Step 6a built the stage and step 6b the driven nets with case R2, and step 6c stands on ``signoff/pending`` as ``kept:step:driver-coupling``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Case
     - Severity
     - Fix
     - State
   * - V1
     - With 0.246 pH/um in the admittance moments, y3 is negative on met5 at every length from 50 um to 2 mm and on met3 up to 200 um, and met1 at 50 um gives C1 = -64.5 fF. A lumped capacitor gives 0/0 for C2 and R_pi.
     - high
     - y1, y2 and y3 from R and C only, and the lumped limit stated.
     - built in step 6a (``PiLoadLine``, ``PiLoadLumped.NoResistanceIsTotalCapacitance``, ``PiLoadLine.InductanceChangesNothing``); that every sample net gets a stage figure is step 6c
   * - V2
     - buf_8 into 1 mm of met1 with two inv_1 (86 ps, rise): one effective capacitance misses the sink transition by 37.6%, and one per output level still puts the stage 7.2% early at 2 mm.
     - high
     - A current-source driver from KEPT's own lumped-load runs, with both baselines printed beside it.
     - built in step 6a: at 86 ps into the 1 mm pi load the stage is -0.80% in delay and -0.19% in pin transition against ngspice, where the effective capacitance gives -7.1% and -40.8% (``StageSpice.Buf8LumpedLoadsAndThePiLoadOfCaseR2``); built in step 6b on the nets of case R2 with their wires, at 85.6 ps and 120 ps: 24 stages within 5% or 2 ps (``reports/nets.md``)
   * - V3
     - Playing the pin waveform back through b1 and b2 taken with R_S = R_d counts the driver twice: a wire delay of 239.0 ps against 88.3 ps at transistor level.
     - medium
     - The wire uses b1 and b2 at R_S = 0, driven by the pin waveform.
     - built in step 6b: a driven net's pin is its source with R_S = 0 and L_S = 0, and ``DrivenWire.NgspicePinWaveformGivesTheSinksOfTheSameRun`` drives the wire with the pin voltage of one R2 run and meets both sinks of that run within 0.3%; the playback is step 7
   * - V4
     - R2's inv_1 nets carried 180 and 352 fF against a ``max_capacitance`` of 141 fF, where the tables extrapolate 10.5% off.
     - medium
     - Sample nets keep their total capacitance at or below the driver's ``max_capacitance``.
     - open: step 6c
   * - V5
     - A second ``source`` in one ngspice process loads the models again, so 200 nets would take 17 to 22 minutes on 2 cores.
     - medium
     - A shard's nets stand side by side in one circuit.
     - built in step 6b: up to 12 nets a shard, so the 24 nets of case R2 took 53 s of ngspice in 29 s on 2 workers; the sample's cost is step 6c

Review of step 6a
-----------------

A reviewer with no part in the build got the requirements and the plan as built, with its departures (the interpolation in time at the pin's level, the start rule, C_out as the mean of three settled states, the last crossing of each level, 22 loads, 415 transients), ran ``kept stage`` against decks of its own in ngspice 45 and a copy of the stage in Python, and reported the faults below. A separate probe compared the command with ngspice on 64 pi-load cases of the six drivers and 12 lumped and shielded loads. Both sets of cases are in ``tests/cases/stage/probe.csv`` and run in ``StageProbe``, and every case that misses stands on ``signoff/pending`` as ``kept:stage:probe-ID``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Case
     - Severity
     - Fix
     - State
   * - E1
     - Holding the lightest curve's current when the pin leads it lets the pin drift early: a lumped load at the 0.5 fF drive load missed its own curve by up to 14.7 ps (nor2_2 B rising at 1.5 ns), and inv_1 falling at 1.5 ns into no load gave 76.9 ps against 208.0 ps.
     - medium
     - Extrapolate linearly in time from the two nearest curves outside the end curves.
     - fixed: ``StageSelf.EveryTableFollowsItsOwnCurves`` holds 2,075 lumped stages of all 46 tables to their own curves within 0.5% or 0.5 ps (worst 0.50 of that), and probe-200 (inv_1 unloaded) passes
   * - E2
     - C_out from the settled input state is about twice the value before the edge on falling outputs, and the stage comes out fast where a small C1 stands before a resistor: mux2_4 A0 falling into 0.5 fF, 3 kohm and 50 fF is -11.6 ps in delay and -12.8% in transition. The probe found the same on buf_8 falling (-6.8% and -8.7% in transition).
     - medium
     - Fit C_out per group from an R-shielded load in the same transient, or take it from another state.
     - fixed with the first: C_out is fitted on a calibration load in every transient (0.33 to 1.10 times the small-signal value), and six of the seven probe cases that missed now pass; probe-205 (buf_8 rising into 1 fF, 1 kohm and 200 fF, 6.87 ps early) stands on ``signoff/pending``
   * - E3
     - A window tied to the heaviest curve refused a valid shielded load: inv_1 rising at 10 ps into 2 fF, 10 kohm and 100 fF.
     - low
     - Let the step count set the window.
     - fixed: the step is a 10,000th of the whole load's lumped swing and a stage may take 200,000 steps, so that load runs (probe-206); a count too small for the load is refused by name
   * - E4
     - Transitions below 10 ps are refused, although a linear extrapolation of the first two index transitions gives buf_8 into 30 fF at 2 ps within 0.03 ps.
     - low
     - Extrapolate below the first index point.
     - kept as designed: a transition outside the index range is refused, as the README says

The reviewer also found that the stage moves by 0.1% to 0.9% between R = 0 and a vanishing R, always early, because the start rule begins on C1's curve with the far node at the rail. That is within the bound and stays as it is. It found the start rule sound with a tiny C1 before a large C2 behind a small R (-0.30% to -0.93% in delay), the interpolation in time against the interpolation in v on 25 pi loads (the same delays, transitions better by 1 to 2.5 points), loads at and past ``max_capacitance`` (-1.3 ps), the interpolation across the last transition interval (-1.3% at most), the last crossing of each level (no overshoot or second crossing on nine groups) and the history of a22o_1 and mux2_4 (a side input switched 300 ps before the edge moves the delay by 1.2 ps at most).

Receivers before step 6c
------------------------

Case R2 passes, but every wire delay of inv_1 with a falling input, whose sinks rise, is 4.5% to 5.0% short (``doc/method.rst``, Driven nets). A study apart from CI drove each of the twelve input pins of the six cells through a resistor into met1, and a draw of 200 driven nets with seed 7, apart from the frozen sample, which is not drawn yet, was run through ``kept check nets``. Three of its nets miss in wire delay by -5.9% to -6.1% inside the delay tables' domain, each a weak driver into 720 to 780 um of met1 with one nor2_2 B receiver and a rising sink of 1.4 to 1.5 ns, and three more with one buf_8 A receiver come within 0.80 of the bound. A reviewer with no part in the build then got the requirements and a plan, one delay capacitance a pin and edge tabulated against the pin's transition from a resistor-driven probe and used for the pi load, the wire and the transition, and worked it through ngspice. The plan was not built; the findings below stand open for step 6c, which stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Case
     - Severity
     - Fix
     - State
   * - Q1
     - One capacitance a pin cannot serve the stage, the wire and the transition. The wire delay needs 1.8 to 2.1 times the Liberty value on slow rising sinks, the stage and the transition 1.03 to 1.1 times; one delay capacitance in the pi load and the transition puts them +7% to +9% off on 10 kohm nets and up to +13.6% and +16.2% on short nets.
     - high
     - Carry the receiver's charge curve Q(v) per pin, edge and transition: the charge before the delay threshold for the stage (within 0.6% in the reviewer's runs), the slope dQ/dv at the threshold for the wire's b1, and the curve itself for the transition.
     - open: step 6c
   * - Q2
     - Short nets whose receivers carry most of the load already miss with the Liberty values: inv_1 or nor2_2 into 50 or 300 um of met1 with four nor2_2 B or four buf_8 A receivers give stage delays +7.3% to +11.1% on falling sinks and transitions -5.6% to -7.7% on rising ones.
     - high
     - As Q1, or a domain that bounds the receivers' share of the load, stated before the sample is first run.
     - open: step 6c
   * - Q3
     - The receiver's delay capacitance falls by 33% to 46% when its output carries 10 or 50 fF instead of the sample's 2 fF, which moves a wire delay by +6% to +14%.
     - medium
     - The output load as an axis of any receiver table; the sample's 2 fF holds until designs drive real nets.
     - open: steps 6c and 7
   * - Q4
     - A capacitance looked up at the sink's own transition feeds back: a larger capacitance slows the edge and raises the capacitance (4.11, 6.92 and 7.33 fF over two rounds against a transition 16% long).
     - medium
     - Evaluate the receiver on the waveform that the model computes, with a convergence test, or take Q(v), which leaves the transition out of the loop.
     - open: step 6c
   * - Q5
     - A delay capacitance from a resistor-driven probe moves by 7% to 23% at 100 ps and 2% to 10% at 1.2 ns between 1, 3 and 10 kohm.
     - medium
     - Measure the receiver from an ideal ramp on its pin, with no resistor.
     - open: step 6c
   * - Q6
     - The first side state of a pin stands for all (mux2_4 S states differ by 4.2% to 9.5% rising), the tables dip between 200 and 500 ps, and holding the last transition past 1.5 ns costs up to 0.5 points of wire delay.
     - low
     - Tables per side state or a stated margin; transitions dense enough for the dip.
     - open: step 6c

Fifth reading: the views
------------------------

The fifth reading of the plan (the views, the timed paths, OpenSTA's calculators, playback and the budget) was done before step 7. Its findings and where each stands are below. Step 7a built the design files, ``kept design``, the SDF and the Verilog, step 7b the SPEF with its checks and OpenSTA's calculators on case R2, and the rest of step 7 stands on ``signoff/pending`` as ``kept:step:views``.

.. list-table::
   :header-rows: 1

   * - ID
     - Fault
     - Severity
     - Fix
     - State
   * - W1
     - OpenSTA stops on a SPEF header without ``*L_UNIT``, even when the file holds no inductance.
     - medium
     - The SPEF header carries all four units.
     - built in step 7b: ``kept design`` writes all four units, ``DesignSpef.TwoSegmentLaddersWithEveryValueAndTheNameMap`` holds the header, and ``ViewsSpef`` fails a copy without ``*L_UNIT``
   * - W2
     - A SPEF whose resistance is halved or written in kilohms is read with no warning.
     - medium
     - ``sta/read_views.tcl`` holds OpenSTA's Elmore delay at one sink of every net to KEPT's b1 at R_S = 0 within 1%.
     - built in step 7b: ``sta/read_views.tcl`` checks every sink of every committed design, and ``ViewsSpef`` fails a copy of the check on a SPEF with every resistance halved
   * - W3
     - Propagated transitions leave the characterised range, as inv_1 into 1 mm of met1 and two inv_1 gives its receivers about 1.55 ns.
     - medium
     - ``kept design`` checks every pin against its ``max_transition`` and every net against its driver's ``max_capacitance``, and refuses a break.
     - built in step 7a: ``DesignRules.PinTransitionJustUnderAndJustPastItsLimit`` (inv_1 into 802 um of met1 gives 1.4997 ns and passes, into 803 um gives 1.5016 ns and is refused), with the rules at the capacitance and input limits; the committed design was drawn inside the rules, 13 of its nets drawn again
   * - W4
     - The fF fault would be caught by an error, not by a delay.
     - medium
     - The fault net is buf_8 with a sink of 0.5 fF or less.
     - built in step 6b: the ``femto_as_pico`` fault of signoff's faults check on ``tests/cases/nets/fault/fault_buf_8_met3_300um.json``
   * - W5
     - The driver model was never played back.
     - medium
     - The playback deck also drives the net's ladder from the current tables through an XSPICE ``table2d`` source.
     - open: playback is step 7d
