# UVIX flow, one rule a step of UVIX architecture (section The flow). `make` writes the library at
# the typical corner; `make test` builds, runs the unit tests, the flow and `signoff run`.
# make -j schedules one worker a (cell, corner); each worker has its own run folder.

CORNER  ?= tt_025C_1v80
CELLS   ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_LIB := $(KIT_DIR)/sky130_fd_sc_hd__$(CORNER).lib
MODELS  := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# UVIX's own index grid: input slews in ns (the kit's range, denser), and the count of loads from
# 0.5 fF to the load at which the slowest edge reaches max_transition.
SLEWS ?= 0.01,0.01577,0.02487,0.03922,0.06185,0.09753,0.1538,0.2425,0.3825,0.6032,0.9512,1.5
LOADS ?= 12

comma   := ,
space   := $(subst ,, )
UVIX    := build/cmake/src/cli/uvix
LIBDIR  := lib/$(CORNER)
CELLDIR := build/lib/$(CORNER)/cells
CANDDIR := build/lib/$(CORNER)/candidates
MERGED  := build/lib/$(CORNER)/uvix_sky130_fd_sc_hd__$(CORNER).lib
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null || echo none)$(shell git diff --quiet HEAD 2>/dev/null || echo -dirty)
NOMINAL := $(CELLS:%=build/nominal/$(CORNER)/%.json)
# The cross-current model is fitted on these two alone, at the typical corner.
FIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8
MODEL   := build/model/xc_model.json

.PHONY: all tool test unit signoff report lib clean
.DELETE_ON_ERROR:
# Records and extractions are kept, and one that is missing is made again.
.NOTINTERMEDIATE:

# KEEP names cells whose arcs, record, candidate file and status are taken as they stand, whatever
# changed since: their files get no prerequisites. A planted fault in the measurement code then
# remakes its one cell, e.g. `make all KEEP=sky130_fd_sc_hd__clkinv_8`.
KEEP ?=
own = $(if $(filter $(1),$(KEEP)),,$(2))
.SECONDEXPANSION:

all: $(MERGED) $(NOMINAL) $(MODEL)

# CMake decides what is stale; a build folder copied from another checkout is configured again.
tool:
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" build/cmake/CMakeCache.txt; then \
	  rm -rf build/cmake; fi
	@cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	@rm -f build/ccache.log
	@echo "compile: cmake --build build/cmake -j $(shell nproc), log in build/cmake.log"
	@CCACHE_STATSLOG=$(CURDIR)/build/ccache.log cmake --build build/cmake -j $(shell nproc) >build/cmake.log 2>&1 \
	  || { tail -40 build/cmake.log; exit 1; }
	@if [ -s build/ccache.log ]; then CCACHE_STATSLOG=$(CURDIR)/build/ccache.log ccache --show-log-stats 2>/dev/null \
	  | awk '/^ *(Hits|Misses):/ && !seen[$$1]++ { $$1 = $$1; print "ccache: " $$0 }'; fi

$(UVIX): tool ;

build/extracted/%.spice build/extracted/%.bbox: extract/extract.tcl
	@mkdir -p build/extracted
	UVIX_CELL=$* UVIX_OUT=build/extracted magic -dnull -noconsole -rcfile $(MAGICRC) extract/extract.tcl >build/extracted/$*.log 2>&1 \
	  || { tail -5 build/extracted/$*.log; exit 1; }
	@test -s build/extracted/$*.spice && test -s build/extracted/$*.bbox || { echo "extract: no netlist for $*"; exit 1; }

# uvix makes no folder for what it writes, so each rule makes its target's own.
build/header/$(CORNER).json: $(UVIX) $(KIT_LIB)
	@mkdir -p $(@D)
	$(UVIX) header --kit $(KIT_LIB) --corner $(CORNER) -o $@

build/arcs/%.json: $$(call own,$$*,$(UVIX) $(KIT_LIB))
	@mkdir -p $(@D)
	$(UVIX) arcs --kit $(KIT_LIB) --cell $* -o $@

build/measure/$(CORNER)/%.json: $$(call own,$$*,build/extracted/$$*.spice build/arcs/$$*.json \
  build/header/$(CORNER).json decks/cell.sp $(UVIX))
	@mkdir -p $(@D)
	$(UVIX) characterize --header build/header/$(CORNER).json --arcs build/arcs/$*.json \
	  --netlist build/extracted/$*.spice --deck decks/cell.sp --models $(MODELS) \
	  --run-dir build/run/$(CORNER)/$* --cache build/cache --slews $(SLEWS) --loads $(LOADS) -o $@

