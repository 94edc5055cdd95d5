# Kit leakage: UVIX's leakage by state against the kit's

Written by `bash reports/kit-leakage.sh` at commit 52494ea; the script writes the whole file.

Every figure but the kit's Liberty comes from one plain batch ngspice operating point of the cell
(decks/leakage_check.sp: the models' tt section, VPWR and VPB at the corner's voltage, A
held at either rail, ngspice's own tolerances but gmin). The power is the sum over the sources of
each one's voltage times the current it gives, in nW. "extracted" is the netlist that UVIX
characterises, "kit netlist" the kit's own schematic netlist of the cell (sky130_fd_sc_hd.spice:
no parasitics, and its transistors carry w and l alone where the extracted ones carry the layout's
drain and source areas and perimeters). UVIX writes the extracted figure at gmin 1e-18 S
(Measurement method, section Leakage).

## By state, gmin 1e-18 S

| cell | when | kit Liberty | kit netlist | extracted | UVIX written | extracted / kit netlist | kit netlist / kit Liberty |
|---|---|---|---|---|---|---|---|
| inv_1 | !A | 0.0001958 | 0.0002217 | 0.0002049 | 0.0002049 | 0.92 | 1.13 |
| inv_1 | A | 0.01046 | 0.002725 | 0.002708 | 0.002708 | 0.99 | 0.26 |
| clkinv_8 | !A | 0.00433 | 0.0005792 | 0.0004378 | 0.0004381 | 0.76 | 0.13 |
| clkinv_8 | A | 0.009454 | 0.03269 | 0.03248 | 0.03248 | 0.99 | 3.46 |

Where the kit's netlist lies as far from the kit's Liberty as the extracted one, the difference
lies between the kit's tables and the models on this machine, not in the extraction or in UVIX's
method.

clkinv_8 has ten times inv_1's pull-up width and 6.5 times its pull-down width. Its leakage over
inv_1's in each state:

| when | kit Liberty | kit netlist | extracted |
|---|---|---|---|
| !A | 22.11 | 2.61 | 2.14 |
| A | 0.90 | 12.00 | 12.00 |

## By gmin

Each share is the figure at 1e-15 or 1e-18 S off the one at 1e-21 S, where the solver's shunt has
no part left.

| cell | when | netlist | 1e-12 S | 1e-15 S | 1e-18 S | 1e-21 S | 1e-15 off 1e-21 | 1e-18 off 1e-21 |
|---|---|---|---|---|---|---|---|---|
| inv_1 | !A | extracted | 0.003445 | 0.0002081 | 0.0002049 | 0.0002049 | +1.57% | +0.00% |
| inv_1 | !A | kit | 0.003462 | 0.0002249 | 0.0002217 | 0.0002217 | +1.45% | +0.00% |
| inv_1 | A | extracted | 0.005948 | 0.002711 | 0.002708 | 0.002708 | +0.12% | +0.00% |
| inv_1 | A | kit | 0.005965 | 0.002728 | 0.002725 | 0.002725 | +0.12% | -0.00% |
| clkinv_8 | !A | extracted | 0.02636 | 0.0004636 | 0.0004378 | 0.0004378 | +5.91% | +0.01% |
| clkinv_8 | !A | kit | 0.0265 | 0.0006052 | 0.0005792 | 0.0005792 | +4.48% | +0.00% |
| clkinv_8 | A | extracted | 0.07136 | 0.03252 | 0.03248 | 0.03248 | +0.12% | +0.00% |
| clkinv_8 | A | kit | 0.07157 | 0.03273 | 0.03269 | 0.03269 | +0.12% | -0.00% |
