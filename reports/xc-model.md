# Cross-current model: the model of record beside the baseline, tt_025C_1v80

Made by `make report` at commit d8cc280.

The model of record gives each event (arc, side state and output edge) of a cell its internal energy as

    E = VDD * (Q_state + Q_xc - Q_m)

Q_state moves by about 2% over a table (design review S1), so it is one number an event, taken from the cell's nominal run (Measurement method, section Separating the cross current). The crowbar Q_xc is filed by channel-connected stage. Each stage gives amplitude * exp(shape(s_in, L / DS, ln lambda)), where the shape is the inverters' for the stage's own output edge, s_in is the stage's input slew and lambda shifts the load, held to |ln lambda| <= 2. The amplitude and the shift come from the cell's nominal and slow runs (Measurement method, section Nominal runs). A stage that does not drive the pin is read at 3 fF a unit of DS. The Miller return Q_m is taken for the event as a whole. The cell's own runs at 12.5 ps, 0.2 ns and 1.2 ns, all at 3 fF * DS, give its slew profile, the inverters' Miller shape carries that to other loads, and the fast run at 25 fF * DS gives a floor:

    Q_m = floor + (profile(s) - floor) * shape_m(s, L) / shape_m(s, 3 fF * DS)

Each shape is ln Q as a polynomial in u = ln(s / 1 ns) and w = ln(L / (DS * lambda) / 1 fF + offset), one for each contributor and output edge (Cross-current model, section Model of record). A contributor that comes out below zero is taken as zero in E, as in the written tables.

The baseline is the reference's form, one coefficient set for each output edge, fitted by least squares on the crowbar of the same two inverters:

    Ceff_xc(s, L) = Ceff_nom + DS * M_slew * (s - s_nom) - (K1 * s^2 + K2 * s + K0) * (L - L_nom)

| output edge | M_slew fF/ns | K1 1/ns^2 | K2 1/ns | K0 | residual RMS fF | samples |
|---|---|---|---|---|---|---|
| rise | 0.7824 | -0.0002941 | 0.002769 | -0.0001928 | 0.5003 | 288 |
| fall | 0.9294 | -0.0002618 | 0.002558 | -9.976e-05 | 0.5819 | 288 |

## The choice of form and DS

Each candidate form and DS choice is fitted on one inverter's grid, calibrated on the other inverter's nominal runs and judged over that other inverter's grid, in both directions, at the points that hold at least 5% of their table's greatest charge. A candidate's score is the greatest p90 of |modelled / simulated - 1| over both directions and both output edges. DS and the crowbar form are chosen together on the crowbar score, then the Miller form with that DS, and of candidates that tie the earlier in the table is taken. The record's shapes are then fitted on both inverters' grids (sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__inv_1). No cell's grid data enters another cell's amplitudes, which come from its nominal runs alone, and the unseen points were never in any fit.

| form | DS choice | crowbar score | Miller score | chosen |
|---|---|---|---|---|
| u2 w2 t3, offset 1 fF | output_edge | 20.8% | 63.4% |  |
| u2 w2 t3, offset 3 fF | output_edge | 20.5% | 49.1% |  |
| u3 w2 t3, offset 1 fF | output_edge | 20.2% | 64.6% |  |
| u3 w2 t3, offset 3 fF | output_edge | 18.3% | 50.0% |  |
| u3 w3 t4, offset 1 fF | output_edge | 17.7% | 33.6% | crowbar |
| u3 w3 t4, offset 3 fF | output_edge | 18.3% | 32.9% | Miller |
| u2 w2 t3, offset 1 fF | weaker_network | 20.8% | 63.4% |  |
| u2 w2 t3, offset 3 fF | weaker_network | 20.5% | 49.1% |  |
| u3 w2 t3, offset 1 fF | weaker_network | 20.2% | 64.6% |  |
| u3 w2 t3, offset 3 fF | weaker_network | 18.3% | 50.0% |  |
| u3 w3 t4, offset 1 fF | weaker_network | 17.7% | 33.6% |  |
| u3 w3 t4, offset 3 fF | weaker_network | 18.3% | 32.9% |  |
| u2 w2 t3, offset 1 fF | geometric_mean | 20.8% | 63.4% |  |
| u2 w2 t3, offset 3 fF | geometric_mean | 20.5% | 49.1% |  |
| u3 w2 t3, offset 1 fF | geometric_mean | 20.2% | 64.6% |  |
| u3 w2 t3, offset 3 fF | geometric_mean | 18.3% | 50.0% |  |
| u3 w3 t4, offset 1 fF | geometric_mean | 17.7% | 33.6% |  |
| u3 w3 t4, offset 3 fF | geometric_mean | 18.3% | 32.9% |  |

