=============
Design review
=============

The plan was reviewed twice before the build, and the build then departed from
it in eight places, which the method describes with their reasons. The
sampling and proof sections of the plan were then rewritten and reviewed a
third time (findings 17 to 21). This page keeps one row for every finding of
the reviews and one for every fault we found in the changes. A finding is closed by a fix and by a test or run that
fails without it. A finding whose part is not built yet stands in
signoff/pending under the row key given here, and leaves the list when the part
is built with its test.

Tests are named as GoogleTest ``Suite.Name``, and ``Suite.*`` means every test
of the suite. Fault entries are named as in the signoff configuration of their
kit.


Findings of the design review of the plan
=========================================

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 1
     - serious
     - On sky130 xor2_1 with the slew term dropped, the failing proof points at
       118.6 fF joined the fit, the refit passed on Halton points inside
       76.9 fF, and the fault was never caught.
     - Proof points never enter the fit. A refit adds the lattice points
       nearest the failing points, inside the sampled domain. Loads beyond the
       sampled range are proof-only points at three slews in every round
       (118.6 fF and 130.5 fF, which is 1.1 times 118.6 fF, on sky130 xor2_1).
       Both families continue beyond the largest sampled load through the one
       routine ``extendInLoad``, which is where the fault patch goes.
       ``adapttables prove`` fails on every miss that signoff/pending does not
       name with its error.
     - Fault ``slew_term_dropped`` (its command is ``adapttables prove`` and it
       says "load 118.6 fF"). For this review the patch was applied to a copy
       of commit 1026355 and the sky130 xor2_1 job was run at tt_025C_1v80.
       ``adapttables prove`` then exited with 1 and named load 118.6 fF in 24
       lines. Unit tests Proof.EdgePointsTakeThreeSlewsAtEachLoad,
       Proof.NoFixedPointOnALatticeNode and ModelExtendInLoad.*.
   * - 2
     - serious
     - An a2111oi_2 surrogate 4.6% off passed a 5% proof, gridding added 1.9%,
       and the written table was 6.5% off where signoff probes between grid
       points. The last load index of xor2 lay beyond the last proof point.
     - Every proof point is looked up in the written table by bilinear
       interpolation and held to the whole 5% or 2 ps. The split of 80% to
       the surrogate and 20% to interpolation only steers sampling and
       gridding. The last load of the table is a proof-only point.
     - ``adapttables prove`` in ``make check``, which reads the written
       Liberty. ProofRecheck.Sky130Xor2CellRise and
       ProofRecheck.IhpXor2RiseTransition take the first Halton point of one
       arc per kit from the proof record, recompute the table value by
       bilinear interpolation from the four surrounding entries of the
       written Liberty and the direct value with a second ngspice deck, and
       fail when either disagrees with what ``adapttables prove`` recorded.
       TableLookup.* cover the lookup off grid and in the last interval.
       In the two-core run of .ci/time on a clone of f48b970, a2111oi_2 is
       written at both sky130 CI corners, every one of its 11 side states
       and 5 default groups passes its proof, and ``check-grids``
       holds the tables of the first unit of each pin, and the default groups
       over them, against five dense grids at tt_025C_1v80. Finding 2 of our
       own review below shows a gap left in the proof set.
   * - 3
     - serious
     - sdfxtp_1 with CLK low and D high settled in the same latch state in both
       runs, because the stored state was set by a clock pulse before ``op``.
       The DC check failed and both flip-flops dropped out.
     - Not built yet. Stored states by ``.nodeset`` on named latch nodes, Q
       and Q_N checked after ``op``, and reachable states only.
     - Pending ``sky130hd:liberty:sky130_fd_sc_hd__sdfxtp_1/*/present``,
       ``ihp-sg13g2:liberty:sg13g2_dfrbp_1/*/present`` and ``leakage:groups``.
   * - 4
     - serious
     - Two leakage states of sg13g2_a21oi_1 swapped in the writer passed,
       because prove-leakage read leakage.json instead of the Liberty.
     - Not built yet. prove-leakage is to parse the written groups and
       evaluate each ``when`` against the simulated input vector.
     - Pending ``leakage:groups`` and ``fault:two_when_states_swapped``.
   * - 5
     - serious
     - With the temperature in kelvin at tt_025C_1v80, the temper check read
       298.15 C against 25 C, so the fault was caught by a crash and not on
       values. The leakage proof cannot see it.
     - ``temperatureText`` is the one function that writes a corner's
       temperature into ``.temp``, into ``option temp`` and into the temper
       check, so the fault patch shifts all three alike. The library's
       nom_temperature comes from the corner description. The fault is caught
       by signoff arcs. The leakage claim was dropped.
     - Fault ``temperature_in_kelvin`` (fails on arcs, rebuilds sky130 xor2_1
       at tt_025C_1v80 with ``make rebuild-one``).
       Deck.TemperatureTextIsCelsius,
       Temperature.KelvinReadingAgainstCelsiusFails and
       Temperature.LimitIsOneHundredthOfADegree.
   * - 6
     - serious
     - Plain and extracted sky130 runs at tt_025C_1v80 shared a job key, paths
       and a library name, so one overwrote the other.
     - The variant is part of the model and run paths, the library path and
       the library name (adapttables_sky130hd_plain_tt_025C_1v80). The bench
       refuses the extracted variant until its netlists exist.
     - Paths.VariantIsPartOfEveryJobPathAndName.
       Batch.PointLoopAltersSourcesAndSetsTemperatureWithoutReset checks the
       refusal. The extracted variant is pending as ``extract:magic``,
       ``sky130hd-extracted:liberty:run`` and the other three
       ``sky130hd-extracted`` rows.
   * - 7
     - serious
     - ``alterparam`` with ``reset`` at every point cost 0.12 s on sky130
       (about 40% of a transient) and put the temperature back to the deck's
       ``.temp``.
     - Each point alters the input sources and the load and sets
       ``option temp``. The point loop has no ``reset`` and no
       ``alterparam``.
     - Batch.PointLoopAltersSourcesAndSetsTemperatureWithoutReset.
   * - 8
     - serious
     - Counting every side state, edge and constraint point gave about 43 CPU
       minutes of characterisation against 28 budgeted.
     - Partly built. A fault run rebuilds one cell at one corner. Seeded
       bisection of five of nine points, one job per constraint table and
       flip-flop leakage at DC are not built.
     - Both fault entries build with ``make rebuild-one``. One run of
       ``.ci/time`` on fresh clones of f48b970 measured the whole of
       ``.ci/run`` at 14 min 4 s on eight cores and 31 min 8 s on two.
       Finding 3 of our own review below gives the transients measured per
       unit. Pending
       ``sky130hd:liberty:sky130_fd_sc_hd__sdfxtp_1/*/present``,
       ``ihp-sg13g2:liberty:sg13g2_dfrbp_1/*/present``,
       ``review:constraints_all_nine_points`` and ``leakage:groups``.
   * - 9
     - serious
     - The stop rule ended every arc at 12 points, a 9-term basis could not be
       fitted from 6 points, and refit points were not counted in the cap.
     - The first round is the 3 by 3 lattice. Sampling stops on the
       process's risk, and the cap, now 72, counts the nodes that refits add.
       Twelve is the target we report against. The study is repeated by
       ``make study-sampling`` on the committed dense grids in
       tests/cases/model.
     - SamplingFirstLattice.ThreeByThreeAtNodesZeroSixteenThirtyTwo and
       Refit.AtMostThreeNearestFreeNodesWithinTheCap. The samples per arc
       against 12 are in reports/release1.md and stand as
       ``target:samples_per_arc``.
   * - 10
     - serious
     - sky130 xor2_1 state !A&B leaks about 300 times more at 100 C than at
       25 C, and an unweighted fit of ln P missed the 105 C proof points by 8%.
     - Not built yet. Residuals weighted by P / max(5% of P, 0.01 nW), terms
       chosen by leave-one-out on the fit points.
     - Pending ``leakage:groups`` and ``review:leakage_noise_floor``.
   * - 11
     - minor
     - ebufn_4 took TE_B high as a side state of A to Z, whose transient never
       crosses, and the DC check failed where Z floats.
     - Not built yet. Arcs and the DC check are to use three_state with the
       function.
     - Pending ``sky130hd:liberty:sky130_fd_sc_hd__ebufn_4/*/present`` and
       ``ihp-sg13g2:liberty:sg13g2_ebufn_2/*/present``.
   * - 12
     - minor
     - ss_100C_1v60 (1.60 V) lay below the fitted leakage supplies, so a
       shipped corner was written as extrapolation.
     - Not built yet. Fitted supplies are to span the kit's corner list with
       5% margin.
     - Pending ``leakage:groups`` and ``corners:sky130hd/ss_100C_1v60``.
   * - 13
     - minor
     - The 0.2% convergence test had no floor, so a delay near zero failed on
       numerical noise.
     - A delay at half the time step may move by 0.2% or 0.05 ps, whichever
       is larger.
     - Convergence.LimitIsRelativeOrAbsoluteWhicheverIsLarger, and the
       convergence test that every characterisation job runs on cell_rise and
       cell_fall at the centre point of each unit. Finding 6 of our own review
       below shows what this test cannot see.
   * - 14
     - minor
     - The cache key held the model path but not the contents of model files,
       .spiceinit or OSDI libraries, so a kit update returned stale results.
     - A deck's key covers its text, the ngspice version, the contents of
       every file it reads through ``.lib`` and ``.include``, the OSDI files
       named in .spiceinit, and the contents of the run folder's .spiceinit
       under that fixed name rather than its path, so run folders share keys.
       A point's key adds its batch text.
     - Cache.KeyChangesWhenAnIncludedFileChanges,
       Cache.RunFoldersShareKeysAndTheSpiceinitCounts,
       Deck.IncludedFilesFollowLibrariesAndIncludes and
       Deck.MissingIncludeFails. The OSDI files have no unit test yet.
   * - 15
     - minor
     - CI ran leakage for the ff section, which no CI corner uses.
     - Not built yet. CI is to run only the process sections of its corners.
     - Pending ``leakage:groups``.
   * - 16
     - minor
     - An ngspice run used more CPU time than wall time, so CI jobs competed
       for cores.
     - The run folder's .spiceinit ends with ``set num_threads=1``, and
       ``Session::finish`` fails the job when ngspice's user time exceeds its
       wall time.
     - Session.RealNgspiceRunsABatchOnOneThread, and the check in
       ``Session::finish`` on every job.


