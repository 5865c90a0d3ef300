# laypix: layouts, netlists, tests and sign-off

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIGS = signoff/primitives.toml signoff/csa.toml
SOURCES = $(shell find laypix -name '*.py')

.PHONY: all layouts netlists sizing check-layout doc-images test signoff mc study draw clean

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

# Run the sign-off of every configuration; a FAIL or ERROR stops make
signoff: layouts netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run 500 mismatch samples of the inject, leak and recover benches at ss_low and sf_low, -40 and 85 C, outside CI;
# the summary prints even when a row is missed, and make then fails with signoff's status
mc: netlists
	status=0; signoff sim signoff/csa.toml inject leak recover --schematic --corner ss_low,sf_low --at temp=-40,85 --samples 500 --out build/mc $(if $(JOBS),-j $(JOBS)) || status=$$?; \
	$(PYTHON) -m laypix.csa.mc build/mc/spec/values.csv && exit $$status

# Simulate one-change variants of the CSA's chosen point and write doc/csa_study.csv, outside CI
study:
	$(PYTHON) -m laypix.csa.study $(if $(JOBS),-j $(JOBS))

# Draw random sizes of every primitive family from SEED, build them under build/draw and score their
# DRC and LVS, outside CI: a score, not a gate
draw:
	$(if $(SEED),,$(error make draw needs a seed: make draw SEED=N))
	$(PYTHON) -m laypix.random_draw --seed $(SEED) --out build/draw $(if $(COUNT),--count $(COUNT))

clean:
	rm -rf build
