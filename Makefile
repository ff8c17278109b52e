# loutick: build, run the main job, test.
#   make          build all that is built (sizing tables from ngspice sweeps)
#   make clock    the main job: the whole clock at the typical corner (frequency, duty, supply current)
#   make test     pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
#   make corners  each block's design decks at the three corners (outside CI)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables clock test pytest signoff pending corners clean

all: tables

tables: build/tables/summary.txt

build/tables/summary.txt: loutick/tables.py loutick/corners.py
	mkdir -p build
	$(PYTHON) -m loutick.tables --corner tt --out build/tables > build/tables.log 2>&1 || { tail -20 build/tables.log; exit 1; }
	test -s $@

clock:
	$(PYTHON) -m loutick.benches clock --corner tt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (figures not yet met and parts not yet built)"
	@cat signoff/pending

corners:
	@for d in benches/blocks/*.sp; do for c in tt ss_cold ff_hot; do echo "== $$d $$c"; bash benches/blocks/run.sh $$d $$c || exit 1; done; done

clean:
	rm -rf build