The second review of the plan
=============================

The three cases were found by reading the plan, and all three concern parts
that are not built yet. Each rule is written into its pending row, so the part
will be built with it.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Case
     - Status
     - Pending row
   * - The plan gives RESET_B to Q and to Q_N of dfrbp_1 timing_type clear. A
       clear group drives its output to 0, so OpenSTA builds no rising arc for
       Q_N and a late reset through Q_N goes untimed without a warning. Q_N
       must be written as preset with cell_rise and rise_transition, and both
       arcs checked in OpenSTA. The case holds for the plan as written. It was
       not simulated.
     - not built yet
     - ``review:reset_qn_preset``
   * - A 3 by 3 constraint table bisects only its corners and centre. With
       both slews scaled to -1 to 1, x^2 equals y^2 at all five points,
       so a setup time of 100 + 20 (x^2 - y^2) ps reads 100 ps at every
       bisected point, the leave-one-out error is zero, and the two edge
       middles at 120 ps are written as 100 ps. Signoff only asks that the
       flop works at the value, and the proof does not cover constraints. All
       nine points must be bisected, or each predicted entry run 5 ps either
       side of its value.
     - not built yet
     - ``review:constraints_all_nine_points``
   * - The 0.01 nW leakage floor is larger than what it should check. A DC run
       for this review of sky130 xor2_1 at tt, 25 C and 1.80 V drew 0.35 to
       1.77 pA from VPWR and VPB in its four states, which is 0.0006 to
       0.0032 nW. Runs at gmin 1e-15 and 1e-16 differed by 0.3 to 2%. A
       written value of 0, or one 15 times too high, still passes 0.01 nW, and
       the fit hardly weighs the cold points. The floor must become the
       measured difference between the two gmin runs, in the fit weight and
       in the proof.
     - not built yet
     - ``review:leakage_noise_floor``


Review of the changes from the plan
===================================

We reviewed the eight changes the way the design review reviewed the plan,
looking for faults in ordinary operation, at limits, in errors and against the
budgets, and kept only faults that a worked case shows. All runs used the
sources of commit 1026355.

The runs were the following:

* the job's sampling loop (stop at 0.5, 26 samples, floor 2) on the four dense
  17 by 17 ngspice grids committed then, through a small driver linked
  against the project's library,
* the characterisation jobs in the table below, in a scratch build folder,
* a lookup of the written sky130 tables at tt_025C_1v80 at the 289 points of
  the dense grids,
* the ``slew_term_dropped`` patch on a copy, with its job and
  ``adapttables prove``,
* single ngspice decks of sky130 xor2_1 at four simulator settings.

.. list-table:: Jobs run for this review
   :header-rows: 1
   :widths: 12 16 20 6 16 10 20 14

   * - Kit
     - Corner
     - Cell
     - Units
     - Samples per unit
     - Transients
     - Grid (slew by load)
     - Proof
   * - sky130hd
     - tt_025C_1v80
     - xor2_1
     - 4
     - 26, 29, 26, 32
     - 213
     - 13x11, 16x18, 12x12, 19x20
     - passed, worst 0.86
   * - sky130hd
     - tt_025C_1v80
     - clkinv_8
     - 1
     - 31
     - 57
     - 20x24, capped
     - missed, 1.51
   * - sky130hd
     - ss_125C_1v62
     - xor2_1
     - 4
     - 24, 26, 26, 26
     - 178
     - 11x10, 13x14, 11x10, 16x16
     - passed, worst 0.83
   * - sky130hd
     - ss_125C_1v62
     - clkinv_8
     - 1
     - 30
     - 56
     - 21x24, capped
     - missed, 1.17
   * - ihp-sg13g2
     - typ_1p20V_25C
     - xor2_1
     - 4
     - 26, 28, 26, 26
     - 186
     - 13x13, 17x17, 13x14, 17x19
     - passed, worst 0.997
   * - ihp-sg13g2
     - typ_1p20V_25C
     - buf_8
     - 1
     - 26
     - 36
     - 14x14
     - passed, worst 0.76

Proof figures are the worst point of the last round as a fraction of 5% or
2 ps. The transients include the calibration run, the convergence run and
every proof round, but not the runs served from the cache.

