# UVIX

Separates, models and rewrites cross-current (crowbar) power for sky130_fd_sc_hd cells extracted
from layout with Magic. UVIX is a C++17 library and the `uvix` tool. Its output is Liberty that
OpenSTA and Yosys read, and every number in it comes from UVIX's own ngspice runs on the
extracted netlists: no table is copied from a shipped library.

## Set-up

    make          # the library at the typical corner: build/lib/tt_025C_1v80/uvix_sky130_fd_sc_hd__tt_025C_1v80.lib
    make test     # builds, runs the unit tests, the flow and `signoff run signoff/uvix.toml`

`.ci/run` installs what these need from Debian's packages (flex, bison, CMake, g++, Eigen 3,
GoogleTest, nlohmann-json, OpenSSL's libcrypto, gnuplot) and runs `make test` with an empty HOME.

## Tools the project needs

Installed on the machine image and used where they lie, never copied into the repository:
ngspice 45 with libngspice and sharedspice.h, Magic, OpenSTA (`sta`), Yosys, the sky130A kit in
`$PDK_ROOT` (default /opt/pdk), and **`signoff`**, the project's sign-off. `signoff run` ends with
one verdict line; only **SIGNOFF PASS** is signed off. What is not built or not met yet stands in
`signoff/pending`, one row each with its reason, and CI prints it.

## The flow

Each arrow is a make rule, each box a file:

    kit .mag          --extract/extract.tcl (Magic)-->  build/extracted/CELL.spice, CELL.bbox
    kit Liberty header --uvix header-->  build/header/CORNER.json   thresholds, derate, units, conditions
    kit Liberty cell   --uvix arcs---->  build/arcs/CELL.json       pins, function, arcs, side states; no numbers
    all three          --uvix characterize (libngspice, decks/cell.sp, build/cache)-->  build/measure/CORNER/CELL.json
    measurement        --uvix write-->   lib/CORNER/CELL.lib        one file a cell, committed
    header facts       --uvix write-header-->  lib/CORNER/header.lib
    lib/CORNER/*.lib   --uvix merge-->   build/lib/CORNER/uvix_sky130_fd_sc_hd__CORNER.lib
    merged library     --signoff run signoff/uvix.toml

`make report` writes reports/xc-inverters.md (with its CSV and picture in build/reports).
`uvix --help` lists every subcommand. Input that cannot be read stops with file:line:col and exit
status 2; a failed point prints the cell, the point and the reason, and the cell is not written.

## Folders

| folder | holds |
|---|---|
| src/liberty | flex lexer, bison grammar, ordered syntax tree, writer, semantic compare, header facts |
| src/spice | libngspice session (dlopen), deck templates, extracted-netlist reader, the result cache |
| src/measure | crossings, delay and slew, window integrals, cross-current separation and its balance |
| src/characterize | arcs and side states from `function`, the run plan and its worker, the Liberty writer |
| src/cli | the `uvix` tool and its reports |
| decks | SPICE deck templates: cell.sp (one circuit a cell and corner), xc_check.sp (the batch second simulation) |
| extract | Magic Tcl for extraction |
| lib | the written library: one committed file a cell and corner, and the header |
| signoff | uvix.toml, the locked uvix.limits.toml, pending |
| tests | GoogleTest cases, fixtures, faults/*.patch (deliberate test bugs) |
| reports | short reports, each naming the command and commit that made it |
| docs | the review table: each finding of the design review and the test or run that shows it handled |
