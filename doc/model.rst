Cross-current model
===================

The written internal_power tables of every cell come from the model of record, not from the
cell's own grid. Internal energy is split into three parts (design review S1):

    E(s, L) = VDD * (Q_state + Q_xc(s, L) - Q_m(s, L))

where Q_state is the charge the supplies give the cell's own nodes, one number an (arc, side
state, output edge), Q_xc the crowbar charge, and Q_m the Miller return (Measurement method,
section Separating the cross current). For a rising output the load's C_L * VDD^2 is left out, as
in every table UVIX writes. Q_xc and Q_m both move with slew and load, and they do not scale alike
from cell to cell, so each takes its own shape and its own amplitude. The shapes come from the two
inverters, sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__clkinv_8; every other number of a cell's
model comes from that cell's seven nominal runs (Measurement method, section Nominal runs), and
nothing of a cell's grid data enters its amplitudes. The reference's form is built beside it
exactly as written and reported as the baseline (reports/xc-model.md).

Model of record
---------------

A shape is ln Q as a polynomial in

    u = ln(s / 1 ns),    w = ln(L / (DS * lambda) / 1 fF + c0)

with the degrees of u, w and their total, and the offset c0, as its form. The offset lets the load
dependence flatten as L / DS goes to zero, where a cell's own capacitance dominates. lambda is a
load shift of the cell's own, held to |ln lambda| <= 2 (design review V4).

=================  ==================================================================
contributor        model
=================  ==================================================================
crowbar Q_xc       sum over the cell's channel-connected stages of
                   A_k * exp(S_xc(s_k, L_k, lambda_k)), S_xc the shape of the stage's
                   own output edge
Miller return Q_m  floor + (P(s) - floor) * exp(S_m(s, L, lambda_m) - S_m(s, 3 fF * DS,
                   lambda_m)), for the event as a whole
state Q_state      the nominal run's Q_P - Q_w
=================  ==================================================================

Crowbar by stage
----------------

The crowbar of a stage is its maximum flow from VDD to VSS (Measurement method, section Stages),
and every stage of an inverter is one inverter, so the inverters' shape applies to a stage with its
own input slew s_k and its own load L_k. A stage whose output is the cell's sees the pin's load; an
inner stage's load does not follow the pin's, so its shape is read at 3 fF a unit of DS and its
amplitude carries the rest. A stage fed by the pin has s_k = s. A stage fed by an inner node takes
its input slew from the nominal runs at 3 fF * DS (12.5 ps, 0.2 ns and 1.2 ns at the pin),
interpolated in ln-ln and extended from the end segments: the 20 to 80% time of its input node
(design review P3).

Miller return
-------------

Miller return does not follow the inverters' slew shape. Its peak moves from 0.1 to 1.5 ns from
cell to cell (design review W2), so its slew profile P(s) is the cell's own: the quadratic in ln s
through the three runs at 3 fF * DS and 12.5 ps, 0.2 ns and 1.2 ns. Its load dependence is the
inverters' shape, as a ratio to its value at 3 fF * DS, over a load-independent floor. A single
stage's Q_m can be negative where the cell's is not, so Miller return is modelled for the event as
a whole and never stage by stage.

Calibration
-----------

Every number below comes from the cell's nominal record (build/nominal/CORNER/CELL.json).

================  ===================================================================
number            from
================  ===================================================================
Q_state           the nominal run (1.2 ns, 3 fF * DS)
A_k, lambda_k     the stage's Q_xc in the nominal and slow runs (1.2 ns at 3 and 25 fF
                  * DS): lambda_k makes the shape's ratio between the two loads the
                  measured one, and A_k then fits the nominal run exactly
P(s)              Q_m of the fast, mid and nominal runs at 3 fF * DS
floor, lambda_m   Q_m of the fast run at 25 fF * DS and of the slow run: for each
                  lambda_m the floor makes the model meet the fast run, and lambda_m
                  is chosen so that it meets the slow run too
================  ===================================================================

A shift is solved on 4,000 steps over the bound and refined by bisection; when no shift inside the
bound meets the runs, the one at the nearer end is taken and the event is flagged ``at_bound`` in
xc_model.json and in the library's attributes, and reports/xc-model.md names it. A stage whose
nominal crowbar is not above zero gets no crowbar. The floor is never below zero.