.. list-table:: Findings
   :header-rows: 1
   :widths: 3 12 7 34 22 14 8

   * - No.
     - Change
     - Severity
     - Failing case
     - Suggested fix
     - Test or run
     - Status
   * - 1
     - Square-root Matern process
     - serious
     - sky130 clkinv_8, whose loads run from 0.5 fF to 1381.5 fF, misses at
       both CI corners. At tt_025C_1v80 its last proof round still missed at
       1.51 times the bound after 31 samples. Looked up at the 289 points of
       the dense grid, the written cell_rise reads 200.2 ps against 216.9 ps
       at 429 ps and 70.8 fF (7.7%), and 49 points are over the bound. The
       job's loop on that grid leaves rise_transition at 84.0 ps against
       72.7 ps at 122 ps and 70.8 fF (15.5%) after 26 samples. A NumPy copy
       of the process in ln coordinates, and the process as built with length
       scales down to 0.1, missed by 2.6 to 3.2 times the bound at 26
       samples. With the cap raised to 60 in a study, cell_fall still misses
       by 1.32 times the bound at 1.5 ns and 9.8 fF.
     - Split a load range this wide into two overlapping sub-domains, each
       with its own samples and surrogate, and join the tables at the split.
       This has not been tried.
     - ``check-grids`` in ``make check`` looks the written clkinv_8 tables at
       tt_025C_1v80 up at the 289 nodes of its dense grid, as in the failing
       case, and fails on any node over 5% or 2 ps. ``make study-sampling`` runs the
       job's loop on the same grid and prints its worst error without
       asserting it. The job's proof runs at both corners. After the side
       points of finding 2 were added, clkinv_8 passed its proof at both
       corners, but signoff arcs then found its fall_transition at
       ss_125C_1v62 5.4% low at 969 ps and 9.4 fF.
     - closed. The process now works in cube-root coordinates and samples up
       to 66 points, the fixed left-out flag is gone, and clkinv_8 is written
       at both sky130 CI corners. Its tables are within 0.58 of the bound at
       every node of its grid (``check-grids`` in the two-core CI run of
       489933c), and signoff arcs passes it at both corners. A split of the
       load range was not needed (doc/method.md, Surrogate)
   * - 2
     - Grid capped at 24 and stop at half the share, which both leave the last
       word to the proof
     - serious
     - The proof never runs the first or the last slew of the domain below
       the edge loads. Halton points lie strictly inside, and the edge slews
       are run only at 45, 118.6 and 130.5 fF. On sky130 xor2_1 B@A>X at
       tt_025C_1v80 the third proof round passed at 33 points (worst 0.86),
       with Halton slews from 10 to 1315 ps. Yet the written cell_fall at
       1.5 ns and 15.9 fF reads 392.3 ps, where a direct run with the deck's
       settings gives 371.7 ps (5.5%, 1.11 times the bound). fall_transition
       at 802 ps and 0.5 fF reads 90.6 ps against 95.4 ps on the dense grid
       (5.0%).
     - Add proof-only points on the four sides of the sampled domain in every
       round, for example the first and last slew at the Halton loads and the
       first load at the Halton slews.
     - Proof.SidePointsLieOnTheSidesNearTheEnds checks that the sky130
       xor2_1 domain gets eight distinct side points, each on one side at
       5/64 or 59/64 along it, so the first and the last slew are each run
       at two loads of the sampled domain. Proof.FixedPointsCountEachKind
       counts eight of them among the sky130 xor2_1 points. Signoff arcs in
       ``make check``: before the side points it found sky130 xor2_1 B@!A>X
       at ss_125C_1v62 7.5% low in rise_transition at 1.075 ns and 0.5 fF,
       and with them that arc refitted to 28 samples and passed.
     - fixed: eight side points a round, two on each side of the domain.
       They were first placed by the arc's Halton sequence, and with those
       (the sampling sources of f140eac) B@A>X at tt_025C_1v80 refitted once
       to 32 samples and its written cell_fall at 1.5 ns and 15.9 fF read
       370.0 ps against the 371.7 ps direct run (0.45%). They now sit half
       a pitch inside 1/16 and 15/16 along each side (finding 17)
   * - 3
     - Stop at half the share, and gap-filling picks with ratio floor 2
     - minor (budget)
     - The stop rule almost never ends sampling. 14 of the 15 units above
       sampled to 26 and one stopped at 24. In the job's loop on the four
       dense grids the worst leave-one-out ratio at 26 samples was 0.58,
       2.02, 5.12 and 0.83 (sky130 xor2_1 A, sky130 xor2_1 B, clkinv_8 and
       IHP xor2_1 A). On sky130 xor2_1 A with B low it stays between
       0.58 and 0.64 from 26 to 32 samples while the true worst error is 0.27
       to 0.29 of the written bound, so there the leave-one-out error
       overstates the miss. The 15 units took 726 transients (48 a unit)
       against 26 a unit at the plan's target and 49 for the kit's 7 by 7
       grid. Fitting both families to 26 samples takes 0.16 s per quantity,
       about 2.8 s a unit over the rounds, which the budget does not count.
       For the plan's 124 CI units at the 0.36 s a transient measured in the
       sky130 xor2_1 job, unit transients come to about 36 CPU minutes
       against 14 to 26. The plan's total of 59 to 71 CPU minutes becomes
       about 87, or 44 minutes on two cores, just inside the 45 minutes the
       plan aims for and well inside the 60 that CI may take. Between the stop at 0.5 and the floor of 2 the
       picks ignore the residuals. In a study past the cap, clkinv_8 kept its
       worst sample (1.5 ns, 0.5 fF) at a ratio of 1.67 from 48 to 60 samples
       while all twelve picks went to slews of 10 to 48 ps.
     - Budget every unit at the cap until the CI time is measured. A stop at
       a ratio of 1 would have ended xor2_1 A at 21 samples with a true worst
       error of 0.81 of the bound, and would not have ended the other three
       grids before 26.
     - ``make study-sampling`` prints samples, stop risk and true error per unit for
       the job's rule and its alternatives. ``make ci-time`` measures the
       whole of CI on two cores and writes reports/ci_time.md.
     - superseded. Sampling now stops on the process's own risk, and in the
       run of ``make study`` at a6c8e90 all 14 units of the 14 grids of that
       commit stopped before the limit (doc/method.md, Sampling). The
       samples and runs a unit still miss their targets, and stand as
       ``target:samples_per_arc`` and ``target:runs_per_unit``
   * - 4
     - Six samples of room under the cap for refits
     - minor
     - The first refit can take the whole room, and the second then adds
       nothing. With the ``slew_term_dropped`` patch on sky130 xor2_1 at
       tt_025C_1v80, the first refit of A@!B>X took all six free samples (26
       to 32) for six failing edge points, the second added none, and rounds
       1 and 2 failed on the same six points. The third round spent 8 Halton
       runs on a table that could not have changed. Without a fault the same
       happens whenever a first round fails at six points or more, as the
       second round of B@A>X did with eight.
     - Give each refit at most three picks, and report the miss at once when
       a refit adds no sample.
     - Refit.AtMostThreeNearestFreeNodesWithinTheCap checks three picks, the
       nearest free nodes, a failing point beyond the largest load and the
       cap just short of and at its limit. The refit that adds nothing ends
       the arc in ``proveUnits``.
     - closed: each refit adds at most three nodes, next to the worst failing
       points, and a refit that can add none ends the arc as a miss
   * - 5
     - Grid capped at 24, still judged by proof
     - minor
     - A capped table keeps interpolation misses that no proof point is placed
       to find. clkinv_8 at tt_025C_1v80 was capped at 20 by 24. Fitting the
       job's own 31 samples again and tabulating on its grid leaves the
       bilinear table 0.39 times the whole bound (about 2%) off the surrogate
       in cell_fall at 142.5 ps and 495.4 fF, where the interpolation share
       is 0.2. The grid closes at 28 load points, and since table values come
       from the surrogate, four more points cost no simulation.
     - Raise the cap to 32 points, or add the worst remaining midpoints of a
       capped table to its proof set.
     - RefineGrid.CapJustAboveStartReturnsFalse and
       RefineGrid.CapOnePointShortReturnsFalse cover the capped return. In the
       models of the two-core run of .ci/time on a clone of f48b970 no table
       of the 128 timing groups is capped, and the largest grid is 24 by 20.
     - closed: the cap is 32 points per axis
   * - 6
     - The deck's trtol=0.15 with maximum step ramp/20
     - minor
     - Halving the maximum step cannot show the error left at slow ramps,
       where the tolerances set the step. On sky130 xor2_1 A with B low at
       tt, 1.5 ns and 0.5 fF, the deck gives rise_transition 45.78 ps and
       fall_transition 35.31 ps, and half the step gives 45.73 and 35.31 ps.
       With reltol 1e-6, trtol 0.05 and a 0.2 ps step they are 45.02 and
       34.93 ps, so the deck reads 1.7% and 1.1% high. Almost all of it comes
       from reltol 1e-4, because reltol 1e-5 at the same trtol and step gives
       45.11 ps. The delays agree within 0.2%, and at the centre point of the
       convergence test the transitions are within 0.3%. The proof runs the
       same deck and cannot see this bias, which uses a third of the 5%
       against a converged simulation. The dense grids in tests/cases/model
       were made with the same settings and carry it too.
     - Use reltol 1e-5 in the deck (308 time points become 480 at this
       point). Let the convergence test also tighten reltol and trtol, check
       transitions, and run at the slowest slew and smallest load as well as
       at the centre.
     - Every job runs the tight run at the slowest slew and smallest load of
       each unit and fails on a move over 0.2% or 0.05 ps in any of the four
       quantities. In the models of the two-core run of .ci/time on a clone
       of f48b970 the largest move over the 76 CI units was 0.88 of that
       limit.
       Batch.PointLoopAltersSourcesAndSetsTemperatureWithoutReset checks that
       the tight tolerances hold for that run alone. The grids were made again
       with the new deck.
     - closed: the deck runs at reltol 1e-5 and trtol 0.03 (doc/method.md,
       Decks and measurement)

