# THURA crossing runs, outside CI

CROSSINGS := ss_hot,ff_low_hot,ss_high_cold,ff_hot_wcs_wires,ss_cold_bcs_wires
CROSSINGS_OUT := build/crossings

.PHONY: crossings crossings-blocks crossings-march
crossings: crossings-blocks crossings-march

# each block's shortest bench, nominal devices
crossings-blocks: all
	$(SIGNOFF) sim runs/crossings.toml cell races --corner $(CROSSINGS) --samples 0 --out $(CROSSINGS_OUT)/blocks
	$(SIGNOFF) sim runs/crossings_core.toml decoder_tb line_drivers_tb core_tb --corner $(CROSSINGS) --samples 0 --out $(CROSSINGS_OUT)/core
	$(SIGNOFF) sim runs/crossings_column.toml column_tb --corner $(CROSSINGS) --samples 0 --out $(CROSSINGS_OUT)/column

# the whole macro where the falling-edge races meet unlike wires and devices, and slow and hot,
# with every control output's routed rise and fall delay
# Each corner gets its own supply, so that no 0.96 V run comes along. The three runs go side by
# side, about 20 minutes each.
crossings-march: all $(CONTROL_FLOW_DIR)/routed_delays.txt
	$(PYTHON) scripts/gen_benches.py --routed build/march_routed/march.sp
	$(SIGNOFF) sim runs/crossings_routed.toml march_routed --corner ff_hot_wcs_wires --at vdd=1.32 --out $(CROSSINGS_OUT)/march_ff_hot_wcs_wires & first=$$!; \
	$(SIGNOFF) sim runs/crossings_routed.toml march_routed --corner ss_cold_bcs_wires --at vdd=1.08 --out $(CROSSINGS_OUT)/march_ss_cold_bcs_wires & second=$$!; \
	$(SIGNOFF) sim runs/crossings_routed.toml march_routed --corner ss_hot --at vdd=1.08 --out $(CROSSINGS_OUT)/march_ss_hot & third=$$!; \
	status=0; for job in $$first $$second $$third; do wait $$job || status=1; done; exit $$status
