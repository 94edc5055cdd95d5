# Timed paths

OpenSTA's arrival at out on the merged library against one ngspice run of the extracted cells
wired as each path of sta/paths (Proof, section Timed paths). Written by `make report-paths` at commit 0a9aefb with OpenSTA 3.1.0; do not edit.

| path | input edge | ramp (ns) | ngspice (ps) | OpenSTA (ps) | error |
|---|---|---:|---:|---:|---:|
| clkinv8_1pf | rise | 0.02 | 664.4 | 664.4 | +0.0% |
| clkinv8_1pf | fall | 0.02 | 635.2 | 635.2 | -0.0% |
| clkinv8_1pf | rise | 0.3 | 770.0 | 770.0 | -0.0% |
| clkinv8_1pf | fall | 0.3 | 765.8 | 765.8 | +0.0% |
| clkinv8_fo4 | rise | 0.02 | 403.3 | 380.6 | -5.6% |
| clkinv8_fo4 | fall | 0.02 | 392.4 | 378.4 | -3.6% |
| clkinv8_fo4 | rise | 0.3 | 503.4 | 490.8 | -2.5% |
| clkinv8_fo4 | fall | 0.3 | 519.8 | 515.4 | -0.9% |
| inv1_100ff | rise | 0.02 | 337.7 | 337.7 | -0.0% |
| inv1_100ff | fall | 0.02 | 764.4 | 764.5 | +0.0% |
| inv1_100ff | rise | 0.3 | 444.6 | 444.6 | -0.0% |
| inv1_100ff | fall | 0.3 | 894.2 | 894.2 | +0.0% |
| inv1_clkinv8 | rise | 0.02 | 248.6 | 267.2 | +7.5% |
| inv1_clkinv8 | fall | 0.02 | 519.8 | 506.1 | -2.6% |
| inv1_clkinv8 | rise | 0.3 | 351.6 | 374.2 | +6.4% |
| inv1_clkinv8 | fall | 0.3 | 648.8 | 635.8 | -2.0% |
| inv1_clkinv8_fanout2 | rise | 0.02 | 412.8 | 445.5 | +7.9% |
| inv1_clkinv8_fanout2 | fall | 0.02 | 916.4 | 858.7 | -6.3% |
| inv1_clkinv8_fanout2 | rise | 0.3 | 520.2 | 556.0 | +6.9% |
| inv1_clkinv8_fanout2 | fall | 0.3 | 1045.6 | 987.9 | -5.5% |
| inv1_fo4 | rise | 0.02 | 359.2 | 350.1 | -2.5% |
| inv1_fo4 | fall | 0.02 | 381.3 | 374.2 | -1.9% |
| inv1_fo4 | rise | 0.3 | 447.2 | 444.4 | -0.6% |
| inv1_fo4 | fall | 0.3 | 509.9 | 510.3 | +0.1% |

| error | edges |
|---|---:|
| below -10% | 0  |
| -10 to -7.5% | 0  |
| -7.5 to -5% | 3 ### |
| -5 to -2.5% | 4 #### |
| -2.5 to 0% | 8 ######## |
| 0 to +2.5% | 5 ##### |
| +2.5 to +5% | 0  |
| +5 to +7.5% | 3 ### |
| +7.5 to +10% | 1 # |
| above +10% | 0  |

24 edges, 0 over the bar of 10%; worst +7.9% (inv1_clkinv8_fanout2 rise 0.02).
