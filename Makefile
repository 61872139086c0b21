# ZEBDA build and test entry points

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps top test pytest signoff pending clean

all: cosim

include rtl/rtl.mk

# Python packages that the measurement scripts import
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null \
		|| $(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# The main job: power-up, calibration with the logic, idle and full drive at typical
top: deps cosim
	$(SIGNOFF) sim signoff/zebda.toml top --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed -e 's/^/  /' signoff/pending

# Every configuration, whole, as CI runs it
signoff: deps cosim pending
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: pytest signoff

clean:
	rm -rf build
