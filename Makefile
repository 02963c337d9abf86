# THURA build
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all netlists benches control test check march clean

all: netlists benches control layout

netlists: cells/thura_core.sp

cells/thura_core.sp: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py $@

benches: benches/march.sp benches/leak.sp benches/column_tb.sp benches/column_read.sp benches/column_leak.sp benches/races.sp benches/core_tb.sp

benches/march.sp benches/leak.sp benches/march_plan.csv benches/leak_plan.csv &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

benches/column_tb.sp benches/column_read.sp benches/column_leak.sp &: scripts/gen_column_tb.py
	$(PYTHON) scripts/gen_column_tb.py

benches/core_tb.sp: scripts/gen_core_tb.py scripts/gen_column_tb.py scripts/gen_benches.py
	$(PYTHON) scripts/gen_core_tb.py

include mk/control.mk
include mk/control_flow.mk
include mk/layout.mk
include mk/crossings.mk
include mk/bitfail.mk
include mk/model.mk
include mk/register_file.mk

# tests of the project's own measurements, models and logic
test: control
	$(PYTHON) -m pytest -q tests/cases

# the whole macro at one corner and its own supply, one simulation
# The rows of other conditions (the 0.96 V stretch row at ss_cold) are left out by --at.
MARCH_VDD = $(if $(filter tt,$(CORNER)),1.2,$(if $(filter ff_hot,$(CORNER)),1.32,1.08))
MARCH_OUT = build/march/$(CORNER)
march: all
	@echo "march: $(CORNER) at $(MARCH_VDD) V, about 15 minutes; live log in $(MARCH_OUT)/spec/march/*/run.log"
	$(SIGNOFF) sim signoff/thura.toml march --corner $(CORNER) --at vdd=$(MARCH_VDD) --out $(MARCH_OUT)

# every sign-off row, the macro's, the drawn core's and the drawn column's
check: all
	$(SIGNOFF) run signoff/thura.toml
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/column.toml

clean:
	rm -rf build
