# mbalay build and test
PYTHON ?= python3
JOBS ?= 2

# one thread per ngspice run
export OMP_NUM_THREADS = 1
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install layouts rings test pytest signoff clean

all: install layouts

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

layouts:
	$(PYTHON) -m mbalay --jobs $(JOBS)

# check every declared guard ring of every built cell
rings:
	$(PYTHON) -m mbalay.checks.rings $(foreach sidecar,$(wildcard build/spice/*.rings.json),build/gds/$(notdir $(sidecar:.rings.json=.gds)) $(sidecar))

pytest:
	$(PYTHON) -m pytest

# run every configuration, then fail if any of them failed
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: all
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory rings || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
