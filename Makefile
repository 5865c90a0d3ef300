# laypix: layouts, netlists, tests and sign-off

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIGS = signoff/primitives.toml

.PHONY: all layouts test signoff clean

all: layouts

# Write every swept cell's GDS and schematic netlist into build/
layouts:
	$(PYTHON) -m laypix.build --out build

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
