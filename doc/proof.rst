Proof
=====

A written table is only worth what it predicts between its own index points. UVIX therefore reads
each library back as OpenSTA will, interpolates it at points that no table was built from, and
runs ngspice directly at those points on the same extracted netlist. The unseen-point bench does
this for every arc, side state and output edge, and the gate step uses it to keep a cell out of the
written library when it misses. signoff's own checks (liberty, arcs, the kit median) come on top of
this and are described by signoff itself.

Unseen points
-------------

The bench reads the library as written, never the measurement records. Each table is resolved
through its template, so the axes are known by name (``input_net_transition`` or
``input_transition_time`` for the slew, ``total_output_net_capacitance`` for the load) whichever
order the template gives them, and a table's own ``index_1`` and ``index_2`` override the
template's. Inside the table the value is bilinear between the four neighbouring entries, as
OpenSTA computes it. A point outside either index is refused, because OpenSTA would extrapolate
there and no written number stands behind it.

A case is one arc of the kit's structure (build/arcs/CELL.json), in one side state, with one output
edge. It takes its tables edge by edge:

===========  ==================================================
output edge  tables
===========  ==================================================
rise         cell_rise, rise_transition, rise_power
fall         cell_fall, fall_transition, fall_power
===========  ==================================================

Each side state is judged against its own group: the ``timing`` and ``internal_power`` groups
whose ``when`` is the state's, or else the group without ``when``. The inverters have one state and
one group of each. A case whose group or table is missing fails the bench.

Points
------

Every case gets its own stream of a fixed-seed generator (mt19937_64, seeded with the
configuration's seed and a hash of the case's name), so adding a cell moves no other cell's
points. The seed and the count are ``UNSEEN_SEED`` and ``UNSEEN_COUNT`` in the Makefile, today
20261220 and 12.

=========  ======  ==============================================================
kind       count   where
=========  ======  ==============================================================
last-slew  2       slew inside the last slew interval, load anywhere
last-load  2       load inside the last load interval, slew anywhere
drawn      8       anywhere in the table
corner     4       the four corners of the table
=========  ======  ==============================================================

Both axes are drawn log-uniform and rounded to four significant figures. A value within 0.1% of
any index value of any table written for the cell is drawn again, so no point but the corners lies
on a grid line of either axis. A slew within 0.1% of a nominal run's slew is drawn again too, so no
bench point is a nominal point (Measurement method, section Nominal runs). The corners are included
because that is where a load term extrapolated from the middle of the table goes wrong first (design
review, L4).

Direct runs
-----------

Each point is one event run through the same libngspice worker, fixture and cache as
characterisation, at the convergence test's settings: a tenth of the reltol and a quarter of the
largest step (Measurement method, section Step control). The output edge is guessed from the
table's own transition at the point. A run that fails stops the bench with the cell and the
point, and no number stands in for it. The run must move the output the way the case says, or the
bench stops. With ``--runs-csv`` the bench also keeps each direct run's charges (Q_xc, Q_w, Q_m,
Q_state and the energy), a line a point, so that a cross-current model is judged at the same
points and against the same runs (build/bench/CORNER/CELL.runs.csv, read by reports/xc-model.md).

The bar and its figures
-----------------------

A table value is allowed the larger of 5% of the simulated value and 2 fJ for internal energy, or
5% and 2 ps for delay and slew. The share of a point is its error over that allowance, so a share
over 1 is a miss. An energy that is negative (the falling output of an inverter returns a little
charge) is allowed 5% of its magnitude.

The bench prints its figures as ``name = number``: for each of energy, delay and slew the misses,
the worst share and the count of points, first for each cell and edge (``energy_worst_CELL_rise``)
and then over the whole corner (``energy_misses``, ``energy_worst``, ...), followed by the bar's
own constants (``energy_bar_pct``, ``energy_bar_fj``, ``timing_bar_pct``, ``timing_bar_ps``).
signoff runs the bench as the ``[[bench]]`` named unseen, and the rows of signoff/uvix.gates.toml
hold the corner's misses at 0, its worst shares at 1 or less, and each constant at its value. Those
rows join the lock unchanged at the next review.

Model of record
---------------

