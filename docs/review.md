# Review table

One row for each finding of the UVIX design review (sections O1 to B5), and for each fault that
simulation has found in the design since (F1 to F4): the test or run that shows it handled, or
"not built yet" and the pending row that holds it. Tests are GoogleTest cases that
`make test` runs through ctest; "signoff" means `signoff run signoff/uvix.toml`.

| finding | status | shown by |
|---|---|---|
| O1 junction charge lost in the separation | handled | Node charges come from channel currents integrated on each node, never from terminal charges. Tests: `Separation.*`, `Balance.*` (tests/measure/test_charge.cpp); `SecondSimulation.InverterTableCornersAgreeWithBatchNgspice` (tests/flow) against .meas integrals in batch ngspice. Every point checks the source balance (1% or 0.05 fC) and fails when it misses. |
| O2 drive strength of the wrong network | not built yet | pending row plan:model:drive-strength. |
| O3 no `when` in the kit's power groups | not built yet | The inverters have one side state and no hidden power. Pending rows plan:arcs:when-groups, plan:arcs:hidden-power, plan:bench:one-cell-opensta. Side states are enumerated from `function` already (a21oi_2's B1 gives three: see F3). |
| O4 corner facts the headers do not hold | handled for the header facts | Process from the corner's name, temperature and voltage from the header: `HeaderFacts.ReadFromTheHeaderProcessFromTheName`, `HeaderFacts.ACornerWithNoProcessFails` (tests/liberty/test_header.cpp). Scaling across corners: not built yet (plan:corners:*). |
| O5 no check reads the written tables edge by edge | not built yet | pending row plan:bench:unseen-points. |
| L1 a cell that misses is still merged | not built yet | pending row plan:bench:status. Today make merges exactly the files of the cells it names. |
| L2 ControlledExit inside a loaded session | handled | libngspice is opened with dlopen; ControlledExit makes every later command throw and the worker exit with status 3 after printing the point. Test: `Ngspice.ControlledExitEndsTheSession` (tests/flow/test_ngspice.cpp). |
| L3 the window ends before the output settles | handled | The pins must sit at their DC after-state within 1e-4 of VDD and each supply's tail charge be under 0.01 fC, else the stop time doubles, six times at most, and the point fails. `SecondSimulation.*` checks that a point doubled and still agrees with batch ngspice at the table's four corners. See F3 for inner nodes. |
| L4 linear load term extrapolates below zero | not built yet | pending rows plan:model:*. |
| L5 measurement faults and the cache | handled | The cache key holds SHA-256 of the measurement code (src/measure, src/spice, src/characterize), so a planted fault simulates again; the slew-threshold fault's build remakes inv_1 alone (`make -o` keeps clkinv_8). signoff's faults check: both faults caught. |
| B1 every corner in CI overruns 2 cores | handled by scope | CI writes and signs off tt_025C_1v80 only so far; pending rows plan:corners:*. |
| B2 three circuits a cell | handled | One circuit a (cell, corner) with every fixture; each point is `alter` and a foreground `tran`, leakage is `op` in the same circuit. See F4 for the load itself. |
| B3 waveforms held in memory | handled | The probe keeps running sums and window-edge values; `destroy all` after each point. Test: `Worker.MemoryBoundAndWarmCache` bounds a worker at 400 MB. |
| B4 fuzzing whole kit files | handled | The fuzz target reads single cell groups and the header cut from the kit (inv_1 is 9 KB), a fixed seed and a fixed count of inputs, under ASan and UBSan: `make fuzz`, reports/liberty-fuzz.md. The 18 whole files are read once, without sanitizers, by `make roundtrip`. |
| B5 round-trip memory | handled | `uvix roundtrip` holds the two trees of one file and frees them before the next; `make roundtrip` runs one process a file under `make -j 2`, the two ccsnoise files side by side. Peak memory a process and the wall time are in reports/liberty-roundtrip.md. |
| F1 ngspice's [id] is a magnitude | handled | BSIM4's `[id]` in ngspice 45 is never negative: the channel current runs from the higher terminal to the lower, whichever terminal the netlist calls the drain. clkinv_8's pfets named drain VPWR first showed it (the window's crowbar came out as zero). The probe integrates `id * sign(Vd - Vs)`. Tests: `Ngspice.IdIsAMagnitudeWhoseSignComesFromTheTerminals` against the drain source's own current, `Probe.ChannelCurrentTakesItsSignFromTheTerminals`, `Separation.SourceNamedDrainGivesTheSameCharge`. |
| F2 the pull-up returns Miller charge to VPWR | handled | At fast input slews the output bumps above VDD and the still-on pfets carry charge from Y back into VPWR; the window formula of UVIX architecture (section Measurement) then goes negative (clkinv_8, A rising at 0.1 ns into 10 fF: -6.29 fC over the window, 0.0074 fC resolved in time; `uvix point --input A --edge rise --slew 0.1 --load 0.01` at commit 6982ffd). The separation is applied at each time point, clamped at zero, and integrated, plus the charge inner nodes take and give back (which that section counts as cross current); with no reversal both forms agree. The batch deck computes the inverter's crowbar another way (the overlap of pull-up and pull-down current) and agrees within 2%: `SecondSimulation.InverterTableCornersAgreeWithBatchNgspice`. The window form is kept beside it in each record (`q_xc_window`). |
| F3 inner nodes that never reach their DC state | handled | a21oi_2 with A1 = A2 = 0: the node between the off series nfets floats; with A1 = 1 it is passed a high level by an nfet and creeps for microseconds. Neither reaches its DC state in any window. Only pins are held to their DC state; inner nodes are recorded (`stranded_nodes`, `inner_drift`); whatever charge they still move goes through a supply, whose tail is checked. Run: `uvix point` on a21oi_2 B1 in its three side states (Design review: cases from the second review of the architecture, case 2). |
| F4 the 6 s model load is ngspice's `.lib` | handled | The 6 s a model load in UVIX architecture (section Simulation) is ngspice 45 reading `.lib sky130.lib.spice tt`; the same section written out as its `.param` and `.include` lines, as signoff's own decks have it, loads in about 0.1 s and gives bit-identical tables (inv_1's 288 table points compared, before and after). The second simulation's deck for one point takes 0.17 to 0.29 s with the lines and 3.7 to 4.2 s with `.lib` (three runs each of `ngspice -b`, commit 6982ffd). decks/cell.sp and decks/xc_check.sp take the section's lines; inv_1's whole table from an empty cache takes 2.7 to 2.8 s (three runs of `uvix characterize`, commit 6982ffd). |
