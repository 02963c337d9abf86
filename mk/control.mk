# THURA access control build

CONTROL_DIR := build/control
CONTROL_RTL := rtl/thura_control.sv
CONTROL_COSIM_RTL := rtl/thura_control_cosim.sv
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds the IHP SG13G2 kit)
endif
CONTROL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
CONTROL_LIB_typ := $(CONTROL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
CONTROL_LIB_slow := $(CONTROL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
CONTROL_LIB_fast := $(CONTROL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
CONTROL_STA := $(CONTROL_DIR)/sta_typ.txt $(CONTROL_DIR)/sta_slow.txt $(CONTROL_DIR)/sta_fast.txt

.PHONY: control
control: $(CONTROL_DIR)/thura_control.so $(CONTROL_STA)

# join the sources into one .v file, because vlnggen names its library after it
$(CONTROL_DIR)/thura_control.v: $(CONTROL_RTL) $(CONTROL_COSIM_RTL)
	mkdir -p $(@D)
	{ echo "// Written by mk/control.mk from $(CONTROL_RTL) and $(CONTROL_COSIM_RTL)."; cat $^; } > $@

# Verilator model for d_cosim
# vlnggen leaves ngspice with status 0 even when Verilator fails, so the
# library is removed first and must exist afterwards.
$(CONTROL_DIR)/thura_control.so: $(CONTROL_DIR)/thura_control.v
	rm -rf $@ $(CONTROL_DIR)/thura_control_obj_dir
	@echo "control: building the Verilator model"
	cd $(CONTROL_DIR) && ngspice -- vlnggen --top-module thura_control_cosim thura_control.v > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(CONTROL_DIR)/vlnggen.log; echo "control: vlnggen made no $@" >&2; exit 1; }

# gate netlist on the typical library
$(CONTROL_DIR)/thura_control_syn.v: $(CONTROL_RTL) scripts/synth_control.tcl $(CONTROL_LIB_typ)
	mkdir -p $(@D)
	CONTROL_SOURCE=$(CONTROL_RTL) CONTROL_LIBERTY=$(CONTROL_LIB_typ) CONTROL_NETLIST=$@ \
	  yosys -q -l $(CONTROL_DIR)/synth.log -c scripts/synth_control.tcl

# clk to rwlen at each library corner on the routed control with its wires and the core's
# pin loads, keeping the reports
CONTROL_ROUTED := build/control_flow/orfs/results/ihp-sg13g2/thura_control/base
.SECONDARY: $(CONTROL_STA:.txt=.rpt)
.SECONDEXPANSION:
$(CONTROL_DIR)/sta_%.rpt: build/control_flow/routed_delays.txt scripts/sta_control.tcl scripts/control_loads.tcl $$(CONTROL_LIB_$$*)
	@test -n "$(CONTROL_LIB_$*)" || { echo "control: no library for corner $*" >&2; exit 1; }
	mkdir -p $(@D)
	CONTROL_LIBERTY=$(CONTROL_LIB_$*) CONTROL_NETLIST=$(CONTROL_ROUTED)/6_final.v \
	  CONTROL_SPEF=$(CONTROL_ROUTED)/6_final.spef CONTROL_CORNER=$* \
	  sta -no_init -no_splash -exit scripts/sta_control.tcl > $@.part
	mv $@.part $@

$(CONTROL_DIR)/sta_%.txt: $(CONTROL_DIR)/sta_%.rpt scripts/sta_delay.py
	$(PYTHON) scripts/sta_delay.py $< $@

# falling-edge skew between the address and the enables, on the unrouted netlist
.PHONY: control-skew
control-skew: $(CONTROL_DIR)/skew_slow.rpt $(CONTROL_DIR)/skew_fast.rpt

$(CONTROL_DIR)/skew_%.rpt: $(CONTROL_DIR)/thura_control_syn.v scripts/sta_skew.tcl scripts/control_loads.tcl $$(CONTROL_LIB_$$*)
	CONTROL_LIBERTY=$(CONTROL_LIB_$*) CONTROL_NETLIST=$< CONTROL_CORNER=$* \
	  sta -no_init -no_splash -exit scripts/sta_skew.tcl > $@.part
	mv $@.part $@
	@grep -E "^sta_skew: clk|^Path Type|[0-9] +data arrival" $@

# pin capacitance of every core input behind a control output, at the five corners
# Copy the figures into scripts/control_loads.tcl after a change to the line drivers or the decoder.
.PHONY: pin-caps
pin-caps: all
	$(SIGNOFF) sim runs/pin_caps.toml pin_caps --out build/pin_caps