We found no fault in the other two changes. The load extension towards the
fastest slew's slope held at the proof-only loads. In the last proof round of
each of the four sky130 xor2_1 arcs at tt_025C_1v80 the points at 118.6 and
130.5 fF were within 0.55 of the bound, the worst being fall_transition at
1.5 ns and 130.5 fF (1079.3 ps against 1050.6 ps). The nested leave-one-out of
the polynomial showed no accuracy fault, and its cost is counted in finding 3.
Note that at nine samples the nested refits allow five terms while the kept
polynomial may have six, so the first round's error of the polynomial is
pessimistic (ModelPolynomial.TermCountFollowsSampleCount shows it). This costs
at most one round, and every unit samples well past the first round anyway.


Review of the sampling and proof change
=======================================

The first build's proof passed a written table that was 8.6% optimistic, and
on IHP three proof points of every arc were fitted samples. The plan's
sections on sampling, proof, grids and budgets were rewritten around a risk
ranking, risk-placed proof points and committed dense grids, and the rewrite
was reviewed once (findings 17 to 21). The row after them is the failing case
that started the change.

.. list-table::
   :header-rows: 1
   :widths: 3 7 26 30 34

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 17
     - serious
     - The xor2 patch lies at u = 0.92 to 0.95 and v = 0, within 0.1 of the
       first-round corner sample, so the old spacing rule kept every round
       from sampling there, and random side points hit it 6% of the time.
     - Samples may lie one pitch (1/32) from each other. The side points sit
       on every side half a pitch inside 1/16 and 15/16 along it, which puts
       one at u = 59/64 and v = 0 (1.01 ns and 0.5 fF on sky130 xor2_1).
     - SamplingIsFree.OnePitchFromASample,
       Proof.SidePointsLieOnTheSidesNearTheEnds.
       ProofRecheck.Sky130Xor2SlowInputIntoSmallLoad reads the written B@!A>X
       cell_rise at 1.168 ns and 0.5 fF as 93.92 ps against 94.09 ps from its
       second simulation in the two-core CI run of 489933c. ``check-grids``
       in ``make check`` fails when any sky130 xor2_1 table is over 5% or
       2 ps at a node of its grid at either CI corner.
   * - 18
     - serious
     - A failing risk point on a lattice node made the refit add the point
       itself, and the next round found a proof point equal to a sample, which
       failed the whole cell job.
     - Halton and risk points lie at lattice-cell centres, side points half a
       pitch off the nodes along their side, and an edge load within one
       pitch of a row of first-round samples is refused. Samples and refit
       nodes keep one pitch from every proof point. A proof point within one
       pitch of a sample fails the job before its proof round, and one on a
       sample fails ``adapttables prove``.
     - SamplingCheckOffSamples.ProofOnOrNearASampleThrows fails a proof point
       on a first-round sample and on any other lattice-node sample, as in
       the failing case, and one just inside a pitch of a sample.
       Proof.EdgeLoadNearAFirstRoundRowIsRefused refuses IHP edge loads on the
       rows of first-round samples at v = 0.5 and 1 and just inside a pitch
       of the middle row. SamplingIsFree.OnePitchFromAProofPlace,
       SamplingRiskCentres.NeverWithinAPitchOfASample,
       Proof.NoFixedPointOnALatticeNode, Proof.PointOnASampleIsNamed and
       Refit.AtMostThreeNearestFreeNodesWithinTheCap.
   * - 19
     - serious
     - With the process variance fixed at 1 ps^2, twice the standard deviation
       over the share stayed under 0.12 at 427 ps with no sample anywhere, and
       reached 1.25 at 15.6 ps, so sampling chased small values.
     - The variance is the mean of e_i^2 Q_ii over the samples. A fit whose
       leave-one-out residuals are undefined gets an infinite variance, so it
       can never end sampling with a silent zero.
     - ModelCalibratedVariance.MatchesHandCalculationOnThreePoints (7, from a
       hand calculation of the three-point case in the test),
       ModelCalibratedVariance.GarbledInputThrows and
       ModelDeviation.NearZeroAtSamplesAndLargerBetween. In the run of
       ``make study`` at a6c8e90 the stop rule ended every unit of the 14
       grids before the sample limit.
   * - 20
     - serious
     - 58 measured transients a unit plus 8 more proof points, over 124 units,
       came to 47 to 65 minutes on two cores, over the 60-minute limit at the
       cap.
     - A refit round adds eight fresh risk points and nothing else. The
       sample cap had to rise to 72 for the grids to pass (doc/method.md,
       Sampling), so units now cost more, not less, and the budget stands on
       the measured CI time.
     - ``.ci/time`` on a clone of c248971: 51 min 4 s on two cores for the
       76 CI units. With the jobs started longest first, on a clone of
       db72ae0: 48 min 37 s. In that run's models the convergence runs took
       1525 s of the 4192 s of simulation, and its signoff log gives 450 s
       for the sky130hd faults check. On a clone of f48b970, on this
       machine, the two-core run took 31 min 8 s, the convergence runs 916 s
       of the 2640 s of simulation and the faults check 283 s. On a clone of
       b5cb42d, with the priors, it took 38 min 1 s, the convergence runs
       1121 s of the 3096 s of simulation and the faults check 382 s. The
       transients a unit stand as
       ``target:runs_per_unit``, and the projection to the plan's 124 units
       as ``review:budget_at_full_plan`` until the projection fitted at
       fcf3c28 (row 2).
   * - 21
     - serious
     - The committed grids carried no deck key and came from a script of their
       own with their own windows, so a trtol change moved a grid value from
       70.9 to 45.4 ps, and the script could not make the ss grids.
     - ``make grids`` runs every grid through the job's bench and writes the
       deck key and the command into its first line. ``check-grids`` fails on
       a key that is not the deck's.
     - GridFiles.EveryCommittedGridReadsAndNamesItsUnit,
       GridFiles.MissingOrGarbledFilesFail, GridCompare.WrongKeyIsStale and
       GridCompare.JustPastTheBoundFails. GridGate.StaleOrGarbledGridFails runs
       the gate on copies of the grids and the built library, with one grid
       given another key and then a garbled line. ``check-grids`` in
       ``make check`` on all 28 committed grids.
   * - first build
     - serious
     - sky130 xor2_1 B@!A>X cell_rise at tt_025C_1v80 read 86.0 ps at 1.168 ns
       and 0.5 fF where a direct run gives 94.1 ps (8.6% optimistic), and 5.4
       to 10% low at three other points, while the proof and signoff arcs
       passed. On IHP the three edge points at the last load index were
       first-round samples.
     - The risk ranking, the side points of finding 17 and the dense-grid
       gate. An edge point is run at the last load index only where that load
       lies beyond the samples, so IHP's last index (300 fF, a first-round
       row) has none.
     - ProofRecheck.Sky130Xor2SlowInputIntoSmallLoad runs the four points
       of the failing case again with a second simulation and fails when the
       written table, recomputed from its four surrounding entries, lies over
       5% or 2 ps from it at any of them. Proof.NoFixedPointOnALatticeNode
       on the IHP domain with its edge loads. The corner at which the first
       build's clkinv_8 missed (tt, 1.70 V, -40 C) is not one of the kit's
       corners and was not run again.


Review of the sampling build's changes from the plan
=====================================================

