# pegpump views, sign-off and tests

CONFIG = signoff/booster.toml
SKEWED = signoff/skewed.toml
MC200 = signoff/mc200.toml
VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed

.PHONY: all views merged fault-views models leakage signoff test unit check-guard check-views check-rings check-nitride study dickson-points clock-floor clock-chain ring-model routes clock-drive native-clock clock-floor-targets netlist-check step-check pump-step-check settling-check parasitics startup-skewed mc200

all: signoff

# create the virtual environment and install the package with its test extra
$(INSTALLED): pyproject.toml
	@echo "setup: installing pegpump and its test extra into $(VENV)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --editable ".[test]"
	touch $@

# build every cell's views from source
views: $(INSTALLED)
	$(PYTHON) -m pegpump --out build

# extract the booster with Magic and merge its parallel fingers, the netlist that the benches simulate
merged: views
	rm -f build/merged/booster.spice
	signoff extract $(CONFIG) booster -D merged=
	$(PYTHON) -m pegpump.merge build/extracted/booster.spice build/merged/booster.spice

# rebuild the views and the merged booster for a planted fault. A fault that breaks the booster's
# match to its schematic leaves no merged netlist, so that no bench can run on the clean one.
fault-views: views
	$(MAKE) merged || echo "fault-views: the booster does not extract, so it has no merged netlist"

# fit the photovoltaic cell and characterise the native diodes and the inverter at every corner
models: views
	$(PYTHON) -m pegpump.models.pv_cell --out build
	$(PYTHON) -m pegpump.models.diode_table --spice build/spice --out build/characterisation
	$(PYTHON) -m pegpump.models.inverter_table --spice build/spice --out build/characterisation

# run the isolated inverter's p-well leakage and size its feed resistor
leakage: views
	$(PYTHON) -m pegpump.studies.body_leakage --spice build/spice --out build/leakage

# check the built views, then sign off the locked corners and the skewed ones
signoff: views models merged check-views check-rings check-nitride
	signoff run $(CONFIG)
	signoff run $(SKEWED)

# run the unit tests
unit: $(INSTALLED)
	$(PYTHON) -m pytest -v -s

# what CI runs
test: unit signoff

# check the pump's guard ring on the built GDS
check-guard: views
	$(PYTHON) -m pegpump.checks.guard_ring build/gds/dickson_pump.gds dickson_pump

# read every cell's GDS, LEF and SPICE back and compare their ports and size
check-views: views
	$(PYTHON) -m pegpump.checks.view_readback --build build

# check the lone rings' labels, nets and taps in place of their LVS
check-rings: views
	$(PYTHON) -m pegpump.checks.lone_rings --build build

# check the nitride cut around poly contacts and gates, three kit rules that the KLayout deck leaves out
check-nitride: views
	$(PYTHON) -m pegpump.checks.nitride_cut --build build

# simulate the rival pump against the signed-off one with ideal clocks, outside CI
study: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.rival_pumps --tables views/characterisation --out build/study/rival_pumps

# set the Dickson model beside ngspice at every point of its table, outside CI
dickson-points: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.dickson_points --tables views/characterisation --out build/study/dickson_points

# find the lowest clock that meets VOUT and start-up at every project corner, outside CI
clock-floor: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.clock_floor --tables views/characterisation --out build/study/clock_floor

# run the clock chain with the pump on the schematic at every project corner, outside CI
clock-chain: views
	$(PYTHON) -m pegpump.studies.clock_sizing --tables views/characterisation --out build/study/clock_chain

# set the clock frequency model beside the ring's bench at every project corner, outside CI
ring-model: $(INSTALLED)
	$(PYTHON) -m pegpump.models.ring_model --table views/characterisation/inverter.csv --out build/study/ring_model

# run the hand checks of the clock drive's routes A and B, outside CI
routes: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.routes --out build/study/routes

# run the boosted clock attempts of route C on the schematic at five locked corners, outside CI
clock-drive: views
	$(PYTHON) -m pegpump.studies.clock_drive --out build/study/clock_drive

# find the lowest clock at every project corner at the third clock drive's target shape, outside CI
clock-floor-targets: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.clock_floor --targets --tables views/characterisation --out build/study/clock_floor_targets

# study the third clock drive on native devices on the schematic at every project corner, outside CI
native-clock: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.native_clock --out build/study/native_clock

# set Magic's netlist beside the merged one over the first 100 us from rest at tt and ff_hot, outside CI
netlist-check: merged
	$(PYTHON) -m pegpump.studies.bench_checks netlists

# run each bench at its step and at half of it at tt and ff_hot, outside CI
step-check: merged
	$(PYTHON) -m pegpump.studies.bench_checks steps

# run the pump with ideal clocks at its floor at tt and ff_hot, at its step and half of it, outside CI
pump-step-check: $(INSTALLED)
	$(PYTHON) -m pegpump.studies.bench_checks pump --workers 2

# run the steady bench from presets 50 mV either side of 1.0 V at tt, with means 10 and 1 windows apart, outside CI
settling-check: merged
	$(PYTHON) -m pegpump.studies.bench_checks settling

# run one short steady run at tt with wire resistance beside the signed-off netlist, outside CI
parasitics: merged
	$(PYTHON) -m pegpump.studies.bench_checks parasitics

# run the start-up bench at the six skewed corners, outside CI
startup-skewed: merged
	$(PYTHON) -m pegpump.studies.bench_checks skewed --workers 6

# run the steady bench on 200 mismatch samples at tt and print the yield with its 95% interval, outside
# CI. The yield is printed after a failed sign-off too, and the target then fails.
mc200: merged
	signoff run $(MC200); status=$$?; \
	$(PYTHON) -m pegpump.models.yield_figures build/signoff/booster-mc200/spec/steady --samples 200 || exit 1; \
	exit $$status