# Nominal runs of each arc edge (UVIX architecture, section The cross-current model). Every cell's
# drive is relative to sky130_fd_sc_hd__inv_1, so every other cell's record waits for that one's.
NOMINAL_REFERENCE := build/nominal/$(CORNER)/sky130_fd_sc_hd__inv_1.json
build/nominal/$(CORNER)/%.json: $$(call own,$$*,build/extracted/$$*.spice build/arcs/$$*.json \
  build/header/$(CORNER).json build/measure/$(CORNER)/$$*.json decks/cell.sp $(UVIX) \
  $$(filter-out $$@,$(NOMINAL_REFERENCE)))
	@mkdir -p $(@D)
	$(UVIX) nominal --header build/header/$(CORNER).json --arcs build/arcs/$*.json \
	  --netlist build/extracted/$*.spice --deck decks/cell.sp --models $(MODELS) \
	  --run-dir build/run/$(CORNER)/nominal/$* --cache build/cache --slews $(SLEWS) \
	  --measure build/measure/$(CORNER)/$*.json -o $@ $(if $(filter-out $@,$(NOMINAL_REFERENCE)),--reference $(NOMINAL_REFERENCE))

# The reference's form as the baseline and the model of record, both fitted on the two inverters'
# records alone; every cell's nominal runs give the model of record its events (Cross-current model).
MODEL_NOMINAL := $(CELLS:%=build/nominal/tt_025C_1v80/%.json)
$(MODEL): $(FIT_CELLS:%=build/measure/tt_025C_1v80/%.json) $(MODEL_NOMINAL) $(UVIX)
	@mkdir -p build/model
	$(UVIX) fit --measure $(subst $(space),$(comma),$(FIT_CELLS:%=build/measure/tt_025C_1v80/%.json)) \
	  --nominal $(subst $(space),$(comma),$(MODEL_NOMINAL)) -o $@

# One candidate file a cell; the gate step below copies the written ones into $(CELLDIR), `make lib`
# copies those into lib/ for a commit, and signoff compares the committed ones with them.
# Internal power comes from the model of record (Cross-current model, section Regeneration).
$(CANDDIR)/%.lib: $$(call own,$$*,build/measure/$(CORNER)/$$*.json build/arcs/$$*.json \
  build/header/$(CORNER).json build/extracted/$$*.bbox $(MODEL) $(UVIX))
	@mkdir -p $(@D)
	$(UVIX) write --header build/header/$(CORNER).json --arcs build/arcs/$*.json --measure build/measure/$(CORNER)/$*.json \
	  --bbox build/extracted/$*.bbox --model $(MODEL) -o $@

$(CELLDIR)/header.lib: build/header/$(CORNER).json $(UVIX)
	@mkdir -p $(@D)
	$(UVIX) write-header --header $< --slews $(words $(subst $(comma), ,$(SLEWS))) --loads $(LOADS) -o $@

# ---- The gate step (Proof, section The gate step): each candidate file against direct ngspice at
# unseen points before anything is merged. A cell with a miss is left out of the library.
UNSEEN_SEED  ?= 20261220
UNSEEN_COUNT ?= 12
BENCHDIR := build/bench/$(CORNER)
STATUS   := build/status/$(CORNER).tsv
UNSEEN   := $(UVIX) bench unseen --corner $(CORNER) --arcs-dir build/arcs --netlist-dir build/extracted \
            --deck decks/cell.sp --models $(MODELS) --run-dir build/run/$(CORNER)/unseen --cache build/cache \
            --seed $(UNSEEN_SEED) --count $(UNSEEN_COUNT) --measure-dir build/measure/$(CORNER)
TAB      := $(shell printf '\t')

$(BENCHDIR)/%.status: $$(call own,$$*,$(CANDDIR)/$$*.lib build/arcs/$$*.json build/extracted/$$*.spice \
  build/measure/$(CORNER)/$$*.json decks/cell.sp $(UVIX))
	@mkdir -p $(BENCHDIR)
	$(UNSEEN) --lib $(CANDDIR)/$*.lib --cells $* --csv $(BENCHDIR)/$*.csv --runs-csv $(BENCHDIR)/$*.runs.csv \
	  --ratio-csv $(BENCHDIR)/$*.ratio.csv --status-rows $@ >$(BENCHDIR)/$*.txt \
	  || { cat $(BENCHDIR)/$*.txt; exit 1; }