The written internal_power tables come from the model of record, and each internal_power group
carries the model beside its tables as ``define``'d attributes (Cross-current model, section
Attributes). At every unseen point the bench also reads those attributes back, evaluates the
model's crowbar charge Q_xc there, and compares VDD * Q_xc with the direct run's on the energy
bar, 5% or 2 fJ. The figures are ``crowbar_misses``, ``crowbar_worst`` and ``crowbar_points``, per
cell and edge and over the corner, with the bar's constants ``crowbar_bar_pct`` and
``crowbar_bar_fj``. A library without the attributes gives no crowbar figure, and the rows of
signoff/model.gates.toml that judge it then fail for want of it. The energy figures above judge the
model's tables as a whole, Miller return and Q_state included.

Ratio gates
-----------

The 2 fJ floor carries any crowbar model on a drive-1 cell, and Miller return of inv_1 never
reaches it at all (design review, case 1 and R2). Two gates with no floor therefore judge the
contributors themselves, one for the crowbar Q_xc and one for Miller return Q_m, for every (arc,
side state, output edge) and each contributor on the event's own measured table in the measurement
record (build/measure/CORNER/CELL.json).

The gate's points are fixed. The grid point holding the table's greatest charge is found (the
first in row-major order on a tie), and every grid cell touching it gives its midpoint in ln slew
and ln load. A peak on an edge touches two cells and one in a corner touches one, so points at the
ln-fractions (0.25, 0.25), (0.75, 0.25) and (0.25, 0.75) of those cells, counted from the peak's
side, are added until there are three. Each coordinate is rounded to four figures and none lies
within 0.1% of an index value. Crowbar peaks at the slowest slew and smallest load, so its points
sit in the corner cell. Miller return peaks at 0.1 to 1.5 ns (design review W2), wherever its own
table puts it.

Each point is a direct run at the bench's settings, and the model is read from the library's
attributes as above. The verdict for each gate is:

==============================================  ===============
case                                            verdict
==============================================  ===============
the table's greatest charge under 0.5 fC        not applicable
the set's greatest simulated charge under half  fail
the table's greatest
sum of modelled over sum of simulated charge    pass
within 0.8 to 1.25
otherwise, or a simulated sum not above zero    fail
==============================================  ===============

A gate that is not applicable is run at no point, and its table's greatest charge is printed in the
bench (``crowbar_ratio_greatest_fc_...``), in the status row's detail and in reports/xc-model.md;
the point bar alone then judges that contributor (design review V5, W1). The bench prints, for each
contributor, ``_fails``, ``_judged`` and ``_not_applicable``, and ``_low`` and ``_high`` over the
judged gates, per cell and over the corner, and the constants ``ratio_bar_low``,
``ratio_bar_high``, ``ratio_peak_share``, ``ratio_applicable_fc`` and ``ratio_min_points``. The rows
of signoff/model.gates.toml hold both counts of failed gates at 0 and pin every constant. A failed
gate leaves the cell out at the gate step like a point that misses.

The gate step
-------------

``make`` writes each cell's file as a candidate (build/lib/CORNER/candidates) and runs the bench on
it before anything is merged. The candidate's status row goes to build/status/CORNER.tsv:

=======  ====================================================================
column   holds
=======  ====================================================================
corner   the corner
cell     the cell
status   ``written`` when no point misses and no ratio gate fails, else ``left-out``
worst    the greatest share over energy, delay, slew and the model's crowbar
misses   the points outside their bar and the ratio gates that fail
detail   the figure, arc, edge, side state (its ``when``), slew and load of the worst point, then
         each failed ratio gate and each one not applicable with its table's greatest charge
=======  ====================================================================

A cell with one side state has no ``when``, so its detail names none. The Makefile prints the detail
of every left-out cell.

Only written cells are copied to build/lib/CORNER/cells, a stale file there is removed, and merge
takes exactly those files. ``make lib`` copies them to lib/CORNER, removes any other file there,
copies the status table to lib/status.tsv, and runs signoff/from-status. That script writes the
cells of signoff/uvix.toml and the rows ``uvix:liberty:CELL/CORNER/present`` of signoff/pending,
each with its measured error, from lib/status.tsv. A left-out cell stays in the cells list, so
signoff finds it missing from that corner's library, its liberty item fails, and the pending row
covers exactly that item (sign-off is then OPEN, never PASS). signoff's rebuilt check compares
lib/status.tsv with the table that the run built, and the test ``Status.ProjectFilesCurrent``
compares the cells line and the pending rows with lib/status.tsv, so a stale file fails CI.

