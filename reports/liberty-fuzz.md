# Liberty reader under libFuzzer

The fuzz target (tests/fuzz/liberty_fuzz.cpp) hands every input to the reader. An input must either be refused with a ParseError whose line and column lie inside it, or be accepted and come back unchanged: written, read again, compared with zero differences and written to the same text. The reader, writer and compare are built with clang-19's address and undefined-behaviour sanitizers in build/fuzz, apart from the gcc build, and every file of the corpus that the run leaves is then given to the gcc-built `uvix compare FILE FILE`, which must exit 0, or 2 with `FILE:LINE:COL:` first on stderr (tests/fuzz/check_exit.sh). `make test` runs it, so CI does.

The seeds are cut from the kit by `uvix subset` at every run and never committed: the header of sky130_fd_sc_hd__tt_025C_1v80.lib, the cells inv_1, dfxtp_1, dlxtp_1, dlclkp_1 (statetable), sdfxtp_1 (test_cell), ebufn_1, lpflow_inputiso0p_1 (isolation) and lpflow_lsbuf_lh_isowell_tap_1 (level shifter) from the same file, inv_1 with its ccsn groups from sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib, and tests/cases/liberty/constructs.lib.

## Run

Made by `make fuzz` (FUZZ_RUNS=30000, the default) at commit a3521e1, the clang build from scratch, on two cores (`taskset -c 4,5`):

| seed | inputs | seeds used | corpus files | accepted | rejected with position | crashes | hangs | wall time |
|---|---|---|---|---|---|---|---|---|
| 1 | 30000 | 11 | 332 | 43 | 289 | 0 | 0 | 174 s |

Since commit cfeae07 the reader refuses a table whose rows do not fit its index or whose index does not rise strictly, so most mutations of a table's shape are now refused where they were read before. The run at 78cfffd kept 372 files, 126 of them accepted and 246 refused, in 65 s with the clang build up to date. Since commit bf3c9d1 the reader refuses a table entry that is not a number; the run at d178d94 kept 520 files, 325 of them accepted and 195 refused, in 108 s.

85 s of the wall time at a3521e1 is libFuzzer and the rest the clang build from scratch on two cores. libFuzzer stops at the first crash or hang (-timeout=10, for hang detection only), so either one fails the target. One seed first gave two corpora (507 and 495 files). The run is now a single process with -reload=0 (rereading the corpus folder once a second follows the machine's speed), without address randomisation (setarch -R, since addresses reach libFuzzer's compare tracing) and with the same command line and environment wherever the checkout lies. Three runs at d178d94 then gave the same 520 files, and two runs of one binary from different folders the same corpus. A binary built elsewhere may still differ in its layout, so the corpus is repeatable for a build, not promised across builds.

## Choice of FUZZ_RUNS

Measured with clang-14 at an earlier state of the tree (d9887fe with the reader's changes, before the compare fix and the larger constructs case):

| inputs | libFuzzer | whole `make fuzz` | corpus files | accepted | rejected with position |
|---|---|---|---|---|---|
| 20000 | 53 s | 65 s | 403 | 213 | 190 |
| 30000 | 95 s | 108 s | 467 | 267 | 200 |
| 100000 | 363 s | 377 s | 619 | 409 | 210 |

The rate falls from about 380 to 275 inputs a second as the corpus grows, so FUZZ_RUNS is 30000, under two minutes.

## Faults found

None of these was hit by the seeded run. They were found by reading the reader and compare and confirmed with the target on hand-made inputs; each has its case in tests/liberty/test_fuzz_cases.cpp.

| input | fault | state |
|---|---|---|
| `library (x) { a : -nan; }` | `-nan` was read as a number, and a NaN never equals itself, so a file differed from its own copy | fixed in ast.cpp: `-nan` and `-inf` are names like `nan` and `inf` (LibertyFuzzCases.SignedNanIsAName) |
| `library(x){g(){g(){...}}}` nested 4000 deep, 20 kB | compare's recursion ran off the stack under the sanitizers (in the gcc build at about 11000 levels, the writer by 100000 and the reader by 400000) | fixed in the reader, which refuses groups nested deeper than 100 at the opening brace, where the kit nests 7 deep (LibertyFuzzCases.NestingDepthIsBounded). Compare and the writer still recurse without a bound on a tree built in code |
| `library (x) { x : 1; x : 2; x#0 : 3; }` | compare numbered repeated keys `x#0`, `x#1` in the key's text, which a real attribute name can equal, so `uvix compare F F` reported 2 differences | fixed in compare.cpp: the occurrence is kept apart from the key's text (LibertyFuzzCases.OccurrenceNeverMeetsAName). A path still prints it as `#N`, so `uvix edit` cannot name an attribute whose own name holds `#` |
