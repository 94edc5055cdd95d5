# Unseen points: written tables against direct ngspice, tt_025C_1v80

Made by `make report` at commit d8cc280.

Each arc, side state and output edge of a cell is run at points that lie off every index grid of the cell's written tables, drawn log-uniform on both axes with a fixed seed. Two of them lie in the last slew interval and two in the last load interval, and the four corners of the table are added. Each point is one direct ngspice run at the convergence test's settings (Measurement method, section Step control), compared with the table read back from the written library and interpolated there. A figure is allowed 5% of the simulated value or 2 fJ for energy, 5% or 2 ps for delay and slew, whichever is larger. The share is the table's error over that allowance, so a share over 1 is a miss. These are the figures that signoff's unseen-point rows judge. The crowbar figure is the model of record's VDD * Q_xc, read from the attributes beside each internal_power group, against the direct run's, on the energy bar.

| cell | output edge | figure | points | misses | worst share | worst point | median share |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | rise | energy | 16 | 0 | 0.439 | corner at 1.5 ns, 0.0005 pF: 78.21 against 79.96 fJ | 0.114 |
| sky130_fd_sc_hd__clkinv_8 | rise | delay | 16 | 0 | 0.356 | drawn at 1.1 ns, 0.06096 pF: 352.29 against 358.68 ps | 0.001 |
| sky130_fd_sc_hd__clkinv_8 | rise | slew | 16 | 0 | 0.328 | drawn at 1.1 ns, 0.06096 pF: 229.41 against 233.23 ps | 0.014 |
| sky130_fd_sc_hd__clkinv_8 | rise | crowbar | 16 | 0 | 0.901 | corner at 1.5 ns, 0.0005 pF: 17.52 against 19.32 fJ | 0.005 |
| sky130_fd_sc_hd__clkinv_8 | fall | energy | 16 | 0 | 0.428 | drawn at 0.1306 ns, 0.08443 pF: -16.32 against -17.18 fJ | 0.163 |
| sky130_fd_sc_hd__clkinv_8 | fall | delay | 16 | 0 | 0.509 | last-slew at 1.112 ns, 0.1154 pF: 323.08 against 331.52 ps | 0.004 |
| sky130_fd_sc_hd__clkinv_8 | fall | slew | 16 | 0 | 0.332 | last-slew at 1.112 ns, 0.1154 pF: 291.41 against 296.33 ps | 0.007 |
| sky130_fd_sc_hd__clkinv_8 | fall | crowbar | 16 | 0 | 0.595 | corner at 1.5 ns, 0.0005 pF: 16.92 against 18.11 fJ | 0.002 |
| sky130_fd_sc_hd__inv_1 | rise | energy | 16 | 0 | 0.068 | corner at 1.5 ns, 0.0005 pF: 8.66 against 8.80 fJ | 0.025 |
| sky130_fd_sc_hd__inv_1 | rise | delay | 16 | 0 | 0.209 | last-slew at 1.125 ns, 0.0435 pF: 853.00 against 862.02 ps | 0.002 |
| sky130_fd_sc_hd__inv_1 | rise | slew | 16 | 0 | 0.205 | last-slew at 1.125 ns, 0.0435 pF: 568.41 against 562.65 ps | 0.075 |
| sky130_fd_sc_hd__inv_1 | rise | crowbar | 16 | 0 | 0.073 | corner at 1.5 ns, 0.0005 pF: 2.01 against 2.16 fJ | 0.002 |
| sky130_fd_sc_hd__inv_1 | fall | energy | 16 | 0 | 0.079 | corner at 0.01 ns, 0.0005 pF: -0.42 against -0.57 fJ | 0.014 |
| sky130_fd_sc_hd__inv_1 | fall | delay | 16 | 0 | 0.575 | last-slew at 1.139 ns, 0.002584 pF: 58.72 against 60.46 ps | 0.003 |
| sky130_fd_sc_hd__inv_1 | fall | slew | 16 | 0 | 0.120 | last-slew at 1.139 ns, 0.002584 pF: 151.20 against 152.12 ps | 0.012 |
| sky130_fd_sc_hd__inv_1 | fall | crowbar | 16 | 0 | 0.018 | corner at 1.5 ns, 0.0005 pF: 2.20 against 2.24 fJ | 0.000 |

The 256 comparisons (64 energy, 64 delay, 64 slew, 64 crowbar) hold no miss. The histograms give each figure's share over every cell and edge, and a point past 1 is a miss.

Energy, 64 points:

```
     0 to    0.1  |   46 ##############################################
   0.1 to    0.2  |    8 ########
   0.2 to    0.3  |    5 #####
   0.3 to    0.4  |    1 #
   0.4 to    0.5  |    4 ####
   0.5 to    0.6  |    0 
   0.6 to    0.7  |    0 
   0.7 to    0.8  |    0 
   0.8 to    0.9  |    0 
   0.9 to      1  |    0 
     1 to    1.1  |    0 
   1.1 to    1.2  |    0 
   1.2 to    1.3  |    0 
   1.3 to    1.4  |    0 
   1.4 to    1.5  |    0 
```

Delay, 64 points:

```
     0 to    0.1  |   52 ####################################################
   0.1 to    0.2  |    5 #####
   0.2 to    0.3  |    3 ###
   0.3 to    0.4  |    2 ##
   0.4 to    0.5  |    0 
   0.5 to    0.6  |    2 ##
   0.6 to    0.7  |    0 
   0.7 to    0.8  |    0 
   0.8 to    0.9  |    0 
   0.9 to      1  |    0 
     1 to    1.1  |    0 
   1.1 to    1.2  |    0 
   1.2 to    1.3  |    0 
   1.3 to    1.4  |    0 
   1.4 to    1.5  |    0 
```

Slew, 64 points:

```
     0 to    0.1  |   47 ###############################################
   0.1 to    0.2  |   11 ###########
   0.2 to    0.3  |    3 ###
   0.3 to    0.4  |    3 ###
   0.4 to    0.5  |    0 
   0.5 to    0.6  |    0 
   0.6 to    0.7  |    0 
   0.7 to    0.8  |    0 
   0.8 to    0.9  |    0 
   0.9 to      1  |    0 
     1 to    1.1  |    0 
   1.1 to    1.2  |    0 
   1.2 to    1.3  |    0 
   1.3 to    1.4  |    0 
   1.4 to    1.5  |    0 
```

No point misses.

The CSVs behind this report are build/bench/tt_025C_1v80/sky130_fd_sc_hd__inv_1.csv and build/bench/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.csv, the picture build/reports/unseen-histogram.png.