The changes that the sampling build made against the rewritten plan (the cap
of 72, the process as the only family, the deviation as the risk, picks 0.2
apart, cube-root coordinates, the proof point placement, the deck tolerances
with the tight run, and the grid gate) were reviewed by one reader who had
the plan, the reviews, the method and the code at d47f914, and who ran its
own drivers against the project's library. The reader found no fault in the
process as the only family, the 0.2 spacing, the cube-root coordinates, the
grid gate or the refit arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 1
     - serious
     - The tight run fails a release job. sky130 clkinv_8 at ss_n40C_1v62, at
       1.5 ns and 0.5 fF, reads rise_transition 133.994 ps with the deck and
       133.703 ps in the tight run (1.09 of the 0.2% limit) and
       fall_transition 126.118 against 125.829 ps (1.14), so the whole job
       fails. 26 of the 27 release units the reader ran pass, the closest at
       0.81 of the limit.
     - A corner may set a lower reltol than the deck's 1e-5, and the three
       sky130 release corners past the limit use 1e-6. The limit stays.
     - ``adapttables converge`` on every unit of every release corner at the
       kit's settings: largest moves 0.30 at ss_n40C_1v62, 0.23 at
       ff_n40C_1v98 and 0.71 at ss_100C_1v60 on sky130, and at most 0.93 on
       IHP at 1e-5 (the method, Decks and measurement).
   * - 2
     - serious
     - The budget was not recounted for the cap of 72 and the tight run. From
       the run folders' batch times a unit costs 47.5 s of simulation on
       average, 16 s of it in the tight run, so the plan's 124 CI units would
       take about 98 CPU minutes of unit simulation and about 74 minutes on
       two cores with the plan's other rows.
     - Every job records its simulation and convergence seconds in model.json.
       The tight run is made once a job and the fault builds rebuild one unit
       with a compiler cache. reports/release1.md projects every line of the
       plan's budget from the costs of the build it reads (Budget at the full
       plan).
     - ``make ci-time`` and ``make report``. The two-core run of .ci/time on a
       clone of c26b3d2 took 42 min 42 s for the 88 units with the enable
       buffers, with 4.7 s of convergence runs a unit and 146 s for signoff's
       faults check, and the projection came to 140.9 CPU minutes, 70.5 on
       two cores, over the 60 allowed (release report, Budget at the full
       plan). With the step rule (review of the step rule), the two-core run
       on a clone of fcf3c28 took 24 min 0 s and the projection came to
       68.4 CPU minutes, 34.2 on two cores, inside the 45 aimed for, so
       ``review:budget_at_full_plan`` left signoff/pending. With the
       flip-flops and the second tight run, the two-core run on a clone of
       4f072c1 took 27 min 56 s, and the projection came to 81.2 CPU
       minutes, 40.6 on two cores.
   * - 3
     - serious
     - The calibrated deviation is over-confident. In the study loop clkinv_8
       at tt_025C_1v80 stops at 51 samples with fall_transition at 1.097 ns
       and 841.9 fF 4.78% off (1.2 times the share) where 2 sigma is 9.6 ps,
       a 7.7 sigma error. In the built jobs 8 to 43% of the unsampled node
       values lie beyond 2 sigma where a calibrated process would leave about
       5%, the worst being sg13g2_xor2_1 A@!B>X cell_fall at 2.507 ns and
       103 fF, a 12.3 sigma error. The stop rule and the risk proof points
       rest on that deviation.
     - Not fixed. The calibration is the plan's mean of e_i^2 Q_ii. In a
       trial of the study loop on the 14 grids, with a copy of the sources of
       d47f914 whose variance was changed (not in the repository), a variance
       four times larger left 0.2 to 3.1% of the node values beyond 2 sigma
       but raised the samples from 44.8 to 58.5 a unit on average, and the
       90th percentile of e_i^2 Q_ii left clkinv_8 1.45 times the bound off,
       so neither was taken. The dense grids and the proof stand behind the
       written tables.
     - ``make study-sampling`` prints the share of unsampled node values beyond 2 sigma
       for every unit, 2.3 to 20.8% under the job's rule in its run at
       293a045 on the 14 grids of that commit. Pending
       ``review:risk_calibration``.
   * - 4
     - minor
     - An edge load of 17.3205 fF on the sg13g2_xor2_1 domain lies 2.6e-6
       pitch off the middle lattice row, so its three edge points replay the
       first-round samples (0,16), (16,16) and (32,16), and the check for a
       proof point on a sample (within 1e-9) passed them.
     - An edge load within one pitch of a row of first-round samples is
       refused, and a proof point within one pitch of any sample fails the
       job.
     - Proof.EdgeLoadNearAFirstRoundRowIsRefused and
       SamplingCheckOffSamples.ProofOnOrNearASampleThrows.


Review of the priors change
===========================