The chosen forms, a row for each direction and output edge:

| contributor | fitted on → predicted | event | output edge | points | median | p90 | worst |
|---|---|---|---|---|---|---|---|
| crowbar (u3 w3 t4, offset 1 fF) | sky130_fd_sc_hd__clkinv_8 → sky130_fd_sc_hd__inv_1 | A:fall | rise | 35 | 1.5% | 7.6% | 10.4% |
| crowbar (u3 w3 t4, offset 1 fF) | sky130_fd_sc_hd__clkinv_8 → sky130_fd_sc_hd__inv_1 | A:rise | fall | 36 | 3.4% | 11.1% | 16.8% |
| crowbar (u3 w3 t4, offset 1 fF) | sky130_fd_sc_hd__inv_1 → sky130_fd_sc_hd__clkinv_8 | A:fall | rise | 36 | 2.0% | 3.6% | 18.7% |
| crowbar (u3 w3 t4, offset 1 fF) | sky130_fd_sc_hd__inv_1 → sky130_fd_sc_hd__clkinv_8 | A:rise | fall | 35 | 2.7% | 17.7% | 20.2% |
| Miller (u3 w3 t4, offset 3 fF) | sky130_fd_sc_hd__clkinv_8 → sky130_fd_sc_hd__inv_1 | A:fall | rise | 136 | 3.4% | 14.2% | 17.9% |
| Miller (u3 w3 t4, offset 3 fF) | sky130_fd_sc_hd__clkinv_8 → sky130_fd_sc_hd__inv_1 | A:rise | fall | 123 | 4.2% | 32.9% | 44.2% |
| Miller (u3 w3 t4, offset 3 fF) | sky130_fd_sc_hd__inv_1 → sky130_fd_sc_hd__clkinv_8 | A:fall | rise | 131 | 4.0% | 15.5% | 23.6% |
| Miller (u3 w3 t4, offset 3 fF) | sky130_fd_sc_hd__inv_1 → sky130_fd_sc_hd__clkinv_8 | A:rise | fall | 129 | 5.4% | 20.2% | 29.4% |

## Numbers each cell gives the model

For each event the model of record takes from the cell's own nominal runs Q_state (one number), an amplitude and a load shift for each stage (two), and for a stage that does not see the pin's input its input slew at the three profile runs (three). The Miller return takes the profile (three), the floor and its load shift (two), and the event has its DS (one). The baseline takes Ceff_nom and DS, and L_nom = DS * 3 fF follows from DS. Everything else is the inverters' shapes and coefficients.

| cell | event | output edge | stages | model of record | baseline | DS | Q_state fC | ln lambda, crowbar | ln lambda, Miller | Ceff_nom fF |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A:rise | fall | 1 | 9 | 2 | 3.036 | -5.7061 | 0.540 | 0.476 | 3.346 |
| sky130_fd_sc_hd__clkinv_8 | A:fall | rise | 1 | 9 | 2 | 3.93 | 37.0748 | 0.380 | -0.151 | 3.524 |
| sky130_fd_sc_hd__inv_1 | A:rise | fall | 1 | 9 | 2 | 1 | -0.1464 | -0.365 | -0.200 | 0.3704 |
| sky130_fd_sc_hd__inv_1 | A:fall | rise | 1 | 9 | 2 | 1 | 4.1366 | -0.080 | -0.290 | 0.3763 |

No load shift sits at the bound.

## Against direct ngspice