The bench that signoff runs judges the cells that the committed lib/status.tsv lists as written.
It reads them from the merged library, and a cell that the gate step has since left out is read
from its candidate file instead. A fault in the writer therefore shows up as misses in the bench's
figures for the cell it damaged, not only as a cell that has gone missing from the library. Its
direct runs are the gate step's, from the cache.

Planted faults
--------------

=====================  ====================================================  ==========================
fault                  what it plants                                        caught by
=====================  ====================================================  ==========================
power_edges_swapped    the writer files output-rise energy under fall_power  spec:unseen_energy_misses
                       and output-fall energy under rise_power
energy_scale_1000      the writer's energy scale is 1000 times too small,    spec:unseen_energy_misses
                       so every power entry is 1000 times too large
load_term_sign         every load term of the model's shapes is taken with   spec:crowbar_ratio_fails
                       its sign flipped in the prediction
miller_zero            the model's prediction sets Miller return to zero     spec:miller_ratio_fails
pin_cap_whole_swing    the writer gives rise_capacitance and                 spec:path_misses
                       fall_capacitance the charge over the whole swing
=====================  ====================================================  ==========================

The swap passes every check that adds the two edges: signoff's rise-plus-fall energy, a comparison
of sums with the kit, and OpenSTA's average power (design review, O5). The unit test
``UnseenJudge.SwappedPowerTablesMissOnEnergy`` shows the same on a small written library without
ngspice.

Results
-------

The two inverters at tt_025C_1v80, 16 points a case (12 drawn, 4 corners), by ``make report`` at
commit 0aa6bb0 (reports/unseen-points.md holds the histograms and every point's CSV is named
there). Each entry is the worst share of its allowance; no point misses.

=========  ===========  ======  =====  =====
cell       output edge  energy  delay  slew
=========  ===========  ======  =====  =====
inv_1      rise         0.012   0.209  0.205
inv_1      fall         0.012   0.575  0.120
clkinv_8   rise         0.092   0.356  0.328
clkinv_8   fall         0.172   0.509  0.332
=========  ===========  ======  =====  =====

The worst delays all lie in the last slew interval, where the table's straight line between 0.9512
and 1.5 ns falls below the curve (inv_1 falling, 1.139 ns into 2.584 fF: 58.72 ps written against
60.46 ps). Energy is the smoothest of the three, because the 2 fJ floor covers the inverters'
small energies and clkinv_8's large ones change slowly with slew.

The bench's cost, from empty caches, one process at a time, measured with ``/usr/bin/time`` on
``uvix characterize`` and ``uvix bench unseen`` (seed 20261220, count 12) at commit 0aa6bb0:

==========  ==================  ==============  ============  ===========
cell        characterisation    its wall time   bench runs    wall time
==========  ==================  ==============  ============  ===========
inv_1       312 runs            7.1 s           34            3.0 s
clkinv_8    324 runs            43.6 s          34            14.4 s
==========  ==================  ==============  ============  ===========

A bench run costs about three times a characterisation run, because it runs at a tenth of the
reltol and a quarter of the step. Each cell's two extra runs are the DC states. The stop time is
guessed from the table's own delay plus eight transitions; with a fixed 1 ns guess the same bench
took 60 and 64 runs (5.1 s and 31.1 s), most of them doublings of the stop time at slow edges.

Kit timing
----------

signoff's kit median pools every delay and slew entry of every cell, so it can pass while one
table lies far from the kit (design review T4). reports/kit-timing.md splits signoff's own
comparison by cell and table, signed, and runs the kit's own netlist of the cell (no parasitics)
through the same fixture beside every table whose median of |error| is over 10%. By ``make report``
at commit b821d71, after ``make signoff``:

=========  ===============  ===========  ======  ===========================  ===========================
cell       table            median of    signed  kit netlist against kit      extracted against kit
                            abs error    median  table at the largest load    netlist at the largest load
=========  ===============  ===========  ======  ===========================  ===========================
inv_1      cell_rise        26.1%        +26.1%  +20.7 to +30.1%              +0.3 to +0.5%
inv_1      rise_transition  25.7%        +25.7%  +27.4 to +29.9%              +0.5%
=========  ===============  ===========  ======  ===========================  ===========================