The plan's section on priors makes every later corner start from the anchor
corner's model of the same unit, warped in slew and load. It was reviewed once
before the build (findings 22 to 26), and the build was then reviewed by one
reader who had the method, the code at a578715 and the committed grids, and
who ran probes against the project's library (findings 27 to 31). The reader
found no fault in the nested variance or the jackknife spread (both match a
brute-force refit without each sample), in reading an anchor model back (the
means are bit-identical at 10004 points, beyond the largest load too), in the
anchor dependency of the make rules, or in the study's first lattice and
candidates.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 22
     - serious
     - The budget priced a run at 0.36 s and a cold unit at 35 s with its
       convergence checks. The db72ae0 build measured 0.47 s a run and 20.1 s
       of convergence runs a unit, so the full CI plan comes to 137 CPU
       minutes, 68 on two cores, unless the priors bring later units to about
       12 samples and the convergence checks cost about 5 s a unit.
     - The tight run is made once a job, on the unit that settles last at the
       slowest slew and smallest load, and the half-step run stays on every
       unit (doc/method.md, Decks and measurement). The release report
       projects the plan's CI counts from the measured costs.
     - The two-core run of .ci/time on a clone of ba650b4 measured 4.3 s of
       convergence runs a unit, but the later units took a median of 39
       samples, and the projection came to 121.3 CPU minutes, 60.6 on two
       cores (release report, Budget at the full plan). It stood under
       ``review:budget_at_full_plan`` until the projection fitted at fcf3c28
       (row 2).
   * - 23
     - serious
     - With the tt grid as an unwarped trend at ss_125C_1v62 the loop still
       took 14 to 53 samples on sky130 xor2_1, and B@A>X took 53 against 42
       cold.
     - The prior is warped, p(k_s s, k_c C) in the trend [p, 1, s, C], and
       ``make study`` scores cold, unwarped and warped on every pair of
       grids. At b00bec8 the 24 second-corner units took 1098 samples cold,
       969 unwarped and 879 warped (worst 0.65 of the bound, none over), so
       the warped prior is used. The side-state prior took 222 unwarped and
       255 warped against 219 cold on the 4 xor2 pairs, so it is not used.
       Twelve stays a target.
     - ``make study`` at b00bec8 (reports/prior_study.csv, the table in the
       method's Priors section). WarpSearch.ExactWarpOnTheGridFoundAndLeavesNoResidual,
       WarpSearch.WarpBetweenGridNodesFoundWithinOneStep and
       WarpSearch.UnwarpedPriorKeepsOneAndOne.
   * - 24
     - serious
     - The plan's refit added "the lattice nodes next to the failing points",
       but no such node is free, so the refit adds nothing and the arc ends
       as a miss. Two CI units passed only after a refit in release 1.
     - The free node nearest each of the three worst failing points joins
       the samples, as built, and the point is proven again with eight fresh
       risk points. A refit with a prior keeps the prior, because the fit
       reads the unit's priors from its sample set.
     - Refit.AtMostThreeNearestFreeNodesWithinTheCap, and the refits column
       of reports/release1.md for every CI unit.
   * - 25
     - serious
     - A Slurm array started sky130 xor2_1 at tt and ss at once, and the ss
       task found no anchor model.json and failed.
     - ``adapttables jobs`` prints the anchor jobs and the rest as two lists
       (``--list anchor`` and ``--list later`` print one each, bare), the
       README shows the two arrays with afterok, a later model's make rule
       names its anchor model, and model.json is written to a temporary name
       and renamed. A missing, unreadable or incomplete anchor model fails
       the job before it simulates, naming the file.
     - JobList.AnchorListHoldsEachKitsFirstCornerAndLaterTheRest,
       JobList.EachListFollowsOneCommentLine,
       JobList.LaterModelWaitsForItsAnchorModel,
       JobList.ModelsListEveryAnchorFirstThenTheMostUnits,
       ReadAnchor.MissingFileFailsNamingIt,
       ReadAnchor.GarbledFileFailsNamingIt and
       ReadAnchor.LaterCornerJobWithoutItsAnchorFailsBeforeSimulating. The
       rename itself has no test of its own.
   * - 26
     - serious
     - The extracted xor2_1 tables at tt_025C_1v80 share kit, corner, cell
       and unit with the plain grid, whose key hashes the kit's netlist, so
       make check fails on a stale key, and regenerating the grid fails the
       plain tables instead.
     - Grids live under tests/cases/model/KIT/VARIANT/CORNER, the plain ones
       under plain, and check-grids reads only the grids of the variant it
       checks. The extracted grids are not made yet, because the extracted
       netlists are not built.
     - GridFiles.VariantsHaveTheirOwnPaths,
       GridChecks.GridOfAnotherVariantIsForeign, and ``check-grids`` in
       ``make check`` at the four CI corners. Pending ``extract:magic``.
   * - 27
     - serious
     - A fit with the prior at 66 samples took 0.21 s a quantity against
       0.02 s cold, 0.15 s of it in the searches without each sample over
       all 289 warps. Over the 24 pairs the warped loops took 156 s of CPU
       against 31 s cold, about 5 s more a later unit for 8 fewer samples.
     - The searches without each sample look only within two grid steps of
       the warp chosen with all samples, and the prior's values at the warped
       points are kept between rounds. ``make study`` at 7c52a3a took 97 s
       of loop time over the 24 pairs warped against 30 s cold, 2.8 s more a
       unit for 9 fewer samples, which at 0.47 s a run is 4.3 s of
       simulation.
     - ``make study`` prints the loops' time. The cost of the whole plan is
       projected in the release report, which fits it since fcf3c28 (row 2).
   * - 28
     - serious
     - On the grid from 0.4 to 2.5, 28 of the 44 IHP quantities ended with
       their warp on the edge and were fitted cold, most at k_s = 0.4, and
       the arc, the log and the report still said anchor.
     - The grid runs from 0.16 to 6.25. In the study at b00bec8, 15 of the 96
       warped quantities ended on the edge, against 42 of 112 on the plan's
       grid. An arc lists such quantities in prior_dropped, the job's log
       line names them, and the report's Prior column counts them.
     - ``make study`` at b00bec8. WarpSearch.EdgeWarpFitsTheQuantityCold,
       Report.ModelReadsOneArcOfEachPrior and
       Report.ArcLineGivesThePriorAndTheColdSamples.
   * - 29
     - minor
     - Every warp with k_s k_c = 0.4 fitted a ridge-shaped prior exactly, and
       the tie kept (1, 0.4) on the edge, so the prior was dropped. A slew
       part of 0.004 ps in a prior that depends on load alone moved the warp
       to an edge that beat the best inner warp by 0.7%.
     - A tie keeps an inner warp over an edge one. A near tie is not
       treated, because a margin would be one more setting with no study
       behind it. The edge rule only makes the quantity cold, so the cost is
       samples and not accuracy.
     - WarpSearch.TieKeepsAnInnerWarpOverAnEdgeOne. The near-tie case is not
       a test.
   * - 30
     - minor
     - The study seeded its proof points with another name than the job and
       left out the routed loads, so its samples differed from the job's. On
       the job's proof points the totals were 1107, 984 and 969 against
       1152, 1008 and 960.
     - The study seeds its proof points as the job does and takes the job's
       loads past the samples from the same function (``edgeLoads``).
     - ``make study`` at b00bec8.
   * - 31
     - minor
     - An anchor model without one unit failed the job only after the units
       before it were sampled and proven, 1 min 14 s in.
     - The job checks that the anchor model holds every unit of the cell
       before it simulates.
     - ReadAnchor.LaterCornerJobWithoutItsAnchorFailsBeforeSimulating.

Review of the convergence, fault-build and corner changes
==========================================================

Four changes were reviewed once by a reader who had the method, the README,
the code at b6d1dc1 and the committed reports. The tight run became once a
job, a corner may set its own reltol, a failed job leaves its cell out of the
corner, and the faults rebuild one unit. The reader built that commit, ran a
GoogleTest probe with the job's bench for about 2 minutes of simulation, and
ran ``write``, ``check-grids``, ``characterise`` and ``make -n`` on scratch
build folders.

The reader found no fault in how a corner's reltol reaches every run of a
job, including the reset after a tight run and the dense-grid command. A deck
at 1e-5 keeps its keys, and those computed at b6d1dc1 equal the keys of the
committed grids. The tight run stays a valid reference at 1e-6, because its
values at reltol 1e-6, 1e-7 and 1e-8 agree within 0.001 of the limit. The
reader also found ``make corner`` failing on an unlisted left-out cell,
``mergeUnit``, and the projection counting each item once.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 32
     - serious
     - The unit that settles last is not the one that moves most. On sky130
       a2111oi_2 at tt, -40 C, 1.62 V and reltol 1e-5, the job's pick
       C1@A1&!A2&!B1&!D1>Y moved 0.450 of the limit and passed, while
       D1@!A1&!A2&!B1&!C1>Y moved 1.149 (fall_transition 155.2315 ps against
       154.8748 ps) and no check saw it. Nothing tied the every-unit table of
       the CI corners to a deck key.
     - decks/tight_runs.txt lists the deck keys of the sixteen CI jobs whose
       every unit is in the method's table. A job whose key is listed makes
       the tight run once, on the unit that settles last. Any other job makes
       it on every unit, so a new corner, a changed deck or a changed model
       file is measured in full. Since the step rule (e05eb1e) the tight run
       is cheap enough to make on every unit of every job, so the list and
       the once-a-job pick are gone and each unit is bounded.
     - The method's table of moves of every unit before and after the step
       rule, on the twenty CI jobs. TightRunKeys.* went with the list.
   * - 33
     - serious
     - The projection priced the convergence runs per unit, but the tight
       run is made once a job. At ba650b4 the tight runs took about 19 s a
       job, so the 60 CI jobs cost about 19.7 CPU minutes where the report
       counted 8.9, and the total was about 66 minutes on two cores, not 60.6.
     - The projection takes the half-step runs per unit and the tight run per
       job, both read from each unit's convergence record.
     - Report.BudgetProjectionAgainstHandCalculation. The report of the
       ba650b4 two-core run now gives 131.9 CPU minutes, 66.0 on two cores,
       and that of fcf3c28 68.4 and 34.2 (row 2).
   * - 34
     - minor
     - A job ended by a signal had already removed failed.json and left the
       earlier model.json, which ``write`` then used without remark.
     - A job records "its job did not finish" and removes the earlier model
       before it starts, and removes the record only after its model is in
       place.
     - ReadAnchor.LaterCornerJobWithoutItsAnchorFailsBeforeSimulating checks
       that a job stopped before sampling leaves the record and no model.
   * - 35
     - minor
     - A recorded failure leaves the model.json target missing, so ``make
       check``, ``report``, ``samples`` and ``signoff`` each run the failed
       job again (about 250 s for mux2i_1).
     - Each job writes job.done last, after its model or its failure record,
       and that file is the target of its make rule, of the library rules and
       of the bench. A rule whose model and record are both gone depends on
       FORCE, so a removed record runs the job again.
     - ``make check-make-cases`` (tests/make/failed_job.sh): in a copy of the
       tree that describes sg13g2_buf_8 as an inverter, a second ``make
       corner`` starts no ngspice process and prints the cell as left out
       with its reason, and a changed kit file or a removed record runs the
       job again. JobDone.RuleTargetsJobDoneAndForcesARunWithoutModelOrRecord,
       JobDone.WrittenAfterEitherOutcomeAndRemovedWhenAJobStarts.
   * - 36
     - minor
     - The README said a left-out cell at a CI corner passes once
       signoff/pending names it, but ``check-grids`` failed on any gridded
       cell left out.
     - ``check-grids`` reads a left-out cell as not written, as it reads an
       arc whose proof missed, and ``adapttables prove`` fails on the cell
       unless the list names it with its reason.
     - GridChecks.CellLeftOutIsNotWrittenWhetherItsModelIsMissingOrGarbled.
   * - 37
     - minor
     - The pending row ``review:tight_run_release_corners`` still said no
       setting was chosen.
     - The row is gone. Every unit of every release corner moves by less than
       the limit at the kit's settings (the method, Decks and measurement).
     - ``adapttables converge`` on every cell of the release corners.
   * - 38
     - minor
     - ``write`` and ``prove`` accept a model that holds a unit rebuilt alone,
       so ``make rebuild-one`` in the main build folder leaves a merged model
       that ``make libraries`` and ``make samples`` use.
     - ``write`` and ``prove`` refuse a model with rebuilt_unit, naming the
       unit, unless ``--rebuilt-unit`` names it. Only the rules rebuild-one
       and prove-one pass it, and the slew fault's command is ``make
       prove-one``.
     - MergedModel.WriteAndProveRefuseItNamingTheUnitUnlessTheRebuildRulesAcceptIt,
       MergedModel.WholeModelPassesAndGarbledUnitFails; signoff's faults
       check in ``make check`` still catches both faults.

Review of the three-state build
===============================

The three-state buffers were reviewed once at 2785fec by a reader who had the
requirement, the method, the code and a model of sky130 ebufn_4 at
tt_025C_1v80. The reader built that commit, ran the job, ``write``,
``prove`` and ``check-grids`` on scratch build folders, wrote small ngspice
decks and GoogleTest probes of its own, and used about 14 minutes of
simulation.

The reader found no fault in the deck and point text of the cells without a
three-state output, which equal those of the commit before and keep the deck
keys of the committed grids. Nor in the DC check, where a floating Z lay at
most 28 mV from its pull at six sky130 and four IHP corners against a limit of
132 mV, or in the disable measurement at both edges on both kits, which its
own decks matched within 0.2 ps down to delays of -1.31 ns. The window of a
disable edge gives the net about 5.4 RC where the 2% check needs about 3.8 RC.
Every unit and default found its own Liberty group in ``prove``,
``check-grids`` and OpenSTA, and the data change under the hold moved Z by at
most 3 mV.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 39
     - serious
     - The enable transient lets go of Z as the TE_B ramp starts. On
       sg13g2_ebufn_2 at typ_1p20V_25C, 2.5074 ns and 5.5 fF, Z has reached
       0.702 V of 1.2 V when TE_B crosses its threshold, and cell_rise reads
       -43.2 ps. Holding Z until the threshold reads 155.7 ps, and the kit's
       table 79.3 ps. The same point moved 1.08 of the convergence limit in
       the tight run, so the job failed.
     - Not changed. The requirement sets the start by an initial condition
       on Z with the driver off, after which Z is free, and signoff's arcs
       check simulates the enable arc that way. Holding Z until the
       threshold would put an opposing driver on the net during the ramp.
       The convergence miss is met by reltol 1e-6 on the cell (a9d8677),
       where the point moves 0.26 of the limit.
     - ``adapttables converge`` on sg13g2_ebufn_2 at typ_1p20V_25C at
       2785fec, at the deck's settings and at reltol 1e-6; signoff's arcs
       check at both IHP CI corners in ``make check``.
   * - 40
     - serious
     - The hold turned a 1 S conductance on in 1 ps. With the cell at
       reltol 1e-6 (a9d8677), the job stopped at the hold mark of TE_B@enable>Z
       at 18.6 ps and 11.5 fF on "Timestep too small", at 1 of 13 shifted hold
       times in the reader's probe.
     - The fixture holds through 100 ohm and switches over 10 ps (968cfba).
       A 1 mS hold or a 20 ps switch ran at all 13 hold times in the
       probe.
     - The sg13g2_ebufn_2 jobs at both IHP CI corners and its two dense
       grids, at 968cfba and in CI.
   * - 41
     - serious
     - The four dense grids of the enable buffers were not committed, so
       GridFiles.EveryCommittedGridReadsAndNamesItsUnit and ``check-grids``
       failed.
     - Committed (855bf92), made by ``adapttables grid`` at 968cfba.
     - GridFiles.EveryCommittedGridReadsAndNamesItsUnit; ``check-grids`` in
       ``make check``.
   * - 42
     - minor
     - The method named a second simulation of the disable delay that did
       not exist.
     - proof_recheck measures both disable edges with ``meas`` in a deck of
       its own at the first and last entries of each written table, against
       the proof bound. On the build of ccb3055 every entry lay within
       0.21 ps.
     - ThreeStateRecheck.Sky130DisableDelay, ThreeStateRecheck.IhpDisableDelay;
       ThreeStateCompare.DelayJustInsideAndPastTheProofBound.
   * - 43
     - minor
     - Z's first rise with the driver off also charges internal nodes from
       their DC state. On sky130 ebufn_4 at tt_025C_1v80 with A high, the
       reader's deck drew 6.350 fF on the first rise and 6.03 fF on every
       later edge, and the job wrote 6.347 fF.
     - The driver-off transient takes Z up and down once before the two
       measured edges (ccb3055).
     - ThreeStateRecheck.Sky130OffCapacitance and the two cases at the ramp's
       frequency. ThreeStateRecheck.IhpOffCapacitance misses at 1 MHz (-6.3%
       against its 5%) and stands in signoff/pending as
       ``recheck:ThreeStateRecheck.IhpOffCapacitance`` (the method, Three-state
       outputs).
   * - 44
     - minor
     - No test reached the settle limits of the enable and disable
       transients or the larger-of-states pick of the driver-off
       capacitance.
     - Tests added.
     - ThreeState.DisableSettlesWithinTwoPercentOfEachRail,
       ThreeState.EnableSettlesWithinTwoPercentBeforeTheDisablingEdge,
       ThreeState.DriverOffCapacitanceTakesTheLargerOverStatesInBothOrders.
   * - 45
     - minor
     - The committed Liberty samples held no enable buffer, and clkinv_8
       still had two timing groups there.
     - Written again from a build of ccb3055 (f47ad4f).
     - signoff's rebuilt check in ``make check``.
   * - 46
     - minor
     - The sky130 ebufn_4 jobs took 110.8 s and 223.2 s of simulation, with a
       tight run on every unit because no ebufn deck key is listed in
       decks/tight_runs.txt, and the release report's projection did not
       show them.
     - The plan's CI counts already hold the buffers' units, and the release
       report prices them at this build's measured costs. The deck keys of
       their four CI jobs are listed in decks/tight_runs.txt with their moves
       in the method (af458c9), so each job makes one tight run. In the
       build of ccb3055 the tight runs on every unit took 52.4 s on ebufn_4
       at ss_125C_1v62 and 112.9 s on sg13g2_ebufn_2 at slow_1p08V_m40C.
     - The two-core run of .ci/time in the release report.

Repairs of the items found after the three-state build
======================================================

A fresh clone of 1cdd2ea passed CI, but the notes of the builds up to the
three-state buffers had left items found and not fixed, and a corner asked for
as a user would (a tt corner of sky130 at -40 C and 1.60 V that no kit file
named) left out two of its five cells. Rows 35 and 38 above were fixed with
these.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 47
     - serious
     - ``make corner`` on that corner failed, because the tight runs of
       mux2i_1 A0@A1&!S>Y (rise_transition by 1.004 of the limit) and
       a2111oi_2 D1@!A1&!A2&!B1&!C1>Y (fall_transition by 1.04) moved past
       the limit at the deck's reltol 1e-5. The user had to find the reltol
       with ``adapttables converge`` and edit the kit file.
     - A job whose tight run misses runs once more at a tenth of its reltol,
       down to 1e-6, and records the reltol it used and the first run's
       miss in model.json and characterise.log. The limit is unchanged, and
       a second miss fails the job naming both runs.
     - ReltolRetry.* on made-up moves just inside and just past the limit.
       The committed corner tt_n40C_1v60 with its reltol line removed, built
       in a copy of 9874e76 from the tt_025C_1v80 models of the 1cdd2ea CI
       build: clkinv_8, mux2i_1 and a2111oi_2 missed at 1e-5 and passed at
       1e-6 (largest tight-run moves 0.19, 0.25 and 0.27 of the limit),
       xor2_1 and ebufn_4 passed at 1e-5 (0.71 and 0.36), and ``adapttables
       prove`` passed (4320 lookups, 0 misses).
   * - 48
     - minor
     - ``adapttables report`` needed a model for every CI cell, so a CI build
       with a left-out cell that signoff/pending lists got no report.
     - The report prints such a cell's row with the reason from its
       failed.json, and its figures count the jobs with a model. A cell with
       neither file, or a garbled record, still fails the report.
     - Report.FailedCellIsPrintedWithItsReasonAndTheReportWritten,
       Report.CellWithoutModelOrFailureRecordFailsNamingItsPath,
       Report.GarbledFailureRecordFailsNamingIt.
   * - 49
     - minor
     - Unit tests wrote fixed names under the temp folder
       (adapttables_pending_test, adapttables_batch_test, cells_refused, the
       report tests' files and others), so two runs on one machine collided
       and files were left behind.
     - Every test makes its own folder with mkdtemp (tests/unit/scratch.h)
       and removes it when it ends.
     - ``make unit`` runs tests/unit/parallel_scratch.sh, two suites at once
       in one fresh TEST_TMPDIR, which must both pass and leave it empty.
       ScratchFolder.*.
   * - 50
     - minor
     - ProofRecheck.Sky130Xor2CellRise and ProofRecheck.IhpXor2RiseTransition
       opened the library path in proof.json, which was relative to the
       project root, so they passed only from there.
     - proof.json names its library from the build folder, and the recheck
       joins that name to the build folder it was given (ADAPT_BUILD, which
       ``make recheck`` sets).
     - Prove.LibraryPathIsFromTheBuildFolderOrAbsolute, RecheckPaths.*; the
       recheck cases run from /tmp on a copy of the 1cdd2ea CI build passed.


Review of the step rule
=======================

The step rule and the tight run of e05eb1e were reviewed once by a reader who
had the method, the README, the code and the plan's budgets. The reader took
single transients out of the job's own batches of the build before the change
(1cdd2ea) and after it, ran them against a reference at reltol 1e-7 with a
0.5 ps step (0.1 ps at the slowest slew), and used about 12 minutes of ngspice
time. At fast slews into large loads, where the new step is longest against
the output edge (140 to 285 ps on clkinv_8, buf_8, ebufn_4, a2111oi_2 and
xor2_1, up to the 130 fF proof-only load), every delay and transition lay
within 0.12 of the convergence limit of the reference, and the new tight run
lay within 0.015 to 0.054 of it on every unit run, the enable and disable units
included. The stop/50 bound never bound in the 6,762 transients of the build
after the change (largest step 0.49 of it), and that build made no window
doubling.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 51
     - minor
     - No check ran where the step is longest against the output edge. On
       sky130 a2111oi_2 at tt_025C_1v80, 16.7 ps into 56.8 fF, the step is
       144 ps against a 133 ps fall transition, and on xor2_1 A@B>X at the
       130 fF proof-only load 285 ps against 557 ps. The half-step run is at
       the centre and the tight run at the slowest slew and smallest load.
       Both read 0.09 and 0.12 of the limit from the reference, so the values
       were right, and halving the step moved them by at most 0.03, so a
       half-step run there would not have caught an error.
     - A second tight run on every unit at the fastest slew and largest load
       (``tight_fast`` in model.json), for all four quantities.
     - Report.SecondTightRunCountsInTheUnitAndItsSeconds; the twenty CI jobs
       run again with it on the cache of the build after the change
       (the method, Decks and measurement).
   * - 52
     - minor
     - The tight run errs the same way as the deck, so a move against it
       reads low. IHP a21oi_1 B1@!A1&!A2>Y at typ_1p20V_25C, 4.18 ns into
       1 fF, read 0.82 of the limit against the tight run and 0.878 against
       the reference, and the deck moved 0.77, 0.88 and 0.63 of the limit at
       steps of 52 ps, 209 ps and 1 ns, not a fixed amount.
     - The method states the margin against the reference (0.88 at the
       closest) and the spread with the step. The limit is unchanged.
     - The method, Decks and measurement.
   * - 53
     - minor
     - tests/study/tight_reference.py kept only batches with the old tight
       run, so it could not run on a build after the change, and its twenty
       batches held no enable or disable unit.
     - It takes batches with either tight run, reads the step from each, and
       names the count of enable and disable tight runs it leaves out,
       because .meas cross= does not read their fixture waveforms. The
       reader's own runs cover four such units (0.015 to 0.027 of the limit).
     - The reader's runs above.
   * - 54
     - minor
     - The method said the new rule steps the 16.7 ps, 77 fF xor2_1 point at
       up to 140 ps. The build after the change stepped it at 145 ps (A@!B>X)
       and 172 ps (A@B>X).
     - Worded as 145 to 172 ps.
     - The method, Decks and measurement.
   * - 55
     - minor
     - The tests of largestStep had no case of an output edge just past the
       ramp, and no bench-level test held the driver-off unit's step to its
       ramps or the half-step run to half of the rule.
     - Tests added.
     - LargestStep.OutputEdgeJustPastTheRampSetsTheStep,
       Batch.DriverOffStepFollowsItsRampsAlone,
       Batch.PointLoopAltersSourcesAndSetsTemperatureWithoutReset (half step).

Review of the flip-flop build
=============================

The flip-flops of 72e5c03 were reviewed once by a reader who had the
requirement, the method, the code, the cell files and the kits' netlists. The
reader traced the latch nodes through both netlists and found those of the cell
files right, ran the DC check as a script over every reachable state at all
four CI corners (32 on sdfxtp_1, 12 on dfrbp_1, each on its stored rail),
showed that a wrong node name fails the job with ngspice's ".nodeset syntax
error" and that swapped IQ and IQ_N or master and slave nodes fail the
states with CLK low, swept the data edge of CLK>Q at slow_1p08V_m40C (257.31
ps at the job's 1.48 ns and at 5 ns, 259.54 ps at 0.3 ns), found the CLK
charge windows and the AC recheck right, and read the written groups in
OpenSTA and Yosys. The reader used about 4 minutes of ngspice time. One fault
had been found in the build before the review, row 59.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 56
     - minor
     - The D charge transient of sg13g2_dfrbp_1 at slow_1p08V_m40C started
       with 1 stored: D started low, so the deck's default nodeset pushed
       the master against its data, and at t = 0 Q sat at 1.080 V. Nothing
       checked the state. The written figure moved by less than 0.01 fF.
     - A data pin starts at the level where the next state is 1, which the
       deck's default master level agrees with, and the charge transient
       fails a point whose output is not at the stored level before the
       pin's first edge (2edf712).
     - ChargeStimulus.DataPinStartsHighAndFallsFirst,
       ChargeStimulus.OutputMustSitAtTheStoredLevelBeforeTheFirstEdge,
       FlopStimulus.ChargeStatesHoldTheClockLowAndSensitiseThePin.
   * - 57
     - minor
     - RESET_B was measured with 0 stored, so the clear switched only the
       master. With 1 stored it read 4.59 fF against 4.33 fF falling (+6.0%)
       and 4.42 fF against 4.33 fF rising at typ_1p20V_25C, and +6.5% and
       +2.1% at slow_1p08V_m40C.
     - A clock pulse stores a 1 before the clear pin's edges (2edf712). The
       CI build of bb16c3a writes 4.414 and 4.592 fF at typ_1p20V_25C.
     - ChargeStimulus.ClearPinWaitsForAClockPulseThatStoresAOne.
   * - 58
     - minor
     - The clocked and charge stimuli had no unit tests. Six single-line
       mutants of their schedules and evaluation (edges swapped, the stored-0
       check or a settle check removed, the second edge 20 ps after the data
       change, the data stepped at the first clock edge, charge taken in time
       order) passed every unit test.
     - Tests added. Each mutant fails at least one of them.
     - ClockedStimulus.*, ChargeStimulus.*.
   * - 59
     - serious
     - Found in the build. The first nodeset set both latches to the stored
       state whatever the clock level. With CLK low the master follows the
       data, so the nodeset forced it against D, and the DC check of
       sg13g2_dfrbp_1 at slow_1p08V_m40C read Q at 1.08 V with CLK low, D
       high and 0 stored, which failed the cell.
     - The slave's nodes take the stored state and the master's take the
       stored state with CLK high and the next state with CLK low (0 while
       the clear holds), as two deck parameters set with a reset per change.
     - FlopDeck.StateLinesSetTheLatchNodesFromTheParameters,
       FlopDeck.MasterLevelFollowsTheClockPhase; the DC check of both flops
       at all four CI corners in the reviewer's script and in CI.


Found after the flip-flop build
===============================

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - 60
     - serious
     - OpenSTA times an enabled ebufn with the disable slew and Z's
       driver-off capacitance in its load, and whole paths miss the 10%
       bound. Yosys maps no written library.
     - None yet (study:routed_load).
     - The path study, not built yet.
