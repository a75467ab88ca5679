# pegpump views, sign-off and tests

PYTHON ?= python3
CONFIG = signoff/booster.toml

.PHONY: all views models leakage signoff test unit check-guard check-views check-rings study

all: signoff

# build every cell's views from source
views:
	$(PYTHON) -m pegpump --out build

# fit the photovoltaic cell and characterise the native diodes and the inverter at every corner
models: views
	$(PYTHON) -m pegpump.models.pv_cell --out build
	$(PYTHON) -m pegpump.models.diode_table --spice build/spice --out build/characterisation
	$(PYTHON) -m pegpump.models.inverter_table --spice build/spice --out build/characterisation

# run the isolated inverter's p-well leakage and size its feed resistor
leakage: views
	$(PYTHON) -m pegpump.models.body_leakage --spice build/spice --out build/leakage

# check the built views, then sign them off
signoff: views models check-views check-rings
	signoff run $(CONFIG)

# run the unit tests
unit:
	$(PYTHON) -m pytest -v -s

# what CI runs
test: unit signoff

# check the pump's guard ring on the built GDS
check-guard:
	$(PYTHON) -m pegpump.guard build/gds/dickson_pump.gds dickson_pump

# read every cell's GDS, LEF and SPICE back and compare their ports and size
check-views: views
	$(PYTHON) -m pegpump.views --build build

# check the lone rings' labels, nets and taps in place of their LVS
check-rings: views
	$(PYTHON) -m pegpump.rings --build build

# simulate the rival pump against the signed-off one with ideal clocks, outside CI
study:
	$(PYTHON) -m pegpump.models.rival_pumps --tables views/characterisation --out build/study/rival_pumps
