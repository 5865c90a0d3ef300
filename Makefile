# laypix: layouts, netlists, tests and sign-off

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIGS = signoff/primitives.toml
SOURCES = $(shell find laypix -name '*.py')

.PHONY: all layouts test signoff clean

all: layouts

# Write every swept cell's GDS and schematic netlist into build/, again only when a generator changes
layouts: build/layouts.stamp

build/layouts.stamp: $(SOURCES)
	$(PYTHON) -m laypix.build --out build
	touch $@

test: layouts
	$(PYTHON) -m pytest tests

# Run the sign-off of every configuration; a FAIL or ERROR stops make
signoff: layouts
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