Choice
------

Form and DS were chosen on the inverters alone, before any other cell is run, by fitting on one
inverter and predicting the other in both directions (``uvix fit``, model::choose). Each
contributor is judged by its error relative to its own value with no floor, over every grid point
holding at least 5% of its table's greatest charge; a candidate's score is the greatest 90th
percentile of that error over both directions and both output edges. The candidates are three sets
of degrees (u2 w2 t3, u3 w2 t3, u3 w3 t4) with c0 of 1 or 3 fF, each with the three DS candidates
of the nominal runs. DS and the crowbar form are chosen together on the crowbar's score, then the
Miller form with that DS; a tie goes to the earlier candidate. Scores within 1e-9 of each other
are a tie, since the fit's last digits follow the machine's libm.

The three DS candidates score alike but for their last digits: every cell's load shift absorbs a
constant factor on L / DS, so DS changes lambda and not the fit. The tie goes to the output edge's DS, which also
places the nominal runs. The shapes of the record are then fitted on both inverters' grids at once,
each table with its own constant. Points under 1e-4 of their table's greatest are left out (on the
inverters only crowbar has such points, at the fastest slews) and every point is weighted by the
square root of its share of that greatest, so the onset at fast slews holds the fit without ruling
it.

The choice's table, its scores and the model at the unseen points beside the baseline are in
reports/xc-model.md, made by ``make report``.

Regeneration
------------

A table is written on any grid inside the fit's range, the slews of the training grids and their
loads divided by DS; a grid that reaches outside by more than 0.1% is refused (``RangeError``,
exit 2 from ``uvix regrid``). A contributor that comes out below zero is written as zero, and
``uvix write`` and ``uvix regrid`` print the count of such values. ``uvix regrid CELL.lib --slews
... --loads ...`` reads the model from a written library's attributes and writes its internal power
tables on the new grid, in the library's units, with no ngspice run; timing stays as measured.

Attributes
----------

Beside the tables of each internal_power group the model is written as user attributes declared
with ``define`` in the library group, so that the crowbar and Miller shares can be read from the
library itself. OpenSTA and Yosys read them without a warning (signoff's liberty check). Charges are
written as Ceff = Q / VDD in the library's capacitance unit, slews in its time unit.

==========================  =============  ==============================================
attribute                   type           holds
==========================  =============  ==============================================
uvix_ds_choice              string         the DS candidate the model uses
uvix_fit_range              string         slew and load a unit of DS, least and greatest
uvix_E_ds                   float          the event's DS (E is rise or fall, the
                                           output edge)
uvix_E_ceff_state           float          Q_state / VDD
uvix_E_xc_form              string         degrees of u, w and total, and c0; the crowbar
uvix_E_xc_coefficients      string         shape of a stage whose output edge is E
uvix_E_xc_stages            string         each stage: output node, its edge, drives or
                                           inner, A_k / VDD, ln lambda_k, bound or free,
                                           and its pin-to-input slew pairs
uvix_E_m_form               string         the Miller shape of the event's edge
uvix_E_m_coefficients       string
uvix_E_m_profile            string         slew and Q_m / VDD of the three profile runs
uvix_E_m_profile_load       float          their load
uvix_E_m_floor              float          floor / VDD
uvix_E_m_shift              float          ln lambda_m
uvix_E_m_bound              string         bound or free
==========================  =============  ==============================================

uvix_E_xc_coefficients and uvix_E_m_coefficients list the coefficients of u^i w^j, i from 0 to the
slew degree (outer) and j from 0 to the load degree (inner), leaving out i = j = 0 and every term
with i + j above the total degree. The form's fourth number is c0 in the library's capacitance
unit, so w = ln((L / (DS * lambda) + c0) / 1 fF) with L and c0 in one unit.

What it has not seen
--------------------

The shapes were fitted on the grids of the two inverters at tt_025C_1v80 and never saw a point of
the unseen-point bench or any other corner. The inverters' own written tables therefore rest on
shapes that saw their grids, though their amplitudes come from their nominal runs alone; the bench's
points and the ratio gates' points were never in a fit. The stage-by-stage path, inner stages and
slew pairs included, is exercised by unit tests on hand-made records only until the four other cells
are characterised; those cells are the model's first blind test.
