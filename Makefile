# CoupleDecap: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/coupledecap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac resonance droop driver wake idd startup function trim amplifier
RESULTS := build/results
PACKAGES := build/.python-packages

.PHONY: all results plots test pytest signoff pending crossings corners clean
.NOTPARALLEL: test

all: results plots

# the Python packages that the measurements, plots and tests import, from PyPI
$(PACKAGES):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@mkdir -p $(dir $@) && touch $@

# every bench at the typical corner, then the table of figures
results: $(PACKAGES) $(BENCHES:%=$(RESULTS)/%.log)
	$(PYTHON) -m coupledecap.results $(BENCHES:%=$(RESULTS)/%.log)

# a missed row makes signoff sim exit 1; the table still shows it, and a missing figure fails below
$(RESULTS)/%.log: FORCE
	@mkdir -p $(RESULTS)
	-signoff sim $(CONFIG) $* --corner typical > $@ 2>&1

FORCE:

# doc/*.png, drawn from the typical runs that results leaves in build/
plots: results
	$(PYTHON) -m coupledecap.plots

# records outside CI: each block's shortest bench at the crossings, and 30 samples at each process corner
crossings: $(PACKAGES)
	@mkdir -p doc/records
	$(PYTHON) -m coupledecap.records crossings

corners: $(PACKAGES)
	@mkdir -p doc/records
	$(PYTHON) -m coupledecap.records corners

# nothing is compiled yet; the sign-off runs on the schematic
test: pytest signoff pending

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q

signoff: $(PACKAGES)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
