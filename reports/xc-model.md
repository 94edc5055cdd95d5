# Cross-current model: the reference's form as the baseline, tt_025C_1v80

Made by `make report` at commit ce785f1.

The baseline is the reference's form fitted exactly as written, one coefficient set for each output edge, by least squares on the crowbar charge of sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__clkinv_8 over every point of their tables:

    Ceff_xc(s, L) = Ceff_nom + DS * M_slew * (s - s_nom) - (K1 * s^2 + K2 * s + K0) * (L - L_nom)

Ceff_xc is Q_xc / VDD, with Q_xc separated stage by stage (Measurement method, section Stages). DS is each arc edge's drive strength relative to inv_1, the ratio of the delay slopes of the two drive runs; s_nom = 1.2 ns and L_nom = DS * 3 fF, and Ceff_nom is the crowbar of the cell's own nominal run there (Measurement method, section Nominal runs). The fit never saw cross-current data of every cell but sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__clkinv_8, the points of the unseen-point bench and every corner but tt_025C_1v80. It is the baseline that the model of record must beat; the written tables stay measured.

| output edge | M_slew fF/ns | K1 1/ns^2 | K2 1/ns | K0 | residual RMS fF | samples |
|---|---|---|---|---|---|---|
| rise | 0.7824 | -0.0002941 | 0.002769 | -0.0001928 | 0.5003 | 288 |
| fall | 0.9294 | -0.0002618 | 0.002558 | -9.976e-05 | 0.5819 | 288 |

Each cell gives the baseline three numbers an arc edge from its own nominal runs, against the reference's one nominal value: DS, L_nom (from DS) and Ceff_nom.

| cell | event | output edge | DS | L_nom fF | Ceff_nom fF |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A:fall | rise | 3.93 | 11.79 | 3.524 |
| sky130_fd_sc_hd__clkinv_8 | A:rise | fall | 3.036 | 9.107 | 3.346 |
| sky130_fd_sc_hd__inv_1 | A:fall | rise | 1 | 3 | 0.3763 |
| sky130_fd_sc_hd__inv_1 | A:rise | fall | 1 | 3 | 0.3704 |

A point's crowbar error is VDD times the modelled less the simulated Q_xc. It is judged against 5% of the simulated crowbar energy or 2 fJ (crowbar), and against the same share of the event's internal energy with the modelled crowbar in place of the simulated one (total), whichever is larger; a share over 1 misses. The ratio is the sum of modelled over the sum of simulated Q_xc over the points whose simulated Q_xc is 0.5 fC or more, with no floor. The unseen points are the unseen-point bench's own, drawn off every grid with its fixed seed and run at the convergence test's settings; the grid is the training set itself.

| set | cell | output edge | points | crowbar misses | worst crowbar share | total misses | worst total share | ratio (points) |
|---|---|---|---|---|---|---|---|---|
| unseen | sky130_fd_sc_hd__clkinv_8 | rise | 16 | 6 | 3.10 | 5 | 1.90 | 0.951 (7) |
| unseen | sky130_fd_sc_hd__clkinv_8 | fall | 16 | 4 | 2.77 | 4 | 2.77 | 1.270 (4) |
| unseen | sky130_fd_sc_hd__inv_1 | rise | 16 | 0 | 0.90 | 0 | 0.90 | 0.902 (2) |
| unseen | sky130_fd_sc_hd__inv_1 | fall | 16 | 9 | 1.19 | 9 | 1.19 | 0.929 (2) |
| grid | sky130_fd_sc_hd__clkinv_8 | rise | 144 | 27 | 3.36 | 14 | 2.06 | 1.170 (36) |
| grid | sky130_fd_sc_hd__clkinv_8 | fall | 144 | 30 | 3.30 | 30 | 3.30 | 1.271 (35) |
| grid | sky130_fd_sc_hd__inv_1 | rise | 144 | 0 | 0.90 | 0 | 0.90 | 1.072 (11) |
| grid | sky130_fd_sc_hd__inv_1 | fall | 144 | 74 | 1.19 | 74 | 1.19 | 1.043 (10) |

Unseen points, output rise, both cells: 6 of 32 miss on the crowbar and 5 on the total. Share of the allowance, crowbar:

```
     0 to    0.2  |    7 #######
   0.2 to    0.4  |    6 ######
   0.4 to    0.6  |    6 ######
   0.6 to    0.8  |    3 ###
   0.8 to      1  |    4 ####
     1 to    1.2  |    0 
   1.2 to    1.4  |    1 #
   1.4 to    1.6  |    0 
   1.6 to    1.8  |    0 
   1.8 to      2  |    1 #
     2 to    2.2  |    1 #
   2.2 to    2.4  |    2 ##
   2.4 to    2.6  |    0 
   2.6 to    2.8  |    0 
   2.8 to      3  |    0 
   at or above      3  |    1 #
```

Total:

```
     0 to    0.2  |   10 ##########
   0.2 to    0.4  |    7 #######
   0.4 to    0.6  |    3 ###
   0.6 to    0.8  |    3 ###
   0.8 to      1  |    4 ####
     1 to    1.2  |    3 ###
   1.2 to    1.4  |    1 #
   1.4 to    1.6  |    0 
   1.6 to    1.8  |    0 
   1.8 to      2  |    1 #
     2 to    2.2  |    0 
   2.2 to    2.4  |    0 
   2.4 to    2.6  |    0 
   2.6 to    2.8  |    0 
   2.8 to      3  |    0 
```

Unseen points, output fall, both cells: 13 of 32 miss on the crowbar and 13 on the total. Share of the allowance, crowbar:

```
     0 to    0.2  |    9 #########
   0.2 to    0.4  |    3 ###
   0.4 to    0.6  |    4 ####
   0.6 to    0.8  |    0 
   0.8 to      1  |    3 ###
     1 to    1.2  |    9 #########
   1.2 to    1.4  |    0 
   1.4 to    1.6  |    0 
   1.6 to    1.8  |    0 
   1.8 to      2  |    0 
     2 to    2.2  |    0 
   2.2 to    2.4  |    2 ##
   2.4 to    2.6  |    0 
   2.6 to    2.8  |    2 ##
   2.8 to      3  |    0 
```

Total:

```
     0 to    0.2  |    9 #########
   0.2 to    0.4  |    3 ###
   0.4 to    0.6  |    4 ####
   0.6 to    0.8  |    0 
   0.8 to      1  |    3 ###
     1 to    1.2  |    9 #########
   1.2 to    1.4  |    0 
   1.4 to    1.6  |    0 
   1.6 to    1.8  |    0 
   1.8 to      2  |    0 
     2 to    2.2  |    0 
   2.2 to    2.4  |    2 ##
   2.4 to    2.6  |    0 
   2.6 to    2.8  |    2 ##
   2.8 to      3  |    0 
```

The CSV behind this report is build/reports/xc-model.csv (both sets, every point), the picture build/reports/xc-model-histogram.png.
