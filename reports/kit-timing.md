# Kit timing: UVIX's delays and slews against the kit's tables

Made by `make report` at commit d8cc280, from build/signoff/uvix/models/reference.tt_025C_1v80.csv.

signoff's reference check compares the delay and slew tables of the written library with the kit's tables of the same cell and arc, entry by entry, and judges the median of |error| over all of them (at most 10% for extracted netlists). The error is UVIX's value less the kit's, over the kit's, so a positive error is a slower or longer edge than the kit's. The same 1104 entries are split here by cell and table, signed, because the pooled median can pass while one table lies far off. The bar stays signoff's.

| cell | table | entries | median of abs error | signed median | least | greatest |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | cell_fall | 132 | 6.14% | -6.1% | -13.6% | +4.3% |
| sky130_fd_sc_hd__clkinv_8 | cell_rise | 132 | 6.63% | -6.6% | -16.6% | +1.5% |
| sky130_fd_sc_hd__clkinv_8 | fall_transition | 132 | 7.84% | -7.8% | -18.8% | +3.2% |
| sky130_fd_sc_hd__clkinv_8 | rise_transition | 132 | 9.39% | -9.4% | -20.1% | -0.3% |
| sky130_fd_sc_hd__inv_1 | cell_fall | 144 | 3.43% | -3.4% | -170.5% | +0.8% |
| sky130_fd_sc_hd__inv_1 | cell_rise | 144 | 26.08% | +26.1% | +17.1% | +60.1% |
| sky130_fd_sc_hd__inv_1 | fall_transition | 144 | 3.98% | -1.2% | -6.7% | +6.3% |
| sky130_fd_sc_hd__inv_1 | rise_transition | 144 | 25.69% | +25.7% | +6.3% | +38.9% |
| all cells | all tables | 1104 | 8.30% | -2.6% | -170.5% | +60.1% |

The last row's median of |error| is the figure that signoff judges. Signed error of every entry:

```
      below    -50 % |    6 ######
   -50 to    -45 % |    0 
   -45 to    -40 % |    1 #
   -40 to    -35 % |    2 ##
   -35 to    -30 % |    1 #
   -30 to    -25 % |    1 #
   -25 to    -20 % |    3 ###
   -20 to    -15 % |  109 ############################################################
   -15 to    -10 % |  116 ############################################################
   -10 to     -5 % |  120 ############################################################
    -5 to      0 % |  339 ############################################################
     0 to      5 % |  108 ############################################################
     5 to     10 % |   39 #######################################
    10 to     15 % |   28 ############################
    15 to     20 % |   29 #############################
    20 to     25 % |   48 ################################################
    25 to     30 % |   71 ############################################################
    30 to     35 % |   58 ##########################################################
    35 to     40 % |   12 ############
    40 to     45 % |    5 #####
    45 to     50 % |    3 ###
   at or above     50 % |    5 #####
```

## The kit's own netlist

For each table whose median of |error| is over 10%, the kit's own netlist of the cell (sky130_fd_sc_hd.spice, without parasitics) runs through the same fixture, models and step control as the extracted netlist, at the first, middle and last of the kit's own index_1 and index_2 points (`uvix kit-runs`). The extracted netlist runs at the same points. Where the kit's netlist lies as far from the kit's table as the extracted one, the difference lies between the kit's tables and the models on this machine, not in the extraction or the method.

