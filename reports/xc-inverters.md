# Crowbar share of internal energy: inverters at tt_025C_1v80

Made by `make report` at commit d8cc280.

Each table point of each cell has a rising and a falling output event. Crowbar energy of an edge is VDD * Q_xc, with Q_xc separated from the channel currents (Measurement method, section Separating the cross current). The share of an edge is its crowbar energy over the cycle's internal energy, rise_power plus fall_power at the same slew and load (Measurement method, section Energy of each edge), so the two edges' shares add up to the cycle's crowbar share. The CSV behind this table is build/reports/xc-inverters.csv, the picture build/reports/xc-inverters.png.

| cell | edge | points | crowbar energy fJ (least / median / greatest) | share of cycle (least / median / greatest) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | fall (A:rise) | 144 | -9.8e-08 / 0.0021 / 2.24 | -1.37e-08 / 0.000325 / 0.227 |
| sky130_fd_sc_hd__inv_1 | rise (A:fall) | 144 | -8.14e-08 / 0.000355 / 2.16 | -1.14e-08 / 6.23e-05 / 0.219 |
| sky130_fd_sc_hd__clkinv_8 | fall (A:rise) | 144 | -5.19e-07 / 0.00683 / 18.1 | -9.27e-09 / 0.000164 / 0.237 |
| sky130_fd_sc_hd__clkinv_8 | rise (A:fall) | 144 | -2.73e-07 / 0.00636 / 19.3 | -4.87e-09 / 0.000161 / 0.252 |

Share of the cycle's internal energy, output fall, every point of both cells: 135 points carry no crowbar beyond leakage (Q_xc under 0.001 fC); the other 153:

```
     0 to  0.025  |   87 ############################################################
 0.025 to   0.05  |   19 ###################
  0.05 to  0.075  |   10 ##########
 0.075 to    0.1  |    9 #########
   0.1 to  0.125  |    5 #####
 0.125 to   0.15  |    7 #######
  0.15 to  0.175  |    5 #####
 0.175 to    0.2  |    3 ###
   0.2 to  0.225  |    3 ###
 0.225 to   0.25  |    5 #####
  0.25 to  0.275  |    0 
 0.275 to    0.3  |    0 
```

Share of the cycle's internal energy, output rise, every point of both cells: 146 points carry no crowbar beyond leakage (Q_xc under 0.001 fC); the other 142:

```
     0 to  0.025  |   74 ############################################################
 0.025 to   0.05  |   17 #################
  0.05 to  0.075  |   10 ##########
 0.075 to    0.1  |    9 #########
   0.1 to  0.125  |    7 #######
 0.125 to   0.15  |    5 #####
  0.15 to  0.175  |    7 #######
 0.175 to    0.2  |    4 ####
   0.2 to  0.225  |    4 ####
 0.225 to   0.25  |    3 ###
  0.25 to  0.275  |    2 ##
 0.275 to    0.3  |    0 
```
