# THURA build
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all netlists benches control test check march clean

all: netlists benches control

netlists: cells/thura_core.sp

cells/thura_core.sp: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py $@

benches: benches/march.sp benches/leak.sp benches/column_tb.sp

benches/march.sp benches/leak.sp benches/march_plan.csv benches/leak_plan.csv &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

benches/column_tb.sp: scripts/gen_column_tb.py
	$(PYTHON) scripts/gen_column_tb.py

include mk/control.mk

# tests of the project's own measurements, models and logic
test: control
	$(PYTHON) -m pytest -q tests/cases

# the whole macro at one corner
march: all
	$(SIGNOFF) sim signoff/thura.toml march --corner $(CORNER)

# every sign-off row
check: all
	$(SIGNOFF) run signoff/thura.toml

clean:
	rm -rf build
