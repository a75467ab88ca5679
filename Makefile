# pegpump views, sign-off and tests

PYTHON ?= python3
CONFIG = signoff/booster.toml

.PHONY: all views signoff test unit check-guard

all: signoff

# build every cell's views from source
views:
	$(PYTHON) -m pegpump --out build

# sign off the built views
signoff: views
	signoff run $(CONFIG)

# run the unit tests
unit:
	$(PYTHON) -m pytest -v -s

# what CI runs
test: unit signoff

# check the pump's guard ring on the built GDS
check-guard:
	$(PYTHON) -m pegpump.guard build/gds/dickson_pump.gds dickson_pump
