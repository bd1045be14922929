# CoupleDecap: benches, tests and sign-off
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/coupledecap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac resonance droop driver wake rewake idd startup function trim amplifier model
RESULTS := build/results
PACKAGES := build/.python-packages

.PHONY: all model results plots layout test pytest signoff pending crossings corners droopsteps currents sweeps frames wiring clean
.NOTPARALLEL: test

all: results plots

# the Python packages that the measurements, plots and tests import, from PyPI
$(PACKAGES):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout
	@mkdir -p $(dir $@) && touch $@

# the Verilog-A model, which every simulation loads
MODEL := build/model/coupledecap.osdi
model: $(MODEL)

$(MODEL): models/coupledecap.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# every bench at the typical corner, on the schematic and on the extracted core, then the table
results: $(PACKAGES) $(MODEL) $(BENCHES:%=$(RESULTS)/schematic/%.log) $(BENCHES:%=$(RESULTS)/extracted/%.log)
	$(PYTHON) -m coupledecap.results $(RESULTS)/schematic $(RESULTS)/extracted

# a missed row makes signoff sim exit 1; the table still shows it, and a missing figure fails below
$(RESULTS)/schematic/%.log: FORCE
	@mkdir -p $(dir $@)
	-signoff sim $(CONFIG) $* --corner typical --samples 0 --schematic --out $(RESULTS)/runs/schematic/$* > $@ 2>&1

$(RESULTS)/extracted/%.log: FORCE layout
	@mkdir -p $(dir $@)
	-signoff sim $(CONFIG) $* --corner typical --samples 0 --out $(RESULTS)/runs/extracted/$* > $@ 2>&1

FORCE:

# doc/*.png, drawn from the typical runs that results leaves in build/, and the layout's picture
plots: results layout
	$(PYTHON) -m coupledecap.plots
	klayout -zz -r layout/layout_png.py

# the drawn core, rebuilt on every call since it takes a second and a fault patches its script
layout:
	$(PYTHON_EXE) layout/coupledecap_core.py build/gds/coupledecap_core.gds

# records outside CI, on the extracted core: each block's shortest bench at the crossings, 30 samples
# at each process corner, first droop against step size and currents by trim code; and on the model:
# impedance sweeps of every code and duty-cycled readout frames at each corner
RECORDS := crossings corners droopsteps currents
MODEL_RECORDS := sweeps frames

$(RECORDS): $(PACKAGES) $(MODEL) layout
	@mkdir -p doc/records
	$(PYTHON) -m coupledecap.records $@

$(MODEL_RECORDS): $(PACKAGES) $(MODEL)
	@mkdir -p doc/records
	$(PYTHON) -m coupledecap.model_records $@

# the core extracted with resistance as well: series resistance of the load's current paths, and the
# resonance and ac benches beside the capacitance-only extraction
wiring: $(PACKAGES) $(MODEL) layout
	@mkdir -p doc/records
	$(PYTHON) -m coupledecap.wiring

test: pytest signoff pending

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q

signoff: $(PACKAGES) $(MODEL) layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