# The corner's rows, the written cells in $(CELLDIR) (a stale one removed), and the whole status table
# as lib/status.tsv will hold it: other corners' committed rows with this corner's renewed.
$(STATUS): $(CELLS:%=$(BENCHDIR)/%.status)
	@mkdir -p build/status $(CELLDIR)
	@{ printf 'corner\tcell\tstatus\tworst\tmisses\tdetail\n'; cat $^; } >$@
	@awk -F'\t' 'NR > 1 && $$3 != "written" { print "gate: " $$2 " is left out at $(CORNER): " $$6 }' $@
	@written="$$(awk -F'\t' 'NR > 1 && $$3 == "written" { printf "%s.lib ", $$2 }' $@)"; \
	  for f in $(CELLDIR)/*.lib; do case " header.lib $$written" in *" $${f##*/} "*) ;; *) rm -fv "$$f";; esac; done; \
	  for f in $$written; do cp $(CANDDIR)/$$f $(CELLDIR)/ || exit 1; done
	@{ printf '# Cells of the written library and those the unseen-point bench left out, a row a corner and cell.\n'; \
	   printf '# Generated by `make lib` from build/status/CORNER.tsv (uvix bench unseen); do not edit.\n'; \
	   printf 'corner\tcell\tstatus\tworst\tmisses\tdetail\n'; \
	   { [ ! -f lib/status.tsv ] || awk -F'\t' '!/^#/ && $$1 != "corner" && $$1 != "$(CORNER)"' lib/status.tsv; \
	     tail -n +2 $@; } | sort -s -t'$(TAB)' -k1,1; } >build/lib/status.tsv

# Merge takes exactly the written cells.
$(MERGED): $(CELLDIR)/header.lib $(STATUS) $(UVIX)
	$(UVIX) merge -o $@ $(CELLDIR)/header.lib \
	  $$(awk -F'\t' 'NR > 1 && $$3 == "written" { print "$(CELLDIR)/" $$2 ".lib" }' $(STATUS))

