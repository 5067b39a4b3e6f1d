# Veralo build, sign-off and tests

VENV := .venv
JOBS ?= 4
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
RUN := PYTHONPATH=$(CURDIR) OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON)
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv views layouts netlists models signoff test pytest signoff-all pending doc clean check-structure \
	contact-study check-junctions tables sizes check-sizes ota-runs

all: venv views signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# Rebuild the OTA sizes, every layout and every netlist from source; the build step of every fault.
views: sizes layouts netlists

layouts:
	$(RUN) -m veralo.build --out build/gds

netlists:
	$(RUN) -m veralo.netlist --out build/netlist $(wildcard xschem/*.sch)

# Build the gm/ID tables that the OTA sizing reads
tables:
	$(RUN) -m veralo.sizing.tables --out build/gmid --jobs 4

# Regenerate design/ota_sizes.toml and the sizing netlist from veralo/sizing/design.py
sizes: tables
	$(RUN) -m veralo.sizing write --netlist build/ota/ota_sizing.spice

# Fail when the committed design/ota_sizes.toml differs from what the sizing code generates
check-sizes: tables
	$(RUN) -m veralo.sizing check

# Run every OTA bench on the sizing netlist at the 27 combinations, and the two studies (not part of CI)
ota-runs: models
	$(RUN) -m veralo.sizing run --out build/ota_runs --jobs $(JOBS)
	$(RUN) -m veralo.sizing mismatch --out build/ota_mismatch --jobs $(JOBS)
	$(RUN) -m veralo.sizing cut --out build/ota_cut --jobs $(JOBS)

signoff: views
	signoff run signoff/primitives.toml

test: venv views
	@status=0; \
	echo "== pytest"; $(RUN) -m pytest tests || status=1; \
	echo "== check-structure"; $(MAKE) --no-print-directory check-structure || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== check-junctions"; $(MAKE) --no-print-directory check-junctions || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Write res_xhigh_po with the card's temperature coefficient restored, for the project's own benches
models:
	$(RUN) -m veralo.restc --out build/models

# Rerun the loop model and rewrite design/loop.toml, doc/loop_results.rst and doc/loop/*.png
doc: venv
	$(VENV)/bin/pip install --quiet -e ".[doc]"
	$(RUN) -m veralo.loop_report --doc doc --design design

# Rerun the source and drain contact study on MOS variants and rewrite doc/contact_study.rst
contact-study: venv netlists
	$(RUN) -m veralo.contact_study --root build/contact_study --doc doc/contact_study.rst

# Check guard rings, row dummies and pair centroids in build/gds, which make views writes
check-structure:
	$(RUN) -m veralo.checks.structure --gds build/gds

# Compare the transistor test cells' schematic junctions with the netlists that signoff run signoff/primitives.toml extracts
check-junctions:
	$(RUN) -m veralo.junctions --extracted build/signoff/primitives/netlists --netlists build/netlist

pending:
	@echo "== signoff/pending (not met or not built yet)"
	@cat signoff/pending

clean:
	rm -rf build