Every other table of the two inverters lies within 10% (inv_1's falling tables within 4%), and the
pooled median is 8.30%. The kit's own netlist is as slow as the extracted one where the load
dominates, so the rise tables' distance lies between the kit's tables and the models on this
machine, not in the extraction or the method. The bar stays signoff's.

Timed paths
-----------

A pin's capacitance enters timing only through the cell that drives it, so no bench of one cell
into a capacitor can hold it. The timed-path bench wires extracted cells into paths, runs ngspice
on each path once, and compares OpenSTA's arrival on the merged library with it. The
specification's bar for whole timed paths is 10%.

======================  ====================================================================
path (sta/paths)        what it holds
======================  ====================================================================
inv1_clkinv8_fanout2    inv_1, clkinv_8, inv_1, clkinv_8 into 10 fF; each inv_1 output also
                        drives a second clkinv_8, whose Y carries 1 fF
inv1_clkinv8            the same with one clkinv_8 input a net
inv1_fo4                four inv_1 stages, each output driving the next stage and three more
                        inv_1 (out drives four), every side output carrying 1 fF
clkinv8_fo4             the same chain of clkinv_8
clkinv8_1pf             clkinv_8 into 1 pF
inv1_100ff              inv_1 into 100 fF
======================  ====================================================================

Each path is structural Verilog with its ``set_load`` in an SDC file beside it; both tools read
the same two files. ``uvix path-runs`` wires each instance's extracted subcircuit in its port
order, with ideal supplies, a straight ramp on ``in`` and a capacitor on each loaded output
(decks/path.sp). It runs each input edge at 20 ps and 300 ps (20% to 80%) at a 1 ps step and again
at 0.5 ps; every net must cross its delay threshold exactly once, and every arrival must agree
between the two steps within 0.1% or 0.1 ps, or the run fails. sta/paths.tcl reads the library,
the Verilog and the SDC, sets the same input transition and prints ``report_checks -format json``
from ``in`` to ``out`` for each input edge; ``uvix bench paths`` refuses any line of OpenSTA's
output it cannot read, any warning, and a path that does not end at ``out``. The bench runs in
``signoff run`` as ``[[bench]] paths``, whose rows are in signoff/paths.gates.toml: no path edge
over 10%, the worst within 10%, the bar itself, and 24 edges judged.

OpenSTA's arrival is the one figure here that no simulation gives, so the test
``TimedPaths.OpenStaArrivalIsTheWrittenTableByHand`` works it by hand at one point: inv_1 into
100 fF from a 20 ps ramp is one stage, and OpenSTA's arrival for each input edge must equal the
bilinear interpolation of the written cell_fall or cell_rise at (0.02 ns, 0.1 pF), off both
indexes' points, within 0.1%, while the other edge's table lies over 10% away.

By ``make report-paths`` at commit 0a9aefb (reports/timed-paths.md, with every edge and the
histogram), the worst edge of each path:

======================  ============  ================  ======  ========
path                    worst edge    ngspice / STA     error   misses
======================  ============  ================  ======  ========
inv1_clkinv8_fanout2    rise, 20 ps   412.8 / 445.5 ps  +7.9%   0 of 4
inv1_clkinv8            rise, 20 ps   248.6 / 267.2 ps  +7.5%   0 of 4
clkinv8_fo4             rise, 20 ps   403.3 / 380.6 ps  -5.6%   0 of 4
inv1_fo4                rise, 20 ps   359.2 / 350.1 ps  -2.5%   0 of 4
clkinv8_1pf             all           664.4 / 664.4 ps  0.0%    0 of 4
inv1_100ff              all           337.7 / 337.7 ps  0.0%    0 of 4
======================  ============  ================  ======  ========

A single stage into a capacitor agrees to the table's own accuracy; the paths' error comes from
the pins. The inv_1-driven paths lean slow and the clkinv_8 chain fast, since a falling clkinv_8
pin would want a larger figure behind a clkinv_8 driver than behind an inv_1 (Measurement method,
section Pin capacitance). The path runs take about 3 minutes on 6 cores, most of it the clkinv_8
chain's 20 extracted cells.

Cost
----

CI must end within 60 minutes on a machine of 2 cores. We time ``.ci/run`` on a clean clone with
``taskset -c 0,1`` (so ``nproc`` says 2), before and after the repairs of design review T1 and U1 to
U3. Before is commit c7e2e31, after is commit 88c32e1. The machine had every Debian package
installed already, so ``apt-get`` took 4 s; a fresh machine adds its download and install time.
The seconds of each part come from the stamped log of the after run, and for the before run from
the times of the files that each part wrote. signoff's report.json gives the seconds of each
check, and each fault's seconds come from the times of its folder's logs.

=======================================  ==========  ==========
part, 2 cores                            before (s)  after (s)
=======================================  ==========  ==========
compile, flow, unit tests, round trip,   311         383
fuzz run
  of which the unit tests (ctest)        21          57
signoff's checks but faults, summed      10.5        11.1
signoff's faults (7)                     1,082       196
whole ``.ci/run``                        1,396       583
=======================================  ==========  ==========

The unit tests grew by the two copy-tree tests and by the convergence test, which now runs the
table's settings itself. The first compile of a clean clone misses ccache (55 of 55 compiles); a
fault's copy then hits on 51 to 54 of 55, and step_follows_window's on 40.

signoff runs the faults two at a time, each in its own copy of the tree and its build:

=====================  ==============================  ==========  ==========  =======================================
fault                  build                           before (s)  after (s)   ngspice runs in the copy, after
=====================  ==============================  ==========  ==========  =======================================
supply_side_sign       ``make tool``                   232         34          none; its ctest runs its own points
slew_thresholds_10_90  ``make all KEEP=...clkinv_8``   245         25          inv_1 444, clkinv_8 none (kept)
plots_kept             ``make tool``                   218         32          none; its ctest runs its own points
writer_unquoted        ``make tool``                   241         14          none
step_follows_window    ``make tool`` (was ``make``)    280         111         none in the build (was 315 and 328)
power_edges_swapped    ``make``                        322         15          none, 300 and 304 from the cache (was
                                                                               312 and 324 run again)
energy_scale_1000      ``make``                        324         10          none, 300 and 304 from the cache (was
                                                                               312 and 324 run again)
=====================  ==============================  ==========  ==========  =======================================

step_follows_window is the longest now: its patch touches run.h, which 15 of the 55 sources include,
and its test runs 40 points at two settings.

The cost of a point, measured with ``uvix characterize`` on a 3 by 3 grid (0.01, 0.1538 and 1.5 ns;
three loads up to the sized maximum), one core, from an empty cache, at commit 88c32e1:

=============  =============  =========  ===========  ==========
cell           corner         runs       CPU (s)      s a run
=============  =============  =========  ===========  ==========
inv_1          tt_025C_1v80   38         0.86         0.023
inv_1          ss_n40C_1v60   44         0.65         0.015
inv_1          ff_n40C_1v95   44         0.84         0.019
xnor2_1        tt_025C_1v80   188        17.9         0.095
xnor2_1        ss_n40C_1v60   172        18.3         0.106
xnor2_1        ff_n40C_1v95   179        13.2         0.074
=============  =============  =========  ===========  ==========

A point at ss_n40C_1v60 or ff_n40C_1v95 costs about what it costs at tt_025C_1v80; the model
section written out in its own lines (design review F4) took the slow corner's model load away. A
two-stage cell's point costs four to five times an inverter's. The whole 12 by 12 characterisation,
one worker at a time on one core each, at the same commit:

=============  =============  =========  ===========
cell           corner         runs       CPU (s)
=============  =============  =========  ===========
nor3_1         tt_025C_1v80   1,246      52
xnor2_1        tt_025C_1v80   1,708      134
a21oi_2        tt_025C_1v80   2,268      226
mux2i_1        tt_025C_1v80   3,002      312
inv_1          ss_n40C_1v60   316        5.8
clkinv_8       ss_n40C_1v60   321        32
xnor2_1        ss_n40C_1v60   1,705      146
inv_1          ff_n40C_1v95   314        5.4
clkinv_8       ff_n40C_1v95   322        32
xnor2_1        ff_n40C_1v95   1,563      120
=============  =============  =========  ===========

The forecast for CI with the four other cells at tt_025C_1v80 and the fixed sample (inv_1,
clkinv_8, xnor2_1) at ss_n40C_1v60 and ff_n40C_1v95 adds to the 583 s of today:

==============================================================  ==========  ========================================
part                                                            CPU (s)     from
==============================================================  ==========  ========================================
characterisation, four cells at tt                              724         measured above
characterisation, the sample at ss and ff                       341         measured above
gate-step benches of those ten (cell, corner)s                  about 430   0.4 of the characterisation, as the
                                                                            inverters' benches cost (Results)
nominal runs, six an event, three corners                       about 90    288 runs a corner at 0.1 s
signoff's checks at three corners with six cells                about 100   today's 11 s, times 3 corners and 3
                                                                            times the cells
four more faults (the stage and model faults of later issues)   about 140   today's ctest faults, 34 s each
writer faults remaking ten (cell, corner)s from the cache       about 40    today's 10 to 15 s for two
==============================================================  ==========  ========================================

That is about 1,865 CPU seconds more. ``make test`` runs the flow's workers one at a time, so on 2
cores the forecast is about 583 + 1,865 = 2,450 s, 41 minutes, under the 50 minutes that would call
for a cut. The part that would pass it first is characterisation, 1,065 s of the added time and
mux2i_1's 312 s alone. Running the flow's workers two at a time (``make -j 2 all`` in the unit step)
would take about 530 s off it, and the issue that adds those cells should do so if its measured time
comes out above the forecast. The four other cells can join CI as they are.


Since the crowbar became each stage's maximum flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since commit 640d50d the probe computes each stage's maximum flow at every time point that ngspice
sends (Measurement method, section Stages), where it computed a clamped sum and integrated |i| on
every node before. CPU time on this machine varies more between runs of one binary than the 10%
that the flow may add: ``uvix characterize`` of inv_1 and xnor2_1 pinned to one core, the same
binary run against itself in turn, gave ratios of 0.85 to 1.09 run by run. So the cost is counted
in instructions under callgrind, which repeat to 1e-4 from run to run, for the same
``uvix characterize`` from an empty cache with the binary of commit 50171f9 and that of commit
640d50d:

=======  =======  ====  =====================  =====================  ======  ==============  =============
cell     grid     runs  instructions, 50171f9  instructions, 640d50d  change  probe, 640d50d  flow, 640d50d
=======  =======  ====  =====================  =====================  ======  ==============  =============
inv_1    3 x 3    38    3,792,491,191          3,788,729,601          -0.10%  3.4%            0.23%
inv_1    12 x 12  312   20,454,751,293         20,420,391,866         -0.17%  5.1%            0.33%
xnor2_1  3 x 3    187   85,729,708,250         85,754,381,795         +0.03%  4.5%            0.31%
=======  =======  ====  =====================  =====================  ======  ==============  =============

The 3 x 3 grid is 0.01577, 0.1538 and 1.5 ns at three loads, the 12 x 12 grid the table's own. The
probe and the flow columns are shares of the whole run's instructions, the flow being
``Crowbar::operator()``. The same cells timed on one core (inv_1 on both grids, xnor2_1 on the 3 x 3
grid and on every other slew at six loads), each binary in turn three times, gave ratios of after
over before of 0.97 to 1.03 in their medians.

The whole probe, which also keeps every other integral and crossing, is 3 to 5% of a run's
instructions, and the flow within it about 0.3%. It replaced work of about the same size, so a run
costs what it cost before within 0.2%, and the characterisation times measured above stand. The
commands were ``valgrind --tool=callgrind uvix characterize`` with each binary, an empty cache and
``--slews`` and ``--loads`` as given, and ``callgrind_annotate --inclusive=yes`` for the shares.

CI on 2 cores was timed again at commit 5b5b139 on a clean clone (``taskset -c 0,1 bash .ci/run``,
empty HOME, so the first compile misses ccache on all 68 sources). The machine ran other work on its
other cores at the time, and the spread above applies to these seconds too:

=======================================  ===========  ===========
part, 2 cores                            88c32e1 (s)  5b5b139 (s)
=======================================  ===========  ===========
compile, flow, unit tests, round trip,   383         604
fuzz run
  of which the unit tests (ctest)        57          99
signoff's checks but faults, summed      11.1        12
signoff's faults                         196 (7)     645 (10)
whole ``.ci/run``                        583         1,265
=======================================  ===========  ===========

Of the 604 s, the compile took 291 s, the flow of the two cells 77 s, the round trip 20 s and the
fuzz run 116 s.

The faults, two at a time, each in its own copy:

=====================  ================  ===============  =============================
fault                  build (s)         whole (s)        compiles from ccache
=====================  ================  ===============  =============================
slew_thresholds_10_90  37                42               67 of 68
supply_side_sign       57                76               63 of 68
supply_minimum         56                58               63 of 68
channel_magnitude      57                59               63 of 68
whole_cell_network     62                64               63 of 68
plots_kept             68                84               64 of 68
writer_unquoted        17                27               66 of 68
power_edges_swapped    27                28               66 of 68
energy_scale_1000      17                18               67 of 68
step_follows_window    342               362              45 of 68
=====================  ================  ===============  =============================

A fault in the measurement code changes the measurement version, which every source that includes
the generated version header compiles again, and step_follows_window's patch touches run.h, where
23 of the 68 compiles missed. The forecast above, made again from today's 1,265 s: characterisation of the
four other cells at tt and of the sample at ss and ff (1,065 s), their gate-step benches (about
430 s) and nominal runs (about 90 s), signoff's checks of six cells at three corners (about 100 s),
three more faults (the model's two and the extraction's device check) at about 65 s each as today,
and writer faults remaking ten (cell, corner)s from the cache (about 40 s). That adds about 1,920 s,
for 3,185 s or 53 minutes, past the 50 minutes that call for a cut. Running the flow's workers two
at a time (``make -j 2 all`` in the unit step) takes about half of the 1,585 s of characterisation,
benches and nominal runs off, for about 2,400 s or 40 minutes, so the issue that adds the four
cells must do so. The next cut would be step_follows_window's copy, the longest fault.

With the model of record
~~~~~~~~~~~~~~~~~~~~~~~~

CI on 2 cores was timed again at commit 496f5f9, the same way (``taskset -c 0,1 bash .ci/run`` on a
clean clone, empty HOME). The model of record adds the seventh nominal run, the ratio gates' direct
runs (3 points a gate, 8 gates), the model's fit and choice in ``uvix fit`` (2.9 s at 496f5f9, 0.7 s
at 4ba2412, where a shape stopped building its term list at every point), and two faults that build
the whole flow in their copies:

=======================================  ===========  ===========
part, 2 cores                            5b5b139 (s)  496f5f9 (s)
=======================================  ===========  ===========
compile, flow, unit tests, round trip,   604          766
fuzz run
  of which the unit tests (ctest)        99           148
signoff's checks but faults, summed      12           14
signoff's faults                         645 (10)     714 (12)
whole ``.ci/run``                        1,265        1,495
=======================================  ===========  ===========

Of the 766 s, the compile took 312 s (76 sources), the flow of the two cells with their gate step
122 s, the round trip 25 s and the fuzz run 152 s. The faults, two at a time, from the times of each
fault's logs:

=====================  ================  ===============  =============================
fault                  build (s)         whole (s)        compiles from ccache
=====================  ================  ===============  =============================
slew_thresholds_10_90  45                72               75 of 76
supply_side_sign       65                90               71 of 76
supply_minimum         69                70               71 of 76
channel_magnitude      68                71               71 of 76
whole_cell_network     73                75               71 of 76
plots_kept             67                83               72 of 76
writer_unquoted        18                31               74 of 76
power_edges_swapped    36                39               74 of 76
energy_scale_1000      23                25               75 of 76
load_term_sign         53                54               74 of 76
miller_zero            49                51               74 of 76
step_follows_window    369               392              53 of 76
=====================  ================  ===============  =============================

