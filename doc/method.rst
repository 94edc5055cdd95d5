Measurement method
==================

UVIX measures every number it writes from its own ngspice runs on the cell as Magic extracted it.
One event is one input edge of one arc, in one side state, at one input slew and one output load.
We simulate the event in a fixture, integrate the supply, source and channel currents while the
simulation runs, and from those integrals take the delay, the output slew, the internal energy and
the cross-current (crowbar) charge. This document describes each step as the code does it, and ends
with one worked point of inv_1.

The fixture
-----------

Each (cell, corner) has one circuit, built from decks/cell.sp and loaded once into a libngspice
session. It holds:

=====================  ====================================================================
element                what it is
=====================  ====================================================================
models                 the corner's section of the kit's sky130.lib.spice, written out as
                       its own ``.param`` and ``.include`` lines
``xdut``               the extracted subcircuit (build/extracted/CELL.spice)
``vsup_PIN``           one DC source a pg_pin, at the header's voltage_map value
``vpin_PIN``           one PWL source on every input pin
``cload_PIN``          one capacitor on every output pin, set a point at a time
``.save``              every node voltage, every source current and each transistor's ``[id]``
=====================  ====================================================================

A point is a set of ``alter`` lines (the ramp on the switching pin, the held side inputs, the load)
and one foreground ``tran``. Leakage and the DC states are ``op`` runs of the same circuit. After
each run ``destroy all`` drops the plot, so that a worker's memory does not grow with its points.

The probe is a SendData callback that keeps running trapezoid integrals of the saved currents and
the values at the window's ends, and never stores a waveform.

Input ramp and thresholds
-------------------------

Every threshold comes from the kit's Liberty header for the corner (UVIX architecture, section
Header facts). The input is a straight ramp that starts at t0 = 10 ps. A table slew s stands for a
full 0 to 100% ramp of

    T = s * slew_derate_from_library / ((upper - lower) / 100)

where lower and upper are the header's slew thresholds for the input's edge. With sky130's 20 and
80% and a derate of 1, T = s / 0.6.

Delay runs from the input's crossing of input_threshold_pct to the output's crossing of
output_threshold_pct. The output slew is the time between the output's lower and upper slew
thresholds, divided by the derate. More than one crossing of the output's delay threshold is
recorded (``output_crossings``) as a glitch.

The event window and its settling
---------------------------------

The window runs from t0 to a stop time of t0 + T plus a guess of the settling time. Along a table
row the guess is the previous point's delay plus eight output slews, scaled by load for the first
row; a lone point guesses 1 ns. A run is settled when every pin lies within 1e-4 of VDD of its DC
state after the event, and each supply's current differs from its DC value by so little that,
over one output slew, it would carry under 0.01 fC. Otherwise the stop time doubles and the point
runs again, six times at most, and then the point fails. A failed point is printed with its cell
and has no value.

Inner nodes are recorded but not held to their DC state. A node between off series transistors
keeps its charge far longer than any window, and one passed a high level by an nfet creeps for
microseconds. Whatever charge such a node still moves flows through a supply, whose tail is
checked. Each record lists these nodes (``stranded_nodes``) and the largest drift of any inner node
over the window's last tenth (``inner_drift``).

Step control
------------

ngspice integrates with the gear method at reltol 1e-5, trtol 1, chgtol 1e-16 and abstol 1e-13.
The largest step is the slower of the two edges that move, the input ramp T and the output's full
edge E, divided by 100. E is the output slew scaled to the full swing the same way as T. It is
guessed before the run from the same load one slew down (or from the previous load in the first
row), and a point with no neighbour takes E = T. When the run's own E comes out more than 1.25
times shorter than the guess, the point runs again with the measured E. A guess that is too short
only costs steps.

The window's length never sets the step. The first landing took a fiftieth of the window at reltol
1e-4, and at slow slews into large loads its internal energy came out up to 4.4% low. Internal
energy there is a small remainder of the supply charge (clkinv_8 at 1.5 ns into 1.67 pF: 64 fJ
beside 5.4 pJ of C_L * VDD^2), so the supply charge must be integrated to better than 1e-4 of
itself, and both the step and reltol set that.

