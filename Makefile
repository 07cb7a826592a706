PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
# Runs at a time in signoff run: at most four, fewer on a smaller machine. A whole-DLL run holds
# about 3 GB. The clean-clone run with four at a time took 128.8 CPU-minutes against 133.2 with
# eight, the small decks gaining most and the whole-DLL runs about nothing
# (doc/notes/loop_integration.rst).
JOBS ?= $(shell n=$$(nproc); [ "$$n" -gt 4 ] && n=4; echo $$n)

.PHONY: all loop loop-acquire layout layout-plot build unit signoff pending test plots clean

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

build: layout
	$(SIGNOFF) lock
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build unit signoff pending

plots:
	$(PYTHON) doc/plots/make_plots.py $(if $(RUNS),--runs $(RUNS))

clean:
	rm -rf build