The forecast above counted the model's two faults at about 65 s each; they took 54 and 51 s. Made
again from today's 1,495 s, with the rest of that forecast unchanged (about 1,790 s), CI with the
four other cells would take about 3,285 s or 55 minutes with the flow's workers one at a time, and
about 2,490 s or 41 minutes two at a time, which the issue that adds the four cells must therefore
do. Each of their events adds two gates of three or four direct runs, about 250 runs at tt, which
the gate-step benches' estimate already covers within its margin.

ccache in a fresh clone
~~~~~~~~~~~~~~~~~~~~~~~

The review of the separation by stage ran a clean clone at another path and found that it lent its
fault copies almost none of its compiles: the first two copies hit 3 and 8 of 68 and compiled for
about nine minutes each, and the later ones hit the first copies' entries. The cause is the locale.
ccache hashes LANG and the LC_ variables, and signoff's children carry LC_CTYPE=C.UTF-8 where the
caller has no LANG, so from a shell without LANG every hash of the clone's compile differs from the
copies' while the copies' agree among themselves. The shell here has LANG=C.UTF-8, which signoff
passes on unchanged, so the runs above never showed it; neither did clones at /root, /var/tmp or
under a linked folder, all with LANG set. A clone compiled with no LANG
and a copy compiled with LC_CTYPE=C.UTF-8 (``make tool`` on four cores, each with its own empty
cache) gave 0 of 82 hits with the launcher as it was and 80 of 82 with ccache's sloppiness locale,
which the launcher now sets. ``Build.CcacheKeepsLocaleOutOfTheHash`` compiles one source in a tree
and in a copy under the two locales with the build's ccache settings and fails when the copy misses.

