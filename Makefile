# mbalay build and test
PYTHON ?= python3
JOBS ?= 2
ROWS ?=

# The package lives in a virtual environment inside the checkout, so that two
# checkouts never share one editable install. The environment also sees the
# interpreter's own site-packages, which is where the path to KLayout's module is.
VENV = .venv
VENV_PYTHON = $(VENV)/bin/python
KLAYOUT_VERSION = 0.30

# one thread per ngspice run
export OMP_NUM_THREADS = 1
# the crossings configurations run once outside CI
CONFIGS = $(filter-out %.limits.toml %_crossings.toml,$(wildcard signoff/*.toml))

# print the wall time of each stage as it ends
define timed
start=$$(date +%s); $(1) || status=1; echo "== time $(2): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all install layouts rings centroids test pytest signoff mc clean

all: install layouts

install:
	@test -x $(VENV_PYTHON) || $(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet -e ".[test]"
	@$(VENV_PYTHON) -c "import klayout.db, sys; version = klayout.db.__version__; \
	    sys.exit(0 if version.startswith('$(KLAYOUT_VERSION).') else \
	    f'error: klayout.db {version} imported from {klayout.db.__file__}, $(KLAYOUT_VERSION) needed')" \
	    || { echo "error: $(VENV) cannot import klayout.db $(KLAYOUT_VERSION); install KLayout $(KLAYOUT_VERSION) for $(PYTHON)"; exit 1; }

layouts:
	$(VENV_PYTHON) -m mbalay --jobs $(JOBS)

# check every declared guard ring of every built cell
rings:
	$(VENV_PYTHON) -m mbalay.checks.rings $(foreach sidecar,$(wildcard build/spice/*.rings.json),build/gds/$(notdir $(sidecar:.rings.json=.gds)) $(sidecar))

# check the common centroid of every matched array
centroids:
	$(VENV_PYTHON) -m mbalay.checks.centroid \
	    build/gds/mbalay_mirror_n11.gds mirror build/gds/mbalay_mirror_p14.gds mirror \
	    build/gds/mbalay_pair_n.gds pair \
	    build/gds/mbalay_dac_n4.gds dac build/gds/mbalay_dac_n4x3.gds dac \
	    build/gds/mbalay_mim_2x20p.gds mim build/gds/mbalay_mim_4p.gds mim

pytest:
	$(VENV_PYTHON) -m pytest

# run every configuration, then fail if any of them failed
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(call timed,signoff run $$config,signoff $$config); \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test:
	@status=0; begin=$$(date +%s); \
	$(call timed,$(MAKE) --no-print-directory all,build); \
	test $$status = 0 || exit 1; \
	$(call timed,$(MAKE) --no-print-directory pytest,pytest); \
	$(call timed,$(MAKE) --no-print-directory rings,rings); \
	$(call timed,$(MAKE) --no-print-directory centroids,centroids); \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== time total: $$(( $$(date +%s) - begin )) s"; \
	exit $$status

# Every sampled row again at 300 samples, into doc/mc.rst. It reads the 30-sample
# figures from the last signoff run, so run make test first. Not part of CI.
mc: install
	$(VENV_PYTHON) -m mbalay.mc --jobs $(JOBS) $(if $(ROWS),--rows "$(ROWS)") $(CONFIGS)

clean:
	rm -rf build
