PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
# Runs at a time in signoff run: one a core, but no more than the memory holds at 2.8 GB a run,
# the size of a whole-DLL deck (2.8 GB in the loop at tt) or a strobe walk that keeps only its
# read vectors (2.23 GB at tt), so eight on this machine's eight cores and 24 GB, two on a
# two-core machine.
JOBS ?= $(shell n=$$(nproc); m=$$(awk '/MemTotal/ {print int($$2 / 2800000)}' /proc/meminfo); \
	[ "$$m" -lt "$$n" ] && n=$$m; [ "$$n" -lt 1 ] && n=1; echo $$n)

.PHONY: all loop loop-acquire layout layout-plot flow flow-plot build unit signoff pending test plots \
	area datasheet-results clean

all: loop

loop:
	$(SIGNOFF) sim signoff/wiltap.toml loop --corner tt

loop-acquire:
	$(SIGNOFF) sim signoff/wiltap.toml loop_acquire --corner $(CORNER)

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/strobe_path.tcl </dev/null

layout-plot: layout
	$(PYTHON_EXE) doc/plots/layout_cells.py

# the logic through the stock OpenROAD flow, with the same script as the flow bench
flow:
	bash flow/flow.sh build/flow

flow-plot: flow
	$(PYTHON_EXE) doc/plots/logic_layout.py

build: layout
	$(SIGNOFF) lock
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# The strobe path's configuration (drawn cells and the extracted path bench) runs on one core
# beside the models configuration rather than after it, which keeps CI inside its time limit.
MAIN_CONFIG := signoff/wiltap.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff:
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  $(SIGNOFF) run $$config -j 1 > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(MAIN_CONFIG) -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the unit tests run beside the sign-off runs, on their own temporary folders
test: build
	@status=0; $(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	cat build/unit.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# RUNS is a run's spec folder (build/signoff/wiltap/spec) and RUN the words that name that run on
# the plots and in the datasheet's results table
plots:
	$(PYTHON) doc/plots/make_plots.py $(if $(RUNS),--runs $(RUNS)) $(if $(RUN),--run "$(RUN)")

# LOGIC_UM2 is the logic's area from its flow
area: layout
	$(PYTHON_EXE) doc/area.py --layout build/layout --rst doc/datasheet_area.rst \
	  $(if $(LOGIC_UM2),--logic-um2 $(LOGIC_UM2))

SIGNOFF_RUNS ?= build/signoff
datasheet-results:
	@[ -n "$(RUN)" ] || { echo "datasheet-results: RUN must name the run"; exit 1; }
	$(PYTHON) doc/results_table.py $(SIGNOFF_RUNS) --rst doc/datasheet_results.rst --run "$(RUN)"

clean:
	rm -rf build