CI on 2 cores was timed again at commit 373f2fd on a clean clone at another path (/srv/review),
from a shell without LANG, LC_ALL or LC_CTYPE (``env -u LANG -u LC_ALL -u LC_CTYPE taskset -c 0,1
bash .ci/run``, empty HOME). The parts come from the times of the files each one wrote last:

=======================================  ===========  ===========
part, 2 cores                            496f5f9 (s)  373f2fd (s)
=======================================  ===========  ===========
compile, flow, unit tests, round trip,   766          916
fuzz run
  of which the compile                   312          473
  of which the flow of the two cells     122          100
  of which the unit tests (ctest)        148          148
signoff's checks but faults, summed      14           12
signoff's faults                         714 (12)     676 (12)
whole ``.ci/run``                        1,495        1,604
=======================================  ===========  ===========

The compile counts 82 sources against 76, with the tool's command line, the table checks and their
tests added, and its seconds include the package step of ``.ci/run``. The round trip took 24 s and the
fuzz run 165 s, of which 72 s were its clang build from scratch. The faults, two at a time, from the
times of each fault's logs:

=====================  ================  ===============  =============================
fault                  build (s)         whole (s)        compiles from ccache
=====================  ================  ===============  =============================
slew_thresholds_10_90  41                65               81 of 82
supply_side_sign       64                114              77 of 82
supply_minimum         61                63               77 of 82
channel_magnitude      60                63               77 of 82
whole_cell_network     66                67               77 of 82
plots_kept             67                79               78 of 82
writer_unquoted        19                35               80 of 82
power_edges_swapped    27                29               80 of 82
step_follows_window    327               345              59 of 82
energy_scale_1000      18                20               81 of 82
load_term_sign         48                50               80 of 82
miller_zero            43                45               80 of 82
=====================  ================  ===============  =============================

