# THURA control place and route

CONTROL_FLOW_DIR := build/control_flow
CONTROL_FLOW_SOURCES := rtl/thura_control.sv scripts/control_loads.tcl \
  flow/control/config.mk flow/control/constraint.sdc flow/control/tracks.tcl \
  flow/control/fastroute.tcl flow/control/pre_cts.tcl flow/control/post_cts.tcl \
  scripts/control_flow.sh scripts/control_flow_check.py scripts/control_sta.tcl scripts/sta_delay.py

# routed control, its timing at slow and fast, and its output delays
# The flow takes about 1.5 minutes on one thread.
.PHONY: control-flow
control-flow: $(CONTROL_FLOW_DIR)/routed_delays.txt

$(CONTROL_FLOW_DIR)/routed_delays.txt: $(CONTROL_FLOW_SOURCES)
	bash scripts/control_flow.sh $(CONTROL_FLOW_DIR)

# the falling-edge races on the core with every routed output delay, the deck that CI runs
benches/races.sp benches/races_plan.csv &: scripts/gen_races.py scripts/gen_benches.py $(CONTROL_FLOW_DIR)/routed_delays.txt
	$(PYTHON) scripts/gen_races.py

# standby current of the routed control at ff, 1.32 V and 105 C, an estimate for the datasheet
.PHONY: control-leak
control-leak: $(CONTROL_FLOW_DIR)/routed_delays.txt
	$(PYTHON) scripts/control_leak.py --out build/control_leak

# the march with each control output's routed rise and fall delays, at every corner and 0.96 V
# Outside CI: the staggered edges take about 75% more time points, some 27 minutes a run.
MARCH_ROUTED_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
.PHONY: march-routed
march-routed: all $(CONTROL_FLOW_DIR)/routed_delays.txt
	$(PYTHON) scripts/gen_benches.py --routed build/march_routed/march.sp
	@echo "march-routed: live logs in build/march_routed/sim/spec/march_routed/*/run.log"
	$(SIGNOFF) sim runs/march_routed.toml march_routed --corner $(MARCH_ROUTED_CORNERS) --out build/march_routed/sim

# one routed march at ss_cold and 1.08 V with the clock high for 45% of the cycle, its errors,
# its access and the output latch's margin (the latch decision to len falling, tightest read)
# Outside CI, about 20 minutes on one core.
# runs/march_duty.toml passes the same high time to the read check
MARCH_DUTY_HIGH := 2.25
MARCH_DUTY_DIR := build/march_duty
.PHONY: march-duty
march-duty: all $(CONTROL_FLOW_DIR)/routed_delays.txt
	$(PYTHON) scripts/gen_benches.py --routed $(MARCH_DUTY_DIR)/march.sp --high $(MARCH_DUTY_HIGH)
	@echo "march-duty: live log in $(MARCH_DUTY_DIR)/sim/spec/march_duty/ss_cold_vdd_1.08/run.log"
	$(SIGNOFF) sim runs/march_duty.toml march_duty --corner ss_cold --at vdd=1.08 --out $(MARCH_DUTY_DIR)/sim