Each point's modelled figure is compared with the direct run's on the energy bar, 5% of the simulated value or 2 fJ, whichever is larger, and a share of that allowance over 1 misses. The crowbar is VDD * Q_xc, the Miller return VDD * Q_m and the total the internal energy E with both contributors modelled. The baseline models the crowbar alone, so its total puts its crowbar in place of the simulated one. The model of record is read from the record at each run's own slew and load. The unseen points are the unseen-point bench's own, drawn off every grid with a fixed seed and run at the convergence test's settings (Proof, section Unseen points). The grid is the inverters' training grid, on which the shapes were fitted. Each entry gives the misses and, in parentheses, the worst share.

| set | cell | output edge | points | crowbar | Miller | total | baseline crowbar | baseline total |
|---|---|---|---|---|---|---|---|---|
| unseen | sky130_fd_sc_hd__clkinv_8 | rise | 16 | 0 (0.901) | 0 (0.286) | 0 (0.441) | 6 (3.105) | 5 (1.905) |
| unseen | sky130_fd_sc_hd__clkinv_8 | fall | 16 | 0 (0.595) | 0 (0.611) | 0 (0.423) | 4 (2.769) | 4 (2.769) |
| unseen | sky130_fd_sc_hd__inv_1 | rise | 16 | 0 (0.073) | 0 (0.025) | 0 (0.068) | 0 (0.899) | 0 (0.899) |
| unseen | sky130_fd_sc_hd__inv_1 | fall | 16 | 0 (0.018) | 0 (0.079) | 0 (0.079) | 9 (1.192) | 9 (1.192) |
| grid | sky130_fd_sc_hd__clkinv_8 | rise | 144 | 0 (0.908) | 0 (0.367) | 0 (0.441) | 27 (3.361) | 14 (2.063) |
| grid | sky130_fd_sc_hd__clkinv_8 | fall | 144 | 0 (0.599) | 0 (0.743) | 0 (0.832) | 30 (3.304) | 30 (3.304) |
| grid | sky130_fd_sc_hd__inv_1 | rise | 144 | 0 (0.075) | 0 (0.034) | 0 (0.069) | 0 (0.899) | 0 (0.899) |
| grid | sky130_fd_sc_hd__inv_1 | fall | 144 | 0 (0.025) | 0 (0.079) | 0 (0.079) | 74 (1.192) | 74 (1.192) |

At the 64 unseen points the model of record holds no miss.

Model of record, crowbar, output rise, unseen points of both cells (32), share of the allowance:

```
     0 to    0.2  |   29 #############################
   0.2 to    0.4  |    0 
   0.4 to    0.6  |    0 
   0.6 to    0.8  |    1 #
   0.8 to      1  |    2 ##
     1 to    1.2  |    0 
```

Model of record, Miller return, output rise, unseen points of both cells (32), share of the allowance:

```
     0 to    0.2  |   29 #############################
   0.2 to    0.4  |    3 ###
   0.4 to    0.6  |    0 
   0.6 to    0.8  |    0 
   0.8 to      1  |    0 
     1 to    1.2  |    0 
```

Model of record, total, output rise, unseen points of both cells (32), share of the allowance:

```
     0 to    0.2  |   29 #############################
   0.2 to    0.4  |    1 #
   0.4 to    0.6  |    2 ##
   0.6 to    0.8  |    0 
   0.8 to      1  |    0 
     1 to    1.2  |    0 
```

Model of record, crowbar, output fall, unseen points of both cells (32), share of the allowance:

```
     0 to    0.2  |   31 ###############################
   0.2 to    0.4  |    0 
   0.4 to    0.6  |    1 #
   0.6 to    0.8  |    0 
   0.8 to      1  |    0 
     1 to    1.2  |    0 
```

Model of record, Miller return, output fall, unseen points of both cells (32), share of the allowance:

```
     0 to    0.2  |   25 #########################
   0.2 to    0.4  |    5 #####
   0.4 to    0.6  |    1 #
   0.6 to    0.8  |    1 #
   0.8 to      1  |    0 
     1 to    1.2  |    0 
```

Model of record, total, output fall, unseen points of both cells (32), share of the allowance:

```
     0 to    0.2  |   26 ##########################
   0.2 to    0.4  |    5 #####
   0.4 to    0.6  |    1 #
   0.6 to    0.8  |    0 
   0.8 to      1  |    0 
     1 to    1.2  |    0 
```

## The bench's figures