Every copy now takes the clone's own entries. A fault in the measurement code compiles again the
sources that include the generated version header, and step_follows_window's patch touches run.h,
which 23 of the 82 compiles include. Made again from today's 1,604 s with the rest of the forecast
unchanged, CI with the four other cells would take about 3,395 s or 57 minutes with the flow's
workers one at a time and about 2,600 s or 43 minutes two at a time.

The timed-path bench and the pin capacitance check of both inverters were timed the same way at
commit 42d6eb4 on a clean clone at /srv/review2 (``env -u LANG -u LC_ALL -u LC_CTYPE taskset -c
0,1 bash .ci/run``, empty HOME, each line of the log stamped as it came):

=======================================  ===========
part, 2 cores                            42d6eb4 (s)
=======================================  ===========
compile, with the package step           380
flow of the two cells                    86
unit tests (ctest)                       295
round trip and fuzz run                  147
path runs (``make signoff``)             165
signoff's checks but faults, summed      9
signoff's faults (13)                    1,062
whole ``.ci/run``                        2,151
=======================================  ===========

The unit tests grew by the two pin capacitance checks, each 18 batch transients that spend most of
their time reading the kit's models, and supply_side_sign took 508 s, since its command runs every
``SecondSimulation`` test, these included. pin_cap_whole_swing took 31 s, its path runs from the
cache. With the four other cells the forecast grows by the same 547 s, to about 3,940 s or 66
minutes with the flow's workers one at a time, over the budget, and about 3,150 s or 53 minutes two
at a time.
