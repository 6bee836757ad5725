# mbalay build and test
PYTHON ?= python3
JOBS ?= 2

# one thread per ngspice run
export OMP_NUM_THREADS = 1
# the crossings configurations run once outside CI
CONFIGS = $(filter-out %.limits.toml %_crossings.toml,$(wildcard signoff/*.toml))

.PHONY: all install layouts rings centroids test pytest signoff clean

all: install layouts

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

layouts:
	$(PYTHON) -m mbalay --jobs $(JOBS)

# check every declared guard ring of every built cell
rings:
	$(PYTHON) -m mbalay.checks.rings $(foreach sidecar,$(wildcard build/spice/*.rings.json),build/gds/$(notdir $(sidecar:.rings.json=.gds)) $(sidecar))

# check the common centroid of every matched array
centroids:
	$(PYTHON) -m mbalay.checks.centroid \
	    build/gds/mbalay_mirror_n11.gds mirror build/gds/mbalay_mirror_p14.gds mirror \
	    build/gds/mbalay_pair_n.gds pair \
	    build/gds/mbalay_dac_n4.gds dac build/gds/mbalay_dac_n4x3.gds dac \
	    build/gds/mbalay_mim_2x20p.gds mim build/gds/mbalay_mim_4p.gds mim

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
	$(MAKE) --no-print-directory centroids || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
