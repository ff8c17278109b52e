# loutick: build, run the main job, test.
#   make          build all that is built (sizing tables from ngspice sweeps)
#   make clock    the main job: the whole clock at the typical corner, ring extracted (frequency, duty, supply current)
#   make test     pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
#   make corners  each block's design decks at the three corners (outside CI)
#   make model-records  the model's records: tuning curves, trim, temperature (outside CI, build/model/)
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

# the main job runs what is signed off: the drawn ring as extracted, the other four blocks' schematics
clock: build/extracted/ring.spice
	$(PYTHON) -m loutick.benches clock --corner tt --ring build/extracted/ring.spice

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

# VCTRL at 0 V (an empty loop filter), outside CI: the whole clock on the floor current alone, one code,
# 450 us a corner (7 to 10 minutes each, the three side by side); prints f_khz and swing_pct
.PHONY: vctrl0
vctrl0:
	@mkdir -p build; for c in tt ss_cold ff_hot; do \
	  ( $(PYTHON) -m loutick.benches vctrl0 --corner $$c > build/vctrl0_$$c.log 2>&1; echo $$? > build/vctrl0_$$c.rc ) & done; wait; \
	  st=0; for c in tt ss_cold ff_hot; do echo "== vctrl0 $$c"; cat build/vctrl0_$$c.log; \
	  [ "$$(cat build/vctrl0_$$c.rc)" = 0 ] || st=1; done; exit $$st

# Each block's supply current at the trimmed 4 MHz point against the plan's budgets, outside CI (one trim
# and one whole-clock transient a corner)
.PHONY: budgets
budgets:
	@for c in tt ss_cold ff_hot; do echo "== budget $$c"; $(PYTHON) -m loutick.benches budget --corner $$c || exit 1; done

# The ring's layout (layout/ring.py, gdstk): build/ring/ring.gds, signed off by signoff/ring.toml; `make all`
# builds it. `make ring-png` draws doc/ring_layout.png with KLayout's Python, $(PYTHON_EXE) (outside CI).
PYTHON_EXE ?= python3
.PHONY: layout ring-png
all: layout
layout: build/ring/ring.gds
build/ring/ring.gds: layout/ring.py
	mkdir -p build/ring
	$(PYTHON) layout/ring.py --out $@
ring-png: build/ring/ring.gds
	$(PYTHON_EXE) layout/png.py --gds build/ring/ring.gds --out doc/ring_layout.png

# The crossings, outside CI: vtoi_dc, ring_alone, schmitt_ring and div2_clock (benches/blocks/) and the tune bench (ring extracted)
# at the seven crossings of loutick/corners.py, at most 3 ngspice runs at once; summary in build/crossings/summary.txt
.PHONY: crossings
crossings: build/extracted/ring.spice
	$(PYTHON) benches/blocks/crossings.py

# The datasheet (doc/datasheet.md and its PNGs), outside CI. DS_RUN is the folder of a `signoff run
# signoff/loutick.toml` (CI writes build/signoff/loutick); DS_COMMIT the commit that run was made on.
#   make datasheet-table   the electrical-characteristics table from DS_VALUES (no simulation)
#   make datasheet         the table, 18 whole-clock transients on DS_RUN's netlists (two at a time), the plots
# DS_SOURCE: words for where the run was made (for example "CI: bash .ci/run on a clean clone").
# MODEL_CSV and PNOISE_CSV, when set, add the model's tuning curves and the phase-noise estimate.
DS_RUN ?= build/signoff/loutick
DS_VALUES ?= $(DS_RUN)/spec/values.csv
DS_COMMIT ?= $(shell git rev-parse --short HEAD)
DS_OWN ?= build/ds_runs
.PHONY: datasheet datasheet-table
datasheet-table:
	$(PYTHON) -m loutick.datasheet table --values $(DS_VALUES) --commit $(DS_COMMIT) \
	  $(if $(DS_SOURCE),--source "$(DS_SOURCE)")
datasheet: datasheet-table
	$(PYTHON) -m loutick.datasheet sim --run $(DS_RUN) --out $(DS_OWN)
	$(PYTHON) -m loutick.datasheet plots --run $(DS_RUN) --own $(DS_OWN) --commit $(DS_COMMIT) \
	  $(if $(DS_SOURCE),--source "$(DS_SOURCE)") \
	  $(if $(MODEL_CSV),--model-csv $(MODEL_CSV)) $(if $(PNOISE_CSV),--pnoise-csv $(PNOISE_CSV))

# Records too long for CI, from the model (outside CI): tuning curves for every code at the three corners
# and the crossings, the trim rule applied to the model at each, f against temperature at tt, and the
# fitted parameters, as CSV under build/model/ (loutick/modelrecords.py; every figure there is "model").
# The model's parameters at each condition come from block runs at that condition on the extracted ring.
.PHONY: model-records
model-records: build/extracted/ring.spice
	$(PYTHON) -m loutick.modelrecords --ring build/extracted/ring.spice --out build/model
build/extracted/ring.spice: build/ring/ring.gds
	signoff extract signoff/ring.toml ring
	test -s $@
