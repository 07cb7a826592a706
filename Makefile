PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all loop loop-acquire build unit signoff pending test plots clean

all: loop

loop:
	$(SIGNOFF) sim signoff/wiltap.toml loop --corner tt

loop-acquire:
	$(SIGNOFF) sim signoff/wiltap.toml loop_acquire --corner $(CORNER)

build:
	$(SIGNOFF) lock
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build unit signoff pending

plots:
	$(PYTHON) doc/plots/make_plots.py $(if $(RUNS),--runs $(RUNS))

clean:
	rm -rf build
