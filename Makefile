# UVIX flow, one arrow of the plan a rule. `make` writes the library at the typical corner;
# `make test` builds, runs the unit tests, the flow and `signoff run`.
# make -j schedules one worker a (cell, corner); each worker has its own run folder.

CORNER  ?= tt_025C_1v80
CELLS   ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
MODELS  := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# UVIX's own index grid: input slews in ns (the kit's range, denser), and the count of loads from
# 0.5 fF to the load at which the slowest edge reaches max_transition.
SLEWS ?= 0.01,0.01577,0.02487,0.03922,0.06185,0.09753,0.1538,0.2425,0.3825,0.6032,0.9512,1.5
LOADS ?= 12

comma   := ,
UVIX    := build/cmake/src/cli/uvix
LIBDIR  := lib/$(CORNER)
MERGED  := build/lib/$(CORNER)/uvix_sky130_fd_sc_hd__$(CORNER).lib
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null || echo none)$(shell git diff --quiet HEAD 2>/dev/null || echo -dirty)

.PHONY: all tool test unit signoff report clean
.DELETE_ON_ERROR:
# Records and extractions are kept, and one that is missing is made again.
.NOTINTERMEDIATE:

all: $(MERGED)

# CMake decides what is stale; a build folder copied from another checkout is configured again.
tool:
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" build/cmake/CMakeCache.txt; then \
	  rm -rf build/cmake; fi
	@cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	@cmake --build build/cmake -j $(shell nproc) >build/cmake.log 2>&1 || { tail -40 build/cmake.log; exit 1; }

$(UVIX): tool ;

build/extracted/%.spice build/extracted/%.bbox: extract/extract.tcl
	@mkdir -p build/extracted
	UVIX_CELL=$* UVIX_OUT=build/extracted magic -dnull -noconsole -rcfile $(MAGICRC) extract/extract.tcl >build/extracted/$*.log 2>&1 \
	  || { tail -5 build/extracted/$*.log; exit 1; }
	@test -s build/extracted/$*.spice && test -s build/extracted/$*.bbox || { echo "extract: no netlist for $*"; exit 1; }

build/header/$(CORNER).json: $(UVIX) $(KIT_LIB)
	$(UVIX) header --kit $(KIT_LIB) --corner $(CORNER) -o $@

build/arcs/%.json: $(UVIX) $(KIT_LIB)
	$(UVIX) arcs --kit $(KIT_LIB) --cell $* -o $@

build/measure/$(CORNER)/%.json: build/extracted/%.spice build/arcs/%.json build/header/$(CORNER).json decks/cell.sp $(UVIX)
	$(UVIX) characterize --header build/header/$(CORNER).json --arcs build/arcs/$*.json \
	  --netlist build/extracted/$*.spice --deck decks/cell.sp --models $(MODELS) \
	  --run-dir build/run/$(CORNER)/$* --cache build/cache --slews $(SLEWS) --loads $(LOADS) -o $@

$(LIBDIR)/%.lib: build/measure/$(CORNER)/%.json build/arcs/%.json build/header/$(CORNER).json build/extracted/%.bbox $(UVIX)
	$(UVIX) write --header build/header/$(CORNER).json --arcs build/arcs/$*.json --measure $< \
	  --bbox build/extracted/$*.bbox -o $@

$(LIBDIR)/header.lib: build/header/$(CORNER).json $(UVIX)
	$(UVIX) write-header --header $< --slews $(words $(subst $(comma), ,$(SLEWS))) --loads $(LOADS) -o $@

$(MERGED): $(LIBDIR)/header.lib $(CELLS:%=$(LIBDIR)/%.lib) $(UVIX)
	$(UVIX) merge -o $@ $(LIBDIR)/header.lib $(CELLS:%=$(LIBDIR)/%.lib)

# Crowbar share over the grid: committed report, CSV and picture in build/reports.
report: $(CELLS:%=build/measure/$(CORNER)/%.json)
	$(UVIX) report-xc --csv build/reports/xc-inverters.csv --md reports/xc-inverters.md \
	  --command "make report" --commit $(COMMIT) $^
	gnuplot -e "hist='build/reports/xc-inverters.csv.hist'; png='build/reports/xc-inverters.png'" reports/histogram.gp

unit: all
	cd build/cmake && ctest --output-on-failure -j 2

# Only SIGNOFF PASS is signed off.
signoff: all
	@mkdir -p build
	signoff run signoff/uvix.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -q '^SIGNOFF PASS' || { echo "make: signoff did not pass"; exit 1; }

test: unit signoff

clean:
	rm -rf build
