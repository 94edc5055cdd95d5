Design review: cases from the second review of the architecture
=================================================================

Cases that a second reading of UVIX architecture and the specification raised, each run at its
shortest simulation on this project's own extracted netlists at tt_025C_1v80, and entered here
where it held for the design. The parts they bear on are not built yet; each case's rule stands in its row of
the pending list, and the part is built to that rule.

Case 1: the 2 fJ floor lets a meaningless crowbar model pass on drive-1 cells
------------------------------------------------------------------------------

Held. The bar for unseen points is 5% or 2 fJ, whichever is larger. inv_1's crowbar energy
(VDD * Q_xc) over its whole 12 x 12 table is at most 2.25 fJ on a falling output and 2.17 fJ on a
rising one; of the 288 falling-output and 288 rising-output events of both inverters, 134 and 145
carry no crowbar beyond leakage (under 0.001 fC). A constant of half the peak, about 1.1 fJ at every slew, load and edge, therefore
misses by no more than 1.2 fJ anywhere and passes; so would a drive strength wrong by 2 or the two
edges' coefficients swapped, since the two edges' crowbar energies of inv_1 differ by at most
0.11 fJ at equal slew and load. The other drive-1 cells (nor3_1, mux2i_1, xnor2_1) are likely alike. Scaled
by V squared to 1.28 V, inv_1's peak would be about 1.1 fJ, under the floor on its own; that figure is
an estimate by V squared, not a simulation.

Figures: ``make report`` at commit 1de4744 (the report on the crowbar share of the inverters).

Rule for the unseen-point bench, when built: beside "5% or 2 fJ", a gate with no absolute floor for
each cell, edge and corner, on modelled against simulated crowbar charge summed over the unseen
points where crowbar is high, tight enough to fail a factor of 2 or swapped edges. Pending row:
plan:bench:crowbar-ratio.

Case 2: one power table stands for several side states
------------------------------------------------------

Held. a21oi_2's B1 has three sensitising side states, enumerated from its function
(``!A1&!A2``, ``!A1&A2``, ``A1&!A2``). With B1 falling at 0.5 ns into 5 fF (output rising), the
events differ:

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

Run: ``uvix point --input B1 --edge fall --side A1=...,A2=... --slew 0.5 --load 0.005`` on
a21oi_2 (build/extracted, build/arcs) at commit 1de4744.

Rule for the writer and the unseen-point bench, when built: one internal_power group with its
``when`` for every sensitising side state of every arc, and the unseen points run in each state
against its own group. Pending row: plan:arcs:when-groups.

The same run found that inner nodes of stacked cells need not reach their DC state in a window: with
A1 = A2 = 0 the node between the series nfets floats, and with A1 high it is passed a high level by
an nfet and creeps. The settling check now holds the pins to their DC state and every supply's tail,
and records such nodes; the project's review table has this as F3.
