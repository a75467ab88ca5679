# pegpump views, sign-off and tests

PYTHON ?= python3
CONFIG = signoff/booster.toml

.PHONY: all views models signoff test unit check-guard study

all: signoff

# build every cell's views from source
views:
	$(PYTHON) -m pegpump --out build

# fit the photovoltaic cell and characterise the native diodes at every corner
models: views
	$(PYTHON) -m pegpump.models.pv_cell --out build
	$(PYTHON) -m pegpump.models.diode_table --spice build/spice --out build/characterisation

# sign off the built views
signoff: views models
	signoff run $(CONFIG)

# run the unit tests
unit:
	$(PYTHON) -m pytest -v -s

# what CI runs
test: unit signoff

# check the pump's guard ring on the built GDS
check-guard:
	$(PYTHON) -m pegpump.guard build/gds/dickson_pump.gds dickson_pump

# simulate the rival pump against the signed-off one with ideal clocks, outside CI
study:
	$(PYTHON) -m pegpump.models.rival_pumps --tables views/characterisation --out build/study/rival_pumps
