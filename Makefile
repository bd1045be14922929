# CoupleDecap: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/coupledecap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac resonance droop driver wake idd startup function trim amplifier
RESULTS := build/results

.PHONY: all results plots test pytest signoff pending clean
.NOTPARALLEL: test

all: results plots

# every bench at the typical corner, then the table of figures
results: $(BENCHES:%=$(RESULTS)/%.log)
	$(PYTHON) -m coupledecap.results $^

# a missed row makes signoff sim exit 1; the table still shows it, and a missing figure fails below
$(RESULTS)/%.log: FORCE
	@mkdir -p $(RESULTS)
	-signoff sim $(CONFIG) $* --corner typical > $@ 2>&1

FORCE:

# doc/*.png, drawn from the typical runs that results leaves in build/
plots: results
	$(PYTHON) -m coupledecap.plots

# nothing is compiled yet; the sign-off runs on the schematic
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
