# laypix: layouts, netlists, tests and sign-off

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIGS = signoff/primitives.toml signoff/csa.toml
SOURCES = $(shell find laypix -name '*.py')

.PHONY: all layouts netlists sizing check-layout doc-images test signoff mc study leak-range draw clean

all: layouts netlists

# Write every swept cell's GDS and schematic netlist into build/, again only when a generator changes
layouts: build/layouts.stamp

build/layouts.stamp: $(SOURCES)
	$(PYTHON) -m laypix.build --out build
	touch $@

# Write the CSA and bias cell schematics from the committed sizing
netlists: build/netlist/csa.spice

build/netlist/csa.spice: laypix/csa/sizing.yaml laypix/csa/schematic.py laypix/netlist.py
	$(PYTHON) -m laypix.csa.schematic --out build/netlist

# Size the CSA afresh, rewrite sizing.yaml and print every budget at every corner
sizing:
	$(PYTHON) -m laypix.csa.sizing

# Check every swept cell's guard rings and matched centroids from its written GDS
check-layout: layouts
	$(PYTHON) -m laypix.checks --gds build/gds

# Render one swept size of each family for doc/primitives.rst
doc-images: layouts
	$(PYTHON) doc/render.py --gds build/gds --out doc/images

test: layouts netlists check-layout
	$(PYTHON) -m pytest tests

# Run the sign-off of every configuration; a FAIL or ERROR stops make. Then check Mr's room and the
# feedback replica's drain-source voltage in every leak run of the CSA, which needs a nominal run at
# every corner of signoff/csa.limits.toml and every temperature of its leak rows
signoff: layouts netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	$(PYTHON) -m laypix.csa.room build/signoff/csa --limits signoff/csa.limits.toml

# Run 500 mismatch samples of the inject, leak and recover benches at ss_low and sf_low, -40 and 85 C, outside CI.
# The summary and the room check run even when a row is missed, and make then fails with the first failure
MC_CORNERS = ss_low,sf_low
MC_TEMPS = -40,85
MC_SAMPLES = 500
mc: netlists
	status=0; signoff sim signoff/csa.toml inject leak recover --schematic --corner $(MC_CORNERS) --at temp=$(MC_TEMPS) --samples $(MC_SAMPLES) --out build/mc $(if $(JOBS),-j $(JOBS)) || status=$$?; \
	$(PYTHON) -m laypix.csa.mc build/mc/spec/values.csv --samples $(MC_SAMPLES) || [ $$status -ne 0 ] || status=1; \
	$(PYTHON) -m laypix.csa.room build/mc --corners $(MC_CORNERS) --temps=$(MC_TEMPS) --samples $(MC_SAMPLES) || [ $$status -ne 0 ] || status=1; \
	exit $$status

# Simulate one-change variants of the CSA's chosen point and write doc/csa_study.csv, outside CI
study:
	$(PYTHON) -m laypix.csa.study $(if $(JOBS),-j $(JOBS))

# Find the leakage at which the far pixel's output comes within 100 mV of a rail, at every corner at -40 and 85 C,
# and write doc/csa_leak_range.csv, outside CI
leak-range: netlists
	signoff sim signoff/csa.toml leak_range --schematic --corner tt,ss_low,ff_high,sf_low,fs_high --at temp=-40,85 --out build/leak_range $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m laypix.csa.leak_range build/leak_range --out doc/csa_leak_range.csv

# Draw random sizes of every primitive family from SEED, build them under build/draw and score their
# DRC and LVS, outside CI: a score, not a gate
draw:
	$(if $(SEED),,$(error make draw needs a seed: make draw SEED=N))
	$(PYTHON) -m laypix.random_draw --seed $(SEED) --out build/draw $(if $(COUNT),--count $(COUNT))

clean:
	rm -rf build
