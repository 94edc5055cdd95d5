# UVIX

Separates, models and rewrites cross-current (crowbar) power for sky130_fd_sc_hd cells extracted
from layout with Magic. UVIX is a C++17 library and the `uvix` tool. Its output is Liberty that
OpenSTA and Yosys read, and every number in it comes from UVIX's own ngspice runs on the
extracted netlists: no table is copied from a shipped library.

## Set-up

    make          # the library at the typical corner: build/lib/tt_025C_1v80/uvix_sky130_fd_sc_hd__tt_025C_1v80.lib
    make test     # builds, runs the unit tests, the flow, the Liberty round trip and fuzz run, and `signoff run signoff/uvix.toml`

`make` and `make tool` build the tool at build/cmake/src/cli/uvix; the flow and the tests run it from there.

`.ci/run` installs what these need from Debian's packages (flex, bison, CMake, g++, ccache, Eigen 3,
GoogleTest, nlohmann-json, OpenSSL's libcrypto, gnuplot, clang-19 with libFuzzer) and runs `make test`
with an empty HOME.

Compiles go through ccache with its base folder at the tree's root and the locale kept out of its
hash, and the results cache keys each run by the netlist's text, never its path, so a copy of the tree in another folder (signoff plants
each fault in one) compiles and simulates little again. `make all KEEP="CELL ..."` takes the named
cells' records, files and status as they stand, so that a planted fault in the measurement code
remakes one cell.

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
    all three + record --uvix nominal-->  build/nominal/CORNER/CELL.json   seven nominal runs an arc edge, DS
    inverters' records --uvix fit------>  build/model/xc_model.json        the model of record and the baseline
    measurement + model --uvix write-->  build/lib/CORNER/candidates/CELL.lib   one file a cell
    candidate          --uvix bench unseen (the gate step)-->  build/status/CORNER.tsv, build/lib/CORNER/cells/CELL.lib
    header facts       --uvix write-header-->  build/lib/CORNER/cells/header.lib
    cells/*.lib        --uvix merge-->   build/lib/CORNER/uvix_sky130_fd_sc_hd__CORNER.lib
    merged library     --signoff run signoff/uvix.toml

Timing comes from the cell's own grid. Internal power comes from the model of record, whose shapes
are fitted on the two inverters and whose other numbers come from the cell's nominal runs; each
internal_power group carries the model as `define`'d attributes beside its tables, and `uvix regrid
CELL.lib --slews ... --loads ...` writes those tables on another grid inside the fit's range with
no ngspice run (doc/model.rst, Cross-current model). The gate step runs each candidate file against
direct ngspice at points off every grid of its tables, and the model's crowbar and Miller return at
fixed points around each event's peak (the ratio gates). A cell with a point outside the bar (5% or
2 fJ for energy and the model's crowbar, 5% or 2 ps for delay and slew) or a failed ratio gate is
left out: only written cells reach build/lib/CORNER/cells and the merged library.
`make lib` copies the header and the written cell files into lib/CORNER/ for a commit, removes any
other file there, writes lib/status.tsv (each cell written or left out, with its worst error) and
renews from it the cells of signoff/uvix.toml and the left-out rows of signoff/pending. `signoff
run` compares the committed files with the ones it finds built, so a stale committed file fails
sign-off, and runs the unseen-point bench again as its `[[bench]]` unseen, whose rows are in
signoff/uvix.gates.toml and, for the model of record and its ratio gates, signoff/model.gates.toml.
Its second bench, `[[bench]] paths` (`make paths`), wires the extracted cells into the timed paths
of sta/paths (structural Verilog with its `set_load`), runs each in ngspice (`uvix path-runs`,
decks/path.sp) and holds OpenSTA's arrival on the merged library (sta/paths.tcl) within 10% of it
for 20 ps and 300 ps ramps and both edges; its rows are in signoff/paths.gates.toml. `make report`
writes reports/timed-paths.md, reports/xc-inverters.md, reports/unseen-points.md,
reports/kit-timing.md and reports/xc-model.md (with their CSVs and pictures in build/reports).
reports/kit-timing.md reads signoff's own comparison with the kit's timing tables, so `make signoff`
runs before it, and it runs the kit's netlist of each cell beside the extracted one at a few of the
kit's index points. `bash reports/kit-leakage.sh` writes reports/kit-leakage.md, the leakage of
both inverters by state and gmin, extracted and the kit's netlist beside the kit's Liberty. How a
point is simulated and measured is in
doc/method.rst (Measurement method); how the tables are proven, in doc/proof.rst (Proof).

## Liberty

UVIX reads and writes Liberty itself. A file read and written again compares equal group by
group, attribute by attribute and table entry by table entry. `make roundtrip` proves this on
every shipped sky130_fd_sc_hd corner file (16 plain, 2 ccsnoise) and fails on any difference.
The same tree serves these operations, each printing what it changed:

| command | does |
|---|---|
| `uvix compare A.lib B.lib` | semantic compare; each difference with its path, exit 1 when any |
| `uvix roundtrip FILE.lib...` | read, write, read again and compare, with counts and times a file |
| `uvix edit IN -o OUT --set PATH=VALUE --delete PATH` | PATH as compare prints it, down to one table entry: `cell(X)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]` |
| `uvix subset IN -o OUT --cells NAME,PATTERN` | the named cells; `--header-only`, `--cells-only` |
| `uvix merge -o OUT HEADER CELL...` | a header plus per-cell files; a duplicate cell is an error |
| `uvix scale IN -o OUT --factor F --tables T --attributes A` | a factor on named tables and attributes |
| `uvix scale IN -o OUT --unit capacitive_load_unit=1ff` | a unit change (time, capacitance, leakage power, current) that rescales every number in that unit; internal energy follows the capacitance unit, and a number whose unit cannot be told is an error |

`make fuzz` runs the reader under libFuzzer (clang-19, ASan and UBSan) on the kit's header and single
cells, with a fixed seed and count; reports/liberty-fuzz.md holds its last run and
reports/liberty-roundtrip.md the round trip's times and memory beside OpenSTA's and Yosys's reads.
`uvix scale` does not yet convert the model's attributes (signoff/pending, plan:liberty:scale-model-attributes).
Liberty that cannot be read stops with file:line:col and exit status 2, and so does a table entry of
values or index_N that is not a number or a NUL byte outside a comment.

## The tool

`uvix --help` lists every command, and `uvix CMD -h` or `uvix CMD --help` prints that command's usage
alone; a command takes the options its usage names and no other. Every command keeps one exit rule:

| status | meaning |
|---|---|
| 0 | done: the output is written, and a check found no difference and no miss |
| 1 | a difference or a miss found: `compare` or `roundtrip` found a difference, a point failed in ngspice, or a report found a figure its rule refuses |
| 2 | bad input or usage: a file that is missing, unreadable, garbled or a folder; `-o` naming a folder or under a missing folder; an unknown option; a number not read whole or out of its range; a corner that is not the file's own |

A number is read whole, so `--count 4x`, `--count abc`, `--slews -3` and an empty value each stop
with the option's name. The corner is checked against the file that states it: the kit file's
operating conditions for `header` (its name, process, voltage and temperature, and the nominal ones),
the header record for the steps that read one, the library for `bench unseen` and `regrid`, and the
kit file beside the record for `kit-runs`; a refusal names both corners. A refused command writes
nothing. Each output goes through NAME.tmp beside it and is renamed into place, and no folder is made
for it, so each make rule makes its target's folder first. A failed point prints the cell, the point
and the reason, and the cell is not written. `uvix bench unseen` prints its misses as figures for the
gate step and signoff to judge, and exits 1 only when a direct run fails, which is what signoff takes
a non-zero status from a bench to mean. `uvix bench paths` likewise prints its misses over 10% as
figures and exits 0 with them; a path run that fails exits 1, and OpenSTA output it cannot read
exits 2.

`characterize`, `bench unseen` and `kit-runs` print their progress on stderr, at most once each
tenth of a cell's points: the points done of their total, the ngspice runs and the points taken from
the cache (for example `uvix: sky130_fd_sc_hd__inv_1 tt_025C_1v80: 29 of 288 points, 44 ngspice
runs, 0 from the cache`). `make tool` prints one line as the compile starts, and ccache's hits and
misses at its end.

## Folders

| folder | holds |
|---|---|
| src/liberty | flex lexer, bison grammar, ordered syntax tree, writer, semantic compare, edit/subset/merge/scale, header facts |
| src/spice | libngspice session (dlopen), deck templates, extracted-netlist reader, the result cache |
| src/measure | crossings, delay and slew, window integrals, cross-current separation and its balance |
| src/characterize | arcs and side states from `function`; the fixture, the worker with its step control and settling check, the event's evaluation, the run of every point; the convergence bar; the Liberty writer |
| src/model | the reference's form (the baseline) and the model of record: shapes, calibration from the nominal runs, the choice, and the Liberty attributes |
| src/validate | the unseen-point bench: tables read back and interpolated as OpenSTA does, points off every grid, the bar and its figures, the ratio gates; the timed-path bench: path netlists and loads read, their ngspice runs, OpenSTA's report read and judged |
| src/cli | the `uvix` tool: its commands, its command line, numbers and files read one way (tool.cpp), and its reports |
| decks | SPICE deck templates: cell.sp (one circuit a cell and corner), path.sp (one timed path), xc_check.sp and xc_stage_check.sp (the batch second simulations: an inverter's overlap, and every channel's current for the test's own flow by stage), leakage_check.sp and pin_cap_check.sp |
| extract | Magic Tcl for extraction |
| lib | the written library as committed by `make lib`: one file a written cell and corner, the header, and status.tsv |
| signoff | uvix.toml, the locked uvix.limits.toml, uvix.gates.toml (the unseen points' rows), model.gates.toml (the model's and ratio gates' rows), paths.gates.toml (the timed paths' rows), pending and its check, from-status |
| sta | Tcl for OpenSTA: paths.tcl and the timed paths (paths/NAME.v with NAME.sdc) |
| tests | GoogleTest cases and test scripts; cases/ holds the inputs the project wrote, fixtures/ those taken from elsewhere; faults/*.patch (deliberate test bugs); fuzz/ the libFuzzer target; paths.cpp, the only object that names the tree's folder |
| reports | short reports, each naming the command and commit that made it |
| doc | method.rst, the measurement method with a worked point; model.rst, the cross-current model of record; proof.rst, the unseen-point bench, the gate step, the timed paths and what CI costs on 2 cores; design_review.rst, the review table: each finding of the design review and each fault found since, with its severity and the test or run that shows it handled |