The convergence test (``StepControl.TableCornersConvergeAtTighterSettings``) runs the four table
corners of each inverter, both edges, and the next-slowest slew at the largest load twice, at the
table's settings and at a tenth of the reltol and a quarter of the step. Every delay and slew must
lie within 0.5% or 0.5 ps, every internal energy within 0.5% or 0.1 fJ, and every Q_xc within 0.5%
or 0.1 fJ / VDD, whichever is larger, between the two runs and between the written record and the
run at the table's settings. Both runs are the test's own, so a fault in the step control shows in
a build of the tool alone. The unseen-point bench runs its direct points at these settings (Proof,
section Direct runs). reports/step-control.md gives the figures and the cost.

Static current
--------------

Every integral over the window has its static part removed: the before state's DC current up to
the output's delay-threshold crossing, and the after state's DC current from there to the stop
time. What remains belongs to the event. Leakage itself is written from ``op`` runs (section
Leakage).

Leakage
-------

A cell's leakage in one full input state is an ``op`` run of the fixture with every input held at
its rail. Its power is the sum, over the supplies and the input sources, of each source's voltage
times the current it gives. Each state is written as a ``leakage_power`` group with its ``when``,
and ``cell_leakage_power`` is the mean of the states.

ngspice puts gmin in parallel with each pn junction of the transistors. At its default of 1e-12 S
a junction reverse-biased by 1.8 V passes 1.8 pA through it, seven times the current that the whole
of clkinv_8 draws with A low, so the written figure would be the solver's. UVIX sets gmin to
1e-18 S for the leakage runs and back to 1e-12 S after them. The transient runs and their DC states
keep the default, since their static current is removed from every integral (section Static
current).

Batch ``op`` runs of the extracted netlists give (leakage in nW; at 1e-21 S no shunt is left):

=========  =====  ========  =========  =========  =========  ===================
cell       when   1e-12 S   1e-15 S    1e-18 S    1e-21 S    1e-15 S off 1e-21 S
=========  =====  ========  =========  =========  =========  ===================
inv_1      !A     0.003445  0.0002081  0.0002049  0.0002049  +1.57%
inv_1      A      0.005948  0.002711   0.002708   0.002708   +0.12%
clkinv_8   !A     0.02636   0.0004636  0.0004378  0.0004378  +5.91%
clkinv_8   A      0.07136   0.03252    0.03248    0.03248    +0.12%
=========  =====  ========  =========  =========  =========  ===================

At the default gmin clkinv_8 with A low would be written 60 times its leakage. At 1e-15 S, the
leakage gmin up to commit d6a862e, the shunt lies below each cell's leakage in every state but still
adds to it: 5.9% to clkinv_8 and 1.6% to inv_1 with A low, the state that leaks least, and 0.12%
with A high. At 1e-18 S every state lies within 0.02% of the figure at 1e-21 S and every ``op``
converges, so 1e-18 S is the leakage gmin. The figures come from ``bash
reports/kit-leakage.sh`` at commit d6a862e (Kit leakage, section By gmin).

The test ``SecondSimulation.LeakageByState`` runs decks/leakage_check.sp, a plain batch deck at
ngspice's own tolerances, on the extracted clkinv_8 at 1e-18 S, and holds the committed file's
``leakage_power`` groups and ``cell_leakage_power`` within 1% of it. The test also asserts that the
two states lie more than 10 times apart (they lie 70 times apart), so a swap of the states fails
it as surely as a factor of 2 on either. ``ctest -R SecondSimulation.LeakageByState -V`` at commit
52494ea printed:

==================  ============  ============  ======
figure              written (nW)  batch (nW)    off
==================  ============  ============  ======
when !A             0.000438121   0.000437812   +0.07%
when A              0.0324821     0.0324821     -0.00%
cell_leakage_power  0.0164601     0.0164600     +0.00%
==================  ============  ============  ======

