# Step control: the table's figures against converged runs

The largest time step of every run is the slower of the input ramp and the output's full edge over
100, at gear and reltol 1e-5 (Measurement method, section Step control). The first landing took a
fiftieth of the window at reltol 1e-4. The figures below come from commit 51017ab, except the
columns "first landing", which are the table entries written at commit 569c092.

## The design review's points (S2), output rising

"deep" is the same event at trapezoidal integration, reltol 1e-6 and a largest step of the slower
edge over 2000 (1.25 ps), a setting no table or test uses.

| cell, A falling | figure | first landing | now | deep | first landing off deep | now off deep |
|---|---|---|---|---|---|---|
| inv_1, 1.5 ns, 0.14 pF | internal energy (fJ) | 6.722 | 7.019 | 7.032 | -4.4% | -0.18% |
| | output slew (ps) | 1498.75 | 1496.73 | 1496.46 | +2.29 ps | +0.26 ps |
| | delay (ps) | 1752.26 | 1751.07 | 1751.08 | +1.18 ps | -0.01 ps |
| clkinv_8, 0.9512 ns, 1.67 pF | internal energy (fJ) | 63.164 | 64.394 | 64.542 | -2.1% | -0.23% |
| | output slew (ps) | 1470.81 | 1468.50 | 1468.35 | +2.46 ps | +0.15 ps |
| | delay (ps) | 1482.84 | 1481.61 | 1481.61 | +1.23 ps | 0.00 ps |

The "now" and "deep" columns are `uvix point ... --input A --edge fall --slew S --load L
--edge-guess E` on build/extracted, the deep one with `--method trap --reltol 1e-6 --edge-steps 2000`.
clkinv_8's largest table load moved from 1.67 to 1.69 pF with the new step control, because its
slowest output edge now measures about 2 ps shorter and the sizing reaches max_transition at a
larger load. Its "now" figure is therefore a direct run at 1.67 pF, not a table entry. inv_1's "now" equals its table entry.

## Convergence test

`cd build/cmake && ctest -R StepControl` (`StepControl.TableCornersConvergeAtTighterSettings`) runs
20 events again at a tenth of the reltol and a quarter of the step: the four table corners of each
inverter and the next-slowest slew at the largest load, both input edges. Each figure must lie
within 0.5% of the converged one or 0.5 ps (delay, slew), 0.1 fJ (internal energy) or
0.1 fJ / VDD (Q_xc), whichever is larger. All 80 pass; the test took 21.6 s. The table and
histogram are printed by `reports/step-control.sh` from build/reports/step-control.tsv, which the
test writes.

| figure | worst share of its allowance | at |
|---|---|---|
| delay | 0.017 | sky130_fd_sc_hd__clkinv_8 A rise slew 1.5 ns load 0.0005 pF |
| transition | 0.147 | sky130_fd_sc_hd__inv_1 A rise slew 1.5 ns load 0.0005 pF |
| energy | 0.465 | sky130_fd_sc_hd__clkinv_8 A fall slew 1.5 ns load 1.69 pF |
| q_xc | 0.139 | sky130_fd_sc_hd__clkinv_8 A fall slew 1.5 ns load 0.0005 pF |

80 figures, share of the allowance:

```
  0.0 to 0.1  |   70 ###################################
  0.1 to 0.2  |    7 ####
  0.2 to 0.3  |    1 #
  0.3 to 0.4  |    1 #
  0.4 to 0.5  |    1 #
  0.5 to 0.6  |    0 
  0.6 to 0.7  |    0 
  0.7 to 0.8  |    0 
  0.8 to 0.9  |    0 
  0.9 to 1.0  |    0 
1.0 and more  |    0 
```

The planted fault tests/faults/step_follows_window.patch restores the first landing's step
control, and signoff's faults check catches it (faults 5 of 5 in `bash .ci/run` on a clean clone
of commit f478829). On a copy of the tree with the patch applied, `make` and the test, the test failed
at four points, inv_1 and clkinv_8 with A falling at 0.9512 and 1.5 ns into the largest load, the
energy up to 3.1 times its allowance. Each of the fault's two parts alone stayed within the bar: the
window-based step at reltol 1e-5 reached 0.90 of the energy allowance, and reltol 1e-4 with the new
step 0.99. These copies were of the working tree just before commit 51017ab, whose tables are
identical to it. reltol 1e-5 was chosen for that margin.

## Cost

| | first landing (569c092) | now (51017ab) |
|---|---|---|
| ngspice runs, inv_1 and clkinv_8 | 309 + 318 | 312 + 324 |
| `make -j 2` after `rm -rf build/cache build/measure build/run`, three runs | 24.8 to 31.0 s | 40.6 to 49.9 s |
| `make -j 2` after `rm -rf build`, one run (tool build included) | 1 min 59 s | 2 min 6 s |

The extra runs are points whose guessed output edge came out over 1.25 times too long and ran
again with the measured one.
