# Liberty reader under libFuzzer

Made by `make fuzz` (FUZZ_RUNS=30000, the default) at commit d9887fe-dirty.

The fuzz target (tests/fuzz/liberty_fuzz.cpp) hands every input to the reader. An input must either be refused with a ParseError whose line and column lie inside it, or be accepted and come back unchanged: written, read again, compared with zero differences and written to the same text. The reader, writer and compare are built with clang's address and undefined-behaviour sanitizers in build/fuzz, apart from the gcc build, and every file of the corpus the run leaves is then given to the gcc-built `uvix compare FILE FILE`, which must exit 0, or 2 with `FILE:LINE:COL:` first on stderr (tests/fuzz/check_exit.sh).

The seeds are cut from the kit by `uvix subset` at every run and never committed: the header of sky130_fd_sc_hd__tt_025C_1v80.lib, the cells inv_1, dfxtp_1, dlxtp_1, dlclkp_1 (statetable), sdfxtp_1 (test_cell), ebufn_1, lpflow_inputiso0p_1 (isolation) and lpflow_lsbuf_lh_isowell_tap_1 (level shifter) from the same file, inv_1 with its ccsn groups from sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib, and tests/cases/liberty/constructs.lib.

## Run

| seed | inputs | seeds used | corpus files | accepted | rejected with position | crashes | hangs | wall time |
|---|---|---|---|---|---|---|---|---|
| 1 | 30000 | 11 | 467 | 267 | 200 | 0 | 0 | 108 s |

Wall time is the whole `make fuzz` with both builds up to date (95 s of it in libFuzzer). libFuzzer stops at the first crash or hang (-timeout=10, for hang detection only), so either one fails the target. The run is a single process with -reload=0, and three runs gave the same 467 corpus files.

## Choice of FUZZ_RUNS

| inputs | libFuzzer | whole `make fuzz` | corpus files | accepted | rejected with position |
|---|---|---|---|---|---|
| 20000 | 53 s | 65 s | 403 | 213 | 190 |
| 30000 | 95 s | 108 s | 467 | 267 | 200 |
| 100000 | 363 s | 377 s | 619 | 409 | 210 |

The machine reports 8 processors; the fuzzer uses one. About 13 s of each run goes to cutting the seeds and to the corpus check. The rate falls from about 380 to 275 inputs a second as the corpus grows, so FUZZ_RUNS is 30000, just under two minutes.

## Faults found

None of these was hit by the seeded run. They were found by reading the reader and compare and confirmed with the target on hand-made inputs.

| input | fault | state |
|---|---|---|
| `library (x) { a : -nan; }` | `-nan` was read as a number, and a NaN never equals itself, so a file differed from its own copy | fixed in ast.cpp, where `-nan` and `-inf` are now names like `nan` and `inf`, test LibertyFuzzCases.SignedNanIsAName |
| `library(x){g(){g(){...}}}` nested 4000 deep, 20 kB | compare recursion ran off the stack under the sanitizers (in the gcc build at about 11000 levels, the writer by 100000 and the reader by 400000) | fixed in the reader, which refuses groups nested deeper than 100 at the opening brace (lexer.l, parser.yy), where the kit nests 7 deep, test LibertyFuzzCases.NestingDepthIsBounded |
| `library (x) { x : 1; x : 2; x#0 : 3; }` | compare numbers repeated keys `x#0`, `x#1`, which can equal a real attribute name, so `uvix compare F F` reports 2 differences and exits 1 | open, its cause is in compare.cpp (make_keys) |