The kit's Liberty differs from UVIX's figures by far more than gmin can explain: UVIX's lie 0.10
to 3.4 times the kit's, state by state. The kit's own schematic netlist of each cell, run through
the same deck at the same gmin, lies within 1% of the extracted netlist with A high and 8%
(inv_1) and 32% (clkinv_8) above it with A low. Its transistors carry w and l alone, where the
extracted ones carry the layout's drain and source areas and perimeters. The kit's netlist lies
0.13 to 3.5 times the kit's Liberty, as far as the extracted one, so the difference lies between
the kit's tables and the models on this machine, not in the extraction or in UVIX's method. The
kit's tables do not follow the transistors' width either: with A high, clkinv_8 has ten times
inv_1's pull-up width and leaks 0.90 times as much as inv_1 in the kit's Liberty, and 12.0 times
as much in both netlists. The report Kit leakage, made at commit 52494ea, gives every figure.

Pin capacitance
---------------

Each input pin has two kinds of figure, one for timing and one for power.

==================  =====================================================================
attribute           what it is
==================  =====================================================================
rise_capacitance    timing, each edge apart: the charge that the pin's own source gives while
fall_capacitance    the pin moves between the header's slew thresholds (20% and 80%), over the
                    voltage between them, with the output at the lightest table load (0.5 fF);
                    the mean over the index slews up to 0.4 ns and over the events of that edge
capacitance         power: the charge over the whole swing, over VDD, from the first point of
                    each event (the smallest slew into the lightest load)
==================  =====================================================================

A driving cell's table gives its delay at the 50% point and its slew between the two slew
thresholds, so the load that it sees for timing is the charge that the pin takes within that
window. A falling clkinv_8 A takes much of its Miller charge only once Y moves, after the pin has
passed its own 50% point; that charge stretches the driver's tail, which the next stage sees, but
little of it lies below the 50% point or outside the window.

The window's figure grows with the input slew, since a slower ramp lets more of the output's
Miller charge fall inside the window, and it stops growing at about 0.4 ns. The written figure is
the mean over the index slews of that rising part. For clkinv_8 A, into 0.5 fF, in fF (the
measurement record of ``make`` at commit 1cccd7a):

==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
slew (ns)   0.01   0.016  0.025  0.039  0.062  0.098  0.154  0.243  0.383  1.5
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
rise        18.37  19.42  20.35  21.25  22.62  24.41  24.83  24.77  24.72  24.65
fall        17.20  17.73  18.30  19.03  20.06  21.44  23.14  24.26  24.50  24.59
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The slews 0.603 and 0.951 ns lie within 0.1 fF of 1.5 ns.

=========  ================  ================  ===========
cell       rise_capacitance  fall_capacitance  capacitance
=========  ================  ================  ===========
inv_1      2.458 fF          2.215 fF          2.423 fF
clkinv_8   22.30 fF          20.63 fF          22.15 fF
=========  ================  ================  ===========

The timed-path bench (Proof, section Timed paths) holds these figures to whole paths.