The ratio gates hold the model to the peak of each contributor, where the 2 fJ floor cannot hide a wrong model. Each gate's points lie around the greatest entry of the event's measured table, and the sum of modelled over the sum of simulated charge there must lie within 0.8 and 1.25. A gate whose table's greatest charge is under 0.5 fC does not apply (Proof, section Ratio gates).

| cell | arc | output edge | contributor | status | ratio | table greatest fC | set greatest fC | points |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y | rise | crowbar | pass | 0.878 | 10.740 | 9.158 | 3 |
| sky130_fd_sc_hd__clkinv_8 | A->Y | rise | Miller | pass | 1.000 | 4.443 | 4.449 | 3 |
| sky130_fd_sc_hd__clkinv_8 | A->Y | fall | crowbar | pass | 0.925 | 10.067 | 8.516 | 3 |
| sky130_fd_sc_hd__clkinv_8 | A->Y | fall | Miller | pass | 0.991 | 7.012 | 6.998 | 3 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise | crowbar | pass | 0.925 | 1.200 | 1.011 | 3 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise | Miller | pass | 1.002 | 0.561 | 0.558 | 3 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | crowbar | pass | 0.973 | 1.245 | 1.048 | 3 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | Miller | pass | 0.939 | 0.549 | 0.547 | 3 |

The 8 gates hold no miss.

The crowbar figure is the model's VDD * Q_xc, read back from the attributes beside each internal_power group of the written library, against the direct run's at the unseen points, on the energy bar (Proof, section Model of record).

| cell | output edge | points | misses | worst share | worst point |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | rise | 16 | 0 | 0.901 | A->Y, corner at 1.5 ns, 0.0005 pF: 17.517 against 19.319 fJ |
| sky130_fd_sc_hd__clkinv_8 | fall | 16 | 0 | 0.595 | A->Y, corner at 1.5 ns, 0.0005 pF: 16.923 against 18.112 fJ |
| sky130_fd_sc_hd__inv_1 | rise | 16 | 0 | 0.073 | A->Y, corner at 1.5 ns, 0.0005 pF: 2.010 against 2.157 fJ |
| sky130_fd_sc_hd__inv_1 | fall | 16 | 0 | 0.018 | A->Y, corner at 1.5 ns, 0.0005 pF: 2.204 against 2.239 fJ |

The 64 crowbar comparisons hold no miss.

## Crowbar and Miller return in the internal energy

Over every point of each cell's grid, a contributor's share of the gross internal charge is Q_c / (|Q_state| + |Q_xc| + |Q_m|), with Q_c its own charge and its sign kept, from the measurement records.

| cell | output edge | points | crowbar median | crowbar greatest | Miller median | Miller greatest |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | rise | 144 | 0.0% | 21.0% | 7.3% | 10.7% |
| sky130_fd_sc_hd__clkinv_8 | fall | 144 | 0.0% | 45.7% | 38.8% | 54.8% |
| sky130_fd_sc_hd__inv_1 | rise | 144 | 0.0% | 20.8% | 8.2% | 11.9% |
| sky130_fd_sc_hd__inv_1 | fall | 144 | 0.3% | 65.5% | 49.3% | 77.2% |

Crowbar share, output rise, every cell: 146 grid points carry no crowbar beyond leakage (|Q_xc| under 0.001 fC), and the other 142 hold:

```
     0 to    0.1  |  118 ############################################################
   0.1 to    0.2  |   19 ###################
   0.2 to    0.3  |    5 #####
   0.3 to    0.4  |    0 
   0.4 to    0.5  |    0 
   0.5 to    0.6  |    0 
   0.6 to    0.7  |    0 
```

Crowbar share, output fall, every cell: 135 grid points carry no crowbar beyond leakage (|Q_xc| under 0.001 fC), and the other 153 hold:

```
     0 to    0.1  |   93 ############################################################
   0.1 to    0.2  |   19 ###################
   0.2 to    0.3  |   17 #################
   0.3 to    0.4  |    7 #######
   0.4 to    0.5  |   11 ###########
   0.5 to    0.6  |    2 ##
   0.6 to    0.7  |    4 ####
```

The CSV behind this report is build/reports/xc-model.csv (every point, both models), and the picture build/reports/xc-model-histogram.png holds the unseen points' histograms beside the baseline's and the crowbar share over the grid.