# The committed files: the header and the written cells, any other file removed; lib/status.tsv; the
# cells of signoff/uvix.toml and the left-out rows of signoff/pending.
lib: $(MERGED)
	@mkdir -p $(LIBDIR)
	@for f in $(LIBDIR)/*.lib; do [ -f $(CELLDIR)/$${f##*/} ] || rm -fv "$$f"; done
	cp $(CELLDIR)/*.lib $(LIBDIR)/
	cp build/lib/status.tsv lib/status.tsv
	bash signoff/from-status lib/status.tsv signoff/uvix.toml signoff/pending

# signoff's bench: the merged library, its cells as lib/status.tsv lists them, the direct runs from
# the cache that the gate step filled.
.PHONY: unseen
unseen:
	@mkdir -p build/reports
	@$(UNSEEN) --lib $(MERGED) --status lib/status.tsv --candidates $(CANDDIR) --csv build/reports/unseen-$(CORNER).csv

# ---- Timed paths (Proof, section Timed paths): each structural netlist in sta/paths with its
# set_load, in ngspice on the extracted cells (one worker a path), and OpenSTA on the merged library.
PATH_SLEWS ?= 0.02,0.3
PATHS      := $(basename $(notdir $(wildcard sta/paths/*.v)))
PATHDIR    := build/paths/$(CORNER)
PATH_RUNS  := $(PATHS:%=$(PATHDIR)/%.json)

$(PATHDIR)/%.json: sta/paths/%.v sta/paths/%.sdc decks/path.sp build/header/$(CORNER).json \
  $(CELLS:%=build/extracted/%.spice) $(UVIX)
	@mkdir -p $(@D)
	$(UVIX) path-runs --header build/header/$(CORNER).json --netlist sta/paths/$*.v --sdc sta/paths/$*.sdc \
	  --netlist-dir build/extracted --deck decks/path.sp --models $(MODELS) --slews $(PATH_SLEWS) \
	  --run-dir build/run/$(CORNER)/paths/$* --cache build/cache -o $@

.PHONY: path-runs paths
path-runs: $(PATH_RUNS)

# signoff's bench: the runs from the cache that `make signoff` filled, OpenSTA on the merged library.
paths: $(PATH_RUNS) $(MERGED)
	@mkdir -p build/reports
	@$(UVIX) bench paths --lib $(MERGED) --corner $(CORNER) --tcl sta/paths.tcl --csv build/reports/paths-$(CORNER).csv \
	  $(PATH_RUNS)

# The kit's own netlist of each cell beside its extraction, at a few of the kit's index points.
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
REFERENCE := build/signoff/uvix/models/reference.$(CORNER).csv

build/kit/$(CORNER)/%.csv: build/extracted/%.spice build/arcs/%.json build/header/$(CORNER).json decks/cell.sp $(UVIX)
	@mkdir -p build/kit/$(CORNER)
	$(UVIX) kit-runs --kit $(KIT_LIB) --kit-netlist $(KIT_SPICE) --header build/header/$(CORNER).json \
	  --arcs build/arcs/$*.json --netlist build/extracted/$*.spice --deck decks/cell.sp --models $(MODELS) \
	  --run-dir build/run/$(CORNER)/kit/$* --cache build/cache -o $@

# Timed paths, crowbar share over the grid, the unseen points of the gate step and the timing against
# the kit's tables (from signoff's own comparison, so `make signoff` runs first): committed reports,
# CSVs and pictures in build/reports.
.PHONY: report-paths
report-paths: $(PATH_RUNS) $(MERGED)
	@mkdir -p build/reports
	$(UVIX) bench paths --lib $(MERGED) --corner $(CORNER) --tcl sta/paths.tcl --csv build/reports/paths-$(CORNER).csv \
	  --md reports/timed-paths.md --command "make report-paths" --commit $(COMMIT) --sta "OpenSTA $$(sta -version)" \
	  $(PATH_RUNS) >/dev/null

report: $(CELLS:%=build/measure/$(CORNER)/%.json) $(STATUS) $(CELLS:%=build/kit/$(CORNER)/%.csv) $(MODEL) report-paths
	@mkdir -p build/reports
	$(UVIX) report-xc --csv build/reports/xc-inverters.csv --md reports/xc-inverters.md \
	  --command "make report" --commit $(COMMIT) $(CELLS:%=build/measure/$(CORNER)/%.json)
	gnuplot -e "hist='build/reports/xc-inverters.csv.hist'; png='build/reports/xc-inverters.png'" reports/histogram.gp
	$(UVIX) report-unseen --md reports/unseen-points.md --hist build/reports/unseen-histogram.csv --corners $(CORNER) \
	  --command "make report" --commit $(COMMIT) $(CELLS:%=$(BENCHDIR)/%.csv)
	gnuplot -e "hist='build/reports/unseen-histogram.csv'; png='build/reports/unseen-histogram.png'" reports/unseen-histogram.gp
	$(UVIX) report-kit-timing --reference $(REFERENCE) --md reports/kit-timing.md --hist build/reports/kit-timing-histogram.csv \
	  --command "make report" --commit $(COMMIT) $(CELLS:%=build/kit/$(CORNER)/%.csv)
	gnuplot -e "hist='build/reports/kit-timing-histogram.csv'; png='build/reports/kit-timing-histogram.png'" reports/kit-timing-histogram.gp
	$(UVIX) report-model --model $(MODEL) --runs $(subst $(space),$(comma),$(FIT_CELLS:%=$(BENCHDIR)/%.runs.csv)) \
	  --measure $(subst $(space),$(comma),$(FIT_CELLS:%=build/measure/$(CORNER)/%.json)) \
	  --ratio $(subst $(space),$(comma),$(FIT_CELLS:%=$(BENCHDIR)/%.ratio.csv)) \
	  --unseen $(subst $(space),$(comma),$(FIT_CELLS:%=$(BENCHDIR)/%.csv)) --md reports/xc-model.md \
	  --csv build/reports/xc-model.csv --hist build/reports/xc-model-histogram.csv --command "make report" --commit $(COMMIT)
	gnuplot -e "hist='build/reports/xc-model-histogram.csv'; share='build/reports/xc-model-histogram-share.csv'; \
	  png='build/reports/xc-model-histogram.png'" reports/xc-model-histogram.gp

# ---- Liberty fuzzing (reports/liberty-fuzz.md)
# A clang build of the reader in build/fuzz, seeds cut from the kit, a fixed seed and input count,
# then every corpus file through the gcc-built tool. The run is bounded by -runs; -timeout only
# flags a hang. Without -jobs libFuzzer runs in one process. One seed gave two corpora until the
# run had -reload=0 (rereading the corpus folder once a second follows the machine's speed), no
# randomised addresses (setarch -R; they reach libFuzzer's compare tracing) and the same command
# line wherever the checkout lies (relative paths from build/fuzz).
FUZZ_RUNS  ?= 30000
CLANG_VERSION ?= 19
FUZZ_DIR   := build/fuzz
FUZZ_KIT   := $(KIT_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
FUZZ_CCSN  := $(KIT_DIR)/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib
FUZZ_CELLS := inv_1 dfxtp_1 dlxtp_1 dlclkp_1 sdfxtp_1 ebufn_1 lpflow_inputiso0p_1 lpflow_lsbuf_lh_isowell_tap_1

.PHONY: fuzz
fuzz: $(UVIX)
	@if [ -f $(FUZZ_DIR)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(FUZZ_DIR)/CMakeCache.txt; then \
	  rm -rf $(FUZZ_DIR); fi
	@cmake -S . -B $(FUZZ_DIR) -DUVIX_FUZZ=ON -DCMAKE_C_COMPILER=clang-$(CLANG_VERSION) -DCMAKE_CXX_COMPILER=clang++-$(CLANG_VERSION) >/dev/null
	@cmake --build $(FUZZ_DIR) -j $(shell nproc) >$(FUZZ_DIR)/build.log 2>&1 || { tail -40 $(FUZZ_DIR)/build.log; exit 1; }

	@rm -rf $(FUZZ_DIR)/seeds $(FUZZ_DIR)/corpus
	@mkdir -p $(FUZZ_DIR)/seeds $(FUZZ_DIR)/corpus
	$(UVIX) subset $(FUZZ_KIT) --header-only -o $(FUZZ_DIR)/seeds/header.lib
	@for c in $(FUZZ_CELLS); do \
	  echo "$(UVIX) subset $(FUZZ_KIT) --cells sky130_fd_sc_hd__$$c --cells-only -o $(FUZZ_DIR)/seeds/$$c.lib"; \
	  $(UVIX) subset $(FUZZ_KIT) --cells sky130_fd_sc_hd__$$c --cells-only -o $(FUZZ_DIR)/seeds/$$c.lib || exit 1; done
	$(UVIX) subset $(FUZZ_CCSN) --cells sky130_fd_sc_hd__inv_1 --cells-only -o $(FUZZ_DIR)/seeds/ccsnoise_inv_1.lib
	cp tests/cases/liberty/constructs.lib $(FUZZ_DIR)/seeds/

	cd $(FUZZ_DIR) && env -i PATH=/usr/bin:/bin setarch -R tests/fuzz/liberty_fuzz -seed=1 -runs=$(FUZZ_RUNS) -reload=0 \
	  -timeout=10 -artifact_prefix=./ corpus seeds >fuzz.log 2>&1 || { grep -v '^"' fuzz.log | tail -40; exit 1; }
	@runs=$$(sed -n 's/^Done \([0-9]*\) runs in .*/\1/p' $(FUZZ_DIR)/fuzz.log); \
	  [ "$$runs" = "$(FUZZ_RUNS)" ] || { echo "fuzz: $(FUZZ_DIR)/fuzz.log does not say $(FUZZ_RUNS) runs done"; exit 1; }; \
	  echo "fuzz: $$runs inputs run from $$(ls $(FUZZ_DIR)/seeds | wc -l) seeds"
	tests/fuzz/check_exit.sh $(UVIX) $(FUZZ_DIR)/corpus

