Design review
=============

Every finding of the design review of UVIX architecture has a row in the table below, and so has
every fault found in the design since and each case of the second review of the architecture. The
review's rounds give O1 to B5, S1 to R5, P1 to P5, T1 to T5 and U1 to U4 of the fourth, and V1 to
V5 and W1 to W3 of the fifth. The faults are F1 to F16, and cases 1 and 2 follow the table with
their figures. A row gives the finding's severity and status, the fix
or the reason there is none yet, and the test or run that shows it. A part that is not built yet
stands as a row of signoff/pending, and it is built to the rule given here.

Tests are GoogleTest cases, named Suite.Case, that ``make test`` runs through ctest. A signoff item
is a check of ``signoff run signoff/uvix.toml``. Severity is high for a wrong number in the written
library or a gate that cannot fail, medium for a run that stops, hangs or overruns its budget, and
low for cost or wording with no wrong result.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 36 28

   * - finding
     - severity
     - status
     - fix or reason
     - shown by
   * - O1 junction charge lost in the separation
     - high
     - handled
     - Node charges come from the channel currents integrated on each node, never from terminal
       charges. Every point checks the source balance (1% or 0.05 fC) and fails when it misses.
     - ``Separation.*`` and ``Balance.*`` (tests/measure/test_charge.cpp), and
       ``SecondSimulation.InverterTableCornersAgreeWithBatchNgspice`` (tests/flow/test_flow.cpp)
       against .meas integrals in batch ngspice.
   * - O2 drive strength of the wrong network
     - high
     - handled
     - Each event's nominal runs give its output edge's DS, and from the arc's two edges the weaker
       network's and their geometric mean (Measurement method, section Nominal runs). The choice was
       made on the inverters alone, fitting on one and predicting the other: the three candidates
       score exactly alike, because each cell's load shift absorbs a constant factor on L / DS, and
       the tie goes to the output edge's DS (Cross-current model, section Choice).
     - ``DriveCandidates.*`` (tests/measure/test_nominal.cpp), ``NominalRuns.InverterThenClkinv8``
       (tests/flow/test_nominal.cpp), and the choice's table in reports/xc-model.md.
   * - O3 no ``when`` in the kit's power groups
     - high
     - not built yet
     - The inverters have one side state and no hidden power. Side states are already enumerated
       from ``function`` (a21oi_2's B1 gives three, see F3 and case 2).
     - Pending rows plan:arcs:when-groups, plan:arcs:hidden-power and plan:bench:one-cell-opensta.
   * - O4 corner facts the headers do not hold
     - high
     - handled in part
     - Process comes from the corner's name, temperature and voltage from the header. Scaling
       across corners is not built yet.
     - ``HeaderFacts.ReadFromTheHeaderProcessFromTheName`` and
       ``HeaderFacts.ACornerWithNoProcessFails`` (tests/liberty/test_header.cpp). Pending rows
       plan:corners:ss_n40C_1v60 and plan:corners:ff_n40C_1v95.
   * - O5 no check reads the written tables edge by edge
     - high
     - handled
     - The unseen-point bench reads the merged library back and interpolates each rise_power and
       fall_power table bilinearly, as OpenSTA does, against the direct run of the same output edge
       (Proof, section Unseen points), and it reads the model's attributes back to judge the crowbar
       itself (Proof, section Model of record).
     - ``UnseenJudge.SwappedPowerTablesMissOnEnergy`` (tests/validate/test_unseen.cpp),
       ``UnseenBench.ThroughTheCommittedStatus`` (tests/flow/unseen_cli.sh), and signoff item faults
       with power_edges_swapped and energy_scale_1000, each caught by spec row
       unseen_energy_misses; the rows model_crowbar_misses and model_crowbar_worst.
   * - L1 a cell that misses is still merged
     - high
     - handled
     - The gate step runs the unseen-point bench on each candidate file before the merge. Only
       written cells reach build/lib/CORNER/cells, a stale file there is removed, and merge takes
       exactly those. ``make lib`` writes lib/status.tsv and renews from it the cells of
       signoff/uvix.toml and the left-out rows of signoff/pending (Proof, section The gate step).
       signoff's bench judges the cells the commit lists as written, from their candidate files
       when the gate has since left them out, so a fault still shows in its figures.
     - Signoff item rebuilt, which compares ``lib/status.tsv`` and ``lib/CORNER/*.lib`` with the built
       ones; ``Status.FromStatus`` (tests/status/test_from_status.sh); the faults
       power_edges_swapped and energy_scale_1000, whose cells the gate leaves out of the faulty
       copy while the spec row still fails.
   * - L2 ControlledExit inside a loaded session
     - medium
     - handled
     - libngspice is opened with dlopen. After ControlledExit every later command throws, and the
       worker prints the point and exits with status 1, a failed point.
     - ``Ngspice.ControlledExitEndsTheSession`` (tests/flow/test_ngspice.cpp).
   * - L3 the window ends before the output settles
     - high
     - handled
     - The pins must settle within 1e-4 of VDD of their DC after-state, and each supply's tail
       charge must be under 0.01 fC. Otherwise the stop time doubles, at most six times, and then
       the point fails. F3 covers inner nodes.
     - ``SecondSimulation.InverterTableCornersAgreeWithBatchNgspice`` checks that a point was
       doubled and still agrees with batch ngspice at the table's four corners.
   * - L4 linear load term extrapolates below zero
     - high
     - handled
     - A grid reaching past the fit's range by more than 0.1% is refused, and a contributor below
       zero is written as zero and counted (Cross-current model, section Regeneration). The
       unseen-point bench includes the four table corners of every case.
     - ``DrawPoints.CornersLastIntervalsAndDrawnPoints`` (tests/validate/test_points.cpp),
       ``Record.GridPastRange``, ``Regrid.OutsideRangeLeavesLibrary`` and
       ``Record.EnergyClipsBelowZero`` (tests/model).
   * - L5 measurement faults and the cache
     - medium
     - handled
     - The cache key holds the SHA-256 of the measurement code (src/measure, src/spice,
       src/characterize and the header facts of src/liberty) and the header's thresholds, so a
       planted fault simulates again. The slew-threshold fault's build
       remakes inv_1 alone, because ``make -o`` keeps clkinv_8.
     - Signoff item faults, which catches the planted faults supply_side_sign and
       slew_thresholds_10_90.
   * - B1 every corner in CI overruns 2 cores
     - medium
     - handled in part
     - CI writes and signs off tt_025C_1v80 only so far. The other two CI corners, the runs at the
       other 13 corners and the release job of all 16 are not built yet.
     - Pending rows plan:corners:ss_n40C_1v60, plan:corners:ff_n40C_1v95,
       plan:bench:other-corners and plan:release:all-corners.
   * - B2 three circuits a cell
     - low
     - handled
     - One circuit a (cell, corner) holds every fixture. Each point is an ``alter`` and a
       foreground ``tran``, and leakage is an ``op`` in the same circuit. F4 covers the model load
       itself.
     - The runs of F4 (``uvix characterize`` at commit 6982ffd).
   * - B3 waveforms held in memory
     - medium
     - handled
     - The probe keeps running sums and the window-edge values, and ``destroy all`` follows each
       point.
     - ``Worker.MemoryBoundAndWarmCache`` (tests/flow/test_flow.cpp) bounds a worker at 200 MB
       and its growth from 93 to 309 runs at 4 MB. Signoff item faults, with the planted fault
       plots_kept.
   * - B4 fuzzing whole kit files
     - medium
     - handled
     - The fuzz target reads single cell groups and the header cut from the kit (inv_1 is 9 KB),
       with a fixed seed and count of inputs, under ASan and UBSan. The 18 whole files are read
       once, without sanitizers.
     - ``make fuzz`` (reports/liberty-fuzz.md) and ``make roundtrip``.
   * - B5 round-trip memory
     - low
     - handled
     - ``uvix roundtrip`` holds the two trees of one file and frees them before the next.
       ``make roundtrip`` runs one process a file under ``make -j 2``, the two ccsnoise files side
       by side.
     - ``make roundtrip``. The peak memory of a process and the wall time are in
       reports/liberty-roundtrip.md.
   * - S1 the internal charge moves with slew and load
     - high
     - handled
     - The model of record carries Q_state as one number an event and Q_xc and Q_m as two
       contributors, E = VDD * (Q_state + Q_xc - Q_m), and the written internal_power tables come
       from it (Cross-current model).
     - ``WrittenModel.Inverter1ByHandAtTheCrowbarPeak`` (tests/model/test_written.cpp), the
       unseen points' energy rows and reports/xc-model.md.
   * - S2 the time step follows the window
     - high
     - handled
     - The largest step is the slower of the input ramp and the output edge over 100, and reltol
       is 1e-5 (Measurement method, section Step control). The table's figures now lie within
       0.5%, 0.5 ps or 0.1 fJ of runs at a tenth of the reltol and a quarter of the step.
     - ``StepControl.TableCornersConvergeAtTighterSettings`` (tests/flow/test_convergence.cpp),
       and signoff item faults with the planted fault step_follows_window, the first landing's
       step control. Figures and cost in reports/step-control.md.
   * - S3 power groups take the greatest over side states
     - high
     - not built yet
     - The writer takes the greatest over side states today, which is exact for the inverters
       because they have one. The unseen-point bench runs every side state against its own group,
       the one whose ``when`` is the state's, else the one without ``when``, so a group that holds
       the greatest misses in the other states.
     - Pending row plan:arcs:when-groups.
   * - R1 one drive strength cannot carry both contributors
     - high
     - handled
     - Each contributor takes its amplitude and load shift from the cell's own nominal runs, and
       only the shapes are fitted on the inverters; Miller return takes its slew profile from the
       cell's runs as well. The choice was judged in both directions by relative error with no floor
       (Cross-current model, sections Calibration and Choice). This departs from the reference's
       single nominal value: an inverter event gives the model eight numbers (Q_state, a stage's
       amplitude and shift, three profile charges, the floor and the Miller shift) and its DS,
       against the reference's Ceff_nom and DS, because one nominal point cannot carry both
       contributors. reports/xc-model.md counts them for every cell.
     - ``Record.Calibrate*`` (tests/model/test_record.cpp) and the choice's table in
       reports/xc-model.md.
   * - R2 no gate on the Miller contributor of drive-1 cells
     - high
     - handled
     - A ratio gate with no floor judges Miller return for every event (Proof, section Ratio gates),
       and the planted fault miller_zero sets it to zero.
     - ``RatioGate.*`` (tests/validate/test_ratio.cpp), ``UnseenRatio.*``, the row
       miller_ratio_fails and the fault miller_zero.
   * - R3 the crowbar ratio rests on where random points fall
     - high
     - handled
     - The gate takes at least three fixed off-grid points around the peak of each event's own
       table; V5 and W1 replaced the 0.5 fC rule by "under half the table's peak fails" and "a table
       under 0.5 fC is not applicable". The planted fault load_term_sign is caught by it.
     - ``RatioPoints.*`` (tests/validate/test_ratio.cpp), ``UnseenRatio.*``, the row
       crowbar_ratio_fails and the fault load_term_sign.
   * - R4 the gates file can be dropped with the lock passing
     - high
     - handled
     - The unseen-point rows (signoff/uvix.gates.toml) joined the lock unchanged, and the locked
       signoff/uvix.limits.toml includes that file itself, so an include dropped from
       signoff/uvix.toml drops no gate.
     - ``signoff lock`` (LOCK PASS, 2 locked files) and signoff's spec items unseen_* in
       ``signoff run signoff/uvix.toml``.
   * - R5 no gate sees a wrong device in the extracted netlist
     - high
     - not built yet
     - The extraction step is to check every device against the kit's own netlist of the cell,
       exactly, after merging parallel fingers. A planted length fault is to fail there.
     - Pending row plan:extract:device-check.
   * - P1 clamping the whole cell is not the sum of its stages
     - high
     - handled
     - Q_xc is taken stage by stage and summed, in characterisation and in the benches' direct runs
       alike, and each record keeps every stage's Q_xc, Q_w and Q_m (Measurement method, section
       Stages). Since V1 to V3 each stage's crowbar is its own maximum flow. One flow network over
       the whole cell gives the same sum, because stages meet only at the supplies, but files the
       second stage's charge under the first.
     - ``SecondSimulation.Xnor2StagesAgreeWithBatchNgspice`` (batch deck with the stages filed by
       hand, each stage's Q_xc and Q_w within 2% or 0.02 fC), ``CrowbarFlow.EachStageItsOwn`` and
       ``CellStages.InverterRecordsHoldOneStage``; planted fault whole_cell_network (once
       whole_cell_clamp).
   * - P2 the glitch term counts charge that never reaches VSS
     - high
     - handled
     - The glitch term is gone (V1, V2). Charge that a node takes and gives back counts only where
       it passes from VDD to VSS within one instant's flow, so nor3_1's pfet-only nodes at 0.01 and
       0.1538 ns (0.806 and 0.763 fC under the glitch term) give 0 and 0.0010 fC. The rule that left
       one-network nodes out went with the term, and so did its planted fault glitch_one_network
       and its test ``CellStages.Nor3PfetNodesLeftOutOfTheCrowbar``.
     - ``SecondSimulation.Nor3StackOverlapIsCrowbar``; Measurement method, section Stages (old and
       new figures).
   * - P3 a nominal run records no stage input
     - high
     - handled
     - Every run, nominal runs among them, records each stage's charges and, for a stage that
       switches, its output's half-swing crossing and its input's 20, 50 and 80% crossings (the gate
       of the conducting path into the output that crosses last).
     - ``ConductingGates.*``, ``LastGate.LatestHalfSwingInBothOrdersAndIncompleteSkipped``; xnor2_1's
       second stage is timed by a_47_47# in ``SecondSimulation.Xnor2StagesAgreeWithBatchNgspice``.
   * - P4 nominal runs on the table's own rows
     - high
     - handled
     - Seven nominal runs an event at 12.5 ps, 0.2 ns and 1.2 ns, on no table index; a run within 0.1% of an
       index value is refused, and the bench draws no slew within 0.1% of a nominal slew. UVIX
       departs from the reference, which has one nominal value an arc, because one nominal point
       cannot carry both contributors (R1). The reference's form is fitted and reported as the
       baseline (reports/xc-model.md), which counts the numbers each cell gives it.
     - ``OffIndex.*``, ``UnseenPlan.NoPointAtANominalSlew``, ``ModelFit.*``, ``ModelRecords.*``.
   * - P5 the nominal runs' cost at every corner
     - medium
     - handled at tt_025C_1v80
     - The nominal runs run where a corner is written, today tt_025C_1v80 only: 9 new ngspice runs for
       inv_1 and 12 for clkinv_8 in ``make``, after characterisation. ss_n40C_1v60 and ff_n40C_1v95 get theirs with
       their corners, and the other 13 corners' belong to the release job.
     - ``make`` (build/nominal). Pending rows plan:corners:ss_n40C_1v60, plan:corners:ff_n40C_1v95
       and plan:release:all-corners.
   * - T1 the budget counted 49 points a table
     - medium
     - handled in part
     - CI's parts on 2 cores are measured and forecast in Proof (section Cost). Fault copies now
       compile from ccache and simulate from the results cache, and a measurement fault remakes one
       cell. The cache stays in build/cache, because signoff copies it with the build and the key no
       longer names a path. The four other cells and the sample at ss_n40C_1v60 and ff_n40C_1v95
       join CI with their own work.
     - Proof, section Cost (``taskset -c 0,1 bash .ci/run`` before and after);
       ``CopyTree.writer`` and ``CopyTree.measure``. Pending rows ``plan:cells:*`` and ``plan:corners:*``.
   * - T2 one table over both input edges of a non-unate pin
     - high
     - not built yet
     - One timing group and one internal_power group an (arc, side state), each with its ``when``
       and the timing_sense that the state gives, and the unseen-point bench pairs groups by
       ``when``. The inverters are unate with one side state. This joins with the four other cells.
     - Pending rows plan:arcs:when-groups and ``plan:cells:*``.
   * - T3 the kit splits the load's energy between the edges
     - medium
     - handled
     - UVIX keeps its own split, so that the falling edge's bar judges the internal charge alone.
       Measurement method (section Energy of each edge) states both conventions with a worked point
       of inv_1, and any comparison with the kit's power tables adds rise and fall.
     - ``EnergySplit.KitSplitAtTheWorkedPoint`` (UVIX's record moved to the kit's split lies within
       5% of the kit's tables on both edges, unmoved 60% off). The kit comparison itself is pending
       row plan:bench:kit-internal-power.
   * - T4 the kit's rise tables are not today's models
     - medium
     - handled
     - The bar stays signoff's. reports/kit-timing.md gives each cell and table's median of
       |error| and signed median from signoff's own comparison, and the kit's netlist runs through
       the same fixture beside every table over 10%. At inv_1's largest kit load the kit's netlist
       is 21 to 30% slower than the kit's rise tables and the extraction adds under 1%.
     - reports/kit-timing.md (``make report``); ``KitTimingReport.*``, ``KitReference.*`` and
       ``KitRuns.*``.
   * - T5 garbled numbers are read as text
     - high
     - handled
     - Every entry of values and index_N, split at commas and blanks, must read as a number, and a
       NUL byte anywhere outside a comment is refused; both exit 2 with file, line and column.
       The 944 files named \*.lib on this machine gave the same outcome before and after (836 read,
       108 refused, those being SPICE model libraries and files that were refused before).
     - ``LibertyParse.GarbledTableEntry``, ``LibertyParse.GarbledNulInBareToken``,
       ``LibertyParse.GarbledEntriesAtTheirPosition``, ``LibertyParse.EntriesInsideTheRule``,
       ``Tool.ExitCodes``; ``make roundtrip`` and ``make fuzz``.
   * - U1 the cache key holds the netlist's absolute path
     - high
     - handled
     - The key names the netlist by the SHA-256 of its text. No other part of the key names a folder
       of the tree (the kit's model lines name $PDK_ROOT, outside it).
     - ``Cache.TheNetlistIsKeyedByItsTextNotItsPath`` (same netlist at another path: no run; one
       capacitance changed: runs again), ``Cache.ARecordOfAnotherMeasurementVersionIsNeverRead``,
       ``Cache.TwoWritersOfOneEntryLeaveOneValidRecord`` and ``CopyTree.writer`` (a writer-only
       patch in a copy: 0 ngspice runs in characterisation and in the bench).
   * - U2 every fault copy compiles from nothing and remakes every cell
     - medium
     - handled
     - Compiles go through ccache with its base folder at the tree's root, and the tests' paths sit
       in one object (tests/paths.cpp), so a copy misses on that file alone. ``make tool`` prints the
       build's own ccache counts. Faults caught by a ctest build the tool only (step_follows_window
       too, whose test now runs the table's settings itself), and slew_thresholds_10_90 builds with
       ``KEEP=sky130_fd_sc_hd__clkinv_8``, which keeps that cell's record, file and status.
     - ``CopyTree.writer`` (54 of 55 compiles from the cache in a copy) and ``CopyTree.measure``
       (inv_1 runs again, clkinv_8's record, candidate and status are byte for byte the kept ones).
   * - U3 the 2-core budget does not close on UVIX architecture's own figures
     - medium
     - handled
     - CI on 2 cores is measured before and after, and the forecast with the four other cells and
       the fixed sample at ss_n40C_1v60 and ff_n40C_1v95 is written in Proof (section Cost), with the
       part that would pass 50 minutes and what would cut it.
     - Proof, section Cost.
   * - U4 OpenSTA weights a pin's power groups equally, whatever their ``when``
     - medium
     - not built yet
     - The groups a side state stay, because OpenSTA reports the same mean from them as from one
       group holding it and other tools can weight them. Each ring runs through the pin with the
       fewest states, and the ring report shows the held state's energy beside OpenSTA's mean. That
       measured spread is the only ground for a class bound, of at most 20%.
     - Pending rows plan:bench:rings and plan:bench:kit-internal-power.
   * - V1 the one-network rule leaves real crowbar out
     - high
     - handled
     - Each stage's crowbar is the largest flow from VDD to VSS that its channel currents allow at
       each time point, integrated over the window (Measurement method, section Stages). nor3_1 with
       C falling and A = B = 0 at 1.5 ns gives 0.7564 and 0.4623 fC at 0.5 and 10 fF, against 0.5619
       and 0.2882 fC under the clamp. The inverters' energies, Q_w and Q_state did not move by one
       bit, and Q_xc by at most 0.00015 fC.
     - ``SecondSimulation.Nor3StackOverlapIsCrowbar`` (the test's own smallest cut in a batch deck,
       within 2% or 0.02 fC), ``CrowbarFlow.SeriesPathGivesItsSmallestCurrent``,
       ``CrowbarFlow.ParallelPathsGiveTheirSum``, ``CrowbarFlow.PathNeedsAReturnedEdge``.
   * - V2 the glitch term counts a coupling kick as crowbar
     - high
     - handled
     - No path from VDD carries a kick that the nfets return while no pfet conducts, so the flow
       gives it nothing: xnor2_1 with B rising and A high at 10 ps and 0.5 fF, where the glitch term
       counted 0.1668 fC on Y's stage. Taken by magnitude, Y's stage would carry 0.0718 fC there.
     - ``SecondSimulation.CouplingKickIsNoCrowbar``, ``CrowbarFlow.CurrentAgainstThePathIsNotUsed``,
       ``CrowbarFlow.InverterIsTheSmallerForwardCurrent``; planted fault channel_magnitude.
   * - V3 the minimum of the two supply currents counts unrelated flows
     - high
     - handled
     - The flow passes only through channels that carry it. mux2i_1 with S rising, A0 = 0 and
       A1 = 1, at 0.1538 ns and 0.5 fF: stage Y's flow is 0.0001 fC, its min(p_s, n_s) 0.7792 fC.
     - ``SecondSimulation.Mux2iFlowIsNotTheSupplyMinimum``,
       ``CrowbarFlow.IdleMiddleChannelGivesNothing``; planted fault supply_minimum.
   * - V4 the inverters give no shape for the glitch term
     - high
     - handled
     - With the flow the term is gone. Each contributor's load shift is bounded, \|ln lambda\| <= 2,
       and an event that needs the bound is flagged at_bound in xc_model.json and the library's
       attributes and named in reports/xc-model.md; the inverters need at most 0.54.
     - ``Record.CalibrateHoldsShiftAtBound`` (tests/model/test_record.cpp).
   * - V5 a ratio gate cannot be formed on a cell whose crowbar stays small
     - high
     - handled
     - The gate's points sit at the peak of the event's own measured table; a set under half that
       peak fails, and a table whose greatest charge is under 0.5 fC stands as not applicable, runs
       no point, and has that figure printed in the bench, the status row and reports/xc-model.md.
     - ``RatioGate.UnderHalfThePeakFails``, ``RatioGate.UnderHalfAFemtocoulombNotApplicable``,
       ``UnseenRatio.UnderHalfAFemtocoulombRunsNothing`` and
       ``UnseenRatio.FailedGateLeavesTheCellOutAndNotApplicableIsNamed``.
   * - W1 the two ratio-gate rules worked on different sets
     - high
     - handled
     - Both rules work on the event's own table, (arc, side state, edge), one gate a contributor.
     - ``UnseenRatio.TwoGatesACaseAtTheTablePeak``.
   * - W2 Miller return peaks at 0.1 to 1.5 ns, and the model took it from the fastest runs
     - high
     - handled
     - Miller return takes its slew profile from the cell's own runs at 12.5 ps, 0.2 ns and 1.2 ns
       (the seventh nominal run, 0.2 ns at 3 fF * DS), for the event as a whole, and the Miller
       gate's points sit at the table's measured peak.
     - ``NominalPlan.SevenRunsInOrderAtADriveOfTwo`` (tests/measure/test_nominal.cpp),
       ``Record.PredictByHand`` and the Miller gates in reports/xc-model.md.
   * - W3 no second simulation told the flow from the minimum of the supply currents
     - high
     - handled
     - The mux2i_1 point of V3 is in the second simulation, with stage Y's flow also in closed form
       (the smaller of the pull-up and pull-down branch sums, each branch the smaller of its two
       forward currents), held to the smallest cut within 1e-6 fC.
     - ``SecondSimulation.Mux2iFlowIsNotTheSupplyMinimum`` fails under the planted fault
       supply_minimum.
   * - F1 ngspice's ``[id]`` is a magnitude
     - high
     - handled
     - BSIM4's ``[id]`` in ngspice 45 is never negative, because the channel current runs from the
       higher terminal to the lower whichever terminal the netlist calls the drain. clkinv_8's
       pfets, whose drain is named VPWR, showed it when the window's crowbar came out as zero. The
       probe integrates ``id * sign(Vd - Vs)``.
     - ``Ngspice.IdIsAMagnitudeWhoseSignComesFromTheTerminals`` (against the drain source's own
       current), ``Probe.ChannelCurrentTakesItsSignFromTheTerminals`` and
       ``Separation.SourceNamedDrainGivesTheSameCharge``.
   * - F2 the pull-up returns Miller charge to VPWR
     - high
     - handled
     - At fast input slews the output bumps above VDD and the pfets still on carry charge from Y
       back into VPWR, so the window formula of UVIX architecture (section Measurement) goes
       negative. On clkinv_8 with A rising at 0.1 ns into 10 fF it gives -6.29 fC, against
       0.0074 fC resolved in time. The crowbar is now taken at each time point, as each stage's
       maximum flow from VDD to VSS since V1 to V3, and integrated. With no reversal both forms
       agree, and the window form stays in each record as q_xc_window.
     - Run ``uvix point --input A --edge rise --slew 0.1 --load 0.01`` on clkinv_8 at commit
       6982ffd. ``Probe.AReversedPullUpIsNoCrowbar``, and
       ``SecondSimulation.InverterTableCornersAgreeWithBatchNgspice``, whose batch deck takes the
       crowbar as the overlap of pull-up and pull-down current and agrees within 2%.
   * - F3 inner nodes that never reach their DC state
     - medium
     - handled
     - In a21oi_2 with A1 = A2 = 0 the node between the off series nfets floats, and with A1 = 1
       an nfet passes it a high level and it creeps for microseconds. Neither reaches its DC state
       in any window. Only the pins are held to their DC state, and inner nodes are recorded
       (stranded_nodes, inner_drift). Whatever charge they still move goes through a supply, whose
       tail is checked.
     - Run ``uvix point`` on a21oi_2's B1 in its three side states (case 2).
   * - F4 the 6 s model load is ngspice's ``.lib``
     - low
     - handled
     - The 6 s a model load of UVIX architecture (section Simulation) is ngspice 45 reading
       ``.lib sky130.lib.spice tt``. The same section written out as its ``.param`` and
       ``.include`` lines, as signoff's own decks have it, loads in about 0.1 s and gives
       bit-identical tables (inv_1's 288 table points compared). decks/cell.sp and
       decks/xc_check.sp take these lines.
     - Three runs each of ``ngspice -b`` on the second simulation's deck for one point, at commit
       6982ffd, take 0.17 to 0.29 s with the lines and 3.7 to 4.2 s with ``.lib``. Three runs of
       ``uvix characterize`` at the same commit make inv_1's whole table from an empty cache in
       2.7 to 2.8 s.
   * - F5 an attribute with no ``;`` before ``}`` stopped the reader
     - medium
     - handled
     - Such an attribute is now read, as OpenSTA and Yosys read it.
     - ``LibertyParse.AttributeWithoutSemicolonBeforeBrace``.
   * - F6 a garbled stage filing was taken
     - medium
     - handled
     - A filing with a stage list one short, or a stage past the last, for a channel or a node,
       was integrated out of bounds instead of refused. The probe and the stage figures now check
       the filing first and stop.
     - ``StageFiling.GarbledFilingIsRefusedByTheProbe`` (tests/measure/test_stages.cpp).
   * - F7 the crowbar report's picture had no counts on a clean tree
     - low
     - handled
     - ``uvix report-xc`` wrote the histogram's counts before it made their folder, so the first
       ``make report`` on a clean tree drew nothing. ``make report`` now makes build/reports first,
       and an output whose folder is missing stops the report before it writes anything (F13).
     - ``make report`` on a tree with no build/reports.
   * - F8 a refused grid left a half-regridded library
     - medium
     - handled
     - ``regrid`` added the new template and rewrote rise_power before it checked fall_power, whose
       DS may differ, so a grid refused on one edge or cell left the others rewritten. Every group
       is now read and its grid checked before any table or template is written.
     - ``Regrid.OutsideRangeAddsNoTemplate`` and ``Regrid.OutsideForOneEdgeLeavesLibrary``
       (tests/model/test_regrid.cpp).
   * - F9 the attributes' reader took what the record refuses
     - high
     - handled
     - A DS or profile load of zero, a reversed range, descending slews or a repeated profile slew
       read from a library wrote non-finite or wrong tables. The reader now applies the record's own
       checks (model::check_event, model::check_range), and a table entry that is not finite stops
       the writer.
     - ``Regrid.RefusesWhatJsonRefuses`` (tests/model/test_regrid.cpp).
   * - F10 a load shift on a scan point was solved to the next one
     - low
     - handled
     - When the shift's equation was zero exactly on a scan point, the bisection of the next
       interval started from that zero and could return its far end. A zero on a scan point is now
       the root itself.
     - ``Record.CalibrateShiftOnScanPoint`` (tests/model/test_record.cpp).
   * - F11 the slew-threshold fault left the library instead of failing arcs
     - medium
     - handled
     - With internal power from the model, the shapes refitted on the faulty inv_1 grid and the
       kept clkinv_8 grid no longer carry inv_1's crowbar, so its ratio gates fail (1.60 and 1.54)
       and the gate step leaves inv_1 out. signoff's arcs check then has no inv_1 to simulate and
       passes. The fault is now held by the row crowbar_ratio_fails, which the bench fails on
       inv_1's candidate file; the arcs check still judges every cell the library holds.
     - signoff item faults, slew_thresholds_10_90.
   * - F12 a corner that is not the kit file's was taken
     - high
     - handled
     - ``uvix header`` with the tt kit file and ``--corner ss_100C_1v60`` wrote process ss with tt's
       1.8 V and 25 C, ``write-header`` named the library for ss under tt's operating conditions,
       and ``bench unseen`` with that corner ran the ss models on the tt library. The corner must
       now be the file's own: its default_operating_conditions, an operating_conditions group of
       that name whose voltage and temperature are the name's and the nominal ones, and the process
       of the name. The kit file, a header record and a library are each checked, and a refusal
       names both corners and exits 2.
     - ``HeaderFacts.AnotherCornerIsRefusedNamingBoth``,
       ``HeaderFacts.TheConditionsMustBeTheNamesAndTheNominalOnes``,
       ``HeaderFacts.TheDefaultConditionsMustBeDefinedAndBeTheCorner`` and
       ``HeaderFacts.AHeaderRecordOfAnotherCornerIsRefused`` (tests/liberty/test_header.cpp);
       ``Tool.Corner`` (tests/cli/corner.sh).
   * - F13 paths, numbers and exit statuses that broke the tool's rule
     - medium
     - handled
     - A folder given as input stopped with a library error, ``-o`` naming a folder left NAME.tmp,
       ``-o`` under a missing folder made it, ``--count 4x`` ran as 4, ``--slews -3`` ran out of
       memory, a missing deck, model file or bbox exited 1, and ``CMD -h`` printed every usage.
       Inputs and outputs are now checked before any work and numbers read whole, all in one place
       (src/cli/tool.cpp); a command takes only the options its usage names; and every command
       keeps one exit rule: 0 done, 1 a difference or a miss found, 2 bad input or usage.
     - ``ToolArgs``, ``ToolNumbers`` and ``ToolFiles`` (tests/cli/test_tool.cpp); ``Tool.Paths``,
       ``Tool.Numbers`` and ``Tool.ExitCodes`` (tests/cli).
   * - F14 the leakage gmin added its own shunt to the least leaking state
     - medium
     - handled
     - At 1e-15 S the shunt added 5.9% to clkinv_8 and 1.6% to inv_1 with A low. The leakage runs
       now take 1e-18 S, where every state lies within 0.02% of 1e-21 S (Measurement method,
       section Leakage).
     - ``SecondSimulation.LeakageByState`` and the report Kit leakage.
   * - F15 a fresh clone lent its fault copies none of its compiles
     - low
     - handled
     - ccache hashes LANG and the LC_ variables, and signoff's children carry LC_CTYPE=C.UTF-8 where
       the caller has no LANG, so from a shell without LANG the copies missed every entry of the
       clone's own compile (0 of 82) and compiled for minutes each. The launcher now sets ccache's
       sloppiness locale (80 of 82 hit). Proof, section Cost, has the 2-core run.
     - ``Build.CcacheKeepsLocaleOutOfTheHash`` (tests/ccache_locale.sh).
   * - F16 an inv_1 driving two clkinv_8 pins timed 14% slow
     - high
     - handled
     - The whole-swing pin capacitance counts Miller charge that a falling pin takes after its
       driver's 50% point. Each edge is now the charge within the slew window (Measurement method,
       section Pin capacitance).
     - The timed-path bench (Proof, section Timed paths), ``SecondSimulation.PinCapacitance``.
   * - Case 1 the 2 fJ floor lets a meaningless crowbar model pass on drive-1 cells
     - high
     - handled
     - A gate with no absolute floor stands beside the bar of 5% or 2 fJ for each contributor (see
       case 1 below, and Proof, section Ratio gates).
     - The rows crowbar_ratio_fails and miller_ratio_fails, and the faults load_term_sign and
       miller_zero.
   * - Case 2 one power table stands for several side states
     - high
     - not built yet
     - Each sensitising side state is to have its own internal_power group with its ``when`` (see
       case 2 below).
     - Pending row plan:arcs:when-groups.

Cases from the second review of the architecture
------------------------------------------------

A second reading of UVIX architecture and the specification raised these two cases. Each was run
at its shortest simulation on the project's own extracted netlists at tt_025C_1v80 and held for the
design.

Case 1: the 2 fJ floor lets a meaningless crowbar model pass on drive-1 cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bar for unseen points is 5% or 2 fJ, whichever is larger. Over inv_1's whole 12 x 12 table its
crowbar energy (VDD * Q_xc) is at most 2.25 fJ on a falling output and 2.17 fJ on a rising one. Of
the 288 falling-output and 288 rising-output events of both inverters, 134 and 145 carry no crowbar
beyond leakage (under 0.001 fC). A constant of half the peak, about 1.1 fJ at every slew, load and
edge, misses by no more than 1.2 fJ anywhere and passes. So would a drive strength wrong by 2, or the
two edges' coefficients swapped, since inv_1's two edges differ by at most 0.11 fJ at equal slew and
load. The other drive-1 cells (nor3_1, mux2i_1, xnor2_1) are likely alike. Scaled by V squared to
1.28 V, inv_1's peak would be about 1.1 fJ, under the floor on its own, though that figure is an
estimate and not a simulation. The figures come from ``make report`` at commit 1de4744
(reports/xc-inverters.md).

The rule for the unseen-point bench is a gate with no absolute floor beside "5% or 2 fJ". It compares
modelled against simulated crowbar charge, summed over the unseen points where crowbar is high, for
each cell, edge and corner, and it is tight enough to fail a factor of 2 or swapped edges.

Case 2: one power table stands for several side states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

a21oi_2's B1 has three sensitising side states, enumerated from its function (``!A1&!A2``,
``!A1&A2`` and ``A1&!A2``). With B1 falling at 0.5 ns into 5 fF (output rising), the events differ:

=============  ==========  ==============  ==========
side state     delay (ps)  energy (fJ)     Q_int (fC)
=============  ==========  ==============  ==========
!A1&!A2        223.2       15.25           8.10
!A1&A2         244.7       15.19           7.92
A1&!A2         279.9       20.89           11.04
=============  ==========  ==============  ==========

With A1 high, the node between the series nfets is charged through A1's nfet on every output rise,
so that state's energy is 37% above the others. A table written from one state, their mean or their
worst misstates the other two, and a bench that picks the same state as the writer never sees it.
The run was ``uvix point --input B1 --edge fall --side A1=...,A2=... --slew 0.5 --load 0.005`` on
a21oi_2 (build/extracted, build/arcs) at commit 1de4744, and it also found F3.

The rule for the writer and the unseen-point bench is one internal_power group with its ``when``
for every sensitising side state of every arc, and the unseen points run in each state against its
own group.