The whole-swing charge moves the pin between the same two DC states whatever the slew and the
load, so its two edges agree (clkinv_8's within 0.005%). OpenSTA reads rise_capacitance and
fall_capacitance for power as well, the greater of the two, both for a net's switching power and
as the load of the driver's internal power. The greater one lies 0.7% (clkinv_8) and 1.4% (inv_1)
above ``capacitance``, and the second simulation below holds it within 2%.

The tests ``SecondSimulation.PinCapacitance`` (clkinv_8) and ``SecondSimulation.PinCapacitanceInv1``
run decks/pin_cap_check.sp, a plain batch transient of the extracted cell at ngspice's own
tolerances, one edge of A and one index slew up to 0.4 ns a run, into the lightest load. The deck
times A at its two slew thresholds with ``meas ... when``, integrates A's source current between
them and over the whole swing, and prints Y at the end. The test holds the written
rise_capacitance and fall_capacitance within 2% of the batch's window figures averaged over the
same slews, ``capacitance`` within 2% of the whole-swing charge at the first slew, and the greater
edge within 2% of ``capacitance``. It asserts that the output has settled within 0.1% of VDD of its
rail and that the two edges' whole-swing charges agree within 0.1%, and it fails on copies of the
file with either edge doubled or the two edges swapped (7.5% to 10.9% apart). ``ctest -R
SecondSimulation.PinCapacitance -V`` on the files of commit 1cccd7a printed (pF):

=========  ================  ==========  ==========  ======
cell       figure            written     batch       off
=========  ================  ==========  ==========  ======
clkinv_8   rise_capacitance  0.0223035   0.0223061   -0.01%
clkinv_8   fall_capacitance  0.0206279   0.0206298   -0.01%
clkinv_8   capacitance       0.0221472   0.0221477   -0.00%
inv_1      rise_capacitance  0.00245764  0.00245790  -0.01%
inv_1      fall_capacitance  0.0022153   0.00221566  -0.02%
inv_1      capacitance       0.00242304  0.00242297  +0.00%
=========  ================  ==========  ==========  ======

``SecondSimulation.BatchChecksAtTheirLimits`` runs both batch checks on a stand-in for ngspice that
prints given figures: each limit holds at 0.99 of itself and fails at 1.01, an index slew of
0.40001 ns is left out, and garbled output, a missing ngspice, netlist, library or model file and a
garbled library each fail.

Energy of each edge
-------------------

Q_P is the charge that VPWR and VPB deliver over the window and Q_N the charge that VGND and VNB
take, both less their static current. The internal energy of an event is

=====================  ====================================
output edge            internal energy
=====================  ====================================
rising                 E = VDD * Q_P - C_L * VDD^2
falling                E = VDD * Q_P
=====================  ====================================

so that rise plus fall is what the supplies give beyond the load's C_L * VDD^2 over a cycle. A
rising output's event is written to rise_power and a falling one's to fall_power, by the output's
edge and never the input's. Q_int = Q_P - Q_xc (rising: less C_L * VDD) is kept in each record.

The kit splits the load's energy differently. Its header declares switching_power_split_model, and
its tables take C_L * VDD^2 / 2 from each edge, so that its fall_power at a large load is close to
-C_L * VDD^2 / 2 (inv_1 at 181 fF: -0.2944 pJ against -0.2937 pJ). Both splits give the same rise
plus fall and the same total in OpenSTA, which adds the load's switching energy on its own. UVIX
keeps its own split because the falling edge's figure is then the internal charge alone, and the
unseen-point bar of 5% or 2 fJ judges that charge and not half of the load's. An edge-by-edge
comparison with the kit is off by C_L * VDD^2 / 2, so any comparison with the kit's power tables
adds rise and fall first.

One point of inv_1's record shows both (input slew 0.2425 ns, load 6.476 fF, C_L * VDD^2 =
20.98 fJ, the kit's tables interpolated at the same point):

=============  ================  =============  ====================  =============
output edge    VDD * Q_P (fJ)    UVIX (fJ)      UVIX, kit split (fJ)  kit (fJ)
=============  ================  =============  ====================  =============
rising         27.56             6.58           17.07                 17.23
falling        -0.98             -0.98          -11.47                -11.89
=============  ================  =============  ====================  =============

UVIX's value moved to the kit's split is the rising edge plus 10.49 fJ and the falling edge less
10.49 fJ, and it lies within 1% (rising) and 4% (falling) of the kit's tables. The test
``EnergySplit.KitSplitAtTheWorkedPoint`` holds these figures from the record made by ``make`` and
the kit's file, within 5%, so a factor of 2 on the moved half, a missing move or a move filed under
the other edge fails it. The figures come from inv_1's record as ``make`` wrote it at commit
697332c.

Separating the cross current
----------------------------

The cross-current charge Q_xc is the charge that passes through both the pull-up and the
pull-down network in one event. Every node of the cell that is not a supply and not a driven pin
takes part, the output with its load among them. The channel current of each transistor is
``[id]`` with the sign of V(drain) - V(source), because BSIM4's ``[id]`` in ngspice 45 is a
magnitude. Filed under the drain and source nodes, the channel currents give at each instant the
current p(t) out of the supply side, n(t) into the ground side and i_k(t) into each node k. By
Kirchhoff's law the integral of i_k is the change of all charge stored on node k, junctions
included, so no charge model is needed.

Over the whole window the separation of UVIX architecture (section Measurement) is

    Q_w = 1/2 * ( (Q_P - dq_P) + (Q_N + dq_N) - sum over k of |dq_k| )

where dq_k is the net channel charge into node k, and dq_P and dq_N are the charges stored on the
supply sides. Q_w is exact only while no channel current reverses. At fast input slews the input
edge couples charge across the gate-drain capacitance onto the output, and the network that is
still on returns it to its own supply, so Q_w can go negative. UVIX therefore takes the crowbar at
each time point as a flow. The channels of a stage form a network from VDD to VSS, each channel an
edge that carries its own current in the direction it flows, and the stage's crowbar current x_s(t)
is the largest flow from VDD to VSS that those currents allow (next section). Then

    Q_xc = sum over stages s of the integral of x_s dt

For an inverter x is min(i_pull_up, i_pull_down) where both run forward, the textbook crowbar. Each
record keeps Q_w as ``q_xc_window``.

The difference Q_m = Q_xc - Q_w is the Miller return, the charge that the input edge couples across
and the still-on network gives back to its supply. The rest of the event's charge,

    Q_state = Q_P - Q_w   (rising output: less C_L * VDD)

depends only on the two settled states, so the internal energy splits into one constant and two
terms that move with slew and load:

    E = VDD * (Q_state + Q_xc - Q_m)

Each record holds Q_m as ``q_m`` and Q_state as ``q_state``.

Stages
------

A cell's transistors split into channel-connected stages: transistors joined through a source or
drain node that is not a supply. Every node but the supplies and the driven pins lies in exactly one
stage, and a node that no channel touches (a floating node) stops the cell. The stages are
numbered so that a stage comes after every stage whose output it takes at a gate. Each stage has
one output, the node that a cell output or another stage's gate takes. The inverters and nor3_1
are one stage; xnor2_1 (its inner NAND into a_47_47#, then Y) and mux2i_1 (the inverter of S into
a_283_205#, then Y) are two.

The crowbar current of a stage at one time point is a maximum flow. The network has the supply
side (VPWR and VPB) as its source, the ground side (VGND and VNB) as its sink and the stage's
nodes in between. Each of the stage's channels is an edge from the terminal its current leaves to
the terminal it enters, with that current as its capacity, and parallel channels add. UVIX finds
the flow by shortest augmenting paths (Edmonds-Karp) on a few dozen edges at most, at every time
point that ngspice sends, and integrates it with the other integrals of the window. Its static
part, the flow of the DC states before and after, is removed as for every other integral. Three
properties follow, and each of them decided a case that the earlier definitions got wrong:

- Charge that a stack's inner nodes pass on to VSS through the output during the overlap counts,
  although VDD refills those nodes only later in the event.
- A coupling kick that an output returns to VSS while no pfet conducts counts nothing, because
  no path from VDD carries it.
- Two coincident flows that no conducting channel joins count nothing. The plain minimum of the
  stage's supply-side and ground-side currents would count them.

The flow replaces a clamp at zero of 1/2 * (p_s + n_s - sum of |i_k|) at each instant plus a glitch
term G_s, the charge that nodes touched by both networks took and gave back. The old and new
figures of the cases, each one ``uvix point`` run (commit 50171f9 for the old definition, commit
640d50d for the flow):

=================================================  ===========================  =====================
event, slew and load                               Q_xc, clamp and glitch term  Q_xc, flow
=================================================  ===========================  =====================
nor3_1 C fall, A = B = 0, 1.5 ns, 0.5 fF           0.5619 fC (0.2175 left out)  0.7564 fC
nor3_1 C fall, A = B = 0, 1.5 ns, 10 fF            0.2882 fC (0.5138 left out)  0.4623 fC
nor3_1 C fall, A = B = 0, 0.1538 ns, 0.5 fF        0 (0.7626 left out)          0.0010 fC
nor3_1 C fall, A = B = 0, 0.01 ns, 0.5 fF          0 (0.8058 left out)          0
xnor2_1 B rise, A = 1, 0.01 ns, 0.5 fF             a_47_47#: 0                  a_47_47#: 0
                                                   Y: 0.1668 fC                 Y: 0
xnor2_1 A rise, B = 1, 1.5 ns, 0.5 fF              a_47_47#: 0.5095 fC          a_47_47#: 0.5095 fC
                                                   Y: 0.0063 fC                 Y: 0.00004 fC
mux2i_1 S rise, A0 = 0, A1 = 1, 0.1538 ns, 0.5 fF  a_283_205#: 0.0511 fC        a_283_205#: 0.0081 fC
                                                   Y: 0.1243 fC                 Y: 0.0001 fC
=================================================  ===========================  =====================

At the nor3_1 points of the second simulation the flow equals the plain minimum of the stage's two
supply currents, and the old rule left out the charge that the nodes between the pfets gave to Y,
because those nodes belong to one network. In xnor2_1 with B rising at 10 ps the whole old figure of
Y's stage was a coupling kick on Y that the nfets carried to VGND. In mux2i_1 VPWR charges
a_204_297# through X5 while X2 is off, and Y discharges through X3 and X8, so the supply currents
coincide with no path between them (0.7792 fC by their minimum). Q_w and the energy of every point
in the table are the same under both definitions to the last digit, because the flow changes only
how the event's charge is split between crowbar and Miller return.

Filing by stage keeps one stage's crowbar apart from another stage's Miller return at the same
instant. In xnor2_1 with A rising and B high, at 1.5 ns into 0.5 fF, the first stage carries 0.5095
fC of crowbar while the second returns 1.22 fC of Miller charge to the supplies. The stages meet
only at the supplies, so one flow network over the whole cell would give the same sum, but it would
file the second stage's crowbar under the first, and the cross-current model takes each stage apart.

Q_w splits exactly by stage, Q_w = sum of 1/2 * (channel charge out of VDD + into VSS through s -
sum over k in s of |dq_k|), so Q_state and E = VDD * (Q_state + Q_xc - Q_m) do not depend on how the
crowbar is taken. The inverters are one stage. Their records made by ``make`` at commit 640d50d
against those of commit 50171f9 hold the same energy, Q_w, Q_state, delay and output slew at every
one of the 288 points of each cell, bit for bit, and Q_xc moved by at most 0.00003 fC (inv_1) and
0.00015 fC (clkinv_8).

Each record holds, under ``stages``, every stage's output, nodes, devices, ``q_xc``, ``q_w`` and
``q_m``. A stage whose output switches also gets ``timing``: the output's crossing of half swing,
and its input, the gate node of the conducting path from its supply into its output in the after
state that crosses half swing last, at 20, 50 and 80% of VDD (``t20``, ``t50``, ``t80``, by level,
so a falling input has t20 last). For xnor2_1's second stage with A rising and B high that input is
a_47_47#, the first stage's output.

Three planted faults guard the definition, each caught by the second simulation (section Second
simulation): supply_minimum takes min(p_s, n_s) for the flow and fails at the mux2i_1 point,
channel_magnitude lets each channel carry its current either way and fails at the xnor2_1
coupling-kick point, and whole_cell_network files every channel in the first stage and fails on
xnor2_1's second stage.

Nominal runs
------------

Every event (arc, side state and output edge) also gets seven nominal runs, at the same slews and
the same loads relative to drive in every cell. They give the cross-current model what it takes
from each cell, and the model never sees a cell's cross-current data over its grid (Cross-current
model, section Calibration).

=========  ===============  ========================  ========================================
role       slew             load                      gives
=========  ===============  ========================  ========================================
drive      1.2 ns (s_nom)   3 fF                      the delay slope
drive      1.2 ns           25 fF                     the delay slope
fast       12.5 ps          3 fF * DS                 the Miller profile's fast end
fast       12.5 ps          25 fF * DS                the Miller floor
nominal    1.2 ns           3 fF * DS (L_nom)         Ceff_nom, Q_state, each stage's crowbar
                                                      amplitude and the Miller profile's slow end
slow       1.2 ns           25 fF * DS                each stage's crowbar load shift and the
                                                      Miller load shift
mid        0.2 ns           3 fF * DS                 the Miller profile's middle
=========  ===============  ========================  ========================================

The delay slope is the drive runs' delay difference over 22 fF, and DS, the drive strength of the
event's output edge, is inv_1's slope for the same output edge over the cell's own. inv_1 is the
reference, so its DS is 1 and its nominal and slow runs are its drive runs again. The drive runs cannot be
relative to the drive they measure, so their loads are the same for every cell. The other
candidates for DS (design review O2) are the weaker network's, the smaller DS of the arc's two
output edges in the same side state, and the geometric mean of the event's own DS and the weaker
network's, as UVIX architecture (section The cross-current model) has it. On the weaker network's
own edge all three are one number, so only the stronger edge's event gives a choice: clkinv_8's
rising output, 3.930, 3.036 and 3.454. The model's choice among them is made on the inverters
alone. Each run keeps every figure of a table point, the stages'
charges and crossings among them.

No nominal slew is a slew of the table's index, and a run whose slew or load lies within 0.1% of an
index value is refused. The unseen-point bench draws no slew within 0.1% of a nominal slew, so that
no bench point is a nominal point either.

At 1.2 ns the delay slope is not the output resistance alone, because the output moves while the
input is still ramping. clkinv_8's DS comes out 3.04 on a falling and 3.93 on a rising output there,
against 4.48 and 6.56 from the delay slopes at 154 ps that design review R1 used.

=========  ==========  =================  =====  =========  ===============
cell       output      delay slope ps/fF  DS     L_nom fF   Ceff_nom fF
=========  ==========  =================  =====  =========  ===============
inv_1      fall        12.68              1      3          0.3704
inv_1      rise        16.83              1      3          0.3763
clkinv_8   fall        4.179              3.036  9.107      3.346
clkinv_8   rise        4.281              3.930  11.79      3.524
=========  ==========  =================  =====  =========  ===============

The figures come from ``make`` (build/nominal/tt_025C_1v80/CELL.json), the run that
reports/xc-model.md names.

Balance check
-------------

Every point checks two balances, each within 1% of the larger term or 0.05 fC, whichever is larger.
The channel balance compares the channel charge out of the supply side less that into the ground
side with the sum of the node charges, and it catches a channel filed under no node or a channel on
a driven pin. The source balance compares Q_P plus the driven pins' charge with Q_N plus the load's,
and it catches a source that was not integrated over the whole window. A point that misses either
fails.

Second simulation
-----------------

A batch ngspice deck written apart from the probe (decks/xc_check.sp) runs the same event with
``.meas`` integrals of the supply currents and of the pull-up and pull-down channel currents. For an
inverter the crowbar is the integral of the overlap of pull-up and pull-down current where both
are positive. ``SecondSimulation.InverterTableCornersAgreeWithBatchNgspice`` runs it at the four
corners of inv_1's table, both edges, and UVIX's Q_xc and internal energy must agree within 2%. On a
falling output the pull-up's forward charge is all crowbar, which checks the sign and the edge by
hand.

Its sibling, decks/xc_stage_check.sp, runs a cell's event on the very analysis of UVIX's point (the
same ``tran`` line and options) and writes every channel's drain-to-source current at every time
point with ``wrdata``. The test files the stages by hand from the netlist (xnor2_1: X1, X2, X5 and
X6 in the first stage, the rest in the second) and takes each stage's flow at each time point as
its smallest cut, trying every split of the stage's inner nodes between the supply and the ground
side. That is the maximum flow by the max-flow min-cut theorem, and it shares no code with UVIX's
Edmonds-Karp. The test also forms each stage's Q_w from the same currents and, to show that each
point tells the definitions apart, min(p_s, n_s) and the flow with every channel taken by
magnitude. UVIX must agree within 2% or 0.02 fC on every stage's Q_xc and Q_w:

=================================================  ==========  ==========  ==========
point                                              stage       UVIX Q_xc   batch flow
=================================================  ==========  ==========  ==========
nor3_1 C fall, A = B = 0, 1.5 ns, 0.5 fF           Y           0.75638 fC  0.75639 fC
nor3_1 C fall, A = B = 0, 1.5 ns, 10 fF            Y           0.46225 fC  0.46225 fC
xnor2_1 A rise, B = 1, 1.5 ns, 0.5 fF              a_47_47#    0.50949 fC  0.50949 fC
                                                   Y           0.00004 fC  0.00004 fC
xnor2_1 B rise, A = 1, 0.01 ns, 0.5 fF             a_47_47#    0           0
                                                   Y           0           0
mux2i_1 S rise, A0 = 0, A1 = 1, 0.1538 ns, 0.5 fF  a_283_205#  0.00813 fC  0.00813 fC
                                                   Y           0.00012 fC  0.00012 fC
=================================================  ==========  ==========  ==========

At the coupling-kick point Y's stage by magnitude gives 0.0718 fC, and at the mux2i_1 point
min(p_s, n_s) gives 0.7792 fC, each far past the 0.02 fC allowed. At the mux2i_1 point stage Y's
flow also has a closed form, the smaller of the pull-up and pull-down branch sums, each branch the
smaller of its two forward currents, and the test holds the smallest cut to it within 1e-6 fC at
every time point's integral.

Worked example
--------------

inv_1 at tt_025C_1v80, A falling at a table slew of 0.6032 ns into 3.88 fF, so Y rises. The ramp
takes T = 1.005 ns from t0 = 10 ps. The window closed at 2.015 ns without doubling, with a largest
step of 10.05 ps. VDD = 1.8 V.

===================================  ============  ==========================================
figure                               value         from
===================================  ============  ==========================================
delay                                248.79 ps     A at 50% to Y at 50%
output slew                          150.32 ps     Y from 20% to 80%
Q_P                                  10.8205 fC    VPWR and VPB, static current removed
Q_N                                  -0.5248 fC    VGND and VNB
C_L * VDD                            6.984 fC      the load's charge
channel charge out of supply side    10.6737 fC    Q_P - dq_P, dq_P = 0.1468 fC
channel charge into ground side      -0.3000 fC    Q_N + dq_N, dq_N = 0.2248 fC
dq_Y                                 10.9737 fC    the only node of the cell
Q_w                                  -0.3000 fC    1/2 * (10.6737 - 0.3000 - 10.9737)
Q_xc                                 0.1868 fC     the flow, min(i_pull_up, i_pull_down)
Q_m                                  0.4868 fC     Q_xc - Q_w
Q_state                              4.1365 fC     Q_P - Q_w - C_L * VDD
E                                    6.906 fJ      1.8 * 10.8205 - 3.88 * 1.8^2
E from the three terms               6.906 fJ      1.8 * (4.1365 + 0.1868 - 0.4868)
channel residual                     0             the node balance closes exactly
source residual                      0.00014 fC    Q_P + Q_pin - Q_N - C_L * dV_Y
===================================  ============  ==========================================

Q_w is negative here, although the output rises. As A falls, its edge couples onto Y through the
nfet's gate-drain capacitance and pulls Y below ground, and the nfet, still on, pulls that charge
back from VGND (0.30 fC into Y through the ground side). The crowbar flow, 0.19 fC, is
under half of that Miller return.

The figures come from

::

    uvix point --header build/header/tt_025C_1v80.json --arcs build/arcs/sky130_fd_sc_hd__inv_1.json \
      --netlist build/extracted/sky130_fd_sc_hd__inv_1.spice --deck decks/cell.sp \
      --models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice \
      --input A --edge fall --slew 0.6032 --load 0.00388

at commit 51017ab, after ``make``. Each figure is a field of the record that the command prints
(``q_xc_window`` for Q_w, ``q_m``, ``q_state``, ``energy``).