# ---- Liberty round trip of every shipped corner file (reports/liberty-roundtrip.md)
# Read, write, read again and compare. The two ccsnoise files come first, so that make -j 2 runs them
# side by side; each process frees its trees before the next file.
KIT_CORNERS := ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 \
               ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 \
               ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80
ROUNDTRIP   := $(patsubst %,build/roundtrip/%.txt,ff_n40C_1v95_ccsnoise ss_n40C_1v60_ccsnoise $(KIT_CORNERS))

.PHONY: roundtrip roundtrip-files
build/roundtrip/%.txt: $(KIT_DIR)/sky130_fd_sc_hd__%.lib $(UVIX)
	@mkdir -p build/roundtrip/$*
	$(UVIX) roundtrip --dir build/roundtrip/$* $< >$@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

roundtrip-files: $(ROUNDTRIP)

roundtrip: $(UVIX)
	@$(MAKE) --no-print-directory -j 2 roundtrip-files
	@cat $(ROUNDTRIP)
	@echo "roundtrip: $(words $(ROUNDTRIP)) files, $$(cat $(ROUNDTRIP) | grep -c " differences=0 ") with no difference"

# Cells that the flow tests run at single points (Measurement method, section Stages); none is
# characterised here.
TEST_CELLS  := sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__a21oi_2
TEST_INPUTS := $(TEST_CELLS:%=build/arcs/%.json) $(TEST_CELLS:%=build/extracted/%.spice)

unit: all $(TEST_INPUTS)
	cd build/cmake && ctest --output-on-failure -j 2

# Only SIGNOFF PASS is signed off.
signoff: all
	@mkdir -p build
	@$(MAKE) --no-print-directory -s -j $(shell nproc) path-runs
	signoff run signoff/uvix.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -q '^SIGNOFF PASS' || { echo "make: signoff did not pass"; exit 1; }

test: unit roundtrip fuzz signoff

clean:
	rm -rf build
