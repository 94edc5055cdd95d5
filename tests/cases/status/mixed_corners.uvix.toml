# UVIX sign-off: the merged library at each written corner, against fresh ngspice runs on the very
# netlists that UVIX characterised (Magic's extraction, build/extracted).
include = "signoff/uvix.limits.toml"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/tt_025C_1v80/uvix_sky130_fd_sc_hd__tt_025C_1v80.lib"]

[[corner]]
name = "ss_n40C_1v60"
process = "ss"
vdd = 1.6
temp = -40
lib = ["build/lib/ss_n40C_1v60/uvix_sky130_fd_sc_hd__ss_n40C_1v60.lib"]

# The committed per-cell files against the ones this run built (`make lib` copies them).
[[rebuilt]]
committed = "lib/tt_025C_1v80/*.lib"
built = "build/lib/tt_025C_1v80/cells/*.lib"

[library]
# Generated from lib/status.tsv by signoff/from-status.
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_8"]
netlist = "build/extracted/{cell}.spice"

# Planted faults: each patch is applied to a copy of the project, whose build remakes what it touches.
[[fault]]
name = "supply_side_sign"
patch = "tests/faults/supply_side_sign.patch"
build = "make tool"
command = "cd build/cmake && ctest -R SecondSimulation --output-on-failure"
says = "second simulation disagrees"

[[fault]]
name = "slew_thresholds_10_90"
patch = "tests/faults/slew_thresholds_10_90.patch"
# inv_1 is characterised again; clkinv_8's measurement is kept as it is (make -o).
build = "make -o build/measure/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.json all"
fails = "arcs"

[[fault]]
name = "plots_kept"
patch = "tests/faults/plots_kept.patch"
build = "make tool"
command = "cd build/cmake && ctest -R Worker --output-on-failure"
says = "with its points"

[[fault]]
name = "writer_unquoted"
patch = "tests/faults/writer_unquoted.patch"
build = "make tool"
command = "make roundtrip"
says = "files differ"

[[fault]]
name = "step_follows_window"
patch = "tests/faults/step_follows_window.patch"
build = "make"
command = "cd build/cmake && ctest -R StepControl --output-on-failure"
says = "did not converge"