| cell | table | median of abs error (signoff's entries) | kit netlist against kit table: median (least to greatest) | extracted against kit netlist | at the largest load: kit netlist against kit table | at the largest load: extracted against kit netlist |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | cell_rise | 26.08% | +20.7% (-15.3% to +33.5%) | +5.0% (+0.3% to +44.6%) | +29.2% (+20.7% to +30.1%) | +0.5% (+0.3% to +0.5%) |
| sky130_fd_sc_hd__inv_1 | rise_transition | 25.69% | +17.2% (-22.4% to +29.9%) | +7.7% (+0.5% to +78.9%) | +29.9% (+27.4% to +29.9%) | +0.5% (+0.5% to +0.5%) |

Every run of those cells, every table:

| cell | arc | table | slew ns | load pF | kit table ps | kit netlist ps | extracted ps | kit netlist against kit table | extracted against kit netlist |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 0.01 | 0.0005 | 20.3 | 17.2 | 24.9 | -15.3% | +44.6% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 0.01 | 0.009521 | 72.8 | 86.4 | 93.4 | +18.7% | +8.1% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 0.01 | 0.1813 | 1038.4 | 1351.0 | 1358.0 | +30.1% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 0.1225 | 0.0005 | 54.7 | 54.1 | 68.2 | -1.1% | +26.1% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 0.1225 | 0.009521 | 121.1 | 137.0 | 143.8 | +13.1% | +5.0% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 0.1225 | 0.1813 | 1086.0 | 1403.3 | 1410.2 | +29.2% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 1.5 | 0.0005 | 183.3 | 244.8 | 293.6 | +33.5% | +19.9% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 1.5 | 0.009521 | 431.1 | 546.8 | 565.7 | +26.8% | +3.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 1.5 | 0.1813 | 1696.9 | 2047.8 | 2054.5 | +20.7% | +0.3% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 0.01 | 0.0005 | 14.5 | 11.3 | 20.2 | -22.4% | +78.9% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 0.01 | 0.009521 | 87.7 | 105.9 | 114.8 | +20.8% | +8.4% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 0.01 | 0.1813 | 1468.8 | 1907.5 | 1916.3 | +29.9% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 0.1225 | 0.0005 | 34.5 | 28.7 | 37.5 | -16.7% | +30.4% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 0.1225 | 0.009521 | 91.7 | 107.4 | 115.7 | +17.2% | +7.7% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 0.1225 | 0.1813 | 1467.9 | 1907.5 | 1916.3 | +29.9% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 1.5 | 0.0005 | 152.2 | 134.2 | 167.8 | -11.8% | +25.1% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 1.5 | 0.009521 | 328.0 | 337.9 | 349.4 | +3.0% | +3.4% |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 1.5 | 0.1813 | 1498.3 | 1908.3 | 1917.1 | +27.4% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 0.01 | 0.0005 | 14.4 | 10.3 | 13.7 | -28.5% | +33.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 0.01 | 0.009521 | 45.5 | 40.2 | 43.3 | -11.7% | +7.7% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 0.01 | 0.1813 | 616.8 | 591.9 | 595.0 | -4.0% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 0.1225 | 0.0005 | 34.4 | 21.5 | 32.1 | -37.5% | +49.4% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 0.1225 | 0.009521 | 87.3 | 80.4 | 84.2 | -7.8% | +4.7% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 0.1225 | 0.1813 | 660.9 | 634.7 | 637.8 | -4.0% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 1.5 | 0.0005 | 31.7 | -62.9 | -22.4 | -298.0% | +64.4% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 1.5 | 0.009521 | 227.8 | 171.6 | 185.9 | -24.7% | +8.3% |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 1.5 | 0.1813 | 1201.6 | 1162.8 | 1166.1 | -3.2% | +0.3% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 0.01 | 0.0005 | 7.8 | 4.5 | 8.1 | -42.5% | +80.0% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 0.01 | 0.009521 | 47.7 | 42.6 | 46.2 | -10.8% | +8.4% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 0.01 | 0.1813 | 803.4 | 768.1 | 771.7 | -4.4% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 0.1225 | 0.0005 | 25.3 | 20.1 | 26.1 | -20.5% | +29.9% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 0.1225 | 0.009521 | 59.9 | 57.1 | 59.4 | -4.7% | +4.0% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 0.1225 | 0.1813 | 805.8 | 768.1 | 771.7 | -4.7% | +0.5% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 1.5 | 0.0005 | 137.0 | 118.7 | 142.4 | -13.4% | +20.0% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 1.5 | 0.009521 | 260.9 | 256.6 | 264.2 | -1.7% | +3.0% |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 1.5 | 0.1813 | 924.3 | 897.5 | 899.8 | -2.9% | +0.3% |

The picture of the histogram is build/reports/kit-timing-histogram.png, and the kit runs are build/kit/tt_025C_1v80/sky130_fd_sc_hd__inv_1.csv and build/kit/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.csv.
